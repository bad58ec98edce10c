* ----------------------------------------------------------------------------
* clkbuf.spice   output clock buffer with reference bypass
* ----------------------------------------------------------------------------
.subckt clkbuf vdd vss in ref bypass pd out

* ----------------------------------------------------------------------------
* Select decode
* ----------------------------------------------------------------------------
XMP1  bypass_b bypass vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMN1  bypass_b bypass vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum

* in enabled when bypass and pd are both low
XMP2  en_in_p  bypass vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMP3  en_in    pd     en_in_p  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMN2  en_in    bypass vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum
XMN3  en_in    pd     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum

* ref enabled when bypass is high and pd low
XMP4  en_ref_p bypass_b vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMP5  en_ref   pd       en_ref_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control, minimum
XMN4  en_ref   bypass_b vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum
XMN5  en_ref   pd       vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control, minimum

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------
* The clock drives the transistor next to the output so that the enable
* transistor below it holds the stack node low.
XMP6  sel_in  in     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ sets the switching point near mid-supply; small load on the oscillator
XMP7  sel_in  en_in  vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static enable, minimum
XMN6  sel_in  in     sel_in_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair matches fall to rise of XMP6
XMN7  sel_in_n en_in vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as XMN6

XMP8  sel_ref ref    vdd      vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ copy of XMP6 for equal paths
XMP9  sel_ref en_ref vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static enable, minimum
XMN8  sel_ref ref    sel_ref_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ copy of XMN6
XMN9  sel_ref_n en_ref vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ copy of XMN7

* ----------------------------------------------------------------------------
* Merge gate
* ----------------------------------------------------------------------------
* Two stacks with the input order swapped give both selects the same delay.
XMP10 mux sel_in  vdd      vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ rise matched to the stacked fall
XMP11 mux sel_ref vdd      vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ as XMP10
XMN10 mux sel_in  mux_a    vss sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ half of a 1.4 um stack, upper
XMN11 mux_a sel_ref vss    vss sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ half of a 1.4 um stack, lower
XMN12 mux sel_ref mux_b    vss sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ swapped half, upper
XMN13 mux_b sel_in  vss    vss sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ swapped half, lower

* ----------------------------------------------------------------------------
* Output chain
* ----------------------------------------------------------------------------
XMP14 drive mux vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ P/N 2.8 equalizes rise and fall across corners
XMN14 drive mux vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ fanout about 3 from the merge gate

XMP15 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ P/N 2.8 as XMP14
XMN15 out drive vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ about 70 ps edges into 100 fF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_sel_in  sel_in  vss 1f
Cw_sel_ref sel_ref vss 1f
Cw_mux     mux     vss 1f
Cw_drive   drive   vss 2f
Cw_out     out     vss 3f
.ends clkbuf
