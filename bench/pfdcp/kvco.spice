* ----------------------------------------------------------------------------
* kvco.spice   oscillator of the pump bench's band search
* ----------------------------------------------------------------------------
* The pump deck's control script loads this circuit into its own session and
* runs it there, altering Vctrl and the band sources Vb3 to Vb0 between runs.
* The driver sets band (.param), the band at the start.  The pump's bias
* input (a diode) and the divider's input (5 fF with its wire) are the loads.

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vctrl  vctrl  0 0
Vb3    b3     0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Vb2    b2     0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vb1    b1     0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vb0    b0     0 {vdd * (band - 2 * floor(band / 2))}

* ----------------------------------------------------------------------------
* Oscillator, its bias and the divider's input
* ----------------------------------------------------------------------------
xbias  vdd 0 0 ibias_cp ibias_vco bias
XMcp   ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xvco   vdd 0 vctrl ibias_vco 0 b3 b2 b1 b0 osc vco
Cdiv   osc 0 5f

* The ring sits at its metastable point after the operating point, so one
* ring node is held low there and released at t = 0.
.ic v(xvco.n1)=0

.option method=trap
.save v(osc)
