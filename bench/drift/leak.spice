* ----------------------------------------------------------------------------
* leak.spice   DC current drawn from vctrl by the oscillator input
* ----------------------------------------------------------------------------
* The driver writes the corner header with .temp 125 ahead of this deck.

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vpd    pd     0 0
Vctrl  vctrl  0 0.45

* ----------------------------------------------------------------------------
* Oscillator at band 8
* ----------------------------------------------------------------------------
xbias   vdd 0 pd ibias_cp ibias_vco bias
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
xvco    vdd 0 vctrl ibias_vco pd vdd 0 0 0 vco_out vco
Cout    vco_out 0 10f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The ring is held at its metastable point by the operating point, so the
* DC current is the input's own: gate and junction leakage of the follower.
.control
set num_threads=1
op
print -i(Vctrl)
alter Vctrl dc = 0.85
op
print -i(Vctrl)
alter Vctrl dc = 1.25
op
print -i(Vctrl)
.endc
