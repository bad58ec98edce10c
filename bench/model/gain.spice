* ----------------------------------------------------------------------------
* gain.spice   pump pulse gain and DC currents at one point
* ----------------------------------------------------------------------------
* The pump deck's circuit, sources and options with the outer two offsets
* alone.  The driver sets hold (the control voltage), icp5 to icp0 (0 or 1)
* and offset_low and offset_high, the fb edge minus the ref edge of the
* measured cycles.  A slope over three evenly spaced offsets depends on the
* outer two alone.  One transient runs two warm-up cycles at offset_low, then
* cycles at offset_low, offset_high and offset_low again, each integrated
* over its own reference period from the middle of the cycle before.  The
* driver takes the mean of the two offset_low cycles, which cancels a steady
* drift of the charge from cycle to cycle (about 0.05 fC a cycle at tt and
* code 16, 0.7% of the slope).
* Each code runs in a session of its own.  An alter of the code sources, even
* to the values they hold, moves the pulse gain by up to 0.2% at ss.

.param period=20n edge=70p first_edge=3n source_r=100 en_release=1n
.param hold_r=1m

* fb rising edges, warm-up first
.param fb0={first_edge+offset_low}          fb1={first_edge+period+offset_low}
.param fb2={first_edge+2*period+offset_low} fb3={first_edge+3*period+offset_high}
.param fb4={first_edge+4*period+offset_low}
.param fall={period/2}

.csparam supply={vdd}
.csparam stop={first_edge+4.5*period+0.1n}
.csparam from2={first_edge+1.5*period} from3={first_edge+2.5*period}
.csparam from4={first_edge+3.5*period} to4={first_edge+4.5*period}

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
Vfb    fb_s    0 pwl(0 0
+                    {fb0} 0 {fb0+edge} {vdd} {fb0+fall} {vdd} {fb0+fall+edge} 0
+                    {fb1} 0 {fb1+edge} {vdd} {fb1+fall} {vdd} {fb1+fall+edge} 0
+                    {fb2} 0 {fb2+edge} {vdd} {fb2+fall} {vdd} {fb2+fall+edge} 0
+                    {fb3} 0 {fb3+edge} {vdd} {fb3+fall} {vdd} {fb3+fall+edge} 0
+                    {fb4} 0 {fb4+edge} {vdd} {fb4+fall} {vdd} {fb4+fall+edge} 0)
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
.save i(Vhold)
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

* warm-up and measured cycles
tran 5p $&stop 0 100p
meas tran charge_low integ i(Vhold) from=$&from2 to=$&from3
meas tran charge_high integ i(Vhold) from=$&from3 to=$&from4
meas tran charge_low_again integ i(Vhold) from=$&from4 to=$&to4
.endc
