* ----------------------------------------------------------------------------
* power.spice  supply power of each block in lock at tt
* ----------------------------------------------------------------------------
* The leaves of the top are wired as in txpll.spice, each on a supply source
* of its own. Band, code and vctrl are those of the loop bench's check run
* at tt and 1.0 GHz in the .ci/run of commit c132d2a (band 12, code 19,
* 0.8203 V in lock). The reference source's own current is not counted, as
* in the loop bench.
.include corner.spice
.include cells.spice

.param band=12 icp=19 ratio=2 vctrl_lock=0.8203
.param fref=50e6 edge=100p ref_r=50 en_r=1k clk_load=100f step=20p
.param en_start=24.03n ref_start=33.65n
.param settle=4 cycles=20

.param stop={ref_start+(settle+cycles)/fref+1n}
.csparam supply={vdd} half={vdd/2}
.csparam window_from={ref_start+settle/fref} window_to={ref_start+(settle+cycles)/fref}

* ----------------------------------------------------------------------------
* Supplies, one a block
* ----------------------------------------------------------------------------
Vbias    vdd_bias    0 {vdd}
Vpfd     vdd_pfd     0 {vdd}
Vcp      vdd_cp      0 {vdd}
Vlpf     vdd_lpf     0 {vdd}
Vvco     vdd_vco     0 {vdd}
Vdiv2    vdd_div2    0 {vdd}
Vmmd     vdd_mmd     0 {vdd}
Vclkbuf  vdd_clkbuf  0 {vdd}

* ----------------------------------------------------------------------------
* Static controls and codes
* ----------------------------------------------------------------------------
Vpd      pd       0 0
Vtest_up test_up  0 0
Vtest_dn test_dn  0 0
Vpreset  preset   0 0
Vbypass  bypass   0 0

Vband3   band3    0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Vband2   band2    0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vband1   band1    0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vband0   band0    0 {vdd * (band - 2 * floor(band / 2))}
Vicp5    icp5     0 {vdd * (floor(icp / 32) - 2 * floor(icp / 64))}
Vicp4    icp4     0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
Vicp3    icp3     0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
Vicp2    icp2     0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
Vicp1    icp1     0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
Vicp0    icp0     0 {vdd * (icp - 2 * floor(icp / 2))}
Vratio1  ratio1   0 {vdd * (floor(ratio / 2) - 2 * floor(ratio / 4))}
Vratio0  ratio0   0 {vdd * (ratio - 2 * floor(ratio / 2))}

* ----------------------------------------------------------------------------
* Enable and reference
* ----------------------------------------------------------------------------
* en rises inside the first whole fb period, and the reference edge falls on
* the next fb edge (33.65 ns with these cells at tt), so the loop starts in
* lock.
Ven      en_src   0 pwl(0 0 {en_start} 0 {en_start + edge} {vdd})
Ren      en_src   en {en_r}

Vref     ref_src  0 pulse(0 {vdd} {ref_start - edge / 2} {edge} {edge} {0.5 / fref - edge} {1 / fref})
Rref     ref_src  ref {ref_r}

* ----------------------------------------------------------------------------
* Synthesizer leaves
* ----------------------------------------------------------------------------
xbias   vdd_bias   0 pd ibias_cp ibias_vco                                  bias
xpfd    vdd_pfd    0 ref fb en test_up test_dn up upb dn dnb                pfd
xcp     vdd_cp     0 ibias_cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl cp
xlpf    vdd_lpf    0 vctrl preset                                           lpf
xvco    vdd_vco    0 vctrl ibias_vco pd band3 band2 band1 band0 vco_out     vco
xdiv2   vdd_div2   0 vco_out pd div2_out                                    div2
xmmd    vdd_mmd    0 div2_out ratio1 ratio0 fb                              mmd
xclkbuf vdd_clkbuf 0 vco_out ref bypass pd clk_out                          clkbuf
Cload   clk_out    0 {clk_load}

.ic v(vctrl)={vctrl_lock} v(xlpf.c1)={vctrl_lock}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=trap klu
.save v(ref) v(fb) v(vctrl) i(Vbias) i(Vpfd) i(Vcp) i(Vlpf) i(Vvco) i(Vdiv2) i(Vmmd) i(Vclkbuf)
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
rusage trantime
meas tran i_bias   avg i(Vbias)   from=$&window_from to=$&window_to
meas tran i_pfd    avg i(Vpfd)    from=$&window_from to=$&window_to
meas tran i_cp     avg i(Vcp)     from=$&window_from to=$&window_to
meas tran i_lpf    avg i(Vlpf)    from=$&window_from to=$&window_to
meas tran i_vco    avg i(Vvco)    from=$&window_from to=$&window_to
meas tran i_div2   avg i(Vdiv2)   from=$&window_from to=$&window_to
meas tran i_mmd    avg i(Vmmd)    from=$&window_from to=$&window_to
meas tran i_clkbuf avg i(Vclkbuf) from=$&window_from to=$&window_to
meas tran vctrl_mean avg v(vctrl) from=$&window_from to=$&window_to
meas tran fb_span trig v(fb) val=$&half rise=4 targ v(fb) val=$&half rise=24

* power in mW, drawn current counted positive
let p_bias   = -1e3 * supply * i_bias
let p_pfd    = -1e3 * supply * i_pfd
let p_cp     = -1e3 * supply * i_cp
let p_lpf    = -1e3 * supply * i_lpf
let p_vco    = -1e3 * supply * i_vco
let p_div2   = -1e3 * supply * i_div2
let p_mmd    = -1e3 * supply * i_mmd
let p_clkbuf = -1e3 * supply * i_clkbuf
let p_total  = p_bias + p_pfd + p_cp + p_lpf + p_vco + p_div2 + p_mmd + p_clkbuf
let fb_mean_period_ns = 1e9 * fb_span / 20
print p_bias p_pfd p_cp p_lpf p_vco p_div2 p_mmd p_clkbuf p_total
print vctrl_mean fb_mean_period_ns
.endc
.end
