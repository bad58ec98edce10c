* ----------------------------------------------------------------------------
* mmd_fitted.spice   event-driven divider with the mmd's output stage
* ----------------------------------------------------------------------------
* The count is fixed by the driver's divide, not by ratio1 and ratio0.
* delay runs from the input edge to the start of rqb's fall.  The driver
* sets it so that, with half of rqb's fall and the output inverter, the
* divider delay measured at the corner is kept.
.subckt mmd_fitted vdd vss in ratio1 ratio0 out
+ params: divide=10 delay=1n

* ----------------------------------------------------------------------------
* Count
* ----------------------------------------------------------------------------
acount in count mmd_fitted_count
.model mmd_fitted_count d_fdiv(div_factor={divide} high_cycles={floor(divide / 2)} i_count=0
+ rise_delay={delay} fall_delay={delay})                                $ divider delay less the edge and output stage

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* The bridge plays the retiming latch's inverted output, rqb, and a copy
* of the mmd's output inverter drives the detector.
abridge [count] [rqb] mmd_fitted_latch
.model mmd_fitted_latch dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2}
+ input_load=1f t_rise={fall} t_fall={rise})                            $ the bridge's high is 0 V, so t_rise makes rqb's falling edge

XMN105 out rqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ copy of the mmd's output stage
XMP105 out rqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ copy of the mmd's output stage
C4     out vss 5f                                                       $ the mmd's wire load

.param fall=150p                                                        $ rqb's 10 to 90% fall of 122 ps in the divider at tt, over 0.8
.param rise=270p                                                        $ rqb's 10 to 90% rise of 213 ps in the divider at tt, over 0.8
.ends mmd_fitted
