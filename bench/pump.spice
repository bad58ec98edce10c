* pump bench: static phase error of the charge pump alone
* ----------------------------------------------------------------------------
* pump.spice   static phase error of the charge pump alone
* ----------------------------------------------------------------------------
* UP and DN pulses of equal width arrive together from sources that stand in
* for the detector's drivers (source resistance and edges alike), the code is
* 32 and vctrl is held by a source at each point.  The net charge of the last
* of five reference cycles over the UP current gives the static phase error
* that the pump alone adds, leakage into vctrl included.

.param period=20n width=0.6n edge=70p first_edge=2n source_r=500 bias_i=10u
.param cycles=5 hold=0.85

.csparam supply={vdd} first_edge={first_edge} edge={edge} width={width} period={period}
.csparam window_from={first_edge+(cycles-1)*period-1n} window_to={first_edge+cycles*period-1n}
.csparam stop={first_edge+cycles*period-1n}

* ----------------------------------------------------------------------------
* Supplies, bias and code
* ----------------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Ibias  ibias   0 {bias_i}
Vi5    i5      0 {vdd}
Vi4    i4      0 0
Vi3    i3      0 0
Vi2    i2      0 0
Vi1    i1      0 0
Vi0    i0      0 0
Vhold  vctrl   0 {hold}

* ----------------------------------------------------------------------------
* UP and DN pulses, each phase through the drivers' output resistance
* ----------------------------------------------------------------------------
Vup    up_s    0 pulse(0 {vdd} {first_edge} {edge} {edge} {width} {period})
Vupb   upb_s   0 pulse({vdd} 0 {first_edge} {edge} {edge} {width} {period})
Vdn    dn_s    0 pulse(0 {vdd} {first_edge} {edge} {edge} {width} {period})
Vdnb   dnb_s   0 pulse({vdd} 0 {first_edge} {edge} {edge} {width} {period})
Rup    up_s    up  {source_r}
Rupb   upb_s   upb {source_r}
Rdn    dn_s    dn  {source_r}
Rdnb   dnb_s   dnb {source_r}

xcp    vdd 0 ibias up upb dn dnb i5 i4 i3 i2 i1 i0 vctrl cp

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The default charge tolerance (10 fC) is far above the charges measured here.
.option method=trap chgtol=1e-17 reltol=1e-4
.save i(Vhold)
.control
set num_threads=1

foreach volts 0.65 0.85 1.05
  alter Vhold dc = $volts

  * UP current, switches forced with UP on and DN off
  alter @Vup[pulse] = [ $&supply $&supply 0 1n 1n 1u 2u ]
  alter @Vupb[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  op
  set up_current = $&i(Vhold)

  * equal pulses
  alter @Vup[pulse] = [ 0 $&supply $&first_edge $&edge $&edge $&width $&period ]
  alter @Vupb[pulse] = [ $&supply 0 $&first_edge $&edge $&edge $&width $&period ]
  tran 2p $&stop 0 10p
  meas tran net_charge integ i(Vhold) from=$&window_from to=$&window_to
  let static_phase_error_ps = abs(net_charge / $up_current) * 1e12
  echo "vctrl $volts V: UP current $up_current A, net charge $&net_charge C"
  print static_phase_error_ps
end
.endc
.end
