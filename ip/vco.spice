* ----------------------------------------------------------------------------
* vco.spice    current-starved ring oscillator with MIM bands
* ----------------------------------------------------------------------------
.subckt vco vdd vss vctrl ibias pd band3 band2 band1 band0 out

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
XMI0  pdb   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ control inverter
XMI1  pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ control inverter
XMI2  bk3   band3 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ control inverter
XMI3  bk3   band3 vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ control inverter
XMI4  bk2   band2 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ control inverter
XMI5  bk2   band2 vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ control inverter
XMI6  bk1   band1 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ control inverter
XMI7  bk1   band1 vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ control inverter
XMI8  bk0   band0 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ control inverter
XMI9  bk0   band0 vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ control inverter

* ----------------------------------------------------------------------------
* Bias from the 10 uA sink
* ----------------------------------------------------------------------------
XMB0  ibias ibias vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ diode for the bias sink, low density keeps the sink saturated
XMB1  ibias pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XMB2  tp    ibias vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA tail, PMOS pair
XMB3  tx    ibias vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA tail, low-node amplifier
XMB4  nb    ibias vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA into the NMOS tail diode
XMB5  nb    nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS tail diode
XMB6  tn    nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA tail, NMOS pair

* ----------------------------------------------------------------------------
* Control buffer
* ----------------------------------------------------------------------------
* Complementary pairs keep the follower working from 0.45 V at cold corners up
* to 1.25 V at 1.71 V supply, and vctrl only sees gates.
XMA1  dn1   vctrl tn    vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ NMOS pair, weak inversion for a low common mode
XMA2  dn2   va    tn    vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ NMOS pair, weak inversion for a low common mode
XMA3  dn1   dn1   vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ load diode, short for a small drop
XMA4  dn2   dn2   vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ load diode, short for a small drop
XMA5  ga    dn2   vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ output source
XMA6  fn    dn1   vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ turned copy
XMA7  fn    fn    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turning diode
XMA8  ga    fn    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output sink
XMA9  dp1   vctrl tp    vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ PMOS pair, short and wide for a high common mode
XMA10 dp2   va    tp    vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ PMOS pair, short and wide for a high common mode
XMA11 dp1   dp1   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load diode
XMA12 dp2   dp2   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load diode
XMA13 ga    dp2   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output sink
XMA14 fp    dp1   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turned copy
XMA15 fp    fp    vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ turning diode
XMA16 ga    fp    vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ output source
XMA17 va    ga    vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ drives the V-to-I resistor, up to 80 uA
XMA18 ga    pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XCA   ga    za    sky130_fd_pr__cap_mim_m3_1 w=12 l=12                         $ Miller compensation
XRZA  za    va    vss sky130_fd_pr__res_high_po_0p35 l=6                     $ nulling resistor, cancels the right-half-plane zero

* ----------------------------------------------------------------------------
* V-to-I
* ----------------------------------------------------------------------------
* XMX5's noise reaches the ring through XMS2 multiplied by their ratio, so
* the V-to-I runs twice the current through half the resistance and XMS2
* copies it 1.6 times.  With a ratio of 3.2 and half the gate area the jitter
* estimate read 17.5 ps at tt, with most of it from XMX5 and XMS2.
XRV   va    vx    vss sky130_fd_pr__res_high_po_0p35 l=13.25                    $ sets Kvco
XMX1  dx1   vx    tx    vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS pair at a low common mode
XMX2  gx    vref  tx    vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS pair at a low common mode
XMX3  dx1   dx1   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load diode, large against flicker
XMX4  gx    dx1   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load mirror, large against flicker
XMX5  vx    gx    vss   vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ holds the low node, saturated at 0.2 V; large against flicker
XMX6  gx    pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off in power-down
XCX   gx    zx    sky130_fd_pr__cap_mim_m3_1 w=12 l=12                         $ Miller compensation
XRZX  zx    vx    vss sky130_fd_pr__res_high_po_0p35 l=6                     $ nulling resistor, cancels the right-half-plane zero
XRR1  vdd   vref  vss sky130_fd_pr__res_high_po_0p35 l=160                     $ 0.2 V reference, upper leg
XRR2  vref  vrs   vss sky130_fd_pr__res_high_po_0p35 l=20                     $ 0.2 V reference, lower leg
XMX7  vrs   pdb   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ divider off in power-down

* ----------------------------------------------------------------------------
* Fixed current
* ----------------------------------------------------------------------------
* The reference node is held at vref like vx.  XRF feeds it a share of VDD,
* and the XMC branch draws off a current that rises faster than VDD and
* rises hot, so the fixed current falls hot and at a high supply.  That
* cancels most of the ring's own drift at fixed codes, which was +18% from
* -40 to 125 C and +13% for +10% of supply.  The low-pass sits on this
* branch alone, so no pole lands in the loop.
XMF0  fs    pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ off in power-down, wide for the 38 uA of XRF
XRF   fs    fy    vss sky130_fd_pr__res_high_po_0p35 l=40.1                    $ VDD-derived share, 38 uA
XMF1  fy    fgr   vss   vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ holds the reference node, long and wide for flicker
XMF2  df1   fy    tf    vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS pair at a low common mode
XMF3  fgr   vref  tf    vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS pair at a low common mode
XMF4  df1   df1   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load diode
XMF5  fgr   df1   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror
XMF6  fgr   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off in power-down
XMB7  tf    ibias vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA tail, slews the filter cap in the fast start
XCF   fgr   zf    sky130_fd_pr__cap_mim_m3_1 w=12 l=12                         $ Miller compensation
XRZF  zf    fy    vss sky130_fd_pr__res_high_po_0p35 l=6                     $ nulling resistor, cancels the right-half-plane zero

* drift correction
XMC1  fc    fc    vdd   vdd sky130_fd_pr__pfet_01v8 w=3.35 l=1.5 ad=0.972 as=0.972 pd=7.28 ps=7.28  $ strong inversion, leaves XRC about 0.24 V that grows with VDD and hot
XRC   fc    fcs   vss sky130_fd_pr__res_high_po_0p35 l=8.93                    $ 22 uA at tt
XMC0  fcs   pdb   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ off in power-down
XMC2  fd    fc    vdd   vdd sky130_fd_pr__pfet_01v8 w=3.35 l=1.5 ad=0.972 as=0.972 pd=7.28 ps=7.28  $ copy of XMC1
XMC3  fd    fd    vss   vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ mirror diode
XMC4  fy    fd    vss   vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ draws the copy off the reference node, wide to stay saturated at 0.19 V

* low-pass
XRL   fgr   fg    vss sky130_fd_pr__res_high_po_0p35 l=240                     $ low-pass, 65 kHz typical and 90 kHz fast
XCL   fg    vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70                         $ low-pass, about 10 pF

* ----------------------------------------------------------------------------
* Fast start
* ----------------------------------------------------------------------------
* The low-pass alone would take over 20 us to settle after power-down, so
* XMQ0 shorts its resistor for about 3 us after pd falls.  The timer
* settles in the operating point, so a run started from DC sees the switch
* open and the fixed current settled.
* XMQ9 empties the timer within 0.1 us of pd rising.  Through XRT alone it
* took about 4 us, so after a shorter pd pulse the window never opened and
* the ring started from a half-drained filter.
* XMQ10 triples the amplifier's tail while the window is open.  From an
* empty filter at ss and -40 C, fg must slew 0.73 V on XCL and the XMS1
* gate, which 10 uA took 1.6 us, past the first search window at 1.28 us.
* The window is also held open while VDD rises, so a supply ramp with pd
* low ends with the filter settled.  The timer alone follows a 100 us ramp,
* and the ring was 1.6 to 2.3% off at the first search window.  The sense
* current decays slowly once VDD stops, so the window closes 0.2 to 2.3 us
* after a 100 us ramp and 2.6 us or later after a 1 us ramp.
XRT   pdb   pdd   vss sky130_fd_pr__res_high_po_0p35 l=800                     $ timer, about 4 us
XCT   pdd   vss   sky130_fd_pr__cap_mim_m3_1 w=49 l=49                         $ timer, about 5 pF
XMQ9  pdd   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ timer reset while pd is high, minimum size is fast enough
XMQ1  pddb  pdd   qr    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long against crowbar on the slow ramp
XMQ12 qr    rs    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ window also open while VDD rises, strong so the timer's threshold stays that of XMQ1
XMQ2  pddb  pdd   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ long against crowbar on the slow ramp
XMQ13 pddb  rs    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ window also open while VDD rises, size of XMQ2

* supply ramp sense
XCR   vdd   rmp   sky130_fd_pr__cap_mim_m3_1 w=35 l=35                         $ about 55 nA on a 100 us ramp
XMQ14 rmp   rmp   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sense diode, weak inversion on the slow ramp
XMQ15 rs    rmp   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 mult=24  $ 24 diode units, 1.3 uA on a 100 us ramp, unit width kept for a true ratio in weak inversion
XMQ16 rs    ibias vdd   vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ 0.65 uA pull-up, 1.8 times under the sink of a 100 us ramp at ff, a smaller one lengthens the window
XMQ3  fastb pdb   qn    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start window NAND
XMQ4  qn    pddb  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start window NAND
XMQ5  fastb pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start window NAND
XMQ6  fastb pddb  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start window NAND
XMQ7  fast  fastb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start window driver
XMQ8  fast  fastb vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ start window driver
XMQ0  fgr   fast  fg    vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bypass of XRL, 30 ns with XCL
XMQ10 tb    ibias vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2  $ 20 uA more tail in the window, two copies of XMB7
XMQ11 tf    fastb tb    vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ adds XMQ10 to the tail only while the window is open

* ----------------------------------------------------------------------------
* Summing mirrors
* ----------------------------------------------------------------------------
* The ring sources and sinks are small, so their drains add little charge
* to the ring nodes and the ring stays current-starved.  The PMOS mirror
* stays at L = 0.15 because the kit's PMOS need over 1.2 V of gate drive
* at L = 0.3 and above, which 1.71 V does not leave.
XMS1  pbias fg    vss   vss sky130_fd_pr__nfet_01v8 w=203 l=4 ad=58.87 as=58.87 pd=406.58 ps=406.58  $ fixed share, 6.8 times XMF1, long and large for flicker
XMS2  pbias gx    vss   vss sky130_fd_pr__nfet_01v8 w=129.2 l=2 ad=37.468 as=37.468 pd=259.5 ps=259.5  $ 1.6 times the V-to-I current, long for flicker
XMS3  pbias pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ summing diode, density of the ring sources
XMS4  nbias pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy for the NMOS side
* The NMOS summing diode is four series devices at the sinks' length: the
* kit's NMOS threshold peaks near L = 0.5 um, so one long device would sit
* at another Vgs than the sinks.  The stack keeps nbias and the ring current
* with 18 times the gate area, for a twentieth of the diode's flicker.
XMS5A nbias nbias ns1   vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4  $ NMOS summing diode, top of four
XMS5B ns1   nbias ns2   vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
XMS5C ns2   nbias ns3   vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
XMS5D ns3   nbias vss   vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
XMS6  pbias pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ring off in power-down
XMS7  nbias pd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ring off in power-down

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* The NMOS are at twice minimum length.  The PMOS are at minimum length
* because at L = 0.3 their threshold is near 1 V and leaves them no
* overdrive under the starving source at the slow corner.
XMH1  vp1   pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ starving source, 3 times XMS3, small to keep vp light
XMP1  n1    n3    vp1   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ minimum length, see note
XMN1  n1    n3    vn1   vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice minimum length for flicker
XMT1  vn1   nbias vss   vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ starving sink, 3 times XMS5, small to keep vn light
XMH2  vp2   pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ starving source, 3 times XMS3, small to keep vp light
XMP2  n2    n1    vp2   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ minimum length, see note
XMN2  n2    n1    vn2   vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice minimum length for flicker
XMT2  vn2   nbias vss   vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ starving sink, 3 times XMS5, small to keep vn light
XMH3  vp3   pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ starving source, 3 times XMS3, small to keep vp light
XMP3  n3    n2    vp3   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ minimum length, see note
XMN3  n3    n2    vn3   vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice minimum length for flicker
XMT3  vn3   nbias vss   vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ starving sink, 3 times XMS5, small to keep vn light
XMK   n3    pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ parks the ring in power-down

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------
* A cap is in when its band bit is low, so band 0 is the slowest.
* XB ties the plate of an out cap to its ring node, where its swing stays inside the rails.
* A floating plate is pumped by its switch junction and drifts the frequency for microseconds.
XC10  n1    c10   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
XC11  n1    c11   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=3.1
XC12  n1    c12   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC13  n1    c13   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.2
XW10  c10   bk0   vss   vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ switch, about 10 ps with its cap
XB10  c10   band0 n1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW11  c11   bk1   vss   vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ switch, about 10 ps with its cap
XB11  c11   band1 n1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW12  c12   bk2   vss   vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ switch, about 10 ps with its cap
XB12  c12   band2 n1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW13  c13   bk3   vss   vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ switch, about 10 ps with its cap
XB13  c13   band3 n1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load

XC20  n2    c20   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
XC21  n2    c21   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=3.1
XC22  n2    c22   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC23  n2    c23   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.2
XW20  c20   bk0   vss   vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ switch, about 10 ps with its cap
XB20  c20   band0 n2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW21  c21   bk1   vss   vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ switch, about 10 ps with its cap
XB21  c21   band1 n2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW22  c22   bk2   vss   vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ switch, about 10 ps with its cap
XB22  c22   band2 n2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW23  c23   bk3   vss   vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ switch, about 10 ps with its cap
XB23  c23   band3 n2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load

XC30  n3    c30   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
XC31  n3    c31   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=3.1
XC32  n3    c32   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC33  n3    c33   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.2
XW30  c30   bk0   vss   vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ switch, about 10 ps with its cap
XB30  c30   band0 n3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW31  c31   bk1   vss   vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ switch, about 10 ps with its cap
XB31  c31   band1 n3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW32  c32   bk2   vss   vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ switch, about 10 ps with its cap
XB32  c32   band2 n3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load
XW33  c33   bk3   vss   vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ switch, about 10 ps with its cap
XB33  c33   band3 n3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ plate to node while out, minimum size for the least load

* ----------------------------------------------------------------------------
* Level-restoring tap
* ----------------------------------------------------------------------------
* The tap inverter on n3 is four times the dummies on n1 and n2 because its
* threshold mismatch set most of the spread of the output duty cycle.  The
* dummies stay small to keep band 15 fast at the slow corner.
XMR1  t1    n1    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ dummy tap load
XMR2  t1    n1    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy tap load
XMR3  t2    n2    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ dummy tap load
XMR4  t2    n2    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy tap load
XMR5  t3    n3    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restores the slow ring edge, wide for matching
XMR6  t3    n3    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ restores the slow ring edge, wide for matching
XMR7  out   t3    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives div2 and clkbuf
XMR8  out   t3    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drives div2 and clkbuf

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw1   n1    vss 5f
Cw2   n2    vss 5f
Cw3   n3    vss 5f
Cwt   t3    vss 3f
Cwp   pbias vss 20f
Cwn   nbias vss 20f
Cwa   va    vss 10f
Cwx   vx    vss 10f
Cwo   out   vss 5f
.ends vco
