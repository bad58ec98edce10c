* ----------------------------------------------------------------------------
* pump.spice   static phase error and vctrl impedance at each point
* ----------------------------------------------------------------------------
* The driver sets icp (the pump code) and offset_low and offset_high (fb
* edge minus ref edge) as .param values, and count and point0 onwards, the
* control voltages, as .csparam values.  vctrl is held through Rhold at each
* point in turn.  One transient a point runs a warm-up cycle at offset_low
* and cycles at offset_low and offset_high, whose charges give a slope and a
* first zero.  The run then pauses, fb's last edge is moved to that zero,
* and the charge of that cycle over the slope corrects it, because the net
* charge bends at zero offset, where UP and DN swap which is longer.  Each
* point writes the current into vctrl to pfdcp_current<index>.txt.  An ac
* run a point then takes the impedance at vctrl with the pump idle and vctrl
* held only through 1 MOhm, which sets the operating point.
* The detector is held in reset at the operating point, where its latches
* could otherwise settle with both outputs high.
* The sources take their fixed values as literals in these forms, because
* ngspice reads a value through .param, or 70p in place of 7e-11, as a
* slightly different double, which moves the results in their last digits.

* ref timing, as in the sources below, and fb rising edges, warm-up first
.param period=20n edge=70p first_edge=2n
.param fb0={first_edge+offset_low}           fb1={first_edge+period+offset_low}
.param fb2={first_edge+2*period+offset_high} fb3={first_edge+3*period+offset_high}
.param fall={period/2}

* The run pauses pause_after past the offset_high cycle's window, before the
* earliest zero that fb can take.
.param pause_after=1n

* control script copies of the times, for fb's wave at each point and the
* measure windows
.csparam supply={vdd} fref={1/period} span={offset_high-offset_low}
.csparam offset_low={offset_low}
.csparam rise0={fb0} top0={fb0+edge} fall0={fb0+fall} bottom0={fb0+fall+edge}
.csparam rise1={fb1} top1={fb1+edge} fall1={fb1+fall} bottom1={fb1+fall+edge}
.csparam rise2={fb2} top2={fb2+edge} fall2={fb2+fall} bottom2={fb2+fall+edge}
.csparam rise3={fb3} top3={fb3+edge} fall3={fb3+fall} bottom3={fb3+fall+edge}
.csparam last={first_edge+3*period} edge={edge} fall={fall} fall_edge={fall+edge}
.csparam window1={first_edge+0.5*period} window2={first_edge+1.5*period}
.csparam window3={first_edge+2.5*period} window4={first_edge+3.5*period}
.csparam pause={first_edge+2.5*period+pause_after} stop={first_edge+3.5*period+0.1n}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Ven    en      0 pwl(0 0 1e-09 0 1.07e-09 {vdd})
Vtup   test_up 0 0
Vtdn   test_dn 0 0
Vpre   preset  0 0
Vi5    icp5    0 {vdd * (floor(icp / 32) - 2 * floor(icp / 64))}
Vi4    icp4    0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
Vi3    icp3    0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
Vi2    icp2    0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
Vi1    icp1    0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
Vi0    icp0    0 {vdd * (icp - 2 * floor(icp / 2))}
Vhold  hold    0 0
Rhold  hold    vctrl 1m
Iac    0       vctrl dc 0 ac 1

* ----------------------------------------------------------------------------
* ref and fb, from an inverter through its output resistance
* ----------------------------------------------------------------------------
Vref   ref_s   0 pulse(0 {vdd} 2e-09 7e-11 7e-11 9.93e-09 2e-08)
Rref   ref_s   ref 100

* The control script sets fb's wave and Vhold again at each point.
Vfb    fb_s    0 pwl(0 0
+                    {fb0} 0 {fb0+edge} {vdd} {fb0+fall} {vdd} {fb0+fall+edge} 0
+                    {fb1} 0 {fb1+edge} {vdd} {fb1+fall} {vdd} {fb1+fall+edge} 0
+                    {fb2} 0 {fb2+edge} {vdd} {fb2+fall} {vdd} {fb2+fall+edge} 0
+                    {fb3} 0 {fb3+edge} {vdd} {fb3+fall} {vdd} {fb3+fall+edge} 0)
Rfb    fb_s    fb 100

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd 0 0 ibias_cp ibias_vco bias
xpfd   vdd 0 ref fb en test_up test_dn up upb dn dnb pfd
xcp    vdd 0 ibias_cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl cp
xlpf   vdd 0 vctrl preset lpf

* The powered-down oscillator stands in as its bias branch and the gates on
* it, which takes 40% off the CPU of the charge runs.  Its input pair
* carries no gate current in the kit's models, so on vctrl it is a
* capacitance, which at 50 MHz the ac runs with and without it put at 42 fF
* (tt).
XMB0   ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB1   ibias_vco 0         vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB3   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB4   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB7   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQ10  0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2
Cvin   vctrl 0 42f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The options are the gain deck's.  At the default reltol the zero of the
* 0.48 V point read -125 ps against -147 ps (tt).
.option method=trap chgtol=3e-17 reltol=2e-4
.save i(Vhold) v(vctrl)
.control
set num_threads=1

* The moved fb edge passes through $& substitution, whose numdgt digits set
* its resolution.  A sign-off run folder sets 10 as well.
set numdgt=10

* charge runs
* Measures live in the plot of their run, so they travel as variables.
set index = 0
while $index < $&count
  let volts = point{$index}
  alter Vhold dc = $&volts
  alter @Vfb[pwl] = [ 0 0 $&rise0 0 $&top0 $&supply $&fall0 $&supply $&bottom0 0
+                     $&rise1 0 $&top1 $&supply $&fall1 $&supply $&bottom1 0
+                     $&rise2 0 $&top2 $&supply $&fall2 $&supply $&bottom2 0
+                     $&rise3 0 $&top3 $&supply $&fall3 $&supply $&bottom3 0 ]
  stop when time > $&pause
  tran 5e-12 $&stop 0 1e-10
  delete all
  meas tran q_{$index}_0 integ i(Vhold) from=$&window1 to=$&window2
  meas tran q_{$index}_1 integ i(Vhold) from=$&window2 to=$&window3
  let charge_low = q_{$index}_0
  let charge_high = q_{$index}_1
  set charge_low = $&charge_low
  set charge_high = $&charge_high
  let slope = (($charge_high) - ($charge_low)) / $&span
  let guess = $&offset_low - ($charge_low) / slope
  set pump_gain = $&slope
  set first_zero = $&guess

  * last fb edge moved to the first zero
  let moved_rise = $&last + guess
  let moved_top = $&last + guess + $&edge
  let moved_fall = $&last + guess + $&fall
  let moved_bottom = $&last + guess + $&fall_edge
  alter @Vfb[pwl] = [ 0 0 $&rise0 0 $&top0 $&supply $&fall0 $&supply $&bottom0 0
+                     $&rise1 0 $&top1 $&supply $&fall1 $&supply $&bottom1 0
+                     $&rise2 0 $&top2 $&supply $&fall2 $&supply $&bottom2 0
+                     $&moved_rise 0 $&moved_top $&supply $&moved_fall $&supply $&moved_bottom 0 ]
  resume
  meas tran q_{$index}_2 integ i(Vhold) from=$&window3 to=$&window4
  let zero = $first_zero - q_{$index}_2 / ($pump_gain)
  print zero
  wrdata pfdcp_current{$index}.txt i(Vhold)
  let next = $index + 1
  set index = $&next
end

* impedance at vctrl, pump idle
alter Rhold = 1meg
set index = 0
while $index < $&count
  let volts = point{$index}
  alter Vhold dc = $&volts
  ac lin 1 $&fref $&fref
  let impedance_{$index} = mag(v(vctrl))
  print impedance_{$index}
  let next = $index + 1
  set index = $&next
end
.endc
