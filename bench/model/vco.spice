* ----------------------------------------------------------------------------
* vco.spice    tuning curve of one oscillator band
* ----------------------------------------------------------------------------
* The driver sets band3 to band0 (0 or 1), point0 to point6 (V), and stop0 to
* stop6 and step0 to step6, the stop time and time step of each point.  Each
* point starts again from its own operating point, so the V-to-I and the
* fixed current are settled when the ring starts.

.param source_r=1k clk_load=100f div_load=5f

.csparam point0={point0} point1={point1} point2={point2} point3={point3}
.csparam point4={point4} point5={point5} point6={point6}
.csparam stop0={stop0} stop1={stop1} stop2={stop2} stop3={stop3}
.csparam stop4={stop4} stop5={stop5} stop6={stop6}
.csparam step0={step0} step1={step1} step2={step2} step3={step3}
.csparam step4={step4} step5={step5} step6={step6}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vb3    b3     0 {band3*vdd}
Vb2    b2     0 {band2*vdd}
Vb1    b1     0 {band1*vdd}
Vb0    b0     0 {band0*vdd}
Vctrl  vsrc   0 {point0}
Rctrl  vsrc   vctrl {source_r}

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xbias   vdd 0 pd ibias_cp ibias_vco bias
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xvco    vdd 0 vctrl ibias_vco pd b3 b2 b1 b0 vco_out vco
xdiv2   vdd 0 vco_out pd div2_out div2
Cdiv    div2_out 0 {div_load}
xclkbuf vdd 0 vco_out ref bypass pd clk_out clkbuf
Cload   clk_out  0 {clk_load}

* The ring sits at its metastable point after the operating point, so one
* ring node is held low there and released at t = 0.
.ic v(xvco.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=trap
.save v(vco_out)
.control
set num_threads=1
alter Vctrl dc = $&point0
tran $&step0 $&stop0 0 $&step0
wrdata tuning_0.txt v(vco_out)
alter Vctrl dc = $&point1
tran $&step1 $&stop1 0 $&step1
wrdata tuning_1.txt v(vco_out)
alter Vctrl dc = $&point2
tran $&step2 $&stop2 0 $&step2
wrdata tuning_2.txt v(vco_out)
alter Vctrl dc = $&point3
tran $&step3 $&stop3 0 $&step3
wrdata tuning_3.txt v(vco_out)
alter Vctrl dc = $&point4
tran $&step4 $&stop4 0 $&step4
wrdata tuning_4.txt v(vco_out)
alter Vctrl dc = $&point5
tran $&step5 $&stop5 0 $&step5
wrdata tuning_5.txt v(vco_out)
alter Vctrl dc = $&point6
tran $&step6 $&stop6 0 $&step6
wrdata tuning_6.txt v(vco_out)
.endc
