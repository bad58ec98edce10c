* ----------------------------------------------------------------------------
* cp.spice     drain-switched charge pump with replica bias
* ----------------------------------------------------------------------------
.subckt cp vdd vss ibias up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPB  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32  as=2.32  pd=16.6  ps=16.6   $ diode for the 10 uA sink from bias
XMPT1 nbias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32  as=2.32  pd=16.6  ps=16.6   $ 10 uA into the NMOS diode
XMNB  nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS diode for the amplifier tails
XMPT2 ptail  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1     ad=2.32  as=2.32  pd=16.6  ps=16.6   $ 10 uA tail of the PMOS pair
XMNT1 ntail  nbias  vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 10 uA tail of the NMOS pair
XMNT2 rtail  nbias  vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA tail, low gm for a stable reference loop

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* Iref = (vdd - v(r)) / Rref with v(r) held at a share of vdd, so Icp x R is a
* resistor ratio.  Rref is seven units of the filter resistor (same width and
* length) and the share is set for Icp = 4 x Iref = 100 uA at 5 kOhm.
XRD1  vdd    vdiv   vss   sky130_fd_pr__res_high_po_0p35 l=100
XRD2  vdiv   vss    vss   sky130_fd_pr__res_high_po_0p35 l=105.8
XRR1  vdd    rr1    vss   sky130_fd_pr__res_high_po_2p85 l=42.6
XRR2  rr1    rr2    vss   sky130_fd_pr__res_high_po_2p85 l=42.6
XRR3  rr2    rr3    vss   sky130_fd_pr__res_high_po_2p85 l=42.6
XRR4  rr3    rr4    vss   sky130_fd_pr__res_high_po_2p85 l=42.6
XRR5  rr4    rr5    vss   sky130_fd_pr__res_high_po_2p85 l=42.6
XRR6  rr5    rr6    vss   sky130_fd_pr__res_high_po_2p85 l=42.6
XRR7  rr6    r      vss   sky130_fd_pr__res_high_po_2p85 l=42.6

XMA1  vbn    vdiv   rtail  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58   $ input pair, weak inversion for headroom at 0.93 V
XMA2  ra     r      rtail  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMA3  ra     ra     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58   $ mirror load
XMA4  vbn    ra     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRF  r      vbn    rs     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71  m=8 mult=8  $ eight source units carry Iref
XMRE  rs     vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71  m=8 mult=8  $ copy of eight enable units
XCBN1 vbn    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                         $ dominant pole of the reference loop, holds vbn against kicks
XCBN2 vbn    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Replica branch
* ----------------------------------------------------------------------------
XMQE  qps    vss    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13  m=8 mult=8  $ eight enable units, always on
XMQP  qy     pctl   qps    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79  m=8 mult=8  $ eight source units
XMQU  qy     vss    vrep   vdd  sky130_fd_pr__pfet_01v8     w=5     l=0.3   ad=0.725 as=0.725 pd=5.29  ps=5.29  $ quarter of the UP switch, always on
XMQD  vrep   vdd    qx     vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.218 as=0.218 pd=1.79  ps=1.79  $ quarter of the DN switch, always on
XMQN  qx     vbn    qns    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71  m=8 mult=8  $ eight source units
XMQF  qns    vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71  m=8 mult=8  $ eight enable units, always on
XCQ   vrep   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                         $ dominant pole of the replica loop

* replica amplifier
* Complementary inputs cover 0.45 to 1.25 V.  Both pairs steer current into
* the diode at pctl, so the loop has one slow node (vrep).
XMB1  pctl   vctrl  ntail  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS pair serves the upper window
XMB2  vdd    vrep   ntail  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMB3  pm     vrep   ptail  vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58   $ lvt, since a regular PMOS pair has no headroom near 0.45 V
XMB4  vss    vctrl  ptail  vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=1     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMB5  pm     pm     vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58   $ folds the PMOS pair onto pctl
XMB6  pctl   pm     vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMB7  dps    vss    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13  m=2 mult=2  $ diode as a two-unit copy of the UP side, so its
XMB8  dy     pctl   dps    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79  m=2 mult=2  $ source unit sees the replica's drain voltage
XMB9  pctl   vss    dy     vdd  sky130_fd_pr__pfet_01v8     w=1.25  l=0.3   ad=0.362 as=0.362 pd=3.08  ps=3.08

* The legs see pctl through a low-pass, so turn-on kicks from vy do not reach
* the replica loop and pbias stays quiet during a pulse.
XRF   pctl   pbias  vss   sky130_fd_pr__res_high_po_0p35 l=50
XCPB1 pbias  vdd    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPB2 pbias  vdd    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* UP source legs
* ----------------------------------------------------------------------------
XMPE5 pe5    icpb5  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13  m=32 mult=32  $ leg enable, 0.84 um a unit
XMPE4 pe4    icpb4  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13  m=16 mult=16
XMPE3 pe3    icpb3  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13  m=8 mult=8
XMPE2 pe2    icpb2  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13  m=4 mult=4
XMPE1 pe1    icpb1  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13  m=2 mult=2
XMPE0 pe0    icpb0  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.122 as=0.122 pd=1.13  ps=1.13 
XMPL5 vy     pbias  pe5    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79  m=32 mult=32  $ 3.125 uA units as in the replica, long for matching
XMPL4 vy     pbias  pe4    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79  m=16 mult=16
XMPL3 vy     pbias  pe3    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79  m=8 mult=8
XMPL2 vy     pbias  pe2    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79  m=4 mult=4
XMPL1 vy     pbias  pe1    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79  m=2 mult=2
XMPL0 vy     pbias  pe0    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.073 as=0.073 pd=0.79  ps=0.79 

* ----------------------------------------------------------------------------
* DN source legs
* ----------------------------------------------------------------------------
XMNL5 vx     vbn    ne5    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71  m=32 mult=32  $ 3.125 uA units as in the replica, long for matching
XMNL4 vx     vbn    ne4    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71  m=16 mult=16
XMNL3 vx     vbn    ne3    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71  m=8 mult=8
XMNL2 vx     vbn    ne2    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71  m=4 mult=4
XMNL1 vx     vbn    ne1    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71  m=2 mult=2
XMNL0 vx     vbn    ne0    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.061 as=0.061 pd=0.71  ps=0.71 
XMNE5 ne5    icp5   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71  m=32 mult=32  $ leg enable, 0.42 um a unit
XMNE4 ne4    icp4   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71  m=16 mult=16
XMNE3 ne3    icp3   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71  m=8 mult=8
XMNE2 ne2    icp2   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71  m=4 mult=4
XMNE1 ne1    icp1   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71  m=2 mult=2
XMNE0 ne0    icp0   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.061 as=0.061 pd=0.71  ps=0.71 

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* The switch and leg sizes and the drawn wiring of vy and vx (about 40 fF
* each) set the charge dumped from those nodes at turn-on, and with the
* detector's edges the two cancel near 0.85 V.  A faster or slower upb edge
* moves the balance, because the UP switch only conducts in the last 0.3 V
* of the upb swing.
XMSU  vy     upb    vctrl  vdd  sky130_fd_pr__pfet_01v8     w=5     l=0.3   ad=0.725 as=0.725 pd=5.29  ps=5.29  m=4 mult=4  $ wide because vy sits near the PMOS threshold, long for leakage
XMDU  vctrl  up     vctrl  vdd  sky130_fd_pr__pfet_01v8     w=5     l=0.3   ad=0.725 as=0.725 pd=5.29  ps=5.29  m=2 mult=2  $ half-size dummy on the opposite phase
XMSD  vx     dn     vctrl  vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.218 as=0.218 pd=1.79  ps=1.79  m=4 mult=4  $ 20 mV at 100 uA keeps the legs saturated at 0.45 V
XMDD  vctrl  dnb    vctrl  vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.218 as=0.218 pd=1.79  ps=1.79  m=2 mult=2  $ half-size dummy on the opposite phase

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
XMIP5 icpb5  icp5   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26   $ static level
XMIN5 icpb5  icp5   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP4 icpb4  icp4   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN4 icpb4  icp4   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP3 icpb3  icp3   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN3 icpb3  icp3   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP2 icpb2  icp2   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN2 icpb2  icp2   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP1 icpb1  icp1   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN1 icpb1  icp1   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP0 icpb0  icp0   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN0 icpb0  icp0   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cp
