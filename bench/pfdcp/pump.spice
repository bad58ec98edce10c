* ----------------------------------------------------------------------------
* pump.spice   pump points, pulse gain and band search in one session
* ----------------------------------------------------------------------------
* The driver sets icp (the pump code of the points), offset_low and
* offset_high (fb edge minus ref edge at the detector) and gain_low and
* gain_high (the same for the pulse-gain runs) as .param values, and as
* .csparam values count and point0 onwards (the control voltages of the
* points), slope_span, impedance_point, gains, gain_point and gain_code0 onwards (the
* codes of the pulse-gain runs), search (1 to run the oscillator) and
* oscillator_settle, oscillator_stop and search_stop (its run times).
*
* Each point runs one transient with vctrl held through Rhold: a cycle at
* offset_low and one at offset_high, then two cycles whose fb edges are
* moved during pauses, each to the zero of the secant through the two cycles
* before it.  The zero is read from the secant through the last two.  The
* net charge bends at zero offset, where UP and DN swap which is longer, so a
* zero far from the first two offsets needs a slope from its own side.  The
* offsets are read where ref and fb reach the detector.  Each point writes
* the current into vctrl to pfdcp_current<index>.txt.  One ac run then takes
* the impedance at vctrl at impedance_point, with the pump idle and vctrl
* held only through 1 MOhm.
*
* Each pulse-gain code runs two operating points with UP and then DN forced,
* and one transient with two warm-up cycles at gain_low and cycles at
* gain_low, gain_high and gain_low again.  The driver takes the mean of the
* two gain_low cycles, which cancels a steady drift of the charge.
* The offsets hold at the detector's pins, where the control script places
* them from the skew that the points measured.
*
* With slope_span above zero each point runs on for two cycles at its zero
* less and plus slope_span, whose charges give the slope of the net charge
* at the zero, the loop's small-signal pump gain where it locks.
*
* With search set, the oscillator of kvco.spice is then loaded from
* pfdcp_oscillator.spice, the band nearest search_target at search_point is
* found by a binary search, and each point's probes, point minus and plus
* probe_span, write kvco_<index>.txt in that band.
*
* The detector is held in reset at each operating point, where its latches
* could otherwise settle with both outputs high.  The reference source takes
* its fixed values as literals, because ngspice reads a value through .param,
* or 70p in place of 7e-11, as a slightly different double.

.param period=20n first_edge=2n pause_after=1n

* falling and rising edge of the fb stage's input, whole swing
.param lead=120p trail=230p

* fb's delay from its source to the detector less ref's (tt)
.param nominal_skew=70p

* control script copies of the times and levels
.csparam supply={vdd} half={vdd/2} fref={1/period} period={period}
.csparam first_edge={first_edge} offset_low={offset_low} offset_high={offset_high}
.csparam gain_low={gain_low} gain_high={gain_high}
.csparam lead={lead} trail={trail} fall={period/2} start_level={vdd} edge_level=0
.csparam window0=0 window1={first_edge+0.5*period} window2={first_edge+1.5*period}
.csparam window3={first_edge+2.5*period} window4={first_edge+3.5*period}
.csparam window5={first_edge+4.5*period}
.csparam window6={first_edge+5.5*period}
.csparam pause1={first_edge+1.5*period+pause_after} pause2={first_edge+2.5*period+pause_after}
.csparam pause3={first_edge+3.5*period+pause_after}
.csparam stop={first_edge+3.5*period+0.1n} gain_stop={first_edge+4.5*period+0.1n}
.csparam slope_stop={first_edge+5.5*period+0.1n}
.csparam unused_edge={first_edge+6*period} nominal_skew={nominal_skew}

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
* ref and fb, driven as in the loop
* ----------------------------------------------------------------------------
* These devices stand after the blocks, so that the mismatch draws of the
* blocks keep the order they had without them.

* ref from the loop bench's source, 100 ps edges through 50 Ohm
Vref   ref_s   0 pulse(0 {vdd} 2e-09 1e-10 1e-10 9.9e-09 2e-08)
Rref   ref_s   ref 50

* fb from a copy of the divider's output stage and its wire load.  The
* source stands for the stage's input, whose 20 to 80% edges in the divider
* take 73 ps falling and 137 ps rising (tt), so fb rises as it falls.  The
* control script sets its wave at each run.
Vfb    fb_in   0 pwl(0 {vdd}
+                    1e-08 {vdd} 2e-08 {vdd} 3e-08 {vdd} 4e-08 {vdd}
+                    5e-08 {vdd} 6e-08 {vdd} 7e-08 {vdd} 8e-08 {vdd}
+                    9e-08 {vdd} 1e-07 {vdd} 1.1e-07 {vdd} 1.2e-07 {vdd}
+                    1.3e-07 {vdd} 1.4e-07 {vdd} 1.5e-07 {vdd} 1.6e-07 {vdd}
+                    1.7e-07 {vdd} 1.8e-07 {vdd} 1.9e-07 {vdd} 2e-07 {vdd}
+                    2.1e-07 {vdd} 2.2e-07 {vdd} 2.3e-07 {vdd} 2.4e-07 {vdd})
XMFN   fb      fb_in   0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the divider's output pull-down
XMFP   fb      fb_in   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the divider's output pull-up
Cfb    fb      0       5f                                                                                 $ the divider's output wire

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The options are the gain deck's, with KLU.  At the default reltol the zero
* of the 0.48 V point read -125 ps against -147 ps (tt).
.option method=trap chgtol=3e-17 reltol=2e-4 klu
.save i(Vhold) v(vctrl) v(ref) v(fb)
.control
set num_threads=1

* The moved fb edges pass through $& substitution, whose numdgt digits set
* their resolution.  A sign-off run folder sets 10 as well.
set numdgt=10

* Source edges are placed for offsets at the detector's pins from the skew,
* fb's delay from its source less ref's, which each point's first cycle
* measures.  The first point starts from nominal_skew.
set skew = $&nominal_skew

* ----------------------------------------------------------------------------
* Pump points
* ----------------------------------------------------------------------------
* Measures live in the plot of their run, so they travel as variables.
set index = 0
while $index < $&count
  let volts = point{$index}
  alter Vhold dc = $&volts

  * cycles at offset_low and offset_high, the next two moved later
  let source0 = $&offset_low - ($skew)
  set source0 = $&source0
  let edge0 = $&first_edge + $&offset_low - ($skew)
  let edge1 = $&first_edge + $&period + $&offset_high - ($skew)
  let edge2 = $&first_edge + 2 * $&period + $&offset_low - ($skew)
  let edge3 = $&first_edge + 3 * $&period + $&offset_low - ($skew)
  let edge4 = $&unused_edge
  let edge5 = $&unused_edge + $&period
  let on0 = edge0 + $&lead
  let on1 = edge1 + $&lead
  let on2 = edge2 + $&lead
  let on3 = edge3 + $&lead
  let on4 = edge4 + $&lead
  let on5 = edge5 + $&lead
  let off0 = edge0 + $&fall
  let off1 = edge1 + $&fall
  let off2 = edge2 + $&fall
  let off3 = edge3 + $&fall
  let off4 = edge4 + $&fall
  let off5 = edge5 + $&fall
  let end0 = off0 + $&trail
  let end1 = off1 + $&trail
  let end2 = off2 + $&trail
  let end3 = off3 + $&trail
  let end4 = off4 + $&trail
  let end5 = off5 + $&trail
  alter @Vfb[pwl] = [ 0 $&start_level
+                      $&edge0 $&start_level $&on0 $&edge_level $&off0 $&edge_level $&end0 $&start_level
+                      $&edge1 $&start_level $&on1 $&edge_level $&off1 $&edge_level $&end1 $&start_level
+                      $&edge2 $&start_level $&on2 $&edge_level $&off2 $&edge_level $&end2 $&start_level
+                      $&edge3 $&start_level $&on3 $&edge_level $&off3 $&edge_level $&end3 $&start_level
+                      $&edge4 $&start_level $&on4 $&edge_level $&off4 $&edge_level $&end4 $&start_level
+                      $&edge5 $&start_level $&on5 $&edge_level $&off5 $&edge_level $&end5 $&start_level ]
  stop when time > $&pause1
  if $&slope_span > 0
    tran 5e-12 $&slope_stop 0 1e-10
  else
    tran 5e-12 $&stop 0 1e-10
  end
  delete all
  meas tran q_{$index}_0 integ i(Vhold) from=$&window0 to=$&window1
  meas tran ref_{$index}_0 when v(ref)=$&half rise=1 td=$&window0
  meas tran fb_{$index}_0 when v(fb)=$&half rise=1 td=$&window0
  let offset_0 = fb_{$index}_0 - ref_{$index}_0
  set offset_0 = $&offset_0
  let charge_0 = q_{$index}_0
  set charge_0 = $&charge_0
  meas tran q_{$index}_1 integ i(Vhold) from=$&window1 to=$&window2
  meas tran ref_{$index}_1 when v(ref)=$&half rise=1 td=$&window1
  meas tran fb_{$index}_1 when v(fb)=$&half rise=1 td=$&window1
  let offset_1 = fb_{$index}_1 - ref_{$index}_1
  set offset_1 = $&offset_1
  let charge_1 = q_{$index}_1
  set charge_1 = $&charge_1
  let skew = offset_0 - ($source0)
  set skew = $&skew

  * third edge at the secant zero of the first two cycles
  let move = ($offset_1) - ($charge_1) * (($offset_1) - ($offset_0)) / (($charge_1) - ($charge_0))
  let edge2 = $&first_edge + 2 * $&period + move - ($skew)
  let on2 = edge2 + $&lead
  let off2 = edge2 + $&fall
  let end2 = off2 + $&trail
  alter @Vfb[pwl] = [ 0 $&start_level
+                      $&edge0 $&start_level $&on0 $&edge_level $&off0 $&edge_level $&end0 $&start_level
+                      $&edge1 $&start_level $&on1 $&edge_level $&off1 $&edge_level $&end1 $&start_level
+                      $&edge2 $&start_level $&on2 $&edge_level $&off2 $&edge_level $&end2 $&start_level
+                      $&edge3 $&start_level $&on3 $&edge_level $&off3 $&edge_level $&end3 $&start_level
+                      $&edge4 $&start_level $&on4 $&edge_level $&off4 $&edge_level $&end4 $&start_level
+                      $&edge5 $&start_level $&on5 $&edge_level $&off5 $&edge_level $&end5 $&start_level ]
  stop when time > $&pause2
  resume
  delete all
  meas tran q_{$index}_2 integ i(Vhold) from=$&window2 to=$&window3
  meas tran ref_{$index}_2 when v(ref)=$&half rise=1 td=$&window2
  meas tran fb_{$index}_2 when v(fb)=$&half rise=1 td=$&window2
  let offset_2 = fb_{$index}_2 - ref_{$index}_2
  set offset_2 = $&offset_2
  let charge_2 = q_{$index}_2
  set charge_2 = $&charge_2

  * fourth edge at the secant zero of the second and third
  let move = ($offset_2) - ($charge_2) * (($offset_2) - ($offset_1)) / (($charge_2) - ($charge_1))
  let edge3 = $&first_edge + 3 * $&period + move - ($skew)
  let on3 = edge3 + $&lead
  let off3 = edge3 + $&fall
  let end3 = off3 + $&trail
  alter @Vfb[pwl] = [ 0 $&start_level
+                      $&edge0 $&start_level $&on0 $&edge_level $&off0 $&edge_level $&end0 $&start_level
+                      $&edge1 $&start_level $&on1 $&edge_level $&off1 $&edge_level $&end1 $&start_level
+                      $&edge2 $&start_level $&on2 $&edge_level $&off2 $&edge_level $&end2 $&start_level
+                      $&edge3 $&start_level $&on3 $&edge_level $&off3 $&edge_level $&end3 $&start_level
+                      $&edge4 $&start_level $&on4 $&edge_level $&off4 $&edge_level $&end4 $&start_level
+                      $&edge5 $&start_level $&on5 $&edge_level $&off5 $&edge_level $&end5 $&start_level ]
  if $&slope_span > 0
    stop when time > $&pause3
  end
  resume
  meas tran q_{$index}_3 integ i(Vhold) from=$&window3 to=$&window4
  meas tran ref_{$index}_3 when v(ref)=$&half rise=1 td=$&window3
  meas tran fb_{$index}_3 when v(fb)=$&half rise=1 td=$&window3
  let offset_3 = fb_{$index}_3 - ref_{$index}_3
  set offset_3 = $&offset_3
  let charge_3 = q_{$index}_3
  set charge_3 = $&charge_3

  * zero from the secant of the last two cycles
  let zero = ($offset_3) - ($charge_3) * (($offset_3) - ($offset_2)) / (($charge_3) - ($charge_2))
  print zero

  * two cycles either side of the zero for its slope
  if $&slope_span > 0
    delete all
    let edge4 = $&first_edge + 4 * $&period + zero - $&slope_span - ($skew)
    let edge5 = $&first_edge + 5 * $&period + zero + $&slope_span - ($skew)
    let on4 = edge4 + $&lead
    let on5 = edge5 + $&lead
    let off4 = edge4 + $&fall
    let off5 = edge5 + $&fall
    let end4 = off4 + $&trail
    let end5 = off5 + $&trail
    alter @Vfb[pwl] = [ 0 $&start_level
+                        $&edge0 $&start_level $&on0 $&edge_level $&off0 $&edge_level $&end0 $&start_level
+                        $&edge1 $&start_level $&on1 $&edge_level $&off1 $&edge_level $&end1 $&start_level
+                        $&edge2 $&start_level $&on2 $&edge_level $&off2 $&edge_level $&end2 $&start_level
+                        $&edge3 $&start_level $&on3 $&edge_level $&off3 $&edge_level $&end3 $&start_level
+                        $&edge4 $&start_level $&on4 $&edge_level $&off4 $&edge_level $&end4 $&start_level
+                        $&edge5 $&start_level $&on5 $&edge_level $&off5 $&edge_level $&end5 $&start_level ]
    resume
    meas tran q_{$index}_4 integ i(Vhold) from=$&window4 to=$&window5
    meas tran ref_{$index}_4 when v(ref)=$&half rise=1 td=$&window4
    meas tran fb_{$index}_4 when v(fb)=$&half rise=1 td=$&window4
    meas tran q_{$index}_5 integ i(Vhold) from=$&window5 to=$&window6
    meas tran ref_{$index}_5 when v(ref)=$&half rise=1 td=$&window5
    meas tran fb_{$index}_5 when v(fb)=$&half rise=1 td=$&window5
    let slope = (q_{$index}_5 - q_{$index}_4) / ((fb_{$index}_5 - ref_{$index}_5) - (fb_{$index}_4 - ref_{$index}_4))
    print slope
  end
  wrdata pfdcp_current{$index}.txt i(Vhold)
  let next = $index + 1
  set index = $&next
end

* ----------------------------------------------------------------------------
* Impedance at vctrl, pump idle
* ----------------------------------------------------------------------------
alter Rhold = 1meg
alter Vhold dc = $&impedance_point
ac lin 1 $&fref $&fref
let impedance = mag(v(vctrl))
print impedance
alter Rhold = 1m

* ----------------------------------------------------------------------------
* Pulse gain and forced currents
* ----------------------------------------------------------------------------
alter Vhold dc = $&gain_point
set index = 0
while $index < $&gains
  let code = gain_code{$index}
  let bit5 = floor(code / 32) - 2 * floor(code / 64)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level5 = $&supply * bit5
  let level4 = $&supply * bit4
  let level3 = $&supply * bit3
  let level2 = $&supply * bit2
  let level1 = $&supply * bit1
  let level0 = $&supply * bit0
  alter Vi5 dc = $&level5
  alter Vi4 dc = $&level4
  alter Vi3 dc = $&level3
  alter Vi2 dc = $&level2
  alter Vi1 dc = $&level1
  alter Vi0 dc = $&level0

  * forced currents, detector held in reset
  alter Vtup dc = $&supply
  op
  let up_dc_{$index} = i(Vhold)
  print up_dc_{$index}
  alter Vtup dc = 0
  alter Vtdn dc = $&supply
  op
  let dn_dc_{$index} = -i(Vhold)
  print dn_dc_{$index}
  alter Vtdn dc = 0

  * two warm-up cycles, then cycles at gain_low, gain_high and gain_low
  let edge0 = $&first_edge + $&gain_low - ($skew)
  let edge1 = $&first_edge + $&period + $&gain_low - ($skew)
  let edge2 = $&first_edge + 2 * $&period + $&gain_low - ($skew)
  let edge3 = $&first_edge + 3 * $&period + $&gain_high - ($skew)
  let edge4 = $&first_edge + 4 * $&period + $&gain_low - ($skew)
  let edge5 = $&unused_edge + $&period
  let on0 = edge0 + $&lead
  let on1 = edge1 + $&lead
  let on2 = edge2 + $&lead
  let on3 = edge3 + $&lead
  let on4 = edge4 + $&lead
  let on5 = edge5 + $&lead
  let off0 = edge0 + $&fall
  let off1 = edge1 + $&fall
  let off2 = edge2 + $&fall
  let off3 = edge3 + $&fall
  let off4 = edge4 + $&fall
  let off5 = edge5 + $&fall
  let end0 = off0 + $&trail
  let end1 = off1 + $&trail
  let end2 = off2 + $&trail
  let end3 = off3 + $&trail
  let end4 = off4 + $&trail
  let end5 = off5 + $&trail
  alter @Vfb[pwl] = [ 0 $&start_level
+                      $&edge0 $&start_level $&on0 $&edge_level $&off0 $&edge_level $&end0 $&start_level
+                      $&edge1 $&start_level $&on1 $&edge_level $&off1 $&edge_level $&end1 $&start_level
+                      $&edge2 $&start_level $&on2 $&edge_level $&off2 $&edge_level $&end2 $&start_level
+                      $&edge3 $&start_level $&on3 $&edge_level $&off3 $&edge_level $&end3 $&start_level
+                      $&edge4 $&start_level $&on4 $&edge_level $&off4 $&edge_level $&end4 $&start_level
+                      $&edge5 $&start_level $&on5 $&edge_level $&off5 $&edge_level $&end5 $&start_level ]
  tran 5e-12 $&gain_stop 0 1e-10
  meas tran charge_low_{$index} integ i(Vhold) from=$&window2 to=$&window3
  meas tran charge_high_{$index} integ i(Vhold) from=$&window3 to=$&window4
  meas tran charge_low_again_{$index} integ i(Vhold) from=$&window4 to=$&window5
  let next = $index + 1
  set index = $&next
end

* ----------------------------------------------------------------------------
* Band search and oscillator gain
* ----------------------------------------------------------------------------
* The oscillator is a circuit of its own in this ngspice run, so the pump runs
* above carry none of its devices.  Its file reads the same corner header,
* whose seed gives its mismatch draws as in a session of its own.
if $&search
  source pfdcp_oscillator.spice

  * binary search, nearest band on a log scale
  alter Vctrl dc = $&search_point
  set low = 0
  set high = 15
  set rate_low = 0
  set rate_high = 0
  set round = 0
  while $round < 6
    if $high - $low > 1
      let band = floor(($low + $high) / 2)
    else
      if $rate_low = 0
        let band = $low
      else
        if $rate_high = 0
          let band = $high
        else
          break
        end
      end
    end
    set band = $&band
    let level3 = $&supply * (floor($band / 8) - 2 * floor($band / 16))
    let level2 = $&supply * (floor($band / 4) - 2 * floor($band / 8))
    let level1 = $&supply * (floor($band / 2) - 2 * floor($band / 4))
    let level0 = $&supply * ($band - 2 * floor($band / 2))
    alter Vb3 dc = $&level3
    alter Vb2 dc = $&level2
    alter Vb1 dc = $&level1
    alter Vb0 dc = $&level0
    tran 1e-11 $&search_stop 0 1e-11
    meas tran first_{$band} when v(osc)=$&half rise=1 td=$&oscillator_settle
    meas tran second_{$band} when v(osc)=$&half rise=2 td=$&oscillator_settle
    let rate = 1 / (second_{$band} - first_{$band})
    echo band $band at $&rate Hz
    if $band = $low
      set rate_low = $&rate
    else
      if $band = $high
        set rate_high = $&rate
      else
        if rate < $&search_target
          set low = $band
          set rate_low = $&rate
        else
          set high = $band
          set rate_high = $&rate
        end
      end
    end
    let next = $round + 1
    set round = $&next
  end
  let chosen = $low
  if $rate_low * $rate_high < $&search_target * $&search_target
    let chosen = $high
  end
  set band = $&chosen
  print chosen

  * probes either side of each point in the chosen band
  let level3 = $&supply * (floor($band / 8) - 2 * floor($band / 16))
  let level2 = $&supply * (floor($band / 4) - 2 * floor($band / 8))
  let level1 = $&supply * (floor($band / 2) - 2 * floor($band / 4))
  let level0 = $&supply * ($band - 2 * floor($band / 2))
  alter Vb3 dc = $&level3
  alter Vb2 dc = $&level2
  alter Vb1 dc = $&level1
  alter Vb0 dc = $&level0
  set index = 0
  while $index < 2 * $&count
    let which = floor($index / 2)
    set which = $&which
    let volts = point{$which} + (2 * ($index - 2 * $which) - 1) * $&probe_span
    alter Vctrl dc = $&volts
    tran 1e-11 $&oscillator_stop 0 1e-11
    wrdata kvco_{$index}.txt v(osc)
    let next = $index + 1
    set index = $&next
  end
end
.endc
