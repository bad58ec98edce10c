* ----------------------------------------------------------------------------
* jitter_check.spice   free-running oscillator with seeded device noise
* ----------------------------------------------------------------------------
* The driver sets the band bits, vctrl_v, stop and step, and includes ahead
* of this deck its file of noise sources for the seed of the run (none for
* the noiseless run).  Each source is a current in parallel with one
* device's channel.  The run writes n1 alone, in binary, to jitter_check.raw
* in its own folder.

.include vco_setup.spice

* held low at the operating point, see vco.spice
.ic v(xvco.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam stop={stop} step={step}
.option method=trap
.save v(xvco.n1)
.control
set num_threads=1
tran $&step $&stop 0 $&step
set filetype=binary
write jitter_check.raw v(xvco.n1)
.endc
