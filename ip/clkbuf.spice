* ----------------------------------------------------------------------------
* clkbuf.spice   output clock buffer with reference bypass
* ----------------------------------------------------------------------------
.subckt clkbuf vdd vss in ref bypass pd out

* ----------------------------------------------------------------------------
* Select decode
* ----------------------------------------------------------------------------
XMP1  bypass_b  bypass   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMN1  bypass_b  bypass   vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum

* in selected, bypass and pd low
XMP2  en_in_p   bypass   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMP3  en_in     pd       en_in_p   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMN2  en_in     bypass   vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum
XMN3  en_in     pd       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum

* ref selected, bypass high and pd low
XMP4  en_ref_p  bypass_b vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMP5  en_ref    pd       en_ref_p  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMN4  en_ref    bypass_b vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum
XMN5  en_ref    pd       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------
* The clock drives the upper device of each stack, so the enable device below
* keeps the stack node discharged between clock edges.
* The ring's duty at the tap is lowest cold at 1.89 V and at high R and C,
* and highest hot at 1.71 V, so three delays of the buffer follow it.  The
* gate's rise comes through a res_high_po, which delays the output fall at
* high R.  The long merge pull-up delays the output rise most at 1.71 V, and
* the long drive pull-down delays it most hot.
XMP6  sel_in_r  in       vdd       vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ wide for matching, the rise is set by XR6
XR6   sel_in_r  sel_in   vss           sky130_fd_pr__res_high_po_1p41 l=5.3                                       $ about 1.5 kOhm for the R tracking, wide for matching
XMP7  sel_in    en_in    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ static enable
XMN6  sel_in    in       sel_in_n  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ stacked pair, fast fall, wide for matching
XMN7  sel_in_n  en_in    vss       vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as XMN6

XMP8  sel_ref_r ref      vdd       vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ copy of XMP6 for equal paths
XR8   sel_ref_r sel_ref  vss           sky130_fd_pr__res_high_po_1p41 l=5.3                                       $ copy of XR6
XMP9  sel_ref   en_ref   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ static enable
XMN8  sel_ref   ref      sel_ref_n vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of XMN6
XMN9  sel_ref_n en_ref   vss       vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of XMN7

* ----------------------------------------------------------------------------
* Merge gate
* ----------------------------------------------------------------------------
* The pull-down is split into two stacks with the input order swapped, so
* sel_in and sel_ref see the same delay.
XMP10 mux       sel_in   vdd       vdd sky130_fd_pr__pfet_01v8 w=15   l=0.5  ad=4.35  as=4.35  pd=30.58 ps=30.58 $ long for the supply tracking, wide for the rise
XMP11 mux       sel_ref  vdd       vdd sky130_fd_pr__pfet_01v8 w=15   l=0.5  ad=4.35  as=4.35  pd=30.58 ps=30.58 $ as XMP10
XMN10 mux       sel_in   mux_a     vss sky130_fd_pr__nfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78  $ half of a stack, sets the fall
XMN11 mux_a     sel_ref  vss       vss sky130_fd_pr__nfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78  $ half of a stack, sets the fall
XMN12 mux       sel_ref  mux_b     vss sky130_fd_pr__nfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78  $ swapped half
XMN13 mux_b     sel_in   vss       vss sky130_fd_pr__nfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78  $ swapped half

* ----------------------------------------------------------------------------
* Output chain
* ----------------------------------------------------------------------------
XMP14 drive     mux      vdd       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ weak rise delays the output fall and lifts the mean duty
XMN14 drive     mux      vss       vss sky130_fd_pr__nfet_01v8 w=2.6  l=0.5  ad=0.754 as=0.754 pd=5.78  ps=5.78  $ long for the temperature tracking
XMP15 out       drive    vdd       vdd sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ wide for a fast rise into 100 fF
XMN15 out       drive    vss       vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ fall into 100 fF, sets the mean duty with XMP15

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_sel_in  sel_in  vss 1f
Cw_sel_ref sel_ref vss 1f
Cw_mux     mux     vss 1f
Cw_drive   drive   vss 2f
Cw_out     out     vss 3f
.ends clkbuf
