* ----------------------------------------------------------------------------
* lpf.spice    behavioural loop filter with C1 preset
* ----------------------------------------------------------------------------
.subckt lpf vdd vss vctrl preset

R1   vctrl c1node 5k
C1   c1node vss   100p
C2   vctrl  vss   4.3p

* preset to 0.85 V at 1.8 V through 1 kOhm
Bpreset vss c1node I = 0.5 * (1 + tanh((v(preset, vss) - 0.5*v(vdd, vss)) / 0.04))
+ * (0.85/1.8 * v(vdd, vss) - v(c1node, vss)) / 1k
.ends lpf
