* ----------------------------------------------------------------------------
* vco.spice    unit deck for oscillator bands, start and power-down
* ----------------------------------------------------------------------------
.include corner.spice
.include ../../ip/bias.spice
.include ../../ip/vco.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vpd   pd    0 0
Vsrc  vsrc  0 0.85
Rsrc  vsrc  vctrl 1k
Vb3   band3 0 0
Vb2   band2 0 0
Vb1   band1 0 0
Vb0   band0 0 0

* ----------------------------------------------------------------------------
* Oscillator and loads
* ----------------------------------------------------------------------------
Xbias vdd 0 pd ibias_cp ibias_vco bias
XMcp  ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
Xvco  vdd 0 vctrl ibias_vco pd band3 band2 band1 band0 out vco
Cout  out 0 15f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Every run starts from its operating point without a kick, so the first
* edge also shows how fast the ring leaves its metastable point.
.option method=trap
.control
set num_threads=1

* code 0
alter Vb3 dc = 0
alter Vb2 dc = 0
alter Vb1 dc = 0
alter Vb0 dc = 0
foreach v 0.45 0.85 1.25
  alter Vsrc dc = $v
  tran 10p 60n 0 10p
  meas tran first when v(out)=0.9 rise=1
  meas tran t1 when v(out)=0.9 rise=10
  meas tran t2 when v(out)=0.9 rise=20
  let f = 10/(t2-t1)
  meas tran idd avg i(Vdd) from=t1 to=t2
  let power = -1.8*idd
  echo code 0 vctrl $v f $&f first_edge $&first power $&power
end

* code 11
alter Vb3 dc = 1.8
alter Vb2 dc = 0
alter Vb1 dc = 1.8
alter Vb0 dc = 1.8
foreach v 0.45 0.85 1.25
  alter Vsrc dc = $v
  tran 10p 45n 0 10p
  meas tran first when v(out)=0.9 rise=1
  meas tran t1 when v(out)=0.9 rise=10
  meas tran t2 when v(out)=0.9 rise=20
  let f = 10/(t2-t1)
  meas tran idd avg i(Vdd) from=t1 to=t2
  let power = -1.8*idd
  echo code 11 vctrl $v f $&f first_edge $&first power $&power
end

* code 15
alter Vb3 dc = 1.8
alter Vb2 dc = 1.8
alter Vb1 dc = 1.8
alter Vb0 dc = 1.8
foreach v 0.45 0.85 1.25
  alter Vsrc dc = $v
  tran 10p 45n 0 10p
  meas tran first when v(out)=0.9 rise=1
  meas tran t1 when v(out)=0.9 rise=10
  meas tran t2 when v(out)=0.9 rise=20
  let f = 10/(t2-t1)
  meas tran idd avg i(Vdd) from=t1 to=t2
  let power = -1.8*idd
  echo code 15 vctrl $v f $&f first_edge $&first power $&power
end

* drift of code 12 from the operating point
alter Vb3 dc = 1.8
alter Vb2 dc = 1.8
alter Vb1 dc = 0
alter Vb0 dc = 0
alter Vsrc dc = 0.85
tran 20p 600n 0 20p
meas tran a1 when v(out)=0.9 rise=50
meas tran a2 when v(out)=0.9 rise=70
meas tran b1 when v(out)=0.9 rise=530
meas tran b2 when v(out)=0.9 rise=550
let early = (a2-a1)/20
let late = (b2-b1)/20
let drift = late-early
echo code 12 period early $&early late $&late drift $&drift

* power-down
alter Vpd dc = 1.8
op
let ipd = -i(Vdd)
echo power-down supply current $&ipd out $&v(out)
.endc
.end
