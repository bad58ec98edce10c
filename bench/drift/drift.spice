* ----------------------------------------------------------------------------
* drift.spice  oscillator at fixed codes, bands 0, 8 and 15
* ----------------------------------------------------------------------------
* The driver sets vctrl_v and writes the corner header with its own .temp
* and supply ahead of this deck.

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
* 2.2 GHz.  The driver checks the periods and steps it gets.
.ic v(xvco.n1)=0
.option method=trap
.save v(vco_out)
.control
set num_threads=1

* band 0
tran 21p 40n 0 21p
wrdata drift_band0 v(vco_out)

* band 8
alter Vs3 dc = 1
tran 13.7p 28n 0 13.7p
wrdata drift_band8 v(vco_out)

* band 15
alter Vs2 dc = 1
alter Vs1 dc = 1
alter Vs0 dc = 1
tran 8.7p 17.5n 0 8.7p
wrdata drift_band15 v(vco_out)
.endc
