* ----------------------------------------------------------------------------
* div2.spice   behavioural divide-by-2 flip-flop
* ----------------------------------------------------------------------------
.subckt div2 vdd vss in pd out

* ----------------------------------------------------------------------------
* Toggle flip-flop
* ----------------------------------------------------------------------------
* The master is open while the input is low and the slave while it is high.
* The thresholds do not overlap, so no edge races through both latches.
Bmaster vss master I = (1 - bit(v(in, vss), 0.78*v(vdd, vss))) * (v(vdd, vss) - v(slave, vss) - v(master, vss)) / 1k
+ - bit(v(pd, vss), v(vdd, vss)) * v(master, vss) / 1k
Bslave  vss slave  I = bit(v(in, vss), 1.22*v(vdd, vss)) * (v(master, vss) - v(slave, vss)) / 1k
+ - bit(v(pd, vss), v(vdd, vss)) * v(slave, vss) / 1k
Cmaster master vss 5f
Cslave  slave  vss 5f

* Each latch node is pulled weakly to its nearest rail, which holds its state
* while the latch is closed.  The resistors define it at the operating point.
Bholdmaster vss master I = (v(vdd, vss) * bit(v(master, vss), v(vdd, vss)) - v(master, vss)) / 20k
Bholdslave  vss slave  I = (v(vdd, vss) * bit(v(slave, vss), v(vdd, vss)) - v(slave, vss)) / 20k
Rmaster master vss 1g
Rslave  slave  vss 1g

Bout out vss V = v(vdd, vss) * bit(v(slave, vss), v(vdd, vss))

* supply load at budget
Rload vdd vss 8.1k

.func bit(x, supply) = 0.5 * (1 + tanh((x - 0.5*supply) / 0.04))
.ends div2
