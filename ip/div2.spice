* ----------------------------------------------------------------------------
* div2.spice   TSPC divide-by-two with power-down
* ----------------------------------------------------------------------------

.subckt div2 vdd vss in pd out

* ----------------------------------------------------------------------------
* clock gate
* ----------------------------------------------------------------------------

XMN1   pdb      pd       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static level
XMP1   pdb      pd       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN2   clkb     in       m1       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pair, doubled
XMN3   m1       pdb      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMP2   clkb     in       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMP3   clkb     pdb      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ parallel pull-up
XMN4   clk      clkb     vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives the four clocked devices
XMP4   clk      clkb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the n width for equal edges
C1     clk      vss      2f       $ wire load

* ----------------------------------------------------------------------------
* flip-flop
* ----------------------------------------------------------------------------

* precharge stage
XMP5   m2       q        vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-up
XMP6   x        clk      m2       vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pull-up
XMN5   x        q        vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ single pull-down

* evaluate stage
XMP7   y        clk      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ precharge
XMN6   y        x        m3       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMN7   m3       clk      vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down

* output stage
XMP8   q        y        vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ charges q within half a 2 GHz period
XMN8   q        clk      m4       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMN9   m4       y        vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ series pull-down
XMN10  q        pd       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, holds q low in power-down

* ----------------------------------------------------------------------------
* output buffer
* ----------------------------------------------------------------------------

XMN11  qb       q        vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, light load on q
XMP9   qb       q        vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ twice the n width for equal edges
XMN12  out      qb       vss      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ drives the mmd input and wire
XMP10  out      qb       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice the n width for equal edges
C2     out      vss      4f       $ wire load

.ends div2
