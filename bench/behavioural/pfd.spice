* ----------------------------------------------------------------------------
* pfd.spice    behavioural tri-state phase-frequency detector
* ----------------------------------------------------------------------------
.subckt pfd vdd vss ref fb en test_up test_dn up upb dn dnb

* ----------------------------------------------------------------------------
* Edge-triggered flip-flops
* ----------------------------------------------------------------------------
* Each flip-flop is a master latch, open while its clock is low, and a slave
* latch, open while it is high.  The two thresholds do not overlap, so no
* edge races through both latches.
Bmu vss mu I = (1 - stp(v(ref, vss) - 0.39*v(vdd, vss))) * (v(vdd, vss) - v(mu, vss)) / 1k - stp(v(rst, vss) - 0.5) * v(mu, vss) / 1k
Bsu vss su I = stp(v(ref, vss) - 0.61*v(vdd, vss)) * (v(mu, vss) - v(su, vss)) / 1k - stp(v(rst, vss) - 0.5) * v(su, vss) / 1k
Cmu mu vss 5f
Csu su vss 5f

Bmd vss md I = (1 - stp(v(fb, vss) - 0.39*v(vdd, vss))) * (v(vdd, vss) - v(md, vss)) / 1k - stp(v(rst, vss) - 0.5) * v(md, vss) / 1k
Bsd vss sd I = stp(v(fb, vss) - 0.61*v(vdd, vss)) * (v(md, vss) - v(sd, vss)) / 1k - stp(v(rst, vss) - 0.5) * v(sd, vss) / 1k
Cmd md vss 5f
Csd sd vss 5f

* Each latch node is pulled weakly to its nearest rail, which holds its state
* while the latch is closed.  The resistors define it at the operating point.
Bholdmu     vss mu     I = (v(vdd, vss) * stp(v(mu, vss) - 0.5*v(vdd, vss)) - v(mu, vss)) / 20k
Bholdsu     vss su     I = (v(vdd, vss) * stp(v(su, vss) - 0.5*v(vdd, vss)) - v(su, vss)) / 20k
Bholdmd     vss md     I = (v(vdd, vss) * stp(v(md, vss) - 0.5*v(vdd, vss)) - v(md, vss)) / 20k
Bholdsd     vss sd     I = (v(vdd, vss) * stp(v(sd, vss) - 0.5*v(vdd, vss)) - v(sd, vss)) / 20k
Rmu     mu     vss 1g
Rsu     su     vss 1g
Rmd     md     vss 1g
Rsd     sd     vss 1g

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* The RC delays the reset by about 0.3 ns, so both outputs pulse for about
* 0.4 ns in lock.
Breset vss rdel I = (max(stp(v(su, vss) - 0.5*v(vdd, vss)) * stp(v(sd, vss) - 0.5*v(vdd, vss)), 1 - stp(v(en, vss) - 0.5*v(vdd, vss))) - v(rdel, vss)) / 1k
Crdel rdel vss 0.4p
Brst rst vss V = stp(v(rdel, vss) - 0.5)

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
Bup  up  vss V = v(vdd, vss) * max(stp(v(su, vss) - 0.5*v(vdd, vss)), stp(v(test_up, vss) - 0.5*v(vdd, vss)))
Bupb upb vss V = v(vdd, vss) - v(up, vss)
Bdn  dn  vss V = v(vdd, vss) * max(stp(v(sd, vss) - 0.5*v(vdd, vss)), stp(v(test_dn, vss) - 0.5*v(vdd, vss)))
Bdnb dnb vss V = v(vdd, vss) - v(dn, vss)

.func stp(x) = 0.5 * (1 + tanh(x / 0.04))
.ends pfd
