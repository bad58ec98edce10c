* ----------------------------------------------------------------------------
* clkout.spice   oscillator driving div2 and clkbuf at one band
* ----------------------------------------------------------------------------
* The driver sets band (0 to 15), stop and step (s).  osc, clk_out and the
* buffer supply current go to clkout.txt.

.csparam stop={stop} step={step}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vbuf   vbuf   0 {vdd}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vctrl  vctrl  0 0.85

* band bits as full-swing levels
Vb3    b3     0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Vb2    b2     0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vb1    b1     0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vb0    b0     0 {vdd * (band - 2 * floor(band / 2))}

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xbias  vdd 0 pd ibias_cp ibias_vco bias
xvco   vdd 0 vctrl ibias_vco pd b3 b2 b1 b0 osc vco

* pump bias sink into a diode, as in the pump
XMcp   ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xdiv2   vdd  0 osc pd div2_out div2
Cdiv    div2_out 0 5e-15
xclkbuf vbuf 0 osc ref bypass pd clk_out clkbuf
Cload   clk_out  0 1e-13

* The ring sits at its metastable point after the operating point, so one
* ring node is held low there and released at t = 0.
.ic v(xvco.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=trap
.save v(osc) v(clk_out) i(vbuf)
.control
set num_threads=1
tran $&step $&stop 0 $&step
wrdata clkout.txt v(osc) v(clk_out) i(vbuf)
.endc
