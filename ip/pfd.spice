* ----------------------------------------------------------------------------
* pfd.spice    tri-state phase-frequency detector
* ----------------------------------------------------------------------------

.subckt pfd vdd vss ref fb en test_up test_dn up upb dn dnb

* ----------------------------------------------------------------------------
* reference input buffer
* ----------------------------------------------------------------------------

XMN1   r_b      ref      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small load on the input pin
XMP1   r_b      ref      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN2   clk_r    r_b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives the edge gate and clock inverter
XMP2   clk_r    r_b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the n width for equal edges
XMN3   clkb_r   clk_r    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, one latch input
XMP3   clkb_r   clk_r    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
Cr1    clk_r    vss      2f       $ wire load

* ----------------------------------------------------------------------------
* feedback input buffer
* ----------------------------------------------------------------------------

XMN4   f_b      fb       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small load on the input pin
XMP4   f_b      fb       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN5   clk_f    f_b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives the edge gate and clock inverter
XMP5   clk_f    f_b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the n width for equal edges
XMN6   clkb_f   clk_f    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, one latch input
XMP6   clkb_f   clk_f    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
Cf1    clk_f    vss      2f       $ wire load

* ----------------------------------------------------------------------------
* up flip-flop
* ----------------------------------------------------------------------------

* arm latch
* The arm latch is set from clkb, taken after clk, so that it arms only
* once clk is low. Armed from the first buffer stage it would arm while
* clk is still high and set q on a falling edge.
XMN7   ab_u     clkb_r   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN8   ab_u     a_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ parallel pull-down
XMP7   m1_u     clkb_r   vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMP8   ab_u     a_u      m1_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMN9   a_u      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN10  a_u      ab_u     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ parallel pull-down
XMP9   m2_u     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMP10  a_u      ab_u     m2_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up

* edge latch
XMN11  qb_u     clk_r    m3_u     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ stacked pair, doubled for the clock edge
XMN12  m3_u     a_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMN13  qb_u     q_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ single pull-down, half width
XMP11  m4_u     clk_r    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP12  m4_u     a_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP13  qb_u     q_u      m4_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-up
XMN14  q_u      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ drives reset, gating and latch
XMN15  q_u      qb_u     vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ parallel pull-down
XMP14  m5_u     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ wide for the series pull-up
XMP15  q_u      qb_u     m5_u     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ wide for the series pull-up
Cu1    q_u      vss      1f       $ wire load

* ----------------------------------------------------------------------------
* down flip-flop
* ----------------------------------------------------------------------------

* arm latch
XMN16  ab_d     clkb_f   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN17  ab_d     a_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ parallel pull-down
XMP16  m1_d     clkb_f   vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMP17  ab_d     a_d      m1_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMN18  a_d      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN19  a_d      ab_d     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ parallel pull-down
XMP18  m2_d     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMP19  a_d      ab_d     m2_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up

* edge latch
XMN20  qb_d     clk_f    m3_d     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ stacked pair, doubled for the clock edge
XMN21  m3_d     a_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMN22  qb_d     q_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ single pull-down, half width
XMP20  m4_d     clk_f    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP21  m4_d     a_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP22  qb_d     q_d      m4_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-up
XMN23  q_d      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ drives reset, gating and latch
XMN24  q_d      qb_d     vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ parallel pull-down
XMP23  m5_d     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ wide for the series pull-up
XMP24  q_d      qb_d     m5_d     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ wide for the series pull-up
Cd1    q_d      vss      1f       $ wire load

* ----------------------------------------------------------------------------
* reset path
* ----------------------------------------------------------------------------

* reset inputs
* The reset gate sees q_u and q_d through buffers.  Driven directly, the
* second flip-flop to fire carried the gate's Miller load as both_b fell, so
* q_u rose 3.6 ps later when fb led by 40 ps and the width difference grew
* 1.05 times the phase offset.
XMN53  qi_u     q_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, one fixed load on q_u
XMP53  qi_u     q_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN54  qr_u     qi_u     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, drives one gate input
XMP54  qr_u     qi_u     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN55  qi_d     q_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ as on the UP side
XMP55  qi_d     q_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN56  qr_d     qi_d     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP56  qr_d     qi_d     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* reset gate inputs
XMN25  both_b   qr_u     m6       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pair, doubled
XMN26  m6       qr_d     vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMP25  both_b   qr_u     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP26  both_b   qr_d     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMN27  dly1     both_b   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, drives the delay resistor
XMP27  dly1     both_b   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges

* delay network
* Gate capacitance loads the resistor instead of a MIM, because its spread
* over the corners partly offsets that of the gates and keeps the reset
* pulse inside 0.4 to 0.8 ns.
XR1    dly1     dlyrc    vss           sky130_fd_pr__res_high_po_0p35 l=6  $ about 7 kOhm, sets most of the delay
XMN28  vss      dlyrc    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ gate capacitor, about 10 fF
XMP28  vdd      dlyrc    vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ gate capacitor, holds the load across the swing
XMN29  dly2     dlyrc    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, restores the edge
XMP29  dly2     dlyrc    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges

* reset gate
XMN30  rst      dly2     m7       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, drives four latch inputs
XMN31  m7       en       vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-down
XMP30  rst      dly2     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pull-up
XMP31  rst      en       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pull-up
Crst   rst      vss      2f       $ wire load

* ----------------------------------------------------------------------------
* test overrides
* ----------------------------------------------------------------------------

XMN32  test_upb test_up  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static level
XMP32  test_upb test_up  vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN33  test_dnb test_dn  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static level
XMP33  test_dnb test_dn  vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges

* ----------------------------------------------------------------------------
* up outputs
* ----------------------------------------------------------------------------

* gating
XMN34  x_u      q_u      m8_u     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same stack as the edge latch
XMN35  m8_u     test_dnb vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMN36  x_u      test_up  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ single pull-down, half width
XMP34  m9_u     q_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP35  m9_u     test_dnb vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP36  x_u      test_up  m9_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-up
XMN37  p_u      x_u      vss      vss  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ drives the phase splitter
XMP37  p_u      x_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78   ps=5.78   $ twice the n width for equal edges

* phase splitter
XMN38  t_u      p_u      vss      vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ inverter branch
XMP38  t_u      p_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=4.8   l=0.15  ad=1.392  as=1.392  pd=10.18  ps=10.18  $ wide pull-up matches the pass branch edge
XMN39  c_u      vdd      p_u      vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pass branch, delay matched to the inverter
XMP39  c_u      vss      p_u      vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ pass branch, delay matched to the inverter

* drivers
XMN40  up       t_u      vss      vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, keeps the phases aligned over 20 to 40 fF
XMP40  up       t_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ twice the n width for equal edges
XMN41  upb      c_u      vss      vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as the other phase
XMP41  upb      c_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ twice the n width for equal edges
Cu2    up       vss      3f       $ wire load
Cu3    upb      vss      3f       $ wire load

* ----------------------------------------------------------------------------
* down outputs
* ----------------------------------------------------------------------------

* gating
XMN42  x_d      q_d      m8_d     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same stack as the edge latch
XMN43  m8_d     test_upb vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMN44  x_d      test_dn  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ single pull-down, half width
XMP42  m9_d     q_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP43  m9_d     test_upb vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ parallel pair under the series device
XMP44  x_d      test_dn  m9_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-up
XMN45  p_d      x_d      vss      vss  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ drives the phase splitter
XMP45  p_d      x_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78   ps=5.78   $ twice the n width for equal edges

* phase splitter
XMN46  t_d      p_d      vss      vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ inverter branch
XMP46  t_d      p_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=4.8   l=0.15  ad=1.392  as=1.392  pd=10.18  ps=10.18  $ wide pull-up matches the pass branch edge
XMN47  c_d      vdd      p_d      vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pass branch, delay matched to the inverter
XMP47  c_d      vss      p_d      vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ pass branch, delay matched to the inverter

* drivers
XMN48  dn       t_d      vss      vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, keeps the phases aligned over 20 to 40 fF
XMP48  dn       t_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ twice the n width for equal edges
XMN49  dnb      c_d      vss      vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as the other phase
XMP49  dnb      c_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ twice the n width for equal edges
Cd2    dn       vss      3f       $ wire load
Cd3    dnb      vss      3f       $ wire load

.ends pfd
