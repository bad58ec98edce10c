* ----------------------------------------------------------------------------
* pfd.spice    tri-state phase-frequency detector
* ----------------------------------------------------------------------------

.subckt pfd vdd vss ref fb en test_up test_dn up upb dn dnb

* ----------------------------------------------------------------------------
* reference input buffer
* ----------------------------------------------------------------------------

XMN1   r_b      ref      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small load on the input pin
XMP1   r_b      ref      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN2   clk_r    r_b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives the edge gate and clock inverter
XMP2   clk_r    r_b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
XMN3   clkb_r   clk_r    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ arms the flip-flop after the clock falls
XMP3   clkb_r   clk_r    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
Cr1    clk_r    vss      2f       $ wire load

* ----------------------------------------------------------------------------
* feedback input buffer
* ----------------------------------------------------------------------------

XMN4   f_b      fb       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small load on the input pin
XMP4   f_b      fb       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN5   clk_f    f_b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives the edge gate and clock inverter
XMP5   clk_f    f_b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
XMN6   clkb_f   clk_f    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ arms the flip-flop after the clock falls
XMP6   clkb_f   clk_f    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
Cf1    clk_f    vss      2f       $ wire load

* ----------------------------------------------------------------------------
* up flip-flop
* ----------------------------------------------------------------------------

* arm latch
XMN7   ab_u     clkb_r   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN8   ab_u     a_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP7   m1_u     clkb_r   vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP8   ab_u     a_u      m1_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN9   a_u      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN10  a_u      ab_u     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP9   m2_u     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP10  a_u      ab_u     m2_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* edge latch
XMN11  qb_u     clk_r    m3_u     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ stacked pair sets the edge delay
XMN12  m3_u     a_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN13  qb_u     q_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP11  m4_u     clk_r    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP12  m4_u     a_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP13  qb_u     q_u      m4_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN14  q_u      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ drives reset, gating and latch
XMN15  q_u      qb_u     vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86
XMP14  m5_u     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMP15  q_u      qb_u     m5_u     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
Cu1    q_u      vss      1f       $ wire load

* ----------------------------------------------------------------------------
* down flip-flop
* ----------------------------------------------------------------------------

* arm latch
XMN16  ab_d     clkb_f   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN17  ab_d     a_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP16  m1_d     clkb_f   vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP17  ab_d     a_d      m1_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN18  a_d      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, latch only
XMN19  a_d      ab_d     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP18  m2_d     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP19  a_d      ab_d     m2_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* edge latch
XMN20  qb_d     clk_f    m3_d     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ stacked pair sets the edge delay
XMN21  m3_d     a_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN22  qb_d     q_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP20  m4_d     clk_f    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP21  m4_d     a_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP22  qb_d     q_d      m4_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN23  q_d      rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ drives reset, gating and latch
XMN24  q_d      qb_d     vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86
XMP23  m5_d     rst      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XMP24  q_d      qb_d     m5_d     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
Cd1    q_d      vss      1f       $ wire load

* ----------------------------------------------------------------------------
* reset path
* ----------------------------------------------------------------------------

XMN25  both_b   q_u      m6       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ both flip-flops set
XMN26  m6       q_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP25  both_b   q_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMP26  both_b   q_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN27  dly1     both_b   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ reset delay
XMP27  dly1     both_b   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN28  dly2     dly1     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP28  dly2     dly1     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN29  rst      dly2     m7       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives four latch gates
XMN30  m7       en       vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP29  rst      dly2     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP30  rst      en       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Crst   rst      vss      2f       $ wire load

* ----------------------------------------------------------------------------
* test overrides
* ----------------------------------------------------------------------------

XMN31  test_up_b test_up  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static level
XMP31  test_up_b test_up  vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN32  test_dn_b test_dn  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static level
XMP32  test_dn_b test_dn  vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* ----------------------------------------------------------------------------
* up outputs
* ----------------------------------------------------------------------------

* gating
XMN33  x_u      q_u      m8_u     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same stack as the edge latch
XMN34  m8_u     test_dn_b vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN35  x_u      test_up  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP33  m9_u     q_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP34  m9_u     test_dn_b vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP35  x_u      test_up  m9_u     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN36  p_u      x_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ drives the phase splitter
XMP36  p_u      x_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14   ps=3.14

* phase splitter
XMN37  t_u      p_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ inverter branch
XMP37  t_u      p_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
XMN38  c_u      vdd      p_u      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ pass branch matched to the inverter branch
XMP38  c_u      vss      p_u      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
XMN39  c_u      t_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ weak cross pair aligns the phases
XMP39  c_u      t_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN40  t_u      c_u      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP40  t_u      c_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* drivers
XMN41  up       t_u      vss      vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ drives a pump switch gate, 20 to 40 fF
XMP41  up       t_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMN42  upb      c_u      vss      vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ same as the other phase
XMP42  upb      c_u      vdd      vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
Cu2    up       vss      3f       $ wire load
Cu3    upb      vss      3f       $ wire load

* ----------------------------------------------------------------------------
* down outputs
* ----------------------------------------------------------------------------

* gating
XMN43  x_d      q_d      m8_d     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ same stack as the edge latch
XMN44  m8_d     test_up_b vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN45  x_d      test_dn  vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP43  m9_d     q_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP44  m9_d     test_up_b vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP45  x_d      test_dn  m9_d     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN46  p_d      x_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ drives the phase splitter
XMP46  p_d      x_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14   ps=3.14

* phase splitter
XMN47  t_d      p_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ inverter branch
XMP47  t_d      p_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
XMN48  c_d      vdd      p_d      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ pass branch matched to the inverter branch
XMP48  c_d      vss      p_d      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94
XMN49  c_d      t_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ weak cross pair aligns the phases
XMP49  c_d      t_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XMN50  t_d      c_d      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMP50  t_d      c_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

* drivers
XMN51  dn       t_d      vss      vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ drives a pump switch gate, 20 to 40 fF
XMP51  dn       t_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMN52  dnb      c_d      vss      vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ same as the other phase
XMP52  dnb      c_d      vdd      vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
Cd2    dn       vss      3f       $ wire load
Cd3    dnb      vss      3f       $ wire load

.ends pfd
