.. ----------------------------------------------------------------------------
.. datasheet.rst   product datasheet of txpll
.. ----------------------------------------------------------------------------

===============
txpll datasheet
===============

1. Overview
===========

txpll is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a
50 MHz reference by 16, 18 or 20 and drives the 0.8, 0.9 or 1.0 GHz half-rate
transmit clock of a 1.6 to 2.0 Gb/s serializer into a 100 fF load. The loop is
a type-II, third-order loop designed for a 2 MHz bandwidth. Its drain-switched
charge pump keeps the UP and DN currents equal over the control window with a
replica branch and an amplifier of its own. The controller, pll_ctrl, runs on
the reference clock. It powers the loop up, picks one of 16 oscillator bands by
counting fb, trims the pump current so that the bandwidth holds across bands
and corners, and reports lock and loss of lock. The charge pump with its
replica bias is drawn and extracted, and the other analog blocks are SPICE
schematics with junction areas and estimated wire loads. pll_ctrl is routed in
the kit's hd standard cells. An edge-by-edge loop model takes its parameters
from block simulations at each corner.

1.1 Block diagram
-----------------

The diagram below shows the analog top, txpll, with pll_ctrl beside it. clkbuf
also takes ref, which it passes to clk_out in bypass.

::

   ref ──┬──► pfd ──up/dn──► cp ──► vctrl ──► vco ──┬──► clkbuf ──► clk_out (100 fF)
         │     ▲             ▲ icp[5:0]  │ lpf      │ band[3:0]
         │     │ fb          │           │ preset   ▼
         │     └──── mmd ◄── div2 ◄─────────────────┘
         │         ÷8/9/10    ÷2
         │   bias ──► cp, vco
         │
         └──► clk_ref ──► pll_ctrl ◄── fb, up, dn, register port
                             └──► pd, en, test_up, test_dn, preset, bypass, band, icp, ratio, lock

1.2 Features
------------

The main features are listed in the table below.

======================  ==============================================  ================
Feature                 Value                                           Source
======================  ==============================================  ================
Reference               50 MHz                                          specification
Ratios                  16, 18 and 20, for 0.8, 0.9 and 1.0 GHz         specification
Output load             100 fF                                          specification
Supply and temperature  1.8 V +/-5%, -40 to 125 C                       specification
Loop                    type II, third order, 2 MHz bandwidth           design value
Oscillator              three-stage starved ring, 16 bands              schematic
Charge pump             drain-switched, replica bias, 6-bit code        extracted layout
Pump current            100 uA at code 32                               design value
Loop filter             5 kOhm, 100 pF and 4.3 pF, preset 0.472 x vdd   schematic
Calibration             band search by count, pump trim, lock detect    RTL
Register port           8 addresses, 16-bit data, on clk_ref            RTL
======================  ==============================================  ================

2. Pins
=======

2.1 Analog top
--------------

The pins of the analog top are listed in the table below. Every signal pin is a
full-swing level or clock between vss and vdd, and every control comes from
pll_ctrl.

==============  =========  ========================================================  ======
Pin             Direction  Function                                                  Supply
==============  =========  ========================================================  ======
vdd             supply     1.8 V supply of every analog block                        vdd
vss             supply     ground                                                    vss
ref             in         50 MHz reference to the detector and the bypass path      vdd
pd              in         high powers down bias, oscillator, div2 and clkbuf        vdd
en              in         detector enable, low holds the detector in reset          vdd
test_up         in         forces UP on and holds DN off (trim)                      vdd
test_dn         in         forces DN on and holds UP off (trim)                      vdd
preset          in         high ties the C1 node to 0.472 x vdd                      vdd
bypass          in         high selects ref at clk_out                               vdd
band3 to band0  in         oscillator band, 0 slowest and 15 fastest                 vdd
icp5 to icp0    in         pump code, binary-weighted legs                           vdd
ratio1, ratio0  in         divider ratio, 0, 1 and 2 select 16, 18 and 20            vdd
clk_out         out        output clock into 100 fF, low in power-down               vdd
fb              out        oscillator divided by the ratio                           vdd
up, dn          out        detector outputs                                          vdd
==============  =========  ========================================================  ======

2.2 pll_ctrl
------------

The ports of pll_ctrl are listed in the table below. pll_ctrl runs from the
1.8 V supply of the standard cells (logic), and the domain column gives the
clock that times each port.

================  =========  =====  ==========================================  ======  ============
Port              Direction  Width  Function                                    Supply  Domain
================  =========  =====  ==========================================  ======  ============
clk_ref           in         1      50 MHz reference, the same clock as ref     logic   clk_ref
rst_n             in         1      reset, active low                           logic   asynchronous
fb                in         1      divided oscillator from the analog top      logic   fb
up, dn            in         1      detector outputs, sampled on falling edges  logic   clk_ref
bus_addr          in         3      register address                            logic   clk_ref
bus_write         in         1      write strobe, taken at the rising edge      logic   clk_ref
bus_wdata         in         16     write data                                  logic   clk_ref
bus_rdata         out        16     read data, combinational from bus_addr      logic   clk_ref
band              out        4      oscillator band                             logic   level
icp               out        6      pump code                                   logic   level
ratio             out        2      divider ratio                               logic   level
pd, en            out        1      power-down, detector enable                 logic   level
test_up, test_dn  out        1      forced UP and DN during the trim            logic   level
preset, bypass    out        1      filter preset, output bypass                logic   level
lock              out        1      lock                                        logic   level
================  =========  =====  ==========================================  ======  ============

3. Modes
========

In normal operation pd and bypass are clear, the sequencer has finished its
calibration (section 5), and the loop is locked. clk_out carries the
oscillator at the ratio times the reference, and lock is high. The table below
gives the outputs in each mode and in each step of the sequencer. The preset is
0.472 x vdd.

=============  ======================  ===========  ===========================  =======================
Mode           clk_out                 lock         vctrl                        Pump
=============  ======================  ===========  ===========================  =======================
normal         oscillator, N x ref     high         held by the loop             detector, trimmed code
acquisition    oscillator, settling    low          loop closed from the preset  detector, trimmed code
power-down     low                     low          floating, holds its charge   switches open, unbiased
power-up       oscillator              low          preset                       switches open
band search    oscillator, trial band  low          preset                       switches open
trim, test_up  oscillator, fast        low          above the preset             UP forced on at code 16
trim, test_dn  oscillator, slow        low          below the preset             DN forced on at code 16
trim, code     oscillator              low          returning to the preset      switches open, code 16
bypass         ref                     as the step  as the step                  as the step
=============  ======================  ===========  ===========================  =======================

pd is set by reset and by the pd bit. It turns the bias off, parks the ring
with its output low, stops div2 and fb, and holds clk_out low. en and preset
are low, so both pump switches stay open and vctrl floats with the filter's
charge. The pump has no power-down pin, and its amplifiers lose their tail
current with the bias. pd stays high for at least 16 cycles (0.32 us) after
every power-down request, however short, because the oscillator's fast-start
timer takes up to 0.1 us to empty (vco schematic).

bypass switches clkbuf from the oscillator to ref. The loop and the sequencer
run as before, and clk_out is low in power-down whatever bypass says.

test_up and test_dn are driven by the sequencer during the trim only. While
one is high, en is low, C1 is held at the preset, and the pump drives its
code-16 current through the filter resistor and the preset's source. vctrl
then stands at the trim points, which the oscillator rows take as 0.60 and
1.10 V.

band_override and icp_override (section 4) put the forced band and code on the
pins at once, in any step. At the next start the sequencer skips the band
search, the trim, or both. An override written while the loop runs moves band
or icp without a restart and can cost lock, so it is best written with pd set.

Once locked, a window count other than 32, or UP or DN high at two consecutive
falling edges of clk_ref, clears lock and sets lol. With auto_recal set, its
reset value, the sequencer starts again from the band search, or from the
step that the overrides allow, and waits 32 cycles (0.64 us) before its first
window. C1 is preset through the wait unless both overrides send the
sequencer straight to acquisition. With auto_recal clear it returns to
acquisition with the same band and code. The start bit and a write that
changes ratio restart calibration in the same way once the sequencer is past
power-up, whatever auto_recal says.

4. Register map
===============

The register port runs on clk_ref. A write is taken at the rising edge of
clk_ref while bus_write is high, and bus_rdata follows bus_addr
combinationally. The registers are listed in the table below. Unused bits and
addresses 0x5 to 0x7 read as 0, and writes to read-only addresses are ignored.

=======  ====  =============  =====  ==========  =====================================================
Address  Bits  Field          Reset  Access      Function
=======  ====  =============  =====  ==========  =====================================================
0x0      0     pd             1      read/write  power-down request
0x0      1     bypass         0      read/write  clk_out carries ref
0x0      3:2   ratio          2      read/write  0, 1 and 2 select 16, 18 and 20, 3 is refused
0x0      4     start          0      write       1 restarts calibration, reads 0
0x0      5     auto_recal     1      read/write  recalibrate after loss of lock
0x1      0     lock           0      read        lock, one cycle ahead of the lock pin
0x1      1     lol            0      read        loss of lock, sticky
0x1      2     cal_fail       0      read        no lock 1000 cycles into acquisition
0x1      5:3   state          0      read        sequencer step (section 5)
0x2      3:0   band           8      read/write  write sets the forced band, read gives the band in use
0x2      4     band_override  0      read/write  band pins take the forced band
0x3      5:0   icp            32     read/write  write sets the forced code, read gives the code in use
0x3      6     icp_override   0      read/write  icp pins take the forced code
0x4      9:0   count          0      read        fb count of the last finished window
=======  ====  =============  =====  ==========  =====================================================

A write to 0x0 sets pd, bypass, ratio and auto_recal together, so every write
must carry the wanted value of each, and a write with ratio 3 is ignored as a
whole. start restarts calibration once the sequencer is past power-up. lol is
cleared by start, pd and reset. cal_fail is cleared by start, by any restart,
by pd and by reset, and stays set if lock comes later. A write to 0x2 or 0x3
sets the forced value and its override bit together.

5. Start-up timing
==================

After reset pd is set. A write to 0x0 that clears pd, with the wanted ratio in
the same write, starts the sequence in the table below. The cycle counts
follow the constants of pll_ctrl, and the durations are at the 50 MHz
reference. The state column is the state field of 0x1.

============  =====  ===============================  ==============  ================
Step          state  Action                           Cycles          At 50 MHz
============  =====  ===============================  ==============  ================
power-down    0      pd high                          at least 16     at least 0.32 us
power-up      1      pd low, C1 preset, loop open     65              1.30 us
band search   2      five 32-cycle count windows      185             3.70 us
trim          3      pump forced up, then down        425 plus code   8.4 to 9.8 us
acquisition   4      preset low, detector enabled     at least 129    at least 2.58 us
locked        5      lock high                        until lost      –
============  =====  ===============================  ==============  ================

Power-up counts 64 cycles and one more to leave the step. The band search
opens four windows of a binary search from band 8 and one on the neighbour of
its result, each after 4 cycles of band settling, and keeps the band whose
count is nearer 32 fb edges. The trim waits 16 cycles, counts fb for 192
cycles with the pump forced up and again forced down, and sets
icp = round(16 x 72 / difference) - 6, limited to 1 to 63, from the
difference of the two counts at code 16. The drain-switched pump gives more
charge per unit of phase offset on its UP side than on its DN side, and the
trimmed loop locks on the DN side. The offset of 6 codes carries the pump's
DN-side pulse gain, which exceeds its DC current by 5.9 to 7.8 code units at
codes 16 and 32 at every corner (model pump tables). The code is found by
repeated addition, one step a cycle, so the trim lasts 425 cycles plus the
code. A code limited to 1 takes 420 to 425 cycles, and a count difference of
zero or less gives code 63 after 419 cycles. Acquisition sets lock after four
consecutive 32-cycle windows of exactly 32 fb edges with no UP or DN slip.
cal_fail is set when acquisition has run 1000 cycles (20 us) without lock,
and the sequencer keeps trying.

From the write that clears pd, once the 16-cycle hold has passed, the lock pin
rises after at least 806 cycles plus the trim code, which is 16.12 us plus
20 ns a code step. pd falls two cycles after the write, so the lock pin rises
at least 804 cycles plus the code after pd falls. The lock time from pd
falling in a cold start is 16.56 to 17.28 us over tt, ss and ff and the three
ratios (lock_time row of section 6, model), against the specification's
25 us. The trimmed codes are 24 at tt, 25 to 28 at ss and 22 to 24 at ff
(trim_code row of section 6, model). These figures come from the
fresh-clone ``.ci/run`` of commit 8ecd6f0.

5.1 Cold start
--------------

The figure below shows a cold start of pll_ctrl against the loop model at tt
and a ratio of 20. It is drawn by ``make cold-start-plot``, which runs the
logic bench's cold-start case with a record of every reference cycle
(``python3 -m txpll.plots cold_start``), on the committed tt parameters that
``make model-params`` wrote from the present circuits at commit 73d84e1, with
the present pll_ctrl. It shows band 12, code 24, a lock at 0.824 V and the
lock pin high 16.56 us after pd falls, the figures that the logic bench of
the ``.ci/run`` of commit 8ecd6f0 gives for this case (model).

.. figure:: cold_start.png
   :width: 100%

   Cold start at tt and N = 20 (model). From the top: vctrl and the C1 node,
   the oscillator frequency with the 1.0 GHz target dotted, and the
   sequencer's step read from the state field. The grey lines mark the step
   changes.

The steps of this start are listed in the table below, in time after pd falls.

=============  ==================  ==================================================
Step           Time                What the figure shows
=============  ==================  ==================================================
power-up       0 to 1.28 us        vctrl and C1 preset to 0.85 V, band 8 at 0.78 GHz
band search    1.28 to 4.98 us     windows on bands 8, 12, 14, 13 and 12, 12 kept
trim           4.98 to 13.96 us    vctrl 1.12 V with UP forced, 0.58 V with DN forced
acquisition    13.96 to 16.54 us   preset released, vctrl settles at 0.824 V
locked         from 16.56 us       lock pin high, code 24, 1.000 GHz
=============  ==================  ==================================================

During the trim the C1 node moves to 0.88 and 0.82 V, because the forced pump
current also flows through the source resistance of the preset divider. After
en rises, vctrl falls from the preset's 0.85 V to 0.811 V within 0.4 us and
settles at 0.824 V within about 1.5 us.

6. Electrical characteristics
=============================

Every figure in this section comes from the ``.ci/run`` of commit 8ecd6f0
unless another run is named. That run started from a fresh clone with an
empty HOME on this machine kind (8 vCPUs), and its circuits are those
described here, with the pump extraction with merged fingers and the output
buffer of the design notes, section 10.2. In it the synthesizer's
configuration ended SIGNOFF OPEN, which is not a sign-off, with 41 of its 46
judged rows met. The five rows not met stand open (section 9.4). They are
kvco_ends at every corner, drift at ff, phase_error_drift at ss,
drift_bandwidth at every corner and model_lock_gain at ss. The pump's own
configuration passed (SIGNOFF PASS) in the same run, and section 6.4
describes it.

6.1 Synthesizer
---------------

The corners are tt (tt models, 1.8 V, 27 C), ss (ss models, 1.71 V, 125 C,
high R and C) and ff (ff models, 1.89 V, -40 C, low R and C). The first 24
rows carry the specification's limits, and five of them are stretch rows that
are printed but not judged. The other 27 are the project's own rows, which
follow the design review record. The source column gives what each figure
was simulated on, as listed in the table below.

=========  ==========================================================================
Source     What the bench simulates
=========  ==========================================================================
schematic  every block as its SPICE schematic, with junction areas and estimated
           wire loads
extracted  the pump extracted from its layout with its wiring capacitance and its
           parallel fingers merged, and every other block as its schematic
model      the loop model, with parameters that the same bench measured at that
           corner (or at each end of temperature and supply for the drift rows)
           on the schematic blocks and the extracted pump, and pll_ctrl's RTL
           against it for lock_time, trim_code and lock_region
RTL        pll_ctrl in Icarus
routed     pll_ctrl after the OpenROAD flow, at its own slow and fast Liberty corners
=========  ==========================================================================

Every bench that holds the pump (loop, model, drift and pfdcp) ran its
extracted netlist. The jitter, bandwidth and phase margin come from the model
bench. The logic bench runs pll_ctrl against the committed model tables of
commit 73d84e1.

The drain-switched pump's net charge bends at aligned edges, and its UP side
gives more charge per unit of phase offset than its DN side. The trimmed loop
locks on the DN side. The loop model takes the pump's slope where the net
charge crosses zero at the locked vctrl, the slope at lock, from three
measured slopes. These are the DN side beyond the bend (-120 to -40 ps), the
DN side within it (-40 ps to aligned edges) and the UP side (aligned edges to
+40 ps). The sampled loop, which gives the bandwidth and the phase margin, and
the jitter estimate use the slope at lock. The model bench makes the jitter
estimate at the trimmed lock of each ratio, 16, 18 and 20, and the jitter row
takes the worst of the three.

The loop bench gives its rows from two runs, and the bench column names the
run. The settling run holds the detector, the extracted pump, the filter, the
bias and the output buffer on transistors, with the oscillator and the
dividers behavioural and fitted at the corner, for 90 reference cycles from a
2 ns phase step. The check run holds every block on transistors for ten
reference cycles, started in lock from the settling run. It judges the sign
of each correction against the phase error at the detector's buffered clocks,
which fb's slower edge reaches 10 to 13 ps later than ref's relative to the
pins. lock and lock_tt need both runs, and pump_bench_agreement is the
pump-and-detector deck at the loop's code and control voltage less the check
run. model_lock_gain compares the small-signal pump gain of the model's
sampled loop at the loop's code and vctrl with the slope of net charge through
its zero on the pump-and-detector deck with the loop's drivers, taken 20 ps
either side of the zero. The loop ran at bands 12, 14 and 9 with codes 24, 28
and 24 at tt, ss and ff.

The pump-and-detector bench (pfdcp) runs at the lowest trimmed code of each
corner, 24, 25 and 22 at tt, ss and ff, with ref and fb through the loop's
drivers. Its pulse-gain runs read the DN side beyond the bend, at offsets of
-120 and -40 ps, where the trimmed loop locks, and pulse_gain_ratio holds that
gain over the DC current against (code + 6) / code at codes 16, 32 and 48
at 0.85 V.

The rows under mismatch (spur, phase_error_mismatch, duty_cycle,
pulse_gain_ratio, phase_error_drift and spur_drift) ran 16 fixed seeds at
every corner and give the worst figure over the seeds, or the range for
duty_cycle and pulse_gain_ratio. spur_3sigma and phase_error_3sigma give the
mean plus three standard deviations over the same seeds, and
duty_cycle_3sigma the mean less and plus three. A range elsewhere spans the
ratios, bands or control voltages of the row. The logic and flow benches have
no corner, so their figure stands in the tt column. A dash marks a corner at
which a row is not run. The rows are listed in the table below.

====================  =========================================================  =================  ==============  ==============  ==============  =========  ==============  ==========================
Row                   Meaning                                                    Limit              tt              ss              ff              Source     Bench           Result
====================  =========================================================  =================  ==============  ==============  ==============  =========  ==============  ==========================
range_low             band 0, lowest frequency over 0.45 to 1.25 V               at most 0.8 GHz    0.4395          0.3503          0.5438          schematic  vco             met
range_high            band 15, highest frequency over 0.45 to 1.25 V             at least 1.0 GHz   1.463           1.236           1.682           schematic  vco             met
band_overlap          overlap of adjacent bands over 0.45 to 1.25 V, least pair  at least 20%       71.25           63.65           75.73           schematic  vco             met
bandwidth             -3 dB bandwidth after trim, each ratio                     1.5 to 2.5 MHz     1.994 to 2.068  2.172 to 2.203  1.885 to 2.134  model      model           met
phase_margin          sampled-loop phase margin after trim                       at least 55 deg    62.0            60.4 to 60.5    60.8 to 61.6    model      model           met
lock_time             pd falling to lock, logic with the model                   at most 25 us      16.56 to 17.20  16.58 to 17.28  17.16 to 17.20  model      model           met
jitter                random jitter 10 kHz to 25 MHz, estimate                   at most 15 ps rms  12.78 to 13.27  13.36 to 14.77  11.52 to 12.41  model      model           met
jitter_stretch        stretch goal for the random jitter                         at most 11 ps rms  12.78 to 13.27  13.36 to 14.77  11.52 to 12.41  model      model           stretch, not met
spur                  reference spur, worst of 16 seeds                          at most -32 dBc    -51.22          -50.59          -50.90          extracted  pfdcp           met
spur_3sigma           reference spur, mean plus 3 sigma                          at most -32 dBc    -50.50          -49.83          -50.15          extracted  pfdcp           stretch, met
spur_stretch          stretch goal for the reference spur                        at most -38 dBc    -53.85          -53.51          -53.41          extracted  pfdcp           stretch, met
phase_error           static phase error, nominal                                at most 300 ps     63.5            51.0            58.5            extracted  loop, check     met
phase_error_mismatch  static phase error, worst of 16 seeds                      at most 300 ps     211.3           260.8           212.5           extracted  pfdcp           met
phase_error_3sigma    static phase error, mean plus 3 sigma                      at most 300 ps     238.6           297.4           239.4           extracted  pfdcp           stretch, met
duty_cycle            output duty cycle into 100 fF, 16 seeds                    46 to 54%          49.25 to 51.94  49.30 to 52.13  48.44 to 51.15  schematic  clkout          met
duty_cycle_3sigma     duty cycle, mean less and plus 3 sigma                     46 to 54%          49.09 to 53.10  49.10 to 53.22  46.71 to 52.95  schematic  clkout          stretch, met
power                 supply power in lock at 1.0 GHz                            at most 14 mW      3.23            –               –               extracted  loop, check     met
lock_tt               closed loop reaches and holds lock                         locked             locked          –               –               extracted  loop, both      met
lock                  closed loop reaches and holds lock                         locked             locked          locked          locked          extracted  loop, both      met
model_agreement       model against transistors, phase step                      at most 20%        3.976           4.685           3.615           extracted  loop, settling  met
logic_bench           failing cases of the logic bench                           0                  0               –               –               model      logic           met
logic_reset           unknown outputs after reset                                0                  0               –               –               RTL        logic           met
slack                 worst setup and hold slack, 5% derate                      at least 0 ns      0.096           –               –               routed     flow            met
routing               routing and design-rule violations                         0                  0               –               –               routed     flow            met
band0_preset          band 0 at the preset                                       at most 0.76 GHz   0.531           0.416           0.666           schematic  vco             met
band15_preset         band 15 at the preset                                      at least 1.05 GHz  1.300           1.100           1.507           schematic  vco             met
kvco_linearity        trim secant over Kvco at 0.85 V                            0.9 to 1.1         1.005 to 1.007  1.005 to 1.007  1.007 to 1.010  schematic  vco             met
kvco_ends             Kvco at 0.65 and 1.05 V over the secant                    0.95 to 1.05       0.912 to 1.104  0.857 to 1.158  0.950 to 1.075  schematic  vco             not met, in the open items
drift                 change at fixed codes over T and supply                    at most 8%         4.91 to 5.54    5.42 to 6.10    8.35 to 9.90    schematic  vco             not met, in the open items
vctrl_leak            current drawn from vctrl at 125 C                          -50 to 50 nA       0               0               0               schematic  vco             met
pulse_gain_ratio      pulse gain over DC, over the trim's ratio                  0.89 to 1.11       0.947 to 1.037  0.952 to 1.099  0.947 to 1.019  extracted  pfdcp           met
phase_error_drift     static phase error at 0.56 and 1.27 V                      at most 300 ps     261.7           330.8           250.9           extracted  pfdcp           not met, in the open items
spur_drift            reference spur at 0.56 and 1.27 V                          at most -32 dBc    -49.48          -48.71          -48.98          extracted  pfdcp           met
trim_code             pump code chosen by the trim                               2 to 62            24              25 to 28        22 to 24        model      model           met
lock_region           vctrl at lock after the band search                        0.65 to 1.05 V     0.824 to 0.936  0.727 to 0.832  0.878 to 0.951  model      model           met
drift_lock            lock held with the other end's codes                       locked             locked          locked          locked          model      drift           met
drift_window          vctrl with the other end's codes                           0.45 to 1.25 V     0.779 to 0.981  0.720 to 0.875  0.602 to 1.186  model      drift           met
drift_bandwidth       bandwidth with the other end's codes                       1.5 to 2.5 MHz     1.46 to 3.23    1.44 to 3.05    1.96 to 2.78    model      drift           not met, in the open items
drift_phase_margin    phase margin with the other end's codes                    at least 55 deg    60.6 to 61.5    57.9 to 61.9    60.3 to 61.8    model      drift           met
model_pump_gain       model pump gain against transistors                        -3 to 3%           +2.06           +2.51           +1.80           extracted  loop, settling  met
model_lock_gain       model pump gain against the deck's slope at its zero       -5 to 5%           +0.22           +5.10           -0.25           extracted  loop, deck      not met, in the open items
model_kvco            model Kvco against transistors                             -3 to 3%           -0.34           -0.30           +0.06           extracted  loop, settling  met
model_bandwidth_fit   fitted bandwidth, model against loop                       -10 to 10%         +2.18           +2.36           +1.01           extracted  loop, settling  met
start_excursion       vctrl excursion 50 ns after en rises                       at most 120 mV     63.72           57.95           77.73           extracted  loop, settling  met
loop_count            fb periods not of the ratio                                0                  0               0               0               extracted  loop, check     met
loop_correction       corrections of the wrong sign                              0                  0               0               0               extracted  loop, check     met
pump_bench_agreement  pump deck less the check run                               -20 to 20 ps       +6.2            +9.8            +6.5            extracted  loop, check     met
divider_miscounts     miscounts at 0.4 to 2.0 GHz                                0                  0               0               0               schematic  divider         met
start_error           start error, pd pulses and pd held                         at most 1%         0.14            0.36            0.08            schematic  startup         met
start_error_pd_low    start error, ramps with pd low                             at most 1%         0.13            0.30            0.08            schematic  startup         met
started               bias and oscillator start on a ramp                        started            started         started         started         schematic  startup         met
====================  =========================================================  =================  ==============  ==============  ==============  =========  ==============  ==========================

Five rows are not met, and each stands in the open items with its reason
(section 9.4). kvco_ends misses at every corner, drift at ff (8.35 to 9.90%),
phase_error_drift at ss (330.8 ps, with 4 of the 16 seeds over 300 ps, each at
0.56 V), drift_bandwidth at every corner and model_lock_gain at ss (+5.10%).
The loop held lock at every corner with no correction of the wrong sign. The
logic bench counts no failing case. Its case short_0.1pct is a listed miss,
which the bench prints and does not count (section 9.4).
Of the stretch rows, jitter_stretch is not met at any corner, and
spur_3sigma, spur_stretch, phase_error_3sigma and duty_cycle_3sigma are met
at every corner. The jitter meets the specification's 15 ps at every corner,
and its worst figure is 14.77 ps at ss for ratio 16. It is an estimate from
simulated sensitivities and device noise, not a noise simulation of the loop
(section 6.5).

6.2 Drift over temperature and supply
-------------------------------------

The drift bench trims the loop at one end of temperature and supply and runs
it at the other with the band and code of the first, at each ratio. The ends
lie on the diagonal over which the ring moves most at fixed codes at the
corner, -40 C with 1.89 V and 125 C with 1.71 V at tt, and -40 C with 1.71 V
and 125 C with 1.89 V at ss and ff. The process and the R and C corner stay
those of the corner. The bench measures the pump tables at codes 16 and 32,
which span every code that the trims at the ends set. The drift rows of
section 6.1 gather the figures, and the table below gives them by direction,
each range over the three ratios (model from blocks measured at each end,
extracted pump).

======  =============  =============  ========  ====  ==============  ================  ============
Corner  Trimmed at     Run at         Codes     Lock  vctrl (V)       Bandwidth (MHz)   Margin (deg)
======  =============  =============  ========  ====  ==============  ================  ============
tt      -40 C, 1.89 V  125 C, 1.71 V  20 to 21  held  0.779 to 0.946  1.460 to 1.622    61.1 to 61.4
tt      125 C, 1.71 V  -40 C, 1.89 V  28 to 29  held  0.854 to 0.981  2.845 to 3.226    60.6 to 61.5
ss      -40 C, 1.71 V  125 C, 1.89 V  25 to 26  held  0.812 to 0.875  2.849 to 3.047    57.9 to 58.7
ss      125 C, 1.89 V  -40 C, 1.71 V  17 to 18  held  0.720 to 0.799  1.444 to 1.545    61.8 to 61.9
ff      -40 C, 1.71 V  125 C, 1.89 V  26        held  0.602 to 0.635  2.596 to 2.778    61.7 to 61.8
ff      125 C, 1.89 V  -40 C, 1.71 V  22 to 24  held  1.090 to 1.186  1.958 to 1.974    60.3 to 60.4
======  =============  =============  ========  ====  ==============  ================  ============

Lock, the control window and the phase margin hold in every direction.
drift_bandwidth is not met, and it stands in the open items (section 9.4).
The bandwidth rises above 2.5 MHz at tt when the loop trimmed hot runs cold,
and at ss and ff when the loop trimmed cold runs hot. It falls below 1.5 MHz
at tt when the loop trimmed cold runs hot, and at ss when the loop trimmed
hot runs cold. Every control voltage of the table lies between the
pump-and-detector bench's drift points, 0.56 and 1.27 V.

6.3 Output clock
----------------

The clkout bench drives clk_out into 100 fF from the oscillator through
clkbuf, at the bands for 0.8, 0.9 and 1.0 GHz with vctrl at 0.65 and 1.05 V
and at the 1.0 GHz band at the preset. It runs 16 fixed seeds of mismatch at
every corner (schematic). The duty of a seed is that of its point farthest
from 50%. clkbuf runs from a supply source of its own, and its power is the
mean over whole clk_out periods at the 1.0 GHz band at the preset. The
figures are listed in the table below.

======  ==============  ======================  ================  ===========
Corner  Duty (%)        Mean -/+ 3 sigma (%)    clkbuf (mW)       Result
======  ==============  ======================  ================  ===========
tt      49.25 to 51.94  49.09 to 53.10          0.8602 to 0.9133  met
ss      49.30 to 52.13  49.10 to 53.22          0.8100 to 0.8439  met
ff      48.44 to 51.15  46.71 to 52.95          0.9442 to 0.9870  met
======  ==============  ======================  ================  ===========

duty_cycle and duty_cycle_3sigma are met at every corner against 46 to 54%,
the three-sigma figure with 0.71 points of margin at ff. The buffer's power
is reported only, and no limit applies to it.

6.4 Drawn pump
--------------

The drawn pump has a sign-off configuration of its own. It passed every check
(SIGNOFF PASS) in the ``.ci/run`` of commit 8ecd6f0 on a fresh clone with an
empty HOME, namely DRC, LVS, extraction, its spec check with the pump bench,
and its planted fault, as it did in that of commit 9a81751. The records of
these runs give the area from LVS but not the pump bench's figures, the
device count or the wiring capacitance. Those are given from the earlier
``.ci/run`` of commit b6ed1d3, and the sign-off of commit 616930e read the
same. The layout script, the pump's schematic and the pump bench are
unchanged since commit 18be969, which precedes all of these runs. The pump
bench holds vctrl at 0.65, 0.85 and 1.05 V at code 32 and drives equal UP and
DN pulses, and the figure is the worst of the three control voltages. The results are listed in the table below.

=======================  =====================  ========================================  ==========  =======
Check                    Limit                  Figure                                    Source      Run
=======================  =====================  ========================================  ==========  =======
DRC                      no violation           no violation                              layout      8ecd6f0
LVS                      match                  match                                     layout      8ecd6f0
LVS                      match                  82 devices and 14 ports match             layout      b6ed1d3
area from LVS            reported only          31337 um2                                 layout      8ecd6f0
wiring capacitance       reported only          2752 fF                                   extracted   b6ed1d3
pump static phase error  at most 190 ps         met                                       extracted   8ecd6f0
pump static phase error  at most 190 ps         117.6 (tt), 136.3 (ss), 113.3 (ff) ps     extracted   b6ed1d3
planted layout fault     caught by LVS          caught                                    layout      8ecd6f0
=======================  =====================  ========================================  ==========  =======

Density rules and antenna rules were not run, and the pump bench ran without
mismatch. The benches of the synthesizer simulate a netlist of the same
extraction with its parallel fingers merged into devices with a multiplier.

6.5 Phase noise and figure of merit
-----------------------------------

The model bench estimates the output phase noise and the random jitter at the
trimmed lock of each ratio, 16, 18 and 20, from simulated device noise of the
schematic blocks and the extracted pump, with the reference excluded. The
estimate uses the pump's slope at lock (section 6.1). The table below gives
the figures of the worst of the three ratios at each corner, ratio 20 at tt,
ratio 16 at ss and ratio 18 at ff, from the ``.ci/run`` of commit 8ecd6f0.
The figure of merit is 10 log of the rms jitter squared over 1 s squared
times the power over 1 mW, with the power of the loop bench's check run at
1.0 GHz in the same run.

======  =====  ===============  ===============  ===============  =========  =========  ========
Corner  Ratio  L at 100 kHz     L at 1 MHz       L at 10 MHz      Jitter     Power      FoM
======  =====  ===============  ===============  ===============  =========  =========  ========
tt      20     -92.6 dBc/Hz     -88.2 dBc/Hz     -107.7 dBc/Hz    13.27 ps   3.23 mW    -212.5 dB
ss      16     -92.6 dBc/Hz     -89.7 dBc/Hz     -108.7 dBc/Hz    14.77 ps   2.79 mW    -212.2 dB
ff      18     -95.4 dBc/Hz     -89.2 dBc/Hz     -109.3 dBc/Hz    12.41 ps   3.80 mW    -212.3 dB
======  =====  ===============  ===============  ===============  =========  =========  ========

The jitter is integrated from 10 kHz to 25 MHz. Over the three ratios it
reads 12.78 to 13.27 ps at tt, 13.36 to 14.77 ps at ss and 11.52 to 12.41 ps
at ff (model). The power at ss and ff is printed by the check run and not
judged. At tt the V-to-I's low-node device XMX5 and the summing mirrors XMS1
to XMS3 carry 61% of the variance, and the pump, the filter resistor, the
divider and the detector together 0.52%. The oscillator's NMOS summing diode
XMS5 is four series devices, XMS5A to XMS5D, each 4 x 6/0.5 um, with 18 times
the gate area of a single diode at the ring sinks' current density, for less
flicker noise. It carries 1.0 to 2.5% of the variance at the worst ratio of
each corner. ``doc/phase_noise.png`` shows the output phase noise at tt by
source, drawn from the model bench of the ``.ci/run`` of commit 8ecd6f0.

7. Power by block
=================

The supply power in lock at tt and 1.0 GHz is 3.23 mW (3.226 mW), against
the specification's 14 mW (power row of section 6, check run of the loop
bench, every block on transistors with the extracted pump). The check runs at
ss and ff read 2.79 and 3.80 mW, which no row judges. These figures come from
the ``.ci/run`` of commit 8ecd6f0. clkbuf's own power is given in section
6.3.

The split by block in the table below was measured by ``make power-split`` on
the working tree at commit 0465992, outside CI, with the extracted pump of the
fresh-clone ``.ci/run`` of commit c132d2a. The run holds the leaves of the
analog top as the top wires them, each on a supply source of its own. Band 12,
code 19 and vctrl 0.8203 V are those of the loop bench's check run at tt in
that sign-off, and the reference edge falls on an fb edge, so the loop starts
in lock. The average current of each source over 20 reference cycles, after 4
cycles of settling, gives the figures in the table below. Over that window
vctrl averaged 0.8207 V, and the fb period 19.994 ns.

======  ==========================================  ===========  =====  ===========
Block   Function                                    Power (mW)   Share  Budget (mW)
======  ==========================================  ===========  =====  ===========
vco     V-to-I, fixed current and three-stage ring  1.812        56.2%  3
clkbuf  bypass mux and buffer into 100 fF           0.889        27.6%  1.5
cp      pump with replica bias and amplifiers       0.202        6.3%   0.4
mmd     divide by 8, 9 or 10                        0.122        3.8%   0.6
div2    TSPC divide-by-2                            0.087        2.7%   0.4
pfd     detector with input buffers                 0.066        2.1%   –
bias    beta multiplier with start-up               0.045        1.4%   0.1
lpf     filter, preset divider off                  below 0.001  0.0%   –
total   analog blocks                               3.224        100%   about 7
======  ==========================================  ===========  =====  ===========

The total is within 0.01 mW of the loop bench's 3.23 mW. The budget column is
the first-cut budget of the architecture (txpll architecture, section 2),
whose total includes pll_ctrl. The bias cell's outputs are current sinks, so the
current that they carry is drawn from the supplies of the pump and the
oscillator and counted there. The reference source's own current is not
counted, as in the loop bench. The run took 288 s of transient on one thread.
A first run with the reference edge of the earlier cells (43.31 ns) did not
start in lock and averaged a 20.50 ns fb period, so the edge was moved to the
new cells' fb edge at 33.65 ns.

pll_ctrl runs from the supply of the standard cells and is not part of the
figures above. The flow's power report in the sign-off of commit 616930e gives
1.63 mW at the slow Liberty corner (ss, 100 C, 1.60 V) and 2.36 mW at the fast
one (ff, -40 C, 1.95 V), routed. This is a vectorless estimate with the tool's
default switching activity and with fb at its constrained 9.0 ns period, where
fb runs at 20 ns in lock, so it overstates the locked logic. No figure at tt
is given. pll_ctrl and its flow are unchanged since, and the records of the
later sign-off do not carry the power report. The supply current in
power-down has not been measured.

8. Area
=======

Area is reported only, and no limit applies to it. The parts that have a
layout are listed in the table below. The pump's area comes from the
``.ci/run`` of commit 8ecd6f0 on a fresh clone with an empty HOME. pll_ctrl's
figures come from the flow bench of the sign-off of
commit 616930e, because the later records do not carry the flow's area
reports, and pll_ctrl and its flow are unchanged since.

===============  ============================  =========  =============================================
Part             Area                          Source     From
===============  ============================  =========  =============================================
cp with replica  31337 um2                     extracted  LVS of the pump's configuration, 8ecd6f0
pll_ctrl cells   15720 um2, 48% utilisation    routed     flow bench, design area after the final report
pll_ctrl die     189.2 x 189.2 um              routed     flow bench, floorplan
===============  ============================  =========  =============================================

The pump's extraction in the sign-off of commit 616930e holds 2752 fF of
wiring capacitance in all, with 38 fF on vy, 36 fF on vx and 46 fF on vctrl.
bias, pfd, lpf, vco, div2, mmd and clkbuf are schematics and have no drawn
area.

9. Integration notes
====================

9.1 Reference and output
------------------------

ref and clk_ref must carry the same 50 MHz reference. ref drives CMOS gates in
the detector and clkbuf directly, so it must swing fully between vss and vdd.
pll_ctrl samples fb counts, up and dn at the falling edge of clk_ref, and the
constraints take a 50% duty cycle and up and dn within 3 ns of the rising
edge, which assumes that ref and clk_ref are one net. clk_out drives 100 fF
(clkout bench). It carries the oscillator through calibration at whatever
frequency the search and the trim set, so the serializer must wait for lock.

9.2 Supply, reset and calibration
---------------------------------

The supply is 1.8 V +/-5% (1.71 to 1.89 V) over -40 to 125 C. rst_n should be
held low while the supply ramps, so that pd stays high, because with pd low
the start error reaches 1.03% at one crossing (section 9.4). rst_n is
asserted asynchronously and released through two flip-flops in each clock
domain. Every output of pll_ctrl is defined during and after reset, with pd
high, band 8, icp 32, ratio 2 and the other controls and lock low. Register writes take
effect from the third rising edge of clk_ref after rst_n rises.

Calibration needs the reference running at ref and clk_ref before pd is
cleared, and the wanted ratio in the write that clears pd. Its settle times
are counted in reference cycles and hold only at 50 MHz. They are 64 cycles
after pd falls for the bias, the oscillator's fast start and the C1 preset,
4 cycles after each band change, 16 before each trim window, and 32 of preset
on a restart. The fast start brings the oscillator's fixed current within 1%
about 1 us after pd falls (design notes, section 1.1, schematic).

9.3 Register port timing
------------------------

pll_ctrl is timed with the constraints in the table below, at the slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views of the kit's hd
library, with a 5% derate early and late. A host must meet them at the ports.

==============================  =========================================  ======================
Ports                           Constraint                                 Value
==============================  =========================================  ======================
clk_ref                         clock period                               20.0 ns
fb                              clock period, asynchronous to clk_ref      9.0 ns
bus_addr, bus_write, bus_wdata  input delay after the rising clk_ref edge  0 to 6.0 ns
bus_rdata                       output delay before the next rising edge   0 to 6.0 ns
up, dn                          input delay after the rising clk_ref edge  0 to 3.0 ns
analog controls and lock        output delay                               0 to 10.0 ns
rst_n                           maximum delay, no hold check               10.0 ns
inputs                          driving cell                               sky130_fd_sc_hd__buf_2
outputs                         load                                       20 fF
clk_ref, fb                     uncertainty, setup and hold                0.2 and 0.05 ns
==============================  =========================================  ======================

The register port leaves 8 ns for the read path from bus_addr to bus_rdata,
and the host samples bus_rdata at the next rising edge. The analog controls
are levels that no clock samples. The fb period is band 15's top frequency at
ff over 16, rounded down to 9.0 ns. In the ``.ci/run`` of commit 8ecd6f0
that top frequency is 1.682 GHz (range_high row of section 6, schematic), a
shortest fb period of 9.51 ns.

9.4 Open items
--------------

The items below stand open in the project's list of open items. Each gives
its figures from the ``.ci/run`` of commit 8ecd6f0 unless another run is
named.

**Oscillator drift (drift).** At fixed band and code the oscillator moves 8.35
to 9.90% at ff over -40 to 125 C and the 5% supply range, against 8%. It moves
4.91 to 5.54% at tt and 5.42 to 6.10% at ss (vco bench, schematic).

**Kvco at the window's ends (kvco_ends).** Kvco at 0.65 and 1.05 V over the
trim's 0.60 to 1.10 V secant reads 0.857 to 1.158 at ss, 0.912 to 1.104 at tt
and 0.950 to 1.075 at ff, against 0.95 to 1.05 (vco bench, schematic). The
bandwidth after trim therefore moves with the lock voltage, and the model's
bandwidth rows carry the effect.

**Static phase error at the drift points (phase_error_drift).** The drift
points are 0.56 and 1.27 V, the widest control voltages of the drift rows in
the run that set them (0.614 and 1.211 V at ff, ``signoff sim`` of the
working tree that became commit a850df6), widened by 50 mV. With the pump at
the lowest trimmed code and ref and fb through the loop's drivers, the static
phase error there reads 205.5, 258.3 and 208.3 ps at tt, ss and ff without
mismatch, and up to 261.7, 330.8 and 250.9 ps over 16 seeds (pfdcp bench,
extracted), against 300 ps. Only ss misses, where 4 of the 16 seeds exceed
300 ps, each at 0.56 V. In this run the drift rows stay within 0.602 and
1.186 V (section 6.2).

**Bandwidth over temperature and supply (drift_bandwidth).** With the loop
trimmed at one end of temperature and supply and run at the other (DR-20), the
bandwidth reads 1.460 to 3.226 MHz at tt, 1.444 to 3.047 MHz at ss and 1.958
to 2.778 MHz at ff, against 1.5 to 2.5 MHz, while lock, the control window and
the margin hold (drift bench, model, section 6.2). The trims at the two ends
set codes 20 to 21 and 28 to 29 at tt, 25 to 26 and 17 to 18 at ss, and 26
and 22 to 24 at ff, so the pump current and the oscillator gain at fixed
codes move the loop gain between the ends. Kvco goes about as vdd squared and
the pump's Icp x R as vdd. Studies on the model show that only a pump current
falling as 1/vdd squared would hold the row, which needs a reference
independent of the supply that this IP does not have (design notes, section
10.4).

**Model pump gain at lock (model_lock_gain).** The small-signal pump gain of
the model's sampled loop reads +0.22, +5.10 and -0.25% against the slope of
net charge through its zero on the pump-and-detector deck with the loop's
drivers at tt, ss and ff, against -5 to +5% (loop bench, extracted pump). At
ss, at code 28 and 0.8338 V, the model gives 87.5 uA where the deck gives
83.2 uA over 40 ps through its zero, which lies 41.2 ps from aligned edges.
The check run's net charge against its phase error reads 82.7 uA at ss.

**Jitter target of the design review (DR-25).** The estimate reads 12.78 to
13.27 ps at tt, 13.36 to 14.77 ps at ss and 11.52 to 12.41 ps at ff over the
three ratios (model bench), so the specification's 15 ps is met at every
corner. The worst figure is that of ratio 16 at ss, locked at 0.73 V. The
design review's target of 10 ps is not reached, and a bias path that brings
the jitter to 10 ps is not built. The estimator's oscillator part was checked
against a free-running oscillator with seeded noise currents on the devices of
93% of the variance at tt (make jitter-check on the working tree at commit
d3ffff9), and the transient read 1 to 11% below the estimate over 100 ns to
1 us, within the 25% that DR-25 sets. That check has not been run on the
present oscillator.

**Start with pd low at one crossing.** With pd low through supply ramps of 1
and 100 us the start error reads 0.13, 0.30 and 0.08% at tt, ss and ff with
the oscillator's ramp sense, which holds the fast-start window open while VDD
rises (startup bench, schematic). In the sign-off of commit 616930e, before
the sense, it read 1.94, 2.28 and 1.62%. At the ff_hot crossing (ff models,
1.71 V, 125 C, low R and C) the window still does not open on the 100 us ramp,
and the error is 1.03% (startup bench, schematic, design notes section 3).

**Lock on a slowly slipping loop.** With the end band 0.1% short of the
target the loop slips one cycle in 1036, too slowly for the count windows to
see, and two lock claims were held up to 885 cycles (logic bench, model). The
case is a listed miss of the logic bench (DR-8). At 0.5, 1.0 and 3.0% short
no lock was claimed and cal_fail was set.

**Crossings.** Each block's shortest bench and the model bench ran once,
without mismatch, at the four crossings (ss models cold, ff models hot at
1.71 V, ss models hot with low R and C, ff models cold at 1.89 V with high R
and C; ``signoff sim`` of the circuits of CI 8ecd6f0, design notes section
3). The drift at fixed codes reads 10.12, 10.90 and 14.04% at three of them,
Kvco at the window's ends leaves 0.95 to 1.05 at all four, and the start
error with pd low reads 1.03% at ff_hot. Every other row holds there. The
jitter estimate reads at most 13.18 ps at the three crossings where it ran,
and the trimmed bandwidth reaches 2.471 MHz at ss models cold for ratio 16.
At ff models cold with high R and C the estimate stopped in its own check of
the ring's kick linearity (a doubled kick gives 1.143 times the phase per unit
charge), so no jitter figure is given there. The duty cycle over 16 seeds
holds at every crossing (design notes, section 10.2).
