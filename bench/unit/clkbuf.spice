* ----------------------------------------------------------------------------
* clkbuf.spice   unit testbench of the output clock buffer
* ----------------------------------------------------------------------------
.include corner.spice
.include ../../ip/clkbuf.spice

.param tclk    = 1n
.param tslow   = 1.25n
.param tedge   = 50p
.param rsource = 500

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
Vrun  vdd_run  0 {vdd}
Vbyp  vdd_byp  0 {vdd}
Vpd   vdd_pd   0 {vdd}
Vslow vdd_slow 0 {vdd}
Vhigh high     0 {vdd}

* 50 % square with the level-restored oscillator's edges and output resistance
Vclk  clk_src  0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clk_src  clk {rsource}
Vslw  slow_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tslow/2-tedge} {tslow})
Rslw  slow_src slow {rsource}
Vref  ref      0 pulse(0 {vdd} 2n 1n 1n 9n 20n)

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* running at 1.0 GHz, bypassed, powered down, running at 0.8 GHz
Xrun  vdd_run  0 clk  ref 0    0    out_run  clkbuf
Xbyp  vdd_byp  0 clk  ref high 0    out_byp  clkbuf
Xpd   vdd_pd   0 clk  ref 0    high out_pd   clkbuf
Xslow vdd_slow 0 slow ref 0    0    out_slow clkbuf

Cload_run  out_run  0 100f
Cload_byp  out_byp  0 100f
Cload_pd   out_pd   0 100f
Cload_slow out_slow 0 100f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.option method=trap
.tran 2p 45n

* duty, delay and edges at 1.0 GHz, from cycles 10 and 30
.meas tran rise_a  when v(out_run)={vdd/2} rise=10
.meas tran fall_a  when v(out_run)={vdd/2} fall=10
.meas tran rise_b  when v(out_run)={vdd/2} rise=30
.meas tran fall_b  when v(out_run)={vdd/2} fall=30
.meas tran duty_pct param='100*(fall_b-rise_b+fall_a-rise_a)/2/((rise_b-rise_a)/20)'
.meas tran tpd_rise trig v(clk) val={vdd/2} rise=10 targ v(out_run) val={vdd/2} rise=10
.meas tran tpd_fall trig v(clk) val={vdd/2} fall=10 targ v(out_run) val={vdd/2} fall=10
.meas tran tr20_80  trig v(out_run) val={0.2*vdd} rise=10 targ v(out_run) val={0.8*vdd} rise=10
.meas tran tf80_20  trig v(out_run) val={0.8*vdd} fall=10 targ v(out_run) val={0.2*vdd} fall=10
.meas tran delay_rise_ps param='tpd_rise*1e12'
.meas tran delay_fall_ps param='tpd_fall*1e12'
.meas tran rise_ps       param='tr20_80*1e12'
.meas tran fall_ps       param='tf80_20*1e12'
.meas tran irun avg i(Vrun) from=10n to=30n
.meas tran power_mw param='-irun*vdd*1e3'

* duty at 0.8 GHz, from cycles 10 and 30
.meas tran slow_rise_a when v(out_slow)={vdd/2} rise=10
.meas tran slow_fall_a when v(out_slow)={vdd/2} fall=10
.meas tran slow_rise_b when v(out_slow)={vdd/2} rise=30
.meas tran slow_fall_b when v(out_slow)={vdd/2} fall=30
.meas tran duty_0g8_pct param='100*(slow_fall_b-slow_rise_b+slow_fall_a-slow_rise_a)/2/((slow_rise_b-slow_rise_a)/20)'

* bypass: one rising edge per reference period
.meas tran byp_rise_a when v(out_byp)={vdd/2} rise=1
.meas tran byp_rise_b when v(out_byp)={vdd/2} rise=2
.meas tran byp_fall_a when v(out_byp)={vdd/2} fall=1
.meas tran bypass_period_ns param='(byp_rise_b-byp_rise_a)*1e9'
.meas tran bypass_duty_pct  param='100*(byp_fall_a-byp_rise_a)/(byp_rise_b-byp_rise_a)'

* power-down: output stays low, supply leaks only
.meas tran vpd_max max v(out_pd) from=5n to=45n
.meas tran pd_out_max_mv param='vpd_max*1e3'
.meas tran ipd avg i(Vpd) from=5n to=45n
.meas tran pd_power_uw param='-ipd*vdd*1e6'

.control
set num_threads=1
.endc
.end
