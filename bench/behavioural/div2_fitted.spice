* ----------------------------------------------------------------------------
* div2_fitted.spice  event-driven divide-by-2
* ----------------------------------------------------------------------------
* The input and output are digital nodes.  The whole divider delay sits in
* the mmd stand-in, which drives the detector.
.subckt div2_fitted vdd vss in pd out

atoggle in out div2_fitted_count

.model div2_fitted_count d_fdiv(div_factor=2 high_cycles=1 i_count=0
+ rise_delay=1p fall_delay=1p)                                          $ 1 ps, the least delay the event queue takes; the divider delay is in mmd_fitted
.ends div2_fitted
