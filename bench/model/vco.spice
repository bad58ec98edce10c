* ----------------------------------------------------------------------------
* vco.spice    tuning curves of the oscillator bands, one session
* ----------------------------------------------------------------------------
* The driver sets points, the length of the list, and for each point k of
* it band_k (0 to 15), vctrl_k (V), celsius_k (C), stop_k and step_k (s) as
* .csparam lines, and .nodeset guesses from guess.spice.  Point k writes
* the ring node n3 to tuning_k.txt.  Each point starts again from its own
* operating point, so the V-to-I and the fixed current are settled when
* the ring starts.

.include oscillator.spice

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(xvco.n3)
.control
set num_threads=1
let point = 0
while point < points
  let band = band_$&point
  let bit3 = floor(band / 8) - 2 * floor(band / 16)
  let bit2 = floor(band / 4) - 2 * floor(band / 8)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit0 = band - 2 * floor(band / 2)
  let vctrl = vctrl_$&point
  let celsius = celsius_$&point
  let stop = stop_$&point
  let step = step_$&point
  option temp = $&celsius
  alter Vs3 dc = $&bit3
  alter Vs2 dc = $&bit2
  alter Vs1 dc = $&bit1
  alter Vs0 dc = $&bit0
  alter Vctrl dc = $&vctrl
  tran $&step $&stop 0 $&step
  wrdata tuning_{$&point}.txt v(xvco.n3)
  destroy all
  let point = point + 1
end
.endc
