* ----------------------------------------------------------------------------
* loop_settle_load.spice  oscillator's control input load at lock
* ----------------------------------------------------------------------------
* The driver sets band3 to band0 (0 or 1), volts and fref.  The admittance
* of vctrl at fref gives the capacitance that the fitted oscillator puts
* on the filter.

.csparam fref={fref}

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
Vctrl  vctrl  0 dc {volts} ac 1

* ----------------------------------------------------------------------------
* Oscillator as in the loop
* ----------------------------------------------------------------------------
xbias   vdd 0 pd ibias_cp ibias_vco bias
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xvco    vdd 0 vctrl ibias_vco pd b3 b2 b1 b0 vco_out vco
xdiv2   vdd 0 vco_out pd div2_out div2
xclkbuf vdd 0 vco_out ref bypass pd clk_out clkbuf
Cload   clk_out  0 100f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 $&fref $&fref
let vctrl_load = imag(-i(vctrl)) / (2 * pi * $&fref)
let vctrl_conductance = real(-i(vctrl))
print vctrl_load vctrl_conductance
.endc
