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
* tap.  The strong merge pull-up and the narrow output pull-down bring the
* mean back to 50%.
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
XMP10 mux       sel_in   vdd       vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ strong rise, restores the mean duty
XMP11 mux       sel_ref  vdd       vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ as XMP10
XMN10 mux       sel_in   mux_a     vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ half of a 2.8 um stack
XMN11 mux_a     sel_ref  vss       vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ half of a 2.8 um stack
XMN12 mux       sel_ref  mux_b     vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ swapped half
XMN13 mux_b     sel_in   vss       vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ swapped half

* ----------------------------------------------------------------------------
* Output chain
* ----------------------------------------------------------------------------
XMP14 drive     mux      vdd       vdd sky130_fd_pr__pfet_01v8 w=5.6  l=0.15 ad=1.62  as=1.62  pd=11.8 ps=11.8  $ P/N 2.8 balances the edges between ss and ff
XMN14 drive     mux      vss       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ fanout about 3 from the merge gate
XMP15 out       drive    vdd       vdd sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.6 ps=32.6  $ 57 ps rise into 100 fF at tt
XMN15 out       drive    vss       vss sky130_fd_pr__nfet_01v8 w=3.1  l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78  $ 93 ps fall at tt, restores the mean duty

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_sel_in  sel_in  vss 1f
Cw_sel_ref sel_ref vss 1f
Cw_mux     mux     vss 1f
Cw_drive   drive   vss 2f
Cw_out     out     vss 3f
.ends clkbuf
