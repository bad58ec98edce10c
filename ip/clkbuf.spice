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
* The input stack is narrow on purpose.  Its fall slows down more than the
* other edges from ff to ss and shortens the output high time most at ss,
* which takes out the duty shift of about 3% that the ring brings to the
* tap.  The later stages set the mean and take out the rest of the spread,
* as noted at the merge gate and the output chain.
XMP6  sel_in    in       vdd       vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ switching point at mid-supply; wide for mismatch
XMP7  sel_in    en_in    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static enable
XMN6  sel_in    in       sel_in_n  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair, narrow so its fall slows most at ss
XMN7  sel_in_n  en_in    vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as XMN6

XMP8  sel_ref   ref      vdd       vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ copy of XMP6 for equal paths
XMP9  sel_ref   en_ref   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static enable
XMN8  sel_ref   ref      sel_ref_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ copy of XMN6
XMN9  sel_ref_n en_ref   vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ copy of XMN7

* ----------------------------------------------------------------------------
* Merge gate
* ----------------------------------------------------------------------------
* The pull-down is split into two stacks with the input order swapped, so
* sel_in and sel_ref see the same delay.
* The pull-up is drawn at L = 0.18 um because its higher threshold costs
* more drive at 1.71 V and at ss than at ff and 1.89 V.  The merge rise then
* comes late where the ring's duty is high and early at ff cold, where it
* is lowest.
XMP10 mux       sel_in   vdd       vdd sky130_fd_pr__pfet_01v8 w=14   l=0.18 ad=4.06  as=4.06  pd=28.58 ps=28.58 $ long for the supply and process tracking, wide to keep the rise strong
XMP11 mux       sel_ref  vdd       vdd sky130_fd_pr__pfet_01v8 w=14   l=0.18 ad=4.06  as=4.06  pd=28.58 ps=28.58 $ as XMP10
XMN10 mux       sel_in   mux_a     vss sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ half of a 3.6 um stack, wide to lower the duty at ss and hot
XMN11 mux_a     sel_ref  vss       vss sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ half of a 3.6 um stack, wide to lower the duty at ss and hot
XMN12 mux       sel_ref  mux_b     vss sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ swapped half
XMN13 mux_b     sel_in   vss       vss sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ swapped half

* ----------------------------------------------------------------------------
* Output chain
* ----------------------------------------------------------------------------
* The drive pull-down is drawn at L = 0.5 um.  A long device gains more
* from the carrier mobility when cold than the short devices around it, so
* the output rises earlier at -40 C than at 125 C and the duty at ff hot
* comes down towards that at ff cold.
XMP14 drive     mux      vdd       vdd sky130_fd_pr__pfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ weak rise delays the output fall and lifts the mean duty
XMN14 drive     mux      vss       vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ long for the temperature tracking
XMP15 out       drive    vdd       vdd sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6  $ wide for a fast rise into 100 fF
XMN15 out       drive    vss       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ narrow for a later fall, sets the mean duty

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_sel_in  sel_in  vss 1f
Cw_sel_ref sel_ref vss 1f
Cw_mux     mux     vss 1f
Cw_drive   drive   vss 2f
Cw_out     out     vss 3f
.ends clkbuf
