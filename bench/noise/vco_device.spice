* ----------------------------------------------------------------------------
* vco_device.spice   ring devices alone at bias points along the cycle
* ----------------------------------------------------------------------------
* The driver sets the size of each of the four ring devices (mp, mn, mh, mt:
* ring PMOS, ring NMOS, starving source and sink) as KIND_w, KIND_l, KIND_ad,
* KIND_as, KIND_pd and KIND_ps, and the drain, gate and source voltages of
* each at the sixteen instants as KIND_d0 to KIND_d15, KIND_g0 and so on.
* Every probe holds its device's terminals with plain sources and turns the
* drain current into a voltage.  The probes are independent, so one noise
* run gives every device's drain-current noise as its own contribution.
* KLU breaks .noise, so the deck asks for the sparse solver.

.param vdd_bulk={vdd}

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* ring PMOS
.subckt probe_mp top bottom vd=0 vg=0 vs=0
Vd    dd 0 {vd}
Vsns  dd d 0
Vg    g  0 {vg}
Vs    s  0 {vs}
Vb    b  0 {vdd_bulk}
XM    d g s b sky130_fd_pr__pfet_01v8 w={mp_w} l={mp_l} ad={mp_ad} as={mp_as} pd={mp_pd} ps={mp_ps}
Hout  top bottom Vsns 1
.ends probe_mp

* ring NMOS
.subckt probe_mn top bottom vd=0 vg=0 vs=0
Vd    dd 0 {vd}
Vsns  dd d 0
Vg    g  0 {vg}
Vs    s  0 {vs}
Vb    b  0 0
XM    d g s b sky130_fd_pr__nfet_01v8 w={mn_w} l={mn_l} ad={mn_ad} as={mn_as} pd={mn_pd} ps={mn_ps}
Hout  top bottom Vsns 1
.ends probe_mn

* starving source
.subckt probe_mh top bottom vd=0 vg=0 vs=0
Vd    dd 0 {vd}
Vsns  dd d 0
Vg    g  0 {vg}
Vs    s  0 {vs}
Vb    b  0 {vdd_bulk}
XM    d g s b sky130_fd_pr__pfet_01v8 w={mh_w} l={mh_l} ad={mh_ad} as={mh_as} pd={mh_pd} ps={mh_ps}
Hout  top bottom Vsns 1
.ends probe_mh

* starving sink
.subckt probe_mt top bottom vd=0 vg=0 vs=0
Vd    dd 0 {vd}
Vsns  dd d 0
Vg    g  0 {vg}
Vs    s  0 {vs}
Vb    b  0 0
XM    d g s b sky130_fd_pr__nfet_01v8 w={mt_w} l={mt_l} ad={mt_ad} as={mt_as} pd={mt_pd} ps={mt_ps}
Hout  top bottom Vsns 1
.ends probe_mt

* ----------------------------------------------------------------------------
* Probes at the sixteen instants, outputs in series
* ----------------------------------------------------------------------------
Xmp0   out  c1   probe_mp vd={mp_d0} vg={mp_g0} vs={mp_s0}
Xmp1   c1   c2   probe_mp vd={mp_d1} vg={mp_g1} vs={mp_s1}
Xmp2   c2   c3   probe_mp vd={mp_d2} vg={mp_g2} vs={mp_s2}
Xmp3   c3   c4   probe_mp vd={mp_d3} vg={mp_g3} vs={mp_s3}
Xmp4   c4   c5   probe_mp vd={mp_d4} vg={mp_g4} vs={mp_s4}
Xmp5   c5   c6   probe_mp vd={mp_d5} vg={mp_g5} vs={mp_s5}
Xmp6   c6   c7   probe_mp vd={mp_d6} vg={mp_g6} vs={mp_s6}
Xmp7   c7   c8   probe_mp vd={mp_d7} vg={mp_g7} vs={mp_s7}
Xmp8   c8   c9   probe_mp vd={mp_d8} vg={mp_g8} vs={mp_s8}
Xmp9   c9   c10  probe_mp vd={mp_d9} vg={mp_g9} vs={mp_s9}
Xmp10  c10  c11  probe_mp vd={mp_d10} vg={mp_g10} vs={mp_s10}
Xmp11  c11  c12  probe_mp vd={mp_d11} vg={mp_g11} vs={mp_s11}
Xmp12  c12  c13  probe_mp vd={mp_d12} vg={mp_g12} vs={mp_s12}
Xmp13  c13  c14  probe_mp vd={mp_d13} vg={mp_g13} vs={mp_s13}
Xmp14  c14  c15  probe_mp vd={mp_d14} vg={mp_g14} vs={mp_s14}
Xmp15  c15  c16  probe_mp vd={mp_d15} vg={mp_g15} vs={mp_s15}

Xmn0   c16  c17  probe_mn vd={mn_d0} vg={mn_g0} vs={mn_s0}
Xmn1   c17  c18  probe_mn vd={mn_d1} vg={mn_g1} vs={mn_s1}
Xmn2   c18  c19  probe_mn vd={mn_d2} vg={mn_g2} vs={mn_s2}
Xmn3   c19  c20  probe_mn vd={mn_d3} vg={mn_g3} vs={mn_s3}
Xmn4   c20  c21  probe_mn vd={mn_d4} vg={mn_g4} vs={mn_s4}
Xmn5   c21  c22  probe_mn vd={mn_d5} vg={mn_g5} vs={mn_s5}
Xmn6   c22  c23  probe_mn vd={mn_d6} vg={mn_g6} vs={mn_s6}
Xmn7   c23  c24  probe_mn vd={mn_d7} vg={mn_g7} vs={mn_s7}
Xmn8   c24  c25  probe_mn vd={mn_d8} vg={mn_g8} vs={mn_s8}
Xmn9   c25  c26  probe_mn vd={mn_d9} vg={mn_g9} vs={mn_s9}
Xmn10  c26  c27  probe_mn vd={mn_d10} vg={mn_g10} vs={mn_s10}
Xmn11  c27  c28  probe_mn vd={mn_d11} vg={mn_g11} vs={mn_s11}
Xmn12  c28  c29  probe_mn vd={mn_d12} vg={mn_g12} vs={mn_s12}
Xmn13  c29  c30  probe_mn vd={mn_d13} vg={mn_g13} vs={mn_s13}
Xmn14  c30  c31  probe_mn vd={mn_d14} vg={mn_g14} vs={mn_s14}
Xmn15  c31  c32  probe_mn vd={mn_d15} vg={mn_g15} vs={mn_s15}

Xmh0   c32  c33  probe_mh vd={mh_d0} vg={mh_g0} vs={mh_s0}
Xmh1   c33  c34  probe_mh vd={mh_d1} vg={mh_g1} vs={mh_s1}
Xmh2   c34  c35  probe_mh vd={mh_d2} vg={mh_g2} vs={mh_s2}
Xmh3   c35  c36  probe_mh vd={mh_d3} vg={mh_g3} vs={mh_s3}
Xmh4   c36  c37  probe_mh vd={mh_d4} vg={mh_g4} vs={mh_s4}
Xmh5   c37  c38  probe_mh vd={mh_d5} vg={mh_g5} vs={mh_s5}
Xmh6   c38  c39  probe_mh vd={mh_d6} vg={mh_g6} vs={mh_s6}
Xmh7   c39  c40  probe_mh vd={mh_d7} vg={mh_g7} vs={mh_s7}
Xmh8   c40  c41  probe_mh vd={mh_d8} vg={mh_g8} vs={mh_s8}
Xmh9   c41  c42  probe_mh vd={mh_d9} vg={mh_g9} vs={mh_s9}
Xmh10  c42  c43  probe_mh vd={mh_d10} vg={mh_g10} vs={mh_s10}
Xmh11  c43  c44  probe_mh vd={mh_d11} vg={mh_g11} vs={mh_s11}
Xmh12  c44  c45  probe_mh vd={mh_d12} vg={mh_g12} vs={mh_s12}
Xmh13  c45  c46  probe_mh vd={mh_d13} vg={mh_g13} vs={mh_s13}
Xmh14  c46  c47  probe_mh vd={mh_d14} vg={mh_g14} vs={mh_s14}
Xmh15  c47  c48  probe_mh vd={mh_d15} vg={mh_g15} vs={mh_s15}

Xmt0   c48  c49  probe_mt vd={mt_d0} vg={mt_g0} vs={mt_s0}
Xmt1   c49  c50  probe_mt vd={mt_d1} vg={mt_g1} vs={mt_s1}
Xmt2   c50  c51  probe_mt vd={mt_d2} vg={mt_g2} vs={mt_s2}
Xmt3   c51  c52  probe_mt vd={mt_d3} vg={mt_g3} vs={mt_s3}
Xmt4   c52  c53  probe_mt vd={mt_d4} vg={mt_g4} vs={mt_s4}
Xmt5   c53  c54  probe_mt vd={mt_d5} vg={mt_g5} vs={mt_s5}
Xmt6   c54  c55  probe_mt vd={mt_d6} vg={mt_g6} vs={mt_s6}
Xmt7   c55  c56  probe_mt vd={mt_d7} vg={mt_g7} vs={mt_s7}
Xmt8   c56  c57  probe_mt vd={mt_d8} vg={mt_g8} vs={mt_s8}
Xmt9   c57  c58  probe_mt vd={mt_d9} vg={mt_g9} vs={mt_s9}
Xmt10  c58  c59  probe_mt vd={mt_d10} vg={mt_g10} vs={mt_s10}
Xmt11  c59  c60  probe_mt vd={mt_d11} vg={mt_g11} vs={mt_s11}
Xmt12  c60  c61  probe_mt vd={mt_d12} vg={mt_g12} vs={mt_s12}
Xmt13  c61  c62  probe_mt vd={mt_d13} vg={mt_g13} vs={mt_s13}
Xmt14  c62  c63  probe_mt vd={mt_d14} vg={mt_g14} vs={mt_s14}
Xmt15  c63  0    probe_mt vd={mt_d15} vg={mt_g15} vs={mt_s15}

* input reference for the noise run only
Vin    in 0 dc 0 ac 1
Rin    in 0 1k

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option sparse
.control
set num_threads=1
noise v(out) Vin dec 10 1k 100meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata vco_device.txt all
.endc
