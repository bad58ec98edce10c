* ----------------------------------------------------------------------------
* start.spice   ring current after power-down is released
* ----------------------------------------------------------------------------
* The driver sets band3 to band0 (0 or 1), hold (V), release (the fall of
* pd) and stop.  The ring would set a time step of picoseconds for tens of
* microseconds, so it is held still: a source holds its third node low, and
* the third stage's starving source, a fixed copy of the summing mirror,
* drives its current into that source.  The operating point with pd low
* gives the settled current, and the transient starts from pd high.

.param edge=100p source_r=1k clk_load=100f div_load=5f

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vpd    pd     0 dc 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
Vref   ref    0 0
Vbyp   bypass 0 0
Vb3    b3     0 {band3*vdd}
Vb2    b2     0 {band2*vdd}
Vb1    b1     0 {band1*vdd}
Vb0    b0     0 {band0*vdd}
Vctrl  vsrc   0 {hold}
Rctrl  vsrc   vctrl {source_r}
Vpark  xvco.n3 0 0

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

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam stop={stop}
.option method=trap
.save i(Vpark)
.control
set num_threads=1
op
let settled_current = i(Vpark)
print settled_current
tran 1n $&stop 0 5n
wrdata start.txt i(Vpark)
.endc
