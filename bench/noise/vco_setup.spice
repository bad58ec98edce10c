* ----------------------------------------------------------------------------
* vco_setup.spice   free-running oscillator for the noise decks
* ----------------------------------------------------------------------------
* Included by the other vco_*.spice decks.  The driver sets band3 to band0
* (0 or 1) and vctrl_v (V).  vctrl is held by a plain source, so no source
* resistance adds noise or lag.

.param clk_load=100f div_load=5f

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
Vctrl  vctrl  0 dc {vctrl_v} ac 1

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
