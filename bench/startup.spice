* ----------------------------------------------------------------------------
* startup.spice   bias and oscillator start after a ramp or power-down
* ----------------------------------------------------------------------------
* The wrapper sets v0, ramp, pd0, pd1, pd2, pd_rise, pd_fall, settle, first,
* spacing, window, maxstep and stop, and pause_time and last_window, the end
* and the start of the last window of a shorter run.

* reltol at 3e-4 keeps the window frequencies within 0.1% of a run at 1e-4.
.option method=trap minbreak=1e-14 reltol=3e-4

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
* The supply ramps from v0, and vctrl follows it at the lpf preset of
* 0.472 x VDD.  pd is pd0 at t = 0, pd1 at the end of the ramp and until
* pd_rise, pd2 from then until pd_fall, and low after it.
Vdd    vdd     0  pwl(0 {v0} {ramp} {vdd})
Vctrl  vsrc    0  pwl(0 {0.472 * v0} {ramp} {0.472 * vdd})
Rctrl  vsrc    vctrl  1k
Vpd    pd_s    0  pwl(0 {pd0} {ramp} {pd1} {pd_rise} {pd1} {pd_rise + 100p} {pd2} {pd_fall} {pd2} {pd_fall + 100p} 0)
Rpd    pd_s    pd     1k
Vref   ref     0  0
Vbyp   bypass  0  0

* ----------------------------------------------------------------------------
* Bias and oscillator at band 8, with their loads
* ----------------------------------------------------------------------------
xbias   vdd 0 pd ibias_cp ibias_vco bias
xvco    vdd 0 vctrl ibias_vco pd vdd 0 0 0 vco_out vco
xdiv2   vdd 0 vco_out pd div2_out div2
Cdiv    div2_out 0 5f
xclkbuf vdd 0 vco_out ref bypass pd clk_out clkbuf
Cload   clk_out  0 100f

* pump bias input, its diode and two mirror gates
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMcg    vdd      ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=2 mult=2

* ----------------------------------------------------------------------------
* Ring hold
* ----------------------------------------------------------------------------
* A bench device holds xvco.n1 low, so the ring runs only in short windows
* and the stretches between them take large time steps.  The ring runs once
* from settle for the settled frequency, then every spacing from first on.
* One device serves every window, so the ring sees the same load in each.
Vset   set     0  pulse({vdd} 0 {settle} 50p 50p {window} 1)
Vwin   win     0  pulse({vdd} 0 {first} 50p 50p {window} {spacing})
Bhold  hold    0  v = min(v(set), v(win))
XMhold xvco.n1 hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The run pauses at the end of the shorter run and goes on to stop only
* when the fast-start window has not opened and closed before the start of
* its last window, where the driver would otherwise run the case again.
.save v(vco_out) v(xvco.fast) v(xvco.fg) v(vdd)
.tran {maxstep} {stop} 0 {maxstep}
.csparam pause_at={pause_time} last_start={last_window} release_at={pd_fall} half_vdd={vdd / 2} full_stop={stop}
.control
set num_threads=1
set numdgt=12
if pause_at lt full_stop
  stop when time > $&pause_at
  run
  meas tran fast_peak max  v(xvco.fast) from=$&release_at to=$&last_start
  meas tran fast_end  find v(xvco.fast) at=$&last_start
  let closed = (fast_peak gt half_vdd) * (fast_end lt half_vdd)
  if closed eq 0
    delete all
    resume
  end
else
  run
end
wrdata startup.txt v(vco_out) v(xvco.fast) v(xvco.fg) v(vdd)
.endc
