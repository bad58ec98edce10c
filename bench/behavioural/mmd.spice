* ----------------------------------------------------------------------------
* mmd.spice    behavioural divide-by-8/9/10 counter
* ----------------------------------------------------------------------------
.subckt mmd vdd vss in ratio1 ratio0 out

* ----------------------------------------------------------------------------
* Count and next state
* ----------------------------------------------------------------------------
Bratio modulus vss V = 8 + 2*bit(v(ratio1, vss), v(vdd, vss)) + bit(v(ratio0, vss), v(vdd, vss))
Bcount count vss V = nint(bit(v(s0, vss), v(vdd, vss)) + 2*bit(v(s1, vss), v(vdd, vss))
+ + 4*bit(v(s2, vss), v(vdd, vss)) + 8*bit(v(s3, vss), v(vdd, vss)))
Bnext next vss V = v(count, vss) + 1 >= nint(v(modulus, vss)) ? 0 : v(count, vss) + 1

Bd0 d0 vss V = v(vdd, vss) * (floor(v(next, vss) + 0.5) - 2*floor((v(next, vss) + 0.5) / 2))
Bd1 d1 vss V = v(vdd, vss) * (floor((v(next, vss) + 0.5) / 2) - 2*floor((v(next, vss) + 0.5) / 4))
Bd2 d2 vss V = v(vdd, vss) * (floor((v(next, vss) + 0.5) / 4) - 2*floor((v(next, vss) + 0.5) / 8))
Bd3 d3 vss V = v(vdd, vss) * (floor((v(next, vss) + 0.5) / 8) - 2*floor((v(next, vss) + 0.5) / 16))
Bdo do vss V = v(next, vss) + 0.5 < floor(v(modulus, vss) / 2 + 0.5) ? v(vdd, vss) : 0

* ----------------------------------------------------------------------------
* State flip-flops, clocked by the input
* ----------------------------------------------------------------------------
* Masters are open while the input is low and slaves while it is high.  The
* output flip-flop retimes the count to the input edge.
Bm0 vss m0 I = (1 - bit(v(in, vss), 0.78*v(vdd, vss))) * (v(d0, vss) - v(m0, vss)) / 1k
Bs0 vss s0 I = bit(v(in, vss), 1.22*v(vdd, vss)) * (v(m0, vss) - v(s0, vss)) / 1k
Bm1 vss m1 I = (1 - bit(v(in, vss), 0.78*v(vdd, vss))) * (v(d1, vss) - v(m1, vss)) / 1k
Bs1 vss s1 I = bit(v(in, vss), 1.22*v(vdd, vss)) * (v(m1, vss) - v(s1, vss)) / 1k
Bm2 vss m2 I = (1 - bit(v(in, vss), 0.78*v(vdd, vss))) * (v(d2, vss) - v(m2, vss)) / 1k
Bs2 vss s2 I = bit(v(in, vss), 1.22*v(vdd, vss)) * (v(m2, vss) - v(s2, vss)) / 1k
Bm3 vss m3 I = (1 - bit(v(in, vss), 0.78*v(vdd, vss))) * (v(d3, vss) - v(m3, vss)) / 1k
Bs3 vss s3 I = bit(v(in, vss), 1.22*v(vdd, vss)) * (v(m3, vss) - v(s3, vss)) / 1k
Bmo vss mo I = (1 - bit(v(in, vss), 0.78*v(vdd, vss))) * (v(do, vss) - v(mo, vss)) / 1k
Bso vss so I = bit(v(in, vss), 1.22*v(vdd, vss)) * (v(mo, vss) - v(so, vss)) / 1k
Cm0 m0 vss 5f
Cs0 s0 vss 5f
Cm1 m1 vss 5f
Cs1 s1 vss 5f
Cm2 m2 vss 5f
Cs2 s2 vss 5f
Cm3 m3 vss 5f
Cs3 s3 vss 5f
Cmo mo vss 5f
Cso so vss 5f

* Each latch node is pulled weakly to its nearest rail, which holds its state
* while the latch is closed.  The resistors define it at the operating point.
Bholdm0     vss m0     I = (v(vdd, vss) * bit(v(m0, vss), v(vdd, vss)) - v(m0, vss)) / 20k
Bholds0     vss s0     I = (v(vdd, vss) * bit(v(s0, vss), v(vdd, vss)) - v(s0, vss)) / 20k
Bholdm1     vss m1     I = (v(vdd, vss) * bit(v(m1, vss), v(vdd, vss)) - v(m1, vss)) / 20k
Bholds1     vss s1     I = (v(vdd, vss) * bit(v(s1, vss), v(vdd, vss)) - v(s1, vss)) / 20k
Bholdm2     vss m2     I = (v(vdd, vss) * bit(v(m2, vss), v(vdd, vss)) - v(m2, vss)) / 20k
Bholds2     vss s2     I = (v(vdd, vss) * bit(v(s2, vss), v(vdd, vss)) - v(s2, vss)) / 20k
Bholdm3     vss m3     I = (v(vdd, vss) * bit(v(m3, vss), v(vdd, vss)) - v(m3, vss)) / 20k
Bholds3     vss s3     I = (v(vdd, vss) * bit(v(s3, vss), v(vdd, vss)) - v(s3, vss)) / 20k
Bholdmo     vss mo     I = (v(vdd, vss) * bit(v(mo, vss), v(vdd, vss)) - v(mo, vss)) / 20k
Bholdso     vss so     I = (v(vdd, vss) * bit(v(so, vss), v(vdd, vss)) - v(so, vss)) / 20k
Rm0     m0     vss 1g
Rs0     s0     vss 1g
Rm1     m1     vss 1g
Rs1     s1     vss 1g
Rm2     m2     vss 1g
Rs2     s2     vss 1g
Rm3     m3     vss 1g
Rs3     s3     vss 1g
Rmo     mo     vss 1g
Rso     so     vss 1g

Bout out vss V = v(vdd, vss) * bit(v(so, vss), v(vdd, vss))

* supply load at budget
Rload vdd vss 5.4k

.func bit(x, supply) = 0.5 * (1 + tanh((x - 0.5*supply) / 0.04))
.ends mmd
