* ----------------------------------------------------------------------------
* cp.spice     unit testbench of the charge pump
* ----------------------------------------------------------------------------

.include corner.spice
.include ../../ip/cp.spice

.option method=trap chgtol=1e-17 noinit

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------

Vdd    vdd      0        {vdd}
Ibias  ibias    0        10u
Vi5    icp5     0        {vdd}
Vi4    icp4     0        0
Vi3    icp3     0        0
Vi2    icp2     0        0
Vi1    icp1     0        0
Vi0    icp0     0        0
Vctrl  vctrl    0        0.85

* ----------------------------------------------------------------------------
* switch drive
* ----------------------------------------------------------------------------

* Both phases pulse together for 0.5 ns every 20 ns, as in lock, with 50 ps
* edges behind 100 Ohm.
Vup_s  up_s     0        pulse(0 {vdd} 2n 50p 50p 0.5n 20n)
Vupb_s upb_s    0        pulse({vdd} 0 2n 50p 50p 0.5n 20n)
Vdn_s  dn_s     0        pulse(0 {vdd} 2n 50p 50p 0.5n 20n)
Vdnb_s dnb_s    0        pulse({vdd} 0 2n 50p 50p 0.5n 20n)
Rup    up_s     up       100
Rupb   upb_s    upb      100
Rdn    dn_s     dn       100
Rdnb   dnb_s    dnb      100

* ----------------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------------

Xcp    vdd 0 ibias up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl cp

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------

.control
set num_threads=1

* idle supply and leakage at 0.85 V
op
let vsup = v(vdd)
set vs = $&vsup
let power_uw = -1e6*i(Vdd)*v(vdd)
print power_uw i(Vctrl)

* UP and DN currents over the control window, each switch held on
alter @Vupb_s[pulse] = [ 0 0 2n 50p 50p 0.5n 20n ]
alter @Vup_s[pulse] = [ $vs $vs 2n 50p 50p 0.5n 20n ]
dc Vctrl 0.45 1.25 0.1
let i_up_ua = 1e6*i(Vctrl)
alter @Vupb_s[pulse] = [ $vs 0 2n 50p 50p 0.5n 20n ]
alter @Vup_s[pulse] = [ 0 $vs 2n 50p 50p 0.5n 20n ]
alter @Vdn_s[pulse] = [ $vs $vs 2n 50p 50p 0.5n 20n ]
alter @Vdnb_s[pulse] = [ 0 0 2n 50p 50p 0.5n 20n ]
dc Vctrl 0.45 1.25 0.1
let i_dn_ua = -1e6*i(Vctrl)
let mismatch_pct = 100*(dc1.i_up_ua - i_dn_ua)/i_dn_ua
print dc1.i_up_ua i_dn_ua mismatch_pct
alter @Vdn_s[pulse] = [ 0 $vs 2n 50p 50p 0.5n 20n ]
alter @Vdnb_s[pulse] = [ $vs 0 2n 50p 50p 0.5n 20n ]

* net charge a cycle with aligned pulses (positive = into vctrl)
foreach point 0.65 0.85 1.05
  alter Vctrl dc=$point
  tran 5p 62.1n 0 20p
  meas tran q_net integ i(Vctrl) from=32n to=52n
  echo "at vctrl = $point V"
end
.endc

.end
