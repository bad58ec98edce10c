* ----------------------------------------------------------------------------
* vco_bias.spice   noise of the ring's bias at the operating point
* ----------------------------------------------------------------------------
* The driver sets the band bits, vctrl_v, and gain_pbias and gain_nbias, the
* oscillator's frequency gain (Hz/V) from the two summing nodes.  The output
* is the frequency deviation those nodes give, so every device's
* contribution comes out in Hz/sqrt(Hz).  KLU breaks .noise, so the deck
* asks for the sparse solver.

.include vco_setup.spice

* Top-level elements reach the ring's nodes by their flattened names.
Epb    out  mid xvco.pbias 0 {gain_pbias}
Enb    mid  0   xvco.nbias 0 {gain_nbias}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option sparse
.control
set num_threads=1
noise v(out) Vctrl dec 10 1k 100meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata vco_bias.txt all
.endc
