* ----------------------------------------------------------------------------
* pump.spice   pump output current noise with UP and DN both on
* ----------------------------------------------------------------------------
* The driver sets hold (the control voltage at lock) and icp5 to icp0 (0 or
* 1), the trimmed code.  test_up and test_dn force both switches on with the
* detector held in reset, which is the pump's state during the reset pulse
* at lock.  vctrl is held by a source, and the noise current into it is read
* through a current-controlled source, which adds no noise of its own.  The
* filter is left out, because its resistor would add its own noise current,
* and the oscillator is powered down, as in the charge runs of the model.

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Ven    en      0 0
Vtup   test_up 0 {vdd}
Vtdn   test_dn 0 {vdd}
Vref   ref     0 0
Vfb    fb      0 0
Vi5    i5      0 {icp5*vdd}
Vi4    i4      0 {icp4*vdd}
Vi3    i3      0 {icp3*vdd}
Vi2    i2      0 {icp2*vdd}
Vi1    i1      0 {icp1*vdd}
Vi0    i0      0 {icp0*vdd}
Vhold  vctrl   0 dc {hold} ac 0
Hsense sense   0 Vhold 1

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd 0 0 ibias_cp ibias_vco bias
xpfd   vdd 0 ref fb en test_up test_dn up upb dn dnb pfd
xcp    vdd 0 ibias_cp up upb dn dnb i5 i4 i3 i2 i1 i0 vctrl cp
xvco   vdd 0 vctrl ibias_vco vdd vdd 0 0 0 osc vco
Cdiv   osc 0 5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Sparse, because KLU gives wrong .noise results in this ngspice.
.option sparse
.control
set num_threads=1
op
let up_and_dn = i(Vhold)
print up_and_dn
noise v(sense) Vhold dec 10 1k 1g
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
