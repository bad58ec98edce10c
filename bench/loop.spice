* ----------------------------------------------------------------------------
* loop.spice   closed-loop lock transient of txpll
* ----------------------------------------------------------------------------
* The driver sets band, icp and ratio (codes), vctrl_preset, c1_preset,
* en_start, ref_start, edge, en_r, ref_r, fref, clk_load, step and stop.

* ngspice looks for a relative include from the working folder before this
* file's folder, so no ip/ folder may sit beside the run folder.
.include ../ip/txpll.spice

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
* The detector stays in reset through the operating point, as the sequencer
* holds it, and en rises inside a whole fb period.
Ven      en_src   0 pwl(0 0 {en_start} 0 {en_start + edge} {vdd})
Ren      en_src   en {en_r}

Vref     ref_src  0 pulse(0 {vdd} {ref_start} {edge} {edge} {0.5 / fref - edge} {1 / fref})
Rref     ref_src  ref {ref_r}

* ----------------------------------------------------------------------------
* Synthesizer
* ----------------------------------------------------------------------------
xpll vdd 0 ref pd en test_up test_dn preset bypass band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 ratio1 ratio0 clk_out fb up dn txpll
Cload    clk_out  0 {clk_load}

* filter preset near lock
.ic v(xpll.vctrl)={vctrl_preset} v(xpll.xlpf.c1)={c1_preset}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=trap klu
.save v(ref) v(fb) v(up) v(dn) v(xpll.vctrl) v(xpll.xlpf.c1) v(xpll.vco_out) i(vdd)
+ v(xpll.xpfd.clk_r) v(xpll.xpfd.clk_f)
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
rusage totiter traniter tranpoints accept rejected trantime
wrdata loop.txt v(ref) v(fb) v(up) v(dn) v(xpll.vctrl) v(xpll.xlpf.c1) v(xpll.vco_out) i(vdd)
+ v(xpll.xpfd.clk_r) v(xpll.xpfd.clk_f)
.endc
