* ----------------------------------------------------------------------------
* divider.spice   feedback divider count at one input frequency
* ----------------------------------------------------------------------------
* The driver sets freq, ratio1, ratio0, step and stop.

* ngspice expands $PDK_ROOT in an include path, and the driver sets it to
* /opt/pdk when the environment leaves it unset.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Pulse breakpoints that fall within 10 fs of each other after many periods
* stopped runs with a time step too small, so they are merged.
.option method=trap minbreak=1e-14

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Vr1    ratio1  0  {ratio1 * vdd}
Vr0    ratio0  0  {ratio0 * vdd}


* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------
* Source edges take 15% of the period.  The last inverter is about as strong
* as the oscillator's output stage (4/8 um).
Vclk   clk_s   0  pulse(0 {vdd} 0.2n {0.15 / freq} {0.15 / freq} {0.35 / freq} {1 / freq})
Rclk   clk_s   clk_r  500
Xinv1  clk_r   0 0 vdd vdd clk_b  sky130_fd_sc_hd__inv_2
Xinv2  clk_b   0 0 vdd vdd osc    sky130_fd_sc_hd__inv_8
Cosc   osc     0  5f

* ----------------------------------------------------------------------------
* Dividers and their loads
* ----------------------------------------------------------------------------
* The oscillator output also drives the output buffer, and fb drives the
* detector, held in reset.
xdiv2   vdd 0 osc 0 div2_out                       div2
xmmd    vdd 0 div2_out ratio1 ratio0 fb              mmd
xclkbuf vdd 0 osc 0 0 0 clk_out                clkbuf
Cload   clk_out 0 100f
xpfd    vdd 0 0 fb 0 0 0 up upb dn dnb       pfd

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(osc) v(fb)
.tran {step} {stop} 0 {step}
.control
set num_threads=1
run
wrdata divider.txt v(osc) v(fb)
.endc
