* ----------------------------------------------------------------------------
* txpll.spice  top level of the clock synthesizer
* ----------------------------------------------------------------------------
.subckt txpll vdd vss ref pd en test_up test_dn preset bypass band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 ratio1 ratio0 clk_out fb up dn

xbias   vdd vss pd ibias_cp ibias_vco                                  bias
xpfd    vdd vss ref fb en test_up test_dn up upb dn dnb                pfd
xcp     vdd vss ibias_cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl cp
xlpf    vdd vss vctrl preset                                           lpf
xvco    vdd vss vctrl ibias_vco pd band3 band2 band1 band0 vco_out     vco
xdiv2   vdd vss vco_out pd div2_out                                    div2
xmmd    vdd vss div2_out ratio1 ratio0 fb                              mmd
xclkbuf vdd vss vco_out ref bypass pd clk_out                          clkbuf
.ends txpll
