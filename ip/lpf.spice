* ----------------------------------------------------------------------------
* lpf.spice    loop filter with preset of the C1 node
* ----------------------------------------------------------------------------
.subckt lpf vdd vss vctrl preset

XR     vctrl  c1     vss   sky130_fd_pr__res_high_po_2p85 l=42.6    $ 5.0 kOhm, the unit of the pump's reference resistor

* ----------------------------------------------------------------------------
* C2, 4.3 pF
* ----------------------------------------------------------------------------
XC201 vctrl  vss    sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6
XC202 vctrl  vss    sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6
XC203 vctrl  vss    sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6

* ----------------------------------------------------------------------------
* C1, 100 pF in 55 units of 1.82 pF
* ----------------------------------------------------------------------------
XC101 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC102 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC103 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC104 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC105 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC106 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC107 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC108 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC109 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC110 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC111 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC112 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC113 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC114 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC115 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC116 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC117 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC118 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC119 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC120 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC121 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC122 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC123 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC124 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC125 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC126 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC127 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC128 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC129 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC130 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC131 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC132 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC133 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC134 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC135 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC136 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC137 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC138 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC139 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC140 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC141 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC142 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC143 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC144 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC145 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC146 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC147 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC148 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC149 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC150 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC151 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC152 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC153 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC154 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC155 c1     vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Preset
* ----------------------------------------------------------------------------
* The tap sits at 0.472 of vdd (0.85 V at 1.8 V), and the divider draws current
* only while preset is high.  Its Thevenin resistance is 625 Ohm (R/8) with the
* foot switch, and the preset switch adds at most R/100 (38 Ohm at ss).  With
* preset low the tap rises to vdd, so the preset switch sits at Vgs = -0.85 V.
XRT    vdd    tap    vss   sky130_fd_pr__res_high_po_2p85 l=10.36
XRB    tap    foot   vss   sky130_fd_pr__res_high_po_2p85 l=8.94
XMF    foot   preset vss    vss  sky130_fd_pr__nfet_01v8 w=8.5   l=0.15  ad=1.23  as=1.23  pd=9.08  ps=9.08  m=4 mult=4  $ about 22 Ohm, counted in the lower leg
XMS    c1     preset tap    vss  sky130_fd_pr__nfet_01v8 w=5.5   l=0.15  ad=0.8   as=0.8   pd=5.79  ps=5.79  m=48 mult=48  $ wide for R/100 at 0.85 V and the slow corner

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
CWV    vctrl  vss    10f
CWC    c1     vss    10f
CWT    tap    vss    5f

.ends lpf
