* ----------------------------------------------------------------------------
* oscillator.spice   oscillator with its loads for the tuning decks
* ----------------------------------------------------------------------------
* Included by vco.spice and guess.spice, whose control blocks set vctrl and
* the band bits with alter.  The diode on ibias_cp copies the pump's input.

.param source_r=1k clk_load=100f div_load=5f

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vctrl  vsrc   0 0.85
Rctrl  vsrc   vctrl {source_r}

* band bits as full-swing levels, selected by the 0/1 sources
Vs3    s3     0 0
Vs2    s2     0 0
Vs1    s1     0 0
Vs0    s0     0 0
Bb3    b3     0 v = v(vdd) * v(s3)
Bb2    b2     0 v = v(vdd) * v(s2)
Bb1    b1     0 v = v(vdd) * v(s1)
Bb0    b0     0 v = v(vdd) * v(s0)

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
.option method=trap
