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
trim          3      pump forced up, then down        430 plus code   8.4 to 9.9 us
acquisition   4      preset low, detector enabled     at least 129    at least 2.58 us
locked        5      lock high                        until lost      –
============  =====  ===============================  ==============  ================

Power-up counts 64 cycles and one more to leave the step. The band search
opens four windows of a binary search from band 8 and one on the neighbour of
its result, each after 4 cycles of band settling, and keeps the band whose
count is nearer 32 fb edges. The trim waits 16 cycles, counts fb for 192
cycles with the pump forced up and again forced down, and sets
icp = round(16 x 74 / difference) - 11, limited to 1 to 63, from the
difference of the two counts at code 16. The code is found
by repeated addition, one step a cycle, so the trim lasts 430 cycles plus the
code. A code limited to 1 takes 420 to 430 cycles, and a count difference of
zero or less gives code 63 after 419 cycles. Acquisition sets lock after four
consecutive 32-cycle windows of exactly 32 fb edges with no UP or DN slip.
cal_fail is set when acquisition has run 1000 cycles (20 us) without lock,
and the sequencer keeps trying.

From the write that clears pd, once the 16-cycle hold has passed, the lock pin
rises after at least 811 cycles plus the trim code, which is 16.2 us plus 20 ns
a code step. pd falls two cycles after the write, so the lock pin rises at
least 809 cycles plus the code after pd falls. The lock time from pd falling
in a cold start is 16.54 to 17.26 us over tt, ss and ff and the three ratios
(lock_time row of section 6, model), against the specification's 25 us. These
figures come from the sign-off of commit 9a81751, the ``.ci/run`` of that
commit on a fresh clone with an empty HOME.

5.1 Cold start
--------------

The figure below shows a cold start of pll_ctrl against the loop model at tt
and a ratio of 20. It is drawn by ``make cold-start-plot``, which runs the
logic bench's cold-start case with a record of every reference cycle
(``python3 -m txpll.plots cold_start``), on the tt parameters that ``make
model-params`` wrote at commit 021f39e, from the pump extraction with merged
fingers and the new output buffer. The sign-off of commit 9a81751 gave the
same band, code, voltage and lock time for this case (logic bench, model).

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
band search    1.28 to 4.98 us     windows on bands 8, 12, 10, 11 and 12, 12 kept
trim           4.98 to 13.96 us    vctrl 1.12 V with UP forced, 0.58 V with DN forced
acquisition    13.96 to 17.18 us   preset released, vctrl settles at 0.809 V
locked         from 17.20 us       lock pin high, code 19, 1.000 GHz
=============  ==================  ==================================================

During the trim the C1 node moves to 0.88 and 0.82 V, because the forced pump
current also flows through the source resistance of the preset divider. The
first UP pulses after en rises lift vctrl by 0.10 V, and the loop brings it
back within about 1.5 us.

6. Electrical characteristics
=============================

Every figure in this section comes from the sign-off of commit 9a81751, the
``.ci/run`` of that commit on a fresh clone with an empty HOME, unless another
run is named. The run took 1654 s and 191 CPU-minutes. Its circuits are those
described here, with the pump extraction with merged fingers and the output
buffer of the design notes, section 10.2. The synthesizer's configuration
ended SIGNOFF OPEN with 39 of its 45 judged rows met, and each missed row
stands open (section 9.4). The pump's own configuration passed (section 6.4).

6.1 Synthesizer
---------------

The corners are tt (tt models, 1.8 V, 27 C), ss (ss models, 1.71 V, 125 C,
high R and C) and ff (ff models, 1.89 V, -40 C, low R and C). The first 24
rows carry the specification's limits, and five of them are stretch rows that
are printed but not judged. The other 26 are the project's own rows, which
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
commit 021f39e.

The loop bench gives its rows from two runs, and the bench column names the
run. The settling run holds the detector, the extracted pump, the filter, the
bias and the output buffer on transistors, with the oscillator and the
dividers behavioural and fitted at the corner, for 90 reference cycles from a
2 ns phase step. The check run holds every block on transistors for ten
reference cycles, started in lock from the settling run. lock and lock_tt
need both runs, and pump_bench_agreement is the pump-and-detector deck at the
loop's code and control voltage less the check run. The loop ran at band 12,
14 and 9 with codes 19, 24 and 19 at tt, ss and ff.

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
range_low             band 0, lowest frequency over 0.45 to 1.25 V               at most 0.8 GHz    0.439           0.346           0.548           schematic  vco             met
range_high            band 15, highest frequency over 0.45 to 1.25 V             at least 1.0 GHz   1.468           1.233           1.697           schematic  vco             met
band_overlap          overlap of adjacent bands over 0.45 to 1.25 V, least pair  at least 20%       71.9            64.5            76.2            schematic  vco             met
bandwidth             -3 dB bandwidth after trim, each ratio                     1.5 to 2.5 MHz     2.05 to 2.13    2.15 to 2.29    2.09 to 2.14    model      model           met
phase_margin          sampled-loop phase margin after trim                       at least 55 deg    62.0            60.1 to 60.6    61.5 to 61.6    model      model           met
lock_time             pd falling to lock, logic with the model                   at most 25 us      16.56 to 17.20  16.66 to 17.26  16.54 to 16.56  model      model           met
jitter                random jitter 10 kHz to 25 MHz, estimate                   at most 15 ps rms  14.30           14.96           13.26           model      model           met
jitter_stretch        stretch goal for the random jitter                         at most 11 ps rms  14.30           14.96           13.26           model      model           stretch, not met
spur                  reference spur, worst of 16 seeds                          at most -32 dBc    -48.94          -49.03          -49.03          extracted  pfdcp           met
spur_3sigma           reference spur, mean plus 3 sigma                          at most -32 dBc    -48.27          -48.15          -48.48          extracted  pfdcp           stretch, met
spur_stretch          stretch goal for the reference spur                        at most -38 dBc    -51.34          -51.68          -51.09          extracted  pfdcp           stretch, met
phase_error           static phase error, nominal                                at most 300 ps     113.2           79.8            108.7           extracted  loop, check     met
phase_error_mismatch  static phase error, worst of 16 seeds                      at most 300 ps     287.8           319.5           285.5           extracted  pfdcp           not met, in the open items
phase_error_3sigma    static phase error, mean plus 3 sigma                      at most 300 ps     316.2           365.9           309.2           extracted  pfdcp           stretch, not met
duty_cycle            output duty cycle into 100 fF, 16 seeds                    46 to 54%          49.11 to 51.75  49.51 to 52.13  47.96 to 50.90  schematic  clkout          met
duty_cycle_3sigma     duty cycle, mean less and plus 3 sigma                     46 to 54%          49.28 to 52.92  49.59 to 53.19  46.90 to 52.19  schematic  clkout          stretch, met
power                 supply power in lock at 1.0 GHz                            at most 14 mW      3.22            –               –               extracted  loop, check     met
lock_tt               closed loop reaches and holds lock                         locked             locked          –               –               extracted  loop, both      met
lock                  closed loop reaches and holds lock                         locked             locked          locked          locked          extracted  loop, both      met
model_agreement       model against transistors, phase step                      at most 20%        1.57            1.89            1.71            extracted  loop, settling  met
logic_bench           failing cases of the logic bench                           0                  0               –               –               model      logic           met
logic_reset           unknown outputs after reset                                0                  0               –               –               RTL        logic           met
slack                 worst setup and hold slack, 5% derate                      at least 0 ns      0.100           –               –               routed     flow            met
routing               routing and design-rule violations                         0                  0               –               –               routed     flow            met
band0_preset          band 0 at the preset                                       at most 0.76 GHz   0.533           0.413           0.673           schematic  vco             met
band15_preset         band 15 at the preset                                      at least 1.05 GHz  1.302           1.094           1.519           schematic  vco             met
kvco_linearity        trim secant over Kvco at 0.85 V                            0.9 to 1.1         1.005 to 1.007  1.005 to 1.007  1.007 to 1.010  schematic  vco             met
kvco_ends             Kvco at 0.65 and 1.05 V over the secant                    0.95 to 1.05       0.912 to 1.104  0.859 to 1.155  0.948 to 1.075  schematic  vco             not met, in the open items
drift                 change at fixed codes over T and supply                    at most 8%         4.34 to 4.59    6.76 to 7.22    8.00 to 8.81    schematic  vco             not met, in the open items
vctrl_leak            current drawn from vctrl at 125 C                          -50 to 50 nA       0               0               0               schematic  vco             met
pulse_gain_ratio      pulse gain over DC, over the trim's ratio                  0.89 to 1.11       0.909 to 1.149  0.910 to 1.203  0.912 to 1.093  extracted  pfdcp           not met, in the open items
phase_error_drift     static phase error at 0.56 and 1.27 V                      at most 300 ps     348.7           398.6           331.2           extracted  pfdcp           not met, in the open items
spur_drift            reference spur at 0.56 and 1.27 V                          at most -32 dBc    -47.23          -47.15          -47.11          extracted  pfdcp           met
trim_code             pump code chosen by the trim                               2 to 62            19              20 to 24        18 to 19        model      model           met
lock_region           vctrl at lock after the band search                        0.65 to 1.05 V     0.809 to 0.917  0.744 to 0.847  0.849 to 0.919  model      model           met
drift_lock            lock held with the other end's codes                       locked             locked          locked          locked          model      drift           met
drift_window          vctrl with the other end's codes                           0.45 to 1.25 V     0.788 to 0.960  0.697 to 0.989  0.614 to 1.156  model      drift           met
drift_bandwidth       bandwidth with the other end's codes                       1.5 to 2.5 MHz     1.53 to 2.82    1.45 to 3.17    1.67 to 3.17    model      drift           not met, in the open items
drift_phase_margin    phase margin with the other end's codes                    at least 55 deg    61.3 to 61.7    57.4 to 61.9    59.1 to 61.5    model      drift           met
model_pump_gain       model pump gain against transistors                        -3 to 3%           +0.29           +2.21           +0.06           extracted  loop, settling  met
model_kvco            model Kvco against transistors                             -3 to 3%           -0.37           -0.14           +0.01           extracted  loop, settling  met
model_bandwidth_fit   fitted bandwidth, model against loop                       -10 to 10%         -2.82           -1.89           -2.44           extracted  loop, settling  met
start_excursion       vctrl excursion 50 ns after en rises                       at most 120 mV     55.9            53.2            67.2            extracted  loop, settling  met
loop_count            fb periods not of the ratio                                0                  0               0               0               extracted  loop, check     met
loop_correction       corrections of the wrong sign                              0                  0               0               0               extracted  loop, check     met
pump_bench_agreement  pump deck less the check run                               -20 to 20 ps       +4.5            +9.5            -0.6            extracted  loop, check     met
divider_miscounts     miscounts at 0.4 to 2.0 GHz                                0                  0               0               0               schematic  divider         met
start_error           start error, pd pulses and pd held                         at most 1%         0.15            0.33            0.10            schematic  startup         met
start_error_pd_low    start error, ramps with pd low                             at most 1%         0.15            0.30            0.09            schematic  startup         met
started               bias and oscillator start on a ramp                        started            started         started         started         schematic  startup         met
====================  =========================================================  =================  ==============  ==============  ==============  =========  ==============  ==========================

Six rows are not met, and each stands in the open items with its reason
(section 9.4). phase_error_mismatch reads 319.5 ps at ss, where 3 of the 16
seeds exceed 300 ps. kvco_ends misses at every corner, drift at ff (8.00 to
8.81%), pulse_gain_ratio at tt (1.149) and ss (1.203), and phase_error_drift
and drift_bandwidth at every corner. Of the stretch rows, jitter_stretch and
phase_error_3sigma are not met at any corner, and spur_3sigma, spur_stretch
and duty_cycle_3sigma are met at every corner. The jitter is an estimate from
simulated sensitivities and device noise, not a noise simulation of the loop,
and its margin at ss is given in section 9.4.

6.2 Drift over temperature and supply
-------------------------------------

The drift bench trims the loop at one end of temperature and supply and runs
it at the other with the band and code of the first, at each ratio. The ends
lie on the diagonal over which the ring moves most at fixed codes at the
corner, -40 C with 1.89 V and 125 C with 1.71 V at tt, and -40 C with 1.71 V
and 125 C with 1.89 V at ss and ff. The process and the R and C corner stay
those of the corner. The drift rows of section 6.1 gather the figures, and
the table below gives them by direction, each range over the three ratios
(model from blocks measured at each end, extracted pump).

======  =============  =============  ========  ====  ==============  ================  ============
Corner  Trimmed at     Run at         Codes     Lock  vctrl (V)       Bandwidth (MHz)   Margin (deg)
======  =============  =============  ========  ====  ==============  ================  ============
tt      -40 C, 1.89 V  125 C, 1.71 V  15 to 16  held  0.794 to 0.960  1.529 to 1.819    61.3 to 61.6
tt      125 C, 1.71 V  -40 C, 1.89 V  22 to 25  held  0.788 to 0.862  2.701 to 2.817    61.5 to 61.7
ss      -40 C, 1.71 V  125 C, 1.89 V  21 to 23  held  0.884 to 0.989  2.985 to 3.170    57.4 to 58.2
ss      125 C, 1.89 V  -40 C, 1.71 V  11 to 13  held  0.697 to 0.774  1.447 to 1.492    61.8 to 61.9
ff      -40 C, 1.71 V  125 C, 1.89 V  21 to 23  held  0.614 to 0.647  2.996 to 3.173    61.2 to 61.5
ff      125 C, 1.89 V  -40 C, 1.71 V  18 to 19  held  1.063 to 1.156  1.670 to 1.689    59.1 to 59.2
======  =============  =============  ========  ====  ==============  ================  ============

Lock, the control window and the phase margin hold in every direction.
drift_bandwidth is not met, and it stands in the open items (section 9.4).
The bandwidth rises above 2.5 MHz at tt when the loop trimmed hot runs cold,
and at ss and ff when the loop trimmed cold runs hot. At ss it falls below
1.5 MHz the other way. Every control voltage of the table lies between the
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
tt      49.11 to 51.75  49.28 to 52.92          0.8593 to 0.9142  met
ss      49.51 to 52.13  49.59 to 53.19          0.8025 to 0.8396  met
ff      47.96 to 50.90  46.90 to 52.19          0.9417 to 0.9870  met
======  ==============  ======================  ================  ===========

duty_cycle and duty_cycle_3sigma are met at every corner against 46 to 54%,
the three-sigma figure with 0.90 points of margin at ff. The buffer's power
is reported only, and no limit applies to it.

6.4 Drawn pump
--------------

The drawn pump has a sign-off configuration of its own, which passed in the
same run with every check, namely DRC, LVS, extraction, its spec check with
the pump bench, and its planted fault. The records of that run give the area from
LVS but not the pump bench's figures, the device count or the wiring
capacitance. Those are given from the earlier ``.ci/run`` of commit b6ed1d3,
and the sign-off of commit 616930e read the same. The layout script, the
pump's schematic and the pump bench are unchanged since commit 18be969, which
precedes both. The pump bench holds vctrl at 0.65, 0.85 and 1.05 V at code 32
and drives equal UP and DN pulses, and the figure is the worst of the three
control voltages. The results are listed in the table below.

=======================  =====================  ========================================  ==========  =======
Check                    Limit                  Figure                                    Source      Run
=======================  =====================  ========================================  ==========  =======
DRC                      no violation           no violation                              layout      9a81751
LVS                      match                  match                                     layout      9a81751
LVS                      match                  82 devices and 14 ports match             layout      b6ed1d3
area from LVS            reported only          31337 um2                                 layout      9a81751
wiring capacitance       reported only          2752 fF                                   extracted   b6ed1d3
pump static phase error  at most 190 ps         met                                       extracted   9a81751
pump static phase error  at most 190 ps         117.6 (tt), 136.3 (ss), 113.3 (ff) ps     extracted   b6ed1d3
planted layout fault     caught by LVS          caught                                    layout      9a81751
=======================  =====================  ========================================  ==========  =======

Density rules and antenna rules were not run, and the pump bench ran without
mismatch. The benches of the synthesizer simulate a netlist of the same
extraction with its parallel fingers merged into devices with a multiplier.

6.5 Phase noise and figure of merit
-----------------------------------

The output phase noise is the model bench's estimate at the slowest trimmed
loop of each corner, from simulated device noise of the schematic blocks and
the extracted pump, with the reference excluded. The figure of merit is 10 log
of the rms jitter squared over 1 s squared times the power over 1 mW, with the
power of the loop bench's check run at 1.0 GHz. The table below gives the
figures of the fresh-clone ``.ci/run`` of commit e61f388, whose model and loop
figures equal those of commit 9a81751.

======  ===============  ===============  ===============  =========  =========  ========
Corner  L at 100 kHz     L at 1 MHz       L at 10 MHz      Jitter     Power      FoM
======  ===============  ===============  ===============  =========  =========  ========
tt      -92.2 dBc/Hz     -88.5 dBc/Hz     -108.4 dBc/Hz    14.30 ps   3.22 mW    -211.8 dB
ss      -90.7 dBc/Hz     -88.5 dBc/Hz     -108.0 dBc/Hz    14.96 ps   2.80 mW    -212.0 dB
ff      -94.4 dBc/Hz     -88.7 dBc/Hz     -108.8 dBc/Hz    13.26 ps   3.78 mW    -211.8 dB
======  ===============  ===============  ===============  =========  =========  ========

The jitter is integrated from 10 kHz to 25 MHz. The power at ss and ff is
printed by the check run and not judged. ``doc/phase_noise.png`` shows the
output phase noise at tt by source. At tt the oscillator's bias path carries
about 70% of the variance (section 9.4).

7. Power by block
=================

The supply power in lock at tt and 1.0 GHz is 3.22 mW, against the
specification's 14 mW (power row of section 6, check run of the loop bench,
every block on transistors with the extracted pump). The check runs at ss and
ff read 2.80 and 3.78 mW, which no row judges. These figures come from the
sign-off of commit 9a81751, the ``.ci/run`` of that commit on a fresh clone
with an empty HOME. clkbuf's own power is given in section 6.3.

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

The total agrees with the loop bench's 3.22 mW. The budget column is the
first-cut budget of the architecture (txpll architecture, section 2), whose
total includes pll_ctrl. The bias cell's outputs are current sinks, so the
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
layout are listed in the table below. The pump's area comes from the sign-off
of commit 9a81751, the ``.ci/run`` of that commit on a fresh clone with an
empty HOME. pll_ctrl's figures come from the flow bench of the sign-off of
commit 616930e, because the later records do not carry the flow's area
reports, and pll_ctrl and its flow are unchanged since.

===============  ============================  =========  =============================================
Part             Area                          Source     From
===============  ============================  =========  =============================================
cp with replica  31337 um2                     extracted  LVS of the pump's configuration, 9a81751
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
the start error reaches 1.02% at one crossing (section 9.4). rst_n is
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
ff (1.697 GHz, range_high row of section 6, schematic) over 16, rounded down.

9.4 Open items
--------------

The items below stand open in the project's list of open items. Each gives
its figures from the sign-off of commit 9a81751, the ``.ci/run`` of that
commit on a fresh clone with an empty HOME, unless another run is named.

**Oscillator drift (drift).** At fixed band and code the oscillator moves 8.00
to 8.81% at ff over -40 to 125 C and the 5% supply range, against 8%. It moves
4.34 to 4.59% at tt and 6.76 to 7.22% at ss (vco bench, schematic).

**Kvco at the window's ends (kvco_ends).** Kvco at 0.65 and 1.05 V over the
trim's 0.60 to 1.10 V secant reads 0.859 to 1.155 at ss, 0.912 to 1.104 at tt
and 0.948 to 1.075 at ff, against 0.95 to 1.05 (vco bench, schematic). The
bandwidth after trim therefore moves with the lock voltage, and the model's
bandwidth rows carry the effect.

**Pulse gain against the trim (pulse_gain_ratio).** The extracted pump's pulse
gain exceeds its DC current by 12.5, 10.1 and 6.5 code units at codes 16, 32
and 48 (design notes, section 1.7), which the trim's fixed offset of 11 cannot
follow. Over 16 seeds the ratio reads 0.909 to 1.149 at tt, 0.910 to 1.203 at
ss and 0.912 to 1.093 at ff (pfdcp bench, extracted), against 0.89 to 1.11.

**Static phase error under mismatch (phase_error_mismatch).** With the pump at
the trimmed code and ref and fb through the loop's drivers (DR-21), the
pump-and-detector bench carries the loop's own offset, 90 to 124 ps at 0.85 V
in the nominal runs. The worst of 0.65, 0.85 and 1.05 V over 16 seeds reads
197.9 to 287.8 ps at tt, 210.6 to 319.5 ps at ss and 205.2 to 285.5 ps at ff
(pfdcp bench, extracted), against 300 ps. Three seeds at ss exceed it, each
at 0.65 V.

**Static phase error at the drift points (phase_error_drift).** The drift
points are 0.56 and 1.27 V, the widest control voltages of the drift rows in
the run that set them (0.614 and 1.211 V at ff, ``signoff sim`` of the
working tree that became commit a850df6), widened by 50 mV. The static phase
error there reads 283.9, 322.3 and 277.4 ps at tt, ss and ff without
mismatch, and up to 348.7, 398.6 and 331.2 ps over 16 seeds (pfdcp bench,
extracted), against 300 ps. Every figure over 300 ps lies at 0.56 V. In this
run the drift rows stay within 0.614 and 1.156 V (section 6.2).

**Bandwidth over temperature and supply (drift_bandwidth).** With the loop
trimmed at one end of temperature and supply and run at the other (DR-20), the
bandwidth reads 1.529 to 2.817 MHz at tt, 1.447 to 3.170 MHz at ss and 1.670
to 3.173 MHz at ff, against 1.5 to 2.5 MHz, while lock, the control window and
the margin hold (drift bench, model, section 6.2). The trims at the two ends
set codes 15 to 16 and 22 to 25 at tt, 21 to 23 and 11 to 13 at ss, and 21 to
23 and 18 to 19 at ff, so the pump current and the oscillator gain at fixed
codes move the loop gain between the ends. Kvco goes about as vdd squared and
the pump's Icp x R as vdd. Studies on the model show that only a pump current
falling as 1/vdd squared would hold the row, which needs a reference
independent of the supply that this IP does not have (design notes, section
10.4).

**Jitter estimate (jitter).** The estimate reads 14.30, 14.96 and 13.26 ps at
tt, ss and ff against 15 ps, which leaves 0.04 ps of margin at ss (model
bench). Its oscillator part was checked against a free-running oscillator with
seeded noise currents on the devices of 93% of the variance at tt (make
jitter-check on the working tree at commit d3ffff9), and the transient read 1
to 11% below the estimate over 100 ns to 1 us, within the 25% that DR-25 sets.
A bias path that brings the jitter to 10 ps is not built.

**Start with pd low at one crossing.** With pd low through supply ramps of 1
and 100 us the start error reads 0.15, 0.30 and 0.09% at tt, ss and ff with
the oscillator's ramp sense, which holds the fast-start window open while VDD
rises (startup bench, schematic). In the sign-off of commit 616930e, before
the sense, it read 1.94, 2.28 and 1.62%. At the ff_hot crossing (ff models,
1.71 V, 125 C, low R and C) the window still does not open on the 100 us ramp,
and the error is 1.02% (startup bench, schematic, design notes section 1.1).

**Lock on a slowly slipping loop.** With the end band 0.1% short of the
target the loop slips one cycle in 1036, too slowly for the count windows to
see, and two lock claims were held up to 1625 cycles, one of them past a
slip. With the band 0.5% short it slips one cycle in 236, and one claim was
held 98 cycles until the slip cleared it (design notes, section 10.3). Both
cases are listed misses of the logic bench (DR-8, model). At 1.0 and 3.0%
short no lock was claimed and cal_fail was set.

**Crossings.** With the output buffer of the design notes, section 10.2, the
duty cycle over 16 seeds reads 49.01 to 52.19% at ss_cold, 48.22 to 49.60% at
ff_hot, 48.49 to 50.60% at ss_lowrc and 46.86 to 51.42% at ff_highrc
(``signoff sim`` of the working tree that became the commit of the new
buffer, schematic), so duty_cycle holds at the four crossings. The other
benches were not run at the crossings after the buffer, the new drift points
and the pump extraction with merged fingers. At commit f776efa the static
phase error at 1.34 V reached 448 ps at ss_lowrc, 347 ps at ss_cold and 322
ps at ff_hot (pfdcp on the extracted pump). The drift points are now 0.56
and 1.27 V.
