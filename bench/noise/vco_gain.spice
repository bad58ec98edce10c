* ----------------------------------------------------------------------------
* vco_gain.spice   free-running cycle and gain from the summing nodes
* ----------------------------------------------------------------------------
* The driver sets the band bits, vctrl_v, delta_i (A), delta_v (V), stop
* and step.  Four runs: the free-running oscillator, then delta_i drawn from
* pbias, then delta_i drawn from nbias, then vctrl raised by delta_v, which
* checks the gains against the tuning slope.  The first run also records
* the ring nodes over the cycle for the bias points of the device noise.

.include vco_setup.spice

* Top-level elements reach the ring's nodes by their flattened names.
Ipb    xvco.pbias 0 dc 0
Inb    xvco.nbias 0 dc 0

* held low at the operating point, see vco.spice
.ic v(xvco.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam stop={stop} step={step} delta_i={delta_i} vctrl_up={vctrl_v+delta_v}
.option method=trap
.save v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vp1) v(xvco.vp2) v(xvco.vp3)
.save v(xvco.vn1) v(xvco.vn2) v(xvco.vn3) v(xvco.pbias) v(xvco.nbias)
.control
set num_threads=1
tran $&step $&stop 0 $&step
wrdata vco_gain_free.txt v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vp1) v(xvco.vp2) v(xvco.vp3) v(xvco.vn1) v(xvco.vn2) v(xvco.vn3) v(xvco.pbias) v(xvco.nbias)
alter Ipb dc = $&delta_i
tran $&step $&stop 0 $&step
wrdata vco_gain_pbias.txt v(xvco.n1) v(xvco.pbias) v(xvco.nbias)
alter Ipb dc = 0
alter Inb dc = $&delta_i
tran $&step $&stop 0 $&step
wrdata vco_gain_nbias.txt v(xvco.n1) v(xvco.pbias) v(xvco.nbias)
alter Inb dc = 0
alter Vctrl dc = $&vctrl_up
tran $&step $&stop 0 $&step
wrdata vco_gain_vctrl.txt v(xvco.n1) v(xvco.pbias) v(xvco.nbias)
.endc
