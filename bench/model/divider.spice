* ----------------------------------------------------------------------------
* divider.spice   divider delay from oscillator edge to fb edge
* ----------------------------------------------------------------------------
* The driver sets ratio1 and ratio0 (0 or 1), the two clock frequencies
* fast and slow, and stop.  Two copies of the dividers run from clocks at the
* two frequencies.  The delay is known from each copy only modulo its input
* period, and the pair fixes it up to the least common multiple of the two.

.param edge=40p source_r=100

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vpd    pd     0 0
Vr1    r1     0 {ratio1*vdd}
Vr0    r0     0 {ratio0*vdd}
Ven    en     0 0
Vtest  test   0 0

* ----------------------------------------------------------------------------
* Clocks, with edges like the oscillator's output
* ----------------------------------------------------------------------------
Vfast  fast_s 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fast-edge} {1/fast})
Rfast  fast_s fast_in {source_r}
Vslow  slow_s 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/slow-edge} {1/slow})
Rslow  slow_s slow_in {source_r}

* ----------------------------------------------------------------------------
* Dividers, loaded by the detector's matched inputs
* ----------------------------------------------------------------------------
xdiv2a vdd 0 fast_in pd fast_half div2
xmmda  vdd 0 fast_half r1 r0 fast_fb mmd
xdiv2b vdd 0 slow_in pd slow_half div2
xmmdb  vdd 0 slow_half r1 r0 slow_fb mmd
xpfd   vdd 0 fast_fb slow_fb en test test up upb dn dnb pfd

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam stop={stop}
.option method=trap
.save v(fast_in) v(fast_fb) v(slow_in) v(slow_fb)
.control
set num_threads=1
tran 5p $&stop 0 10p
wrdata divider.txt v(fast_in) v(fast_fb) v(slow_in) v(slow_fb)
.endc
