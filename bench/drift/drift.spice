* ----------------------------------------------------------------------------
* drift.spice  oscillator at fixed codes, bands 0, 8 and 15
* ----------------------------------------------------------------------------
* The driver sets vctrl_v ahead of this deck and the corner header.  The
* deck sets each temperature and supply itself, so one session runs them all.

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vctrl  vsrc   0 {vctrl_v}
Rctrl  vsrc   vctrl 1k

* band bits as full-swing levels, selected by the 0/1 sources
Vs3    s3     0 0
Vs2    s2     0 0
Vs1    s1     0 0
Vs0    s0     0 0
Bb3    b3     0 v = v(vdd) * v(s3)
Bb2    b2     0 v = v(vdd) * v(s2)
Bb1    b1     0 v = v(vdd) * v(s1)
Bb0    b0     0 v = v(vdd) * v(s0)

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xbias   vdd 0 pd ibias_cp ibias_vco bias
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
xvco    vdd 0 vctrl ibias_vco pd b3 b2 b1 b0 vco_out vco
xdiv2   vdd 0 vco_out pd div2_out div2
Cdiv    div2_out 0 5f
xclkbuf vdd 0 vco_out ref bypass pd clk_out clkbuf
Cload   clk_out  0 100f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Each band is sized for its range over every corner and condition: band 0
* from 0.35 to 0.9 GHz, band 8 from 0.5 to 1.4 GHz, band 15 from 0.85 to
* 2.2 GHz.  A run holds 3 ns to settle and four periods at the low end,
* measured on n3, whose slow edges interpolate well.  The driver checks the
* periods and steps it gets.
.ic v(xvco.n1)=0
.option method=trap
.save v(xvco.n3)
.control
set num_threads=1

* -40 C
option temp=-40
foreach supply 1.71 1.80 1.89
  alter Vdd dc = $supply
  alter Vs3 dc = 0
  alter Vs2 dc = 0
  alter Vs1 dc = 0
  alter Vs0 dc = 0
  tran 21p 15n 0 21p
  wrdata drift_m40c_{$supply}_band0 v(xvco.n3)
  destroy all
  alter Vs3 dc = 1
  tran 13.7p 11n 0 13.7p
  wrdata drift_m40c_{$supply}_band8 v(xvco.n3)
  destroy all
  alter Vs2 dc = 1
  alter Vs1 dc = 1
  alter Vs0 dc = 1
  tran 8.7p 8n 0 8.7p
  wrdata drift_m40c_{$supply}_band15 v(xvco.n3)
  destroy all
end

* 27 C
option temp=27
foreach supply 1.71 1.80 1.89
  alter Vdd dc = $supply
  alter Vs3 dc = 0
  alter Vs2 dc = 0
  alter Vs1 dc = 0
  alter Vs0 dc = 0
  tran 21p 15n 0 21p
  wrdata drift_p27c_{$supply}_band0 v(xvco.n3)
  destroy all
  alter Vs3 dc = 1
  tran 13.7p 11n 0 13.7p
  wrdata drift_p27c_{$supply}_band8 v(xvco.n3)
  destroy all
  alter Vs2 dc = 1
  alter Vs1 dc = 1
  alter Vs0 dc = 1
  tran 8.7p 8n 0 8.7p
  wrdata drift_p27c_{$supply}_band15 v(xvco.n3)
  destroy all
end

* 125 C
option temp=125
foreach supply 1.71 1.80 1.89
  alter Vdd dc = $supply
  alter Vs3 dc = 0
  alter Vs2 dc = 0
  alter Vs1 dc = 0
  alter Vs0 dc = 0
  tran 21p 15n 0 21p
  wrdata drift_p125c_{$supply}_band0 v(xvco.n3)
  destroy all
  alter Vs3 dc = 1
  tran 13.7p 11n 0 13.7p
  wrdata drift_p125c_{$supply}_band8 v(xvco.n3)
  destroy all
  alter Vs2 dc = 1
  alter Vs1 dc = 1
  alter Vs0 dc = 1
  tran 8.7p 8n 0 8.7p
  wrdata drift_p125c_{$supply}_band15 v(xvco.n3)
  destroy all
end
.endc
