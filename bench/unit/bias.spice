* ----------------------------------------------------------------------------
* bias.spice   unit deck for the bias start-up and currents
* ----------------------------------------------------------------------------
.include /tmp/team/corners/tt.spice
.include /work/main/ip/bias.spice

* supply and power-down step
Vdd  vdd 0 {vdd}
Vpd  pd  0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* consumer diodes
XMLC lc lc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMLV lv lv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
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
meas tran t90   when i(Vvc)=9e-6 rise=1
let tstart = t90 - 100.1n
print tstart
.endc
.end
