* ----------------------------------------------------------------------------
* vco.spice    behavioural oscillator as a phase integrator
* ----------------------------------------------------------------------------
.subckt vco vdd vss vctrl ibias pd band3 band2 band1 band0 out

* bias consumer
Rbias vdd ibias 100k

* ----------------------------------------------------------------------------
* Tuning curve
* ----------------------------------------------------------------------------
* Band frequencies at the 0.85 V preset run from 0.55 to 1.65 GHz in equal
* ratios, and the gain is 37.5% of the band frequency a volt.
Bband band vss V = 8*bit(v(band3, vss), v(vdd, vss)) + 4*bit(v(band2, vss), v(vdd, vss))
+ + 2*bit(v(band1, vss), v(vdd, vss)) + bit(v(band0, vss), v(vdd, vss))
Bfreq freq vss V = 0.55 * pow(3, v(band, vss) / 15) * (1 + 0.375 * (v(vctrl, vss) - 0.85))

* ----------------------------------------------------------------------------
* Phase and output
* ----------------------------------------------------------------------------
* The integrator holds only the phase in excess of 1 GHz, in cycles, so the
* node stays small and its tolerances stay meaningful.  It is off at the
* operating point, where the resistor defines the node.
Bphase vss phase I = time > 0 ? 1n * (1 - bit(v(pd, vss), v(vdd, vss))) * (1e9 * v(freq, vss) - 1e9) : 0
Cphase phase vss 1n
Rphase phase vss 1t
Bout out vss V = v(vdd, vss) * (1 - bit(v(pd, vss), v(vdd, vss)))
+ * 0.5 * (1 + tanh(4 * cos(2 * pi * (1e9 * time + v(phase, vss)))))

* supply load at budget
Rload vdd vss 1080

.func bit(x, supply) = 0.5 * (1 + tanh((x - 0.5*supply) / 0.04))
.ends vco
