* ----------------------------------------------------------------------------
* pump.spice   pump charge against detector pulse width at one point
* ----------------------------------------------------------------------------
* The driver sets hold (the control voltage), icp5 to icp0 (0 or 1) and
* offset0 to offset2, the fb edge minus the ref edge of each charge run.
* vctrl is held through a small resistor, so the charge into the holding
* source over the second reference cycle is the pump's net charge, leakage of
* the filter and the oscillator input included.  The oscillator is powered
* down, because its ring would set the time step, and its input still loads
* vctrl.
* The first edges come 2 ns after en rises, so an fb edge 1 ns early still
* finds the detector enabled.

.param period=20n edge=70p first_edge=3n source_r=100 en_release=1n
.param hold_r=1m div_load=5f

.csparam supply={vdd} half={vdd/2}
.csparam delay0={first_edge+offset0} delay1={first_edge+offset1} delay2={first_edge+offset2}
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
alter @Vfb[pulse] = [ 0 $&supply $&delay0 $&edge $&edge $&high $&period ]
tran 5p $&stop 0 100p
meas tran charge0 integ i(Vhold) from=$&window_from to=$&window_to
meas tran up_width0 trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_width0 trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
alter @Vfb[pulse] = [ 0 $&supply $&delay1 $&edge $&edge $&high $&period ]
tran 5p $&stop 0 100p
meas tran charge1 integ i(Vhold) from=$&window_from to=$&window_to
meas tran up_width1 trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_width1 trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
alter @Vfb[pulse] = [ 0 $&supply $&delay2 $&edge $&edge $&high $&period ]
tran 5p $&stop 0 100p
meas tran charge2 integ i(Vhold) from=$&window_from to=$&window_to
meas tran up_width2 trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_width2 trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
.endc
