* ----------------------------------------------------------------------------
* cp.spice     behavioural charge pump with 6-bit current code
* ----------------------------------------------------------------------------
.subckt cp vdd vss ibias up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl

* bias consumer
Rbias vdd ibias 100k

* pump current from the code, 3.125 uA a step
Bicp icp vss V = 3.125u * (32*bit(v(icp5, vss), v(vdd, vss)) + 16*bit(v(icp4, vss), v(vdd, vss))
+ + 8*bit(v(icp3, vss), v(vdd, vss)) + 4*bit(v(icp2, vss), v(vdd, vss))
+ + 2*bit(v(icp1, vss), v(vdd, vss)) + bit(v(icp0, vss), v(vdd, vss)))

* sources, saturated away from the rails
Bup vdd vctrl I = v(icp, vss) * bit(v(up, vss), v(vdd, vss)) * tanh(max(v(vdd, vctrl), 0) / 0.15)
Bdn vctrl vss I = v(icp, vss) * bit(v(dn, vss), v(vdd, vss)) * tanh(max(v(vctrl, vss), 0) / 0.15)

* supply load at budget
Rload vdd vss 8.1k

.func bit(x, supply) = 0.5 * (1 + tanh((x - 0.5*supply) / 0.04))
.ends cp
