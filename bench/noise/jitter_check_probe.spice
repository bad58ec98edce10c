* ----------------------------------------------------------------------------
* jitter_check_probe.spice   channel noise of devices at the operating point
* ----------------------------------------------------------------------------
* The driver sets the band bits and vctrl_v, and includes ahead of this deck
* a probe for every device it injects noise on.  A probe is a copy of the
* device whose terminals follow the oscillator's nodes through controlled
* sources, with its first terminal's current turned into a voltage.  The
* probe outputs are in series from jout to ground, so one noise run gives
* each copy's short-circuit current noise as its own contribution, at the
* operating point of the bias run of the jitter estimate.  KLU breaks
* .noise, so the deck asks for the sparse solver.

.include vco_setup.spice

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option sparse
.control
set num_threads=1
noise v(jout) Vctrl dec 10 1k 100meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata jitter_check_probe.txt all
.endc
