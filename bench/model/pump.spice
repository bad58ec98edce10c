* ----------------------------------------------------------------------------
* pump.spice   pump charge against detector pulse width at one code
* ----------------------------------------------------------------------------
* The driver sets icp5 to icp0 (0 or 1), offset0 to offset3, the fb edge
* minus the ref edge of the four measured offsets, and as .csparam lines
* points, hold_0 to hold_(points-1) (the control voltages), droop (the index
* of the hold that also runs the droop cycles, or -1) and droop_low and
* droop_high (the droop offsets).  Each hold runs one transient of two
* warm-up cycles at offset1, then cycles at offset1, offset0, offset2,
* offset0 again and offset3, each integrated over its own reference period
* from the middle of the cycle before.  The driver takes the mean of the two
* offset0 cycles, which cancels a steady drift of the charge from cycle to
* cycle in the slope.  offset3 lies on the DN side beyond the bend of the
* net charge at aligned edges, where the loop locks at low codes.  That drift is about 0.05 fC a cycle at tt and code 16, and at
* ss the second cycle after the operating point still sits about 0.1 fC
* below the later ones, so nothing is measured before the third.  The droop
* hold runs on with cycles at droop_low, droop_high and droop_low again,
* whose charges against the aligned cycle's give the droop.
* vctrl is held through a small resistor, so the charge into the holding
* source is the pump's net charge, the leakage of the filter included.  The
* powered-down oscillator stands in as its bias branch and the gates on it,
* which takes 40% off the CPU.  Its input pair carries no gate current in the
* kit's models, so it adds no leakage to vctrl.
* The first edges come 2 ns after en rises, so an fb edge 1 ns early still
* finds the detector enabled.

.param period=20n edge=70p first_edge=3n source_r=100 en_release=1n
.param hold_r=1m

* fb rising edges, warm-up first
.param fb0={first_edge+offset1}          fb1={first_edge+period+offset1}
.param fb2={first_edge+2*period+offset1} fb3={first_edge+3*period+offset0}
.param fb4={first_edge+4*period+offset2} fb5={first_edge+5*period+offset0}
.param fb6={first_edge+6*period+offset3}
.param fb7={first_edge+7*period+droop_low} fb8={first_edge+8*period+droop_high}
.param fb9={first_edge+9*period+droop_low}
.param fall={period/2}

.csparam supply={vdd} half={vdd/2}
.csparam stop={first_edge+6.5*period+0.1n} stop_droop={first_edge+9.5*period+0.1n}
.csparam from2={first_edge+1.5*period} from3={first_edge+2.5*period}
.csparam from4={first_edge+3.5*period} from5={first_edge+4.5*period}
.csparam from6={first_edge+5.5*period} from7={first_edge+6.5*period}
.csparam from8={first_edge+7.5*period} from9={first_edge+8.5*period}
.csparam to9={first_edge+9.5*period}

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
Vhold  held    0 0.85
Rhold  held    vctrl {hold_r}

* ----------------------------------------------------------------------------
* ref and fb, from an inverter through its output resistance
* ----------------------------------------------------------------------------
Vref   ref_s   0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
Rref   ref_s   ref {source_r}
Vfb    fb_s    0 pwl(0 0
+                    {fb0} 0 {fb0+edge} {vdd} {fb0+fall} {vdd} {fb0+fall+edge} 0
+                    {fb1} 0 {fb1+edge} {vdd} {fb1+fall} {vdd} {fb1+fall+edge} 0
+                    {fb2} 0 {fb2+edge} {vdd} {fb2+fall} {vdd} {fb2+fall+edge} 0
+                    {fb3} 0 {fb3+edge} {vdd} {fb3+fall} {vdd} {fb3+fall+edge} 0
+                    {fb4} 0 {fb4+edge} {vdd} {fb4+fall} {vdd} {fb4+fall+edge} 0
+                    {fb5} 0 {fb5+edge} {vdd} {fb5+fall} {vdd} {fb5+fall+edge} 0
+                    {fb6} 0 {fb6+edge} {vdd} {fb6+fall} {vdd} {fb6+fall+edge} 0
+                    {fb7} 0 {fb7+edge} {vdd} {fb7+fall} {vdd} {fb7+fall+edge} 0
+                    {fb8} 0 {fb8+edge} {vdd} {fb8+fall} {vdd} {fb8+fall+edge} 0
+                    {fb9} 0 {fb9+edge} {vdd} {fb9+fall} {vdd} {fb9+fall+edge} 0)
Rfb    fb_s    fb {source_r}

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd 0 0 ibias_cp ibias_vco bias
xpfd   vdd 0 ref fb en test_up test_dn up upb dn dnb pfd
xcp    vdd 0 ibias_cp up upb dn dnb i5 i4 i3 i2 i1 i0 vctrl cp
xlpf   vdd 0 vctrl preset lpf

* powered-down oscillator, bias branch and the gates on it
XMB0   ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB1   ibias_vco 0         vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB3   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB4   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB7   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQ10  0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The default charge tolerance (10 fC) is far above the charges measured
* here, and at the default reltol the pulse gain moves by up to 10% with the
* options of the run.  Against reltol 1e-5 and chgtol 1e-18 these options
* move the pulse gain by 0.03% at tt and 0.16% at ss (code 32, 0.85 V).
* chgtol 1e-16 moved it by a further 0.28% at ss (code 16), and reltol 5e-4
* moved the static phase error of the pfdcp bench at 0.48 V by 3 to 6 ps.
.option method=trap chgtol=3e-17 reltol=2e-4
.save i(Vhold) v(up) v(dn)
.control
set num_threads=1
let point = 0
while point < points
  let hold = hold_$&point
  alter Vhold dc = $&hold

  * forced currents, detector held in reset
  alter Vtup dc = $&supply
  op
  let up_dc_{$&point} = i(Vhold)
  print up_dc_{$&point}
  alter Vtup dc = 0
  alter Vtdn dc = $&supply
  op
  let dn_dc_{$&point} = -i(Vhold)
  print dn_dc_{$&point}
  alter Vtdn dc = 0

  * warm-up and measured cycles
  if point = droop
    tran 5p $&stop_droop 0 100p
  else
    tran 5p $&stop 0 100p
  end
  meas tran charge1_{$&point} integ i(Vhold) from=$&from2 to=$&from3
  meas tran charge0_{$&point} integ i(Vhold) from=$&from3 to=$&from4
  meas tran charge2_{$&point} integ i(Vhold) from=$&from4 to=$&from5
  meas tran charge0_again_{$&point} integ i(Vhold) from=$&from5 to=$&from6
  meas tran charge3_{$&point} integ i(Vhold) from=$&from6 to=$&from7
  meas tran up_width1_{$&point} trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran dn_width1_{$&point} trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  meas tran up_width0_{$&point} trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
  meas tran dn_width0_{$&point} trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
  meas tran up_width2_{$&point} trig v(up) val=$&half rise=5 targ v(up) val=$&half fall=5
  meas tran dn_width2_{$&point} trig v(dn) val=$&half rise=5 targ v(dn) val=$&half fall=5
  if point = droop
    meas tran droop_low integ i(Vhold) from=$&from7 to=$&from8
    meas tran droop_high integ i(Vhold) from=$&from8 to=$&from9
    meas tran droop_low_again integ i(Vhold) from=$&from9 to=$&to9
  end
  destroy all
  let point = point + 1
end
.endc
