* ----------------------------------------------------------------------------
* div2.spice   unit testbench of the divide-by-two
* ----------------------------------------------------------------------------

.include corner.spice
.include ../../ip/div2.spice

.option method=trap

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------

* Each copy has its own supply so that its power reads alone.
Vdd1   vdd1     0        {vdd}
Vdd2   vdd2     0        {vdd}
Vdd3   vdd3     0        {vdd}
Vdd4   vdd4     0        {vdd}
Vpd    pd_on    0        {vdd}
Vpdr   pd_rel   0        pwl(0 {vdd} 10n {vdd} 10.05n 0)
Vlow   pd_off   0        0

* ----------------------------------------------------------------------------
* clock sources
* ----------------------------------------------------------------------------

* Edges take 15% of the period, as from the level-restored oscillator tap.
Vin1   in1_s    0        pulse(0 {vdd} 0.2n 375p 375p 875p 2.5n)
Vin2   in2_s    0        pulse(0 {vdd} 0.2n 150p 150p 350p 1n)
Vin3   in3_s    0        pulse(0 {vdd} 0.2n 75p 75p 175p 500p)
Rin1   in1_s    in1      500
Rin2   in2_s    in2      500
Rin3   in3_s    in3      500
Rin4   in3_s    in4      500

* ----------------------------------------------------------------------------
* devices under test with mmd input loads
* ----------------------------------------------------------------------------

* 0.4, 1.0 and 2.0 GHz, then 2.0 GHz with power-down held until 10 ns
X1     vdd1 0 in1 pd_off out1 div2
X2     vdd2 0 in2 pd_off out2 div2
X3     vdd3 0 in3 pd_off out3 div2
X4     vdd4 0 in4 pd_rel out4 div2
Cout1  out1     0        6f
Cout2  out2     0        6f
Cout3  out3     0        6f
Cout4  out4     0        6f

.tran 1p 60n 0 5p

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------

* output period over 8 or 10 cycles after 10 ns, twice the input period
.meas tran period_0g4      trig v(out1) val={vdd/2} rise=1 td=10n targ v(out1) val={vdd/2} rise=9 td=10n
.meas tran period_1g0      trig v(out2) val={vdd/2} rise=1 td=10n targ v(out2) val={vdd/2} rise=11 td=10n
.meas tran period_2g0      trig v(out3) val={vdd/2} rise=1 td=10n targ v(out3) val={vdd/2} rise=11 td=10n
.meas tran period_pd       trig v(out4) val={vdd/2} rise=1 td=20n targ v(out4) val={vdd/2} rise=11 td=20n

* span of 40 output periods at 2 GHz, 40 ns when no edge is missed
.meas tran span_2g0        trig v(out3) val={vdd/2} rise=1 td=10n targ v(out3) val={vdd/2} rise=41 td=10n

* output swing at 2 GHz
.meas tran out_2g0_min     min v(out3) from=10n to=60n
.meas tran out_2g0_max     max v(out3) from=10n to=60n

* held in power-down
.meas tran pd_out_max      max v(out4) from=1n to=10n

* supply power, uW
.meas tran power_0g4_uw    avg par('-i(Vdd1)*vdd*1e6') from=10n to=60n
.meas tran power_1g0_uw    avg par('-i(Vdd2)*vdd*1e6') from=10n to=60n
.meas tran power_2g0_uw    avg par('-i(Vdd3)*vdd*1e6') from=10n to=60n
.meas tran power_pd_uw     avg par('-i(Vdd4)*vdd*1e6') from=2n to=10n

.control
set num_threads=1
run
.endc

.end
