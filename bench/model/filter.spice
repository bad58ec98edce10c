* ----------------------------------------------------------------------------
* filter.spice    loop filter impedance and preset source
* ----------------------------------------------------------------------------
* The driver sets low and high, the two control voltages of the preset runs,
* and centre, the operating point of the impedance run.  The filter is loaded
* by the idle pump and the oscillator input, as in the loop, so the fitted C2
* holds their capacitance.  The preset runs read the C1 node and the current
* through R, which give the Thevenin source that drives C1.

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Vpre   preset  0 {vdd}
Ven    en      0 0
Vtest  test    0 0
Vref   ref     0 0
Vfb    fb      0 0
Vcode  code    0 {vdd}
Vnone  none    0 0
Vctrl  vctrl   0 dc {low} ac 1

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd 0 0 ibias_cp ibias_vco bias
xpfd   vdd 0 ref fb en test test up upb dn dnb pfd
xcp    vdd 0 ibias_cp up upb dn dnb code none none none none none vctrl cp
xlpf   vdd 0 vctrl preset lpf
xvco   vdd 0 vctrl ibias_vco 0 vdd 0 0 0 osc vco
xdiv2  vdd 0 osc 0 half div2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam high={high} centre={centre}
.control
set num_threads=1

* preset source
op
let preset_current_low = -i(Vctrl)
let preset_node_low = v(xlpf.c1)
print preset_current_low preset_node_low
alter Vctrl dc = $&high
op
let preset_current_high = -i(Vctrl)
let preset_node_high = v(xlpf.c1)
print preset_current_high preset_node_high

* impedance with the preset released
alter Vpre dc = 0
alter Vctrl dc = $&centre
ac dec 10 1k 1g
wrdata filter.txt real(-i(Vctrl)) imag(-i(Vctrl))
.endc
