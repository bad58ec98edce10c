* ----------------------------------------------------------------------------
* bias.spice   beta-multiplier bias with start-up
* ----------------------------------------------------------------------------
.subckt bias vdd vss pd ibias_cp ibias_vco

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
XMP1  na  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=0.5 ad=5.8  as=5.8  pd=41   ps=41    $ low density, the kit's PMOS need 1.2 V at L = 2
XMP2  pg  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=0.5 ad=5.8  as=5.8  pd=41   ps=41    $ matched to XMP1
XMN1  na  na  vss vss sky130_fd_pr__nfet_01v8 w=2   l=2   ad=0.58 as=0.58 pd=4.6  ps=4.6   $ reference diode, long for mirror match
XMN2  pg  na  ns  vss sky130_fd_pr__nfet_01v8 w=8   l=2   ad=2.32 as=2.32 pd=16.6 ps=16.6  $ four times XMN1 sets the delta Vgs
XRS   ns  vss vss     sky130_fd_pr__res_high_po_0p35 l=11.8                                $ sets 10 uA at tt

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The pull-up is weak and long, so the running core overrides it and the
* kick transistor stays off with its gate near vss.
XMS1  st  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=4  ad=0.15 as=0.15 pd=1.6  ps=1.6   $ weak pull-up, off in power-down
XMS2  st  na  vss vss sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29 as=0.29 pd=2.6  ps=2.6   $ sense, overrides the pull-up once running
XMS3  pg  st  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ kick into the PMOS gate
Cst   st  vss 2f                                                                          $ wire load

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMD1  pdb pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ control inverter
XMD2  pdb pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3  $ control inverter
XMD3  pg  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ holds the PMOS mirror off
XMD4  na  pd  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ holds the NMOS mirror off
XMD5  st  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ keeps the kick off

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------
XMO1  ibias_cp  na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ copy of XMN1
XMO2  ibias_vco na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ copy of XMN1

* wire loads
Cna   na  vss 10f
Cpg   pg  vss 10f
.ends bias
