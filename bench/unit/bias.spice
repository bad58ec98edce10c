* ----------------------------------------------------------------------------
* bias.spice   unit deck for the bias start-up and currents
* ----------------------------------------------------------------------------
.include corner.spice
.include ../../ip/bias.spice

* supply and power-down step
Vdd  vdd 0 {vdd}
Vpd  pd  0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* consumer diodes, as in the oscillator
XMLC lc lc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
XMLV lv lv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
Vcp  lc cp 0
Vvc  lv vc 0
Xbias vdd 0 pd cp vc bias

.option method=trap
.tran 1n 2u
.control
set num_threads=1
run
meas tran icp   find i(Vcp) at=1.9u
meas tran ivco  find i(Vvc) at=1.9u
meas tran idd   find i(Vdd) at=1.9u
meas tran ipd   find i(Vdd) at=90n
meas tran vkick find v(xbias.st) at=1.9u
let i90 = 0.9*ivco
meas tran t90   when i(Vvc)=i90 rise=1
let tstart = t90 - 100.1n
let power = -idd*v(vdd)[0]
print tstart power
.endc
.end
