* ----------------------------------------------------------------------------
* pfd.spice    unit testbench of the phase-frequency detector
* ----------------------------------------------------------------------------

.include corner.spice
.include ../../ip/pfd.spice

.option method=trap

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------

Vdd    vdd      0        {vdd}
Vss    vss      0        0
Ven    en       0        pwl(0 0 30n 0 30.1n {vdd} 240n {vdd} 240.1n 0)
Vtup   test_up  0        pwl(0 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0)
Vtdn   test_dn  0        pwl(0 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0)

* ----------------------------------------------------------------------------
* clock sources
* ----------------------------------------------------------------------------

* Edges held in reset (5, 25 ns), aligned (45, 65), fb 2 ns late (85, 105),
* fb 2 ns early (125, 145), aligned (165), fb 100 ps late (185), test up
* (205 to 235) and test down with en low (245 to 285).
Vrefs  ref_s    0        pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vfbs   fb_s     0        pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd}
+ 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 87n 0 87.1n {vdd}
+ 97n {vdd} 97.1n 0 107n 0 107.1n {vdd} 117n {vdd} 117.1n 0 123n 0 123.1n {vdd} 133n {vdd}
+ 133.1n 0 143n 0 143.1n {vdd} 153n {vdd} 153.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0
+ 185.1n 0 185.2n {vdd} 195.1n {vdd} 195.2n 0 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0 225n 0 225.1n {vdd}
+ 235n {vdd} 235.1n 0 245n 0 245.1n {vdd} 255n {vdd} 255.1n 0 265n 0 265.1n {vdd} 275n {vdd}
+ 275.1n 0 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0)
Rref   ref_s    ref      500
Rfb    fb_s     fb       500

* ----------------------------------------------------------------------------
* device under test and pump switch loads
* ----------------------------------------------------------------------------

Xpfd   vdd vss ref fb en test_up test_dn up upb dn dnb pfd
Cup    up       0        30f
Cupb   upb      0        30f
Cdn    dn       0        30f
Cdnb   dnb      0        30f

* second copy with the loads split to the ends of the 20 to 40 fF range
Vdd2   vdd2     0        {vdd}
Xpfd2  vdd2 vss ref fb en test_up test_dn up2 upb2 dn2 dnb2 pfd
Cup2   up2      0        20f
Cupb2  upb2     0        40f
Cdn2   dn2      0        20f
Cdnb2  dnb2     0        40f

.tran 2p 300n 0 5p

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------

* held in reset
.meas tran up_held_max     max v(up)  from=1n   to=30n
.meas tran dn_held_max     max v(dn)  from=1n   to=30n

* reset pulse, aligned edges
.meas tran reset_up        trig v(up)  val={vdd/2} rise=1 td=60n targ v(up)  val={vdd/2} fall=1 td=60n
.meas tran reset_dn        trig v(dn)  val={vdd/2} rise=1 td=60n targ v(dn)  val={vdd/2} fall=1 td=60n

* complementary alignment, aligned edges
.meas tran upb_dn_on       trig v(dn)  val={vdd/2} rise=1 td=60n targ v(upb) val={vdd/2} fall=1 td=60n
.meas tran upb_dn_off      trig v(dn)  val={vdd/2} fall=1 td=60n targ v(upb) val={vdd/2} rise=1 td=60n
.meas tran up_dnb_on       trig v(dnb) val={vdd/2} fall=1 td=60n targ v(up)  val={vdd/2} rise=1 td=60n
.meas tran up_dnb_off      trig v(dnb) val={vdd/2} rise=1 td=60n targ v(up)  val={vdd/2} fall=1 td=60n
.meas tran up_upb_on       trig v(up)  val={vdd/2} rise=1 td=60n targ v(upb) val={vdd/2} fall=1 td=60n

* complementary alignment, split loads
.meas tran split_on        trig v(dn2)  val={vdd/2} rise=1 td=60n targ v(upb2) val={vdd/2} fall=1 td=60n
.meas tran split_off       trig v(dn2)  val={vdd/2} fall=1 td=60n targ v(upb2) val={vdd/2} rise=1 td=60n

* fb late by 2 ns
.meas tran lag_up          trig v(up)  val={vdd/2} rise=1 td=100n targ v(up)  val={vdd/2} fall=1 td=100n
.meas tran lag_dn          trig v(dn)  val={vdd/2} rise=1 td=100n targ v(dn)  val={vdd/2} fall=1 td=100n

* fb early by 2 ns
.meas tran lead_up         trig v(up)  val={vdd/2} rise=1 td=140n targ v(up)  val={vdd/2} fall=1 td=140n
.meas tran lead_dn         trig v(dn)  val={vdd/2} rise=1 td=140n targ v(dn)  val={vdd/2} fall=1 td=140n

* fb late by 100 ps, no dead zone
.meas tran near_up         trig v(up)  val={vdd/2} rise=1 td=180n targ v(up)  val={vdd/2} fall=1 td=180n
.meas tran near_dn         trig v(dn)  val={vdd/2} rise=1 td=180n targ v(dn)  val={vdd/2} fall=1 td=180n

* test up with en high, test down with en low
.meas tran tup_up_min      min v(up)  from=202n to=240n
.meas tran tup_dn_max      max v(dn)  from=202n to=240n
.meas tran tup_upb_max     max v(upb) from=202n to=240n
.meas tran tdn_dn_min      min v(dn)  from=252n to=290n
.meas tran tdn_up_max      max v(up)  from=252n to=290n
.meas tran tdn_dnb_max     max v(dnb) from=252n to=290n

* supply power at 50 MHz, aligned edges
.meas tran power_uw        avg par('-i(Vdd)*vdd*1e6') from=160n to=180n

.control
set num_threads=1
run
.endc

.end
