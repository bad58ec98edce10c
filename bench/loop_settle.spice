* ----------------------------------------------------------------------------
* loop_settle.spice  settling run with fitted oscillator and dividers
* ----------------------------------------------------------------------------
* The driver sets band, icp and ratio (codes), divide, vctrl_preset,
* c1_preset, en_start, ref_start, edge, en_r, ref_r, fref, clk_load, step,
* stop, the stand-ins' control_delay, control_lag, vctrl_load and
* divider_delay, and defines the model vco_fitted_table.

.include behavioural/vco_fitted.spice
.include behavioural/div2_fitted.spice
.include behavioural/mmd_fitted.spice

* ----------------------------------------------------------------------------
* Supply and static controls
* ----------------------------------------------------------------------------
Vdd      vdd      0 {vdd}
Vpd      pd       0 0
Vtest_up test_up  0 0
Vtest_dn test_dn  0 0
Vpreset  preset   0 0
Vbypass  bypass   0 0

* calibration codes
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
* en and the reference start as in the transistor loop's deck.
Ven      en_src   0 pwl(0 0 {en_start} 0 {en_start + edge} {vdd})
Ren      en_src   en {en_r}

Vref     ref_src  0 pulse(0 {vdd} {ref_start} {edge} {edge} {0.5 / fref - edge} {1 / fref})
Rref     ref_src  ref {ref_r}

* ----------------------------------------------------------------------------
* Synthesizer
* ----------------------------------------------------------------------------
* The blocks of txpll.spice, with the oscillator and dividers fitted.  The
* output buffer stays as transistors for its load on ref, and its clock
* input is held, since nothing in the loop uses clk_out.
xbias   vdd 0 pd ibias_cp ibias_vco                                       bias
xpfd    vdd 0 ref fb en test_up test_dn up upb dn dnb                     pfd
xcp     vdd 0 ibias_cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl  cp
xlpf    vdd 0 vctrl preset                                                lpf
xvco    vdd 0 vctrl ibias_vco pd band3 band2 band1 band0 osc              vco_fitted
+ delay={control_delay} lag={control_lag} load={vctrl_load}
xdiv2   vdd 0 osc pd div2_out                                             div2_fitted
xmmd    vdd 0 div2_out ratio1 ratio0 fb                                   mmd_fitted
+ divide={divide} delay={divider_delay}
xclkbuf vdd 0 0 ref bypass pd clk_out                                     clkbuf
Cload    clk_out  0 {clk_load}

* filter preset near lock
.ic v(vctrl)={vctrl_preset} v(xlpf.c1)={c1_preset}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=trap klu
.save v(ref) v(fb) v(up) v(dn) v(vctrl) v(xlpf.c1) v(xmmd.rqb)
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
rusage totiter traniter tranpoints accept rejected trantime
wrdata loop_settle.txt v(ref) v(fb) v(up) v(dn) v(vctrl) v(xlpf.c1) v(xmmd.rqb)
.endc
