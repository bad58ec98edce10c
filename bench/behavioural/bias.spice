* ----------------------------------------------------------------------------
* bias.spice   behavioural bias current sinks
* ----------------------------------------------------------------------------
.subckt bias vdd vss pd ibias_cp ibias_vco

* sinks, off in power-down
* The tanh term takes the current to zero at 0 V so that an open consumer
* cannot drag the port below vss.
Bcp  ibias_cp  vss I = 10u * (1 - stp(v(pd, vss) - 0.5*v(vdd, vss))) * tanh(max(v(ibias_cp, vss), 0) / 0.1)
Bvco ibias_vco vss I = 10u * (1 - stp(v(pd, vss) - 0.5*v(vdd, vss))) * tanh(max(v(ibias_vco, vss), 0) / 0.1)

* supply load at budget
Rload vdd vss 32.4k

.func stp(x) = 0.5 * (1 + tanh(x / 0.04))
.ends bias
