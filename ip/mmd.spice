* ----------------------------------------------------------------------------
* mmd.spice    divide by 8, 9 or 10 from three 2/3 cells
* ----------------------------------------------------------------------------

.subckt mmd vdd vss in ratio1 ratio0 out

* ----------------------------------------------------------------------------
* input clock buffer
* ----------------------------------------------------------------------------

XMN1   in_b     in       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small load on the divider output
XMP1   in_b     in       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN2   ck0      in_b     vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clocks the first cell and the retiming flip-flop
XMP2   ck0      in_b     vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the n width for equal edges
C1     ck0      vss      3f       $ wire load

* ----------------------------------------------------------------------------
* cell 0
* ----------------------------------------------------------------------------

* Each cell is the flip-flop form of the 2/3 cell. Its next states are
* f = not (f or e), e = f and mod and p, and mod_out = f and mod, where
* mod comes from the next cell. The modulus output of the first cell has
* no user, so its flip-flop is left out.

* next state
XMN3   df0      f0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, light load
XMN4   df0      e0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ parallel pull-down
XMP3   n0_1     f0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMP4   df0      e0       n0_1     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMN5   de0      f0       n0_2     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ three in series, widened
XMN6   n0_2     m1       n0_3     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-down
XMN7   n0_3     ratio0   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-down
XMP5   de0      f0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP6   de0      m1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP7   de0      ratio0   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up

* output flip-flop
XMN8   ff0_ckb  ck0      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP8   ff0_ckb  ck0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN9   ff0_m    ff0_ckb  df0      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP9   ff0_m    ck0      df0      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN10  ff0_mb   ff0_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP10  ff0_mb   ff0_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN11  ff0_m    ck0      ff0_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN12  ff0_m1   ff0_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP11  ff0_m    ff0_ckb  ff0_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP12  ff0_m2   ff0_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN13  fb0      ck0      ff0_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP13  fb0      ff0_ckb  ff0_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN14  f0       fb0      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP14  f0       fb0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN15  fb0      ff0_ckb  ff0_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN16  ff0_s1   f0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP15  fb0      ck0      ff0_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP16  ff0_s2   f0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* swallow flip-flop
XMN17  fe0_ckb  ck0      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP17  fe0_ckb  ck0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN18  fe0_m    fe0_ckb  de0      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP18  fe0_m    ck0      de0      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN19  fe0_mb   fe0_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP19  fe0_mb   fe0_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN20  fe0_m    ck0      fe0_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN21  fe0_m1   fe0_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP20  fe0_m    fe0_ckb  fe0_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP21  fe0_m2   fe0_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN22  e0       ck0      fe0_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP22  e0       fe0_ckb  fe0_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN23  eb0      e0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP23  eb0      e0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN24  e0       fe0_ckb  fe0_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN25  fe0_s1   eb0      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP24  e0       ck0      fe0_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP25  fe0_s2   eb0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* clock to the next cell
XMN26  ck1      fb0      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ clocks the three flip-flops of the next cell
XMP26  ck1      fb0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the n width for equal edges
C2     ck1      vss      2f       $ wire load

* ----------------------------------------------------------------------------
* cell 1
* ----------------------------------------------------------------------------

* next state
XMN27  df1      f1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, light load
XMN28  df1      e1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ parallel pull-down
XMP27  n1_1     f1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMP28  df1      e1       n1_1     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMN29  de1      f1       n1_2     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ three in series, widened
XMN30  n1_2     m2       n1_3     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-down
XMN31  n1_3     ratio1   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-down
XMP29  de1      f1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP30  de1      m2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP31  de1      ratio1   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMN32  dm1      f1       n1_4     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pair, doubled
XMN33  n1_4     m2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMP32  dm1      f1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP33  dm1      m2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up

* output flip-flop
XMN34  ff1_ckb  ck1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP34  ff1_ckb  ck1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN35  ff1_m    ff1_ckb  df1      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP35  ff1_m    ck1      df1      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN36  ff1_mb   ff1_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP36  ff1_mb   ff1_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN37  ff1_m    ck1      ff1_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN38  ff1_m1   ff1_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP37  ff1_m    ff1_ckb  ff1_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP38  ff1_m2   ff1_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN39  fb1      ck1      ff1_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP39  fb1      ff1_ckb  ff1_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN40  f1       fb1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP40  f1       fb1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN41  fb1      ff1_ckb  ff1_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN42  ff1_s1   f1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP41  fb1      ck1      ff1_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP42  ff1_s2   f1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* swallow flip-flop
XMN43  fe1_ckb  ck1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP43  fe1_ckb  ck1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN44  fe1_m    fe1_ckb  de1      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP44  fe1_m    ck1      de1      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN45  fe1_mb   fe1_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP45  fe1_mb   fe1_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN46  fe1_m    ck1      fe1_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN47  fe1_m1   fe1_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP46  fe1_m    fe1_ckb  fe1_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP47  fe1_m2   fe1_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN48  e1       ck1      fe1_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP48  e1       fe1_ckb  fe1_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN49  eb1      e1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP49  eb1      e1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN50  e1       fe1_ckb  fe1_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN51  fe1_s1   eb1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP50  e1       ck1      fe1_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP51  fe1_s2   eb1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* modulus flip-flop
XMN52  fm1_ckb  ck1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP52  fm1_ckb  ck1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN53  fm1_m    fm1_ckb  dm1      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP53  fm1_m    ck1      dm1      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN54  fm1_mb   fm1_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP54  fm1_mb   fm1_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN55  fm1_m    ck1      fm1_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN56  fm1_m1   fm1_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP55  fm1_m    fm1_ckb  fm1_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP56  fm1_m2   fm1_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN57  m1       ck1      fm1_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP57  m1       fm1_ckb  fm1_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN58  mb1      m1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP58  mb1      m1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN59  m1       fm1_ckb  fm1_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN60  fm1_s1   mb1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP59  m1       ck1      fm1_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP60  fm1_s2   mb1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* clock to the next cell
XMN61  ck2      fb1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ clocks the three flip-flops of the next cell
XMP61  ck2      fb1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the n width for equal edges
C3     ck2      vss      2f       $ wire load

* ----------------------------------------------------------------------------
* cell 2 (p tied low)
* ----------------------------------------------------------------------------

* next state
XMN62  df2      f2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, light load
XMN63  df2      e2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ parallel pull-down
XMP62  n2_1     f2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMP63  df2      e2       n2_1     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ wide for the series pull-up
XMN64  de2      f2       n2_2     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ three in series, widened
XMN65  n2_2     vdd      n2_3     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-down
XMN66  n2_3     vss      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-down
XMP64  de2      f2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP65  de2      vdd      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP66  de2      vss      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMN67  dm2      f2       n2_4     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pair, doubled
XMN68  n2_4     vdd      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMP67  dm2      f2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP68  dm2      vdd      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up

* output flip-flop
XMN69  ff2_ckb  ck2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP69  ff2_ckb  ck2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN70  ff2_m    ff2_ckb  df2      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP70  ff2_m    ck2      df2      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN71  ff2_mb   ff2_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP71  ff2_mb   ff2_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN72  ff2_m    ck2      ff2_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN73  ff2_m1   ff2_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP72  ff2_m    ff2_ckb  ff2_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP73  ff2_m2   ff2_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN74  fb2      ck2      ff2_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP74  fb2      ff2_ckb  ff2_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN75  f2       fb2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP75  f2       fb2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN76  fb2      ff2_ckb  ff2_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN77  ff2_s1   f2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP76  fb2      ck2      ff2_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP77  ff2_s2   f2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* swallow flip-flop
XMN78  fe2_ckb  ck2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP78  fe2_ckb  ck2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN79  fe2_m    fe2_ckb  de2      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP79  fe2_m    ck2      de2      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN80  fe2_mb   fe2_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP80  fe2_mb   fe2_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN81  fe2_m    ck2      fe2_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN82  fe2_m1   fe2_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP81  fe2_m    fe2_ckb  fe2_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP82  fe2_m2   fe2_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN83  e2       ck2      fe2_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP83  e2       fe2_ckb  fe2_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN84  eb2      e2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP84  eb2      e2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN85  e2       fe2_ckb  fe2_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN86  fe2_s1   eb2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP85  e2       ck2      fe2_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP86  fe2_s2   eb2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* modulus flip-flop
XMN87  fm2_ckb  ck2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP87  fm2_ckb  ck2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN88  fm2_m    fm2_ckb  dm2      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP88  fm2_m    ck2      dm2      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN89  fm2_mb   fm2_m    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP89  fm2_mb   fm2_m    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN90  fm2_m    ck2      fm2_m1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN91  fm2_m1   fm2_mb   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP90  fm2_m    fm2_ckb  fm2_m2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP91  fm2_m2   fm2_mb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN92  m2       ck2      fm2_mb   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP92  m2       fm2_ckb  fm2_mb   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN93  mb2      m2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP93  mb2      m2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN94  m2       fm2_ckb  fm2_s1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN95  fm2_s1   mb2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP94  m2       ck2      fm2_s2   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP95  fm2_s2   mb2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper

* ----------------------------------------------------------------------------
* retiming and output
* ----------------------------------------------------------------------------

XMN96  fr_ckb   ck0      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ local clock complement
XMP96  fr_ckb   ck0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN97  fr_m     fr_ckb   f2       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master pass gate, open with the clock low
XMP97  fr_m     ck0      f2       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ master pass gate, twice the n width
XMN98  fr_mb    fr_m     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ master forward inverter
XMP98  fr_mb    fr_m     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN99  fr_m     ck0      fr_m1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock high
XMN100 fr_m1    fr_mb    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP99  fr_m     fr_ckb   fr_m2    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP100 fr_m2    fr_mb    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN101 rqb      ck0      fr_mb    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave pass gate, open with the clock high
XMP101 rqb      fr_ckb   fr_mb    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ slave pass gate, twice the n width
XMN102 rq       rqb      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ slave forward inverter, drives the cell gates
XMP102 rq       rqb      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN103 rqb      fr_ckb   fr_s1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper, enabled with the clock low
XMN104 fr_s1    rq       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP103 rqb      ck0      fr_s2    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMP104 fr_s2    rq       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum keeper
XMN105 out      rqb      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives the pfd input and wire
XMP105 out      rqb      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the n width for equal edges
C4     out      vss      5f       $ wire load

.ends mmd
