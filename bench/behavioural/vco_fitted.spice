* ----------------------------------------------------------------------------
* vco_fitted.spice  oscillator fitted to the loop bench's measurements
* ----------------------------------------------------------------------------
* The driver defines the model vco_fitted_table, the lock band's tuning
* curve measured at the corner, and sets the control path's delay and lag
* and the load that vctrl sees.
.subckt vco_fitted vdd vss vctrl ibias pd band3 band2 band1 band0 out
+ params: delay=1n lag=1n load=50f

* ----------------------------------------------------------------------------
* Loads on the neighbours
* ----------------------------------------------------------------------------
Cin   vctrl vss {load}                                                  $ control buffer's input, from an ac run of the oscillator at lock
XMB0  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ copy of the oscillator's bias diode, so the bias block sinks into the same voltage

* ----------------------------------------------------------------------------
* Control path
* ----------------------------------------------------------------------------
* A matched line gives the delay and an RC the lag, as fitted to the
* oscillator's frequency after a small control step.
Esense sense vss vctrl vss 2                                            $ twice, the matched line halves it
Rsend  sense line {zline}                                               $ source match
Tpath  line  vss  late vss z0={zline} td={delay}                        $ control path delay
Rend   late  vss  {zline}                                               $ load match
Rlag   late  lag  {zline}                                               $ lag, with Clag
Clag   lag   vss  {lag / zline}                                         $ control path time constant

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
aring  lag   out  vco_fitted_table                                      $ edges from the tuning table at the lagged control voltage

.param zline=10k                                                        $ high against the sense source, any value gives the same delay
.ends vco_fitted
