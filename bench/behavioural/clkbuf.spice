* ----------------------------------------------------------------------------
* clkbuf.spice behavioural output buffer with bypass
* ----------------------------------------------------------------------------
.subckt clkbuf vdd vss in ref bypass pd out

Bdrive drive vss V = v(vdd, vss) * (1 - bit(v(pd, vss), v(vdd, vss)))
+ * (bit(v(bypass, vss), v(vdd, vss)) * bit(v(ref, vss), v(vdd, vss))
+ + (1 - bit(v(bypass, vss), v(vdd, vss))) * bit(v(in, vss), v(vdd, vss)))
Rout drive out 100

* supply load at budget
Rload vdd vss 2160

.func bit(x, supply) = 0.5 * (1 + tanh((x - 0.5*supply) / 0.04))
.ends clkbuf
