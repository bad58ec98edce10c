* ----------------------------------------------------------------------------
* gain.spice   pump pulse gain and DC currents at one point
* ----------------------------------------------------------------------------
* The pump deck without its aligned run.  The driver sets hold (the control
* voltage), icp5 to icp0 (0 or 1) and offset_low and offset_high, the fb edge
* minus the ref edge of the two charge runs.  A slope over three evenly spaced
* offsets depends on the outer two alone.  Circuit, sources, options and the
* order of the runs are the pump deck's, so these runs give its charges and a
* mismatch sample draws the same values.
* Each code runs in a session of its own.  An alter of the code sources, even
* to the values they hold, moves the pulse gain by up to 0.2% at ss.

.param period=20n edge=70p first_edge=3n source_r=100 en_release=1n
.param hold_r=1m div_load=5f

.csparam supply={vdd} half={vdd/2}
.csparam delay_low={first_edge+offset_low} delay_high={first_edge+offset_high}
.csparam edge={edge} high={period/2-edge} period={period}
.csparam stop={first_edge+1.5*period+0.1n}
.csparam window_from={first_edge+0.5*period} window_to={first_edge+1.5*period}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Ven    en      0 pwl(0 0 {en_release} 0 {en_release+edge} {vdd})
Vtup   test_up 0 0
Vtdn   test_dn 0 0
Vpre   preset  0 0
Vi5    i5      0 {icp5*vdd}
Vi4    i4      0 {icp4*vdd}
Vi3    i3      0 {icp3*vdd}
Vi2    i2      0 {icp2*vdd}
Vi1    i1      0 {icp1*vdd}
Vi0    i0      0 {icp0*vdd}
Vhold  held    0 {hold}
Rhold  held    vctrl {hold_r}

* ----------------------------------------------------------------------------
* ref and fb, from an inverter through its output resistance
* ----------------------------------------------------------------------------
Vref   ref_s   0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
Rref   ref_s   ref {source_r}
Vfb    fb_s    0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
Rfb    fb_s    fb {source_r}

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd 0 0 ibias_cp ibias_vco bias
xpfd   vdd 0 ref fb en test_up test_dn up upb dn dnb pfd
xcp    vdd 0 ibias_cp up upb dn dnb i5 i4 i3 i2 i1 i0 vctrl cp
xlpf   vdd 0 vctrl preset lpf
xvco   vdd 0 vctrl ibias_vco vdd vdd 0 0 0 osc vco
Cdiv   osc 0 {div_load}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The default charge tolerance (10 fC) is far above the charges measured
* here.  At the default reltol the pulse gain moves by up to 10% with the
* options of the run; at 1e-4 it agrees with 1e-5 within 0.1%.
.option method=trap chgtol=1e-17 reltol=1e-4
.save i(Vhold) v(up) v(dn)
.control
set num_threads=1

* forced currents, detector held in reset
alter Vtup dc = $&supply
op
let up_dc = i(Vhold)
print up_dc
alter Vtup dc = 0
alter Vtdn dc = $&supply
op
let dn_dc = -i(Vhold)
print dn_dc
alter Vtdn dc = 0

* charge runs
alter @Vfb[pulse] = [ 0 $&supply $&delay_low $&edge $&edge $&high $&period ]
tran 5p $&stop 0 100p
meas tran charge_low integ i(Vhold) from=$&window_from to=$&window_to
alter @Vfb[pulse] = [ 0 $&supply $&delay_high $&edge $&edge $&high $&period ]
tran 5p $&stop 0 100p
meas tran charge_high integ i(Vhold) from=$&window_from to=$&window_to
.endc
