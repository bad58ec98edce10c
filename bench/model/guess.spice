* ----------------------------------------------------------------------------
* guess.spice  operating point of one tuning point
* ----------------------------------------------------------------------------
* The driver sets band (0 to 15), vctrl (V) and celsius (C).  The node
* voltages go to tuning_guess.raw, from which the driver takes the .nodeset
* guesses of vco.spice.

.csparam band={band} vctrl={vctrl} celsius={celsius}

.include oscillator.spice

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(xvco.n3)
.control
set num_threads=1
let bit3 = floor(band / 8) - 2 * floor(band / 16)
let bit2 = floor(band / 4) - 2 * floor(band / 8)
let bit1 = floor(band / 2) - 2 * floor(band / 4)
let bit0 = band - 2 * floor(band / 2)
option temp = $&celsius
alter Vs3 dc = $&bit3
alter Vs2 dc = $&bit2
alter Vs1 dc = $&bit1
alter Vs0 dc = $&bit0
alter Vctrl dc = $&vctrl
save all
op
set filetype=ascii
write tuning_guess.raw
.endc
