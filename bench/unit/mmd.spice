* ----------------------------------------------------------------------------
* mmd.spice    unit testbench of the multi-modulus divider
* ----------------------------------------------------------------------------

.include corner.spice
.include ../../ip/mmd.spice

.option method=trap

* ----------------------------------------------------------------------------
* supplies and ratio codes
* ----------------------------------------------------------------------------

* Each copy has its own supply so that its power reads alone.
Vdd1   vdd1     0        {vdd}
Vdd2   vdd2     0        {vdd}
Vdd3   vdd3     0        {vdd}
Vhi    hi       0        {vdd}
Vlo    lo       0        0

* ----------------------------------------------------------------------------
* clock source
* ----------------------------------------------------------------------------

* Edges take 10% of the period, as from the divide-by-two buffer. The first
* run uses 1.0 GHz and the second 0.2 GHz, chosen by the level on sel.
Vsel   sel      0        1
Vfast  fast_s   0        pulse(0 {vdd} 1n 100p 100p 400p 1n)
Vslow  slow_s   0        pulse(0 {vdd} 1n 500p 500p 2n 5n)
Bclk   clk_s    0        v = v(sel) > 0.5 ? v(fast_s) : v(slow_s)
Rin1   clk_s    in1      500
Rin2   clk_s    in2      500
Rin3   clk_s    in3      500

* ----------------------------------------------------------------------------
* devices under test with pfd input loads
* ----------------------------------------------------------------------------

* ratio codes 0, 1 and 2
X1     vdd1 0 in1 lo lo out1 mmd
X2     vdd2 0 in2 lo hi out2 mmd
X3     vdd3 0 in3 hi lo out3 mmd
Cout1  out1     0        5f
Cout2  out2     0        5f
Cout3  out3     0        5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* input at 1.0 GHz
* ----------------------------------------------------------------------------

tran 2p 80n 0 20p
let half = v(hi)[0] / 2

* division ratio over 5 output periods after 20 ns
meas tran span_r0 trig v(out1) val=$&half rise=1 td=20n targ v(out1) val=$&half rise=6 td=20n
meas tran span_r1 trig v(out2) val=$&half rise=1 td=20n targ v(out2) val=$&half rise=6 td=20n
meas tran span_r2 trig v(out3) val=$&half rise=1 td=20n targ v(out3) val=$&half rise=6 td=20n
let ratio_1g0_r0 = span_r0 / 5n
let ratio_1g0_r1 = span_r1 / 5n
let ratio_1g0_r2 = span_r2 / 5n
print ratio_1g0_r0 ratio_1g0_r1 ratio_1g0_r2

* single periods at both ends of the span, ratio code 2
meas tran period_a trig v(out3) val=$&half rise=1 td=20n targ v(out3) val=$&half rise=2 td=20n
meas tran period_b trig v(out3) val=$&half rise=5 td=20n targ v(out3) val=$&half rise=6 td=20n

* output delay from the input edge that launched it, ratio code 2
meas tran out_edge when v(out3)=$&half rise=1 td=50n
let launch = out_edge - 1n
meas tran in_edge when v(in3)=$&half rise=1 td=$&launch
let out_delay = out_edge - in_edge
print out_delay

* supply power, uW
meas tran current_r2 avg i(Vdd3) from=20n to=80n
let power_1g0_uw = -current_r2 * v(hi)[0] * 1e6
print power_1g0_uw

* ----------------------------------------------------------------------------
* input at 0.2 GHz
* ----------------------------------------------------------------------------

alter Vsel dc = 0
tran 10p 300n 0 100p
let half = v(hi)[0] / 2

* division ratio over 4 output periods after 50 ns
meas tran span_r0 trig v(out1) val=$&half rise=1 td=50n targ v(out1) val=$&half rise=5 td=50n
meas tran span_r1 trig v(out2) val=$&half rise=1 td=50n targ v(out2) val=$&half rise=5 td=50n
meas tran span_r2 trig v(out3) val=$&half rise=1 td=50n targ v(out3) val=$&half rise=5 td=50n
let ratio_0g2_r0 = span_r0 / 20n
let ratio_0g2_r1 = span_r1 / 20n
let ratio_0g2_r2 = span_r2 / 20n
print ratio_0g2_r0 ratio_0g2_r1 ratio_0g2_r2

* supply power, uW
meas tran current_r2 avg i(Vdd3) from=50n to=300n
let power_0g2_uw = -current_r2 * v(hi)[0] * 1e6
print power_0g2_uw
.endc

.end
