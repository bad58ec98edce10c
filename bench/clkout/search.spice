* ----------------------------------------------------------------------------
* search.spice   unloaded oscillator over a list of bands
* ----------------------------------------------------------------------------
* The driver sets stop and step (s), and bands, the length of the list, and
* band_k (0 to 15) for each entry k of it as .csparam lines.  Band b writes
* osc to search_b.txt.

.csparam stop={stop} step={step}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vbuf   vbuf   0 {vdd}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vctrl  vctrl  0 0.85

* band bits as full-swing levels, selected by the 0/1 sources
Vs3    s3     0 0
Vs2    s2     0 0
Vs1    s1     0 0
Vs0    s0     0 0
Bb3    b3     0 v = v(vdd) * v(s3)
Bb2    b2     0 v = v(vdd) * v(s2)
Bb1    b1     0 v = v(vdd) * v(s1)
Bb0    b0     0 v = v(vdd) * v(s0)

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xbias  vdd 0 pd ibias_cp ibias_vco bias
xvco   vdd 0 vctrl ibias_vco pd b3 b2 b1 b0 osc vco

* pump bias sink into a diode, as in the pump
XMcp   ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* The ring sits at its metastable point after the operating point, so one
* ring node is held low there and released at t = 0.
.ic v(xvco.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=trap
.save v(osc)
.control
set num_threads=1
let entry = 0
while entry < bands
  let band = band_$&entry
  let bit3 = floor(band / 8) - 2 * floor(band / 16)
  let bit2 = floor(band / 4) - 2 * floor(band / 8)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit0 = band - 2 * floor(band / 2)
  alter Vs3 dc = $&bit3
  alter Vs2 dc = $&bit2
  alter Vs1 dc = $&bit1
  alter Vs0 dc = $&bit0
  tran $&step $&stop 0 $&step
  wrdata search_{$&band}.txt v(osc)
  destroy all
  let entry = entry + 1
end
.endc
