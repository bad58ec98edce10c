* ----------------------------------------------------------------------------
* edge.spice   noise and slope of one logic stage at its switching point
* ----------------------------------------------------------------------------
* The stage is the minimum inverter of the detector and divider (0.42 / 0.84
* um at 0.15 um) with a fanout of two and 2 fF of wire.  One copy is driven
* by a source at its switching threshold, which a self-biased copy gives at
* the operating point, for .noise.  A chain of the same stages, driven by a
* real edge through a source resistance, gives the slope at the switching
* point of its third stage.  The driver sets nothing.

.param edge=70p source_r=100 period=2n

.subckt stage in out vdd
XMN   out  in  0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP   out  in  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Cw    out  0   2f
.ends stage

Vdd    vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Threshold and noise copies
* ----------------------------------------------------------------------------
Xself  self  self  vdd stage
Vbias  nin   0     dc {vdd/2} ac 0
Xnoise nin   nout  vdd stage
Xnl1   nout  nl1   vdd stage
Xnl2   nout  nl2   vdd stage

* ----------------------------------------------------------------------------
* Edge chain
* ----------------------------------------------------------------------------
Vsrc   src  0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
Rsrc   src  a {source_r}
X1     a    b    vdd stage
X1l    a    b1   vdd stage
X2     b    c    vdd stage
X2l    b    c1   vdd stage
X3     c    d    vdd stage
X3l    c    d1   vdd stage
X4     d    e    vdd stage
X4l    d    e1   vdd stage
X5     e    f    vdd stage

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Sparse, because KLU gives wrong .noise results in this ngspice.
.option sparse method=trap
.csparam low={0.4*vdd} high={0.6*vdd}
.control
set num_threads=1

* threshold, then the stage held there
op
let threshold = v(self)
print threshold
alter Vbias dc = threshold
op
let bias_out = v(nout)
print bias_out
noise v(nout) Vbias dec 20 1k 100g
setplot previous
wrdata edge_noise.txt onoise_spectrum inoise_spectrum

* slope between 40 and 60% of the supply, both edges of the third stage
tran 0.5p 2.4n
meas tran rise_low when v(d)=$&low rise=1
meas tran rise_high when v(d)=$&high rise=1
meas tran fall_high when v(d)=$&high fall=1
meas tran fall_low when v(d)=$&low fall=1
let rise_slope = ($&high - $&low) / (rise_high - rise_low)
let fall_slope = ($&high - $&low) / (fall_low - fall_high)
print rise_slope fall_slope
.endc
