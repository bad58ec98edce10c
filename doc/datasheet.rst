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
reset value, the sequencer presets C1 for 32 cycles (0.64 us) and starts again
from the band search, or from the step that the overrides allow. With
auto_recal clear it returns to acquisition with the same band and code. The
start bit and a write that changes ratio after power-up restart calibration
in the same way, whatever auto_recal says.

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
code. Acquisition sets lock after four consecutive 32-cycle windows of exactly
32 fb edges with no UP or DN slip. cal_fail is set when acquisition has run
1000 cycles (20 us) without lock, and the sequencer keeps trying.

From the write that clears pd, once the 16-cycle hold has passed, the lock pin
rises after at least 811 cycles plus the trim code, which is 16.2 us plus 20 ns
a code step. The lock time from a cold start is 16.5 to 17.3 us at tt, ss
and ff over the three ratios (lock_time row of section 6, model bench on the
tree of commit 3167bb6), against the specification's 25 us. The timing figure from the model's
cold start is not drawn yet.

6. Electrical characteristics
=============================

No whole sign-off of the synthesizer with the drawn pump has finished yet, so
the figures below come from the runs listed in the table below, and the run
column of the main table names the one each figure comes from.

=============  ==========================================================================
Run            What was run
=============  ==========================================================================
CI b6ed1d3     ``.ci/run`` of commit b6ed1d3 on a fresh clone, stopped after about an
               hour: the pump's sign-off, the vco bench and the pfdcp bench at tt with
               16 seeds and at ss with 4 seeds had finished
sim 3167bb6    ``signoff sim`` of the pfdcp bench, nominal, on the tree of commit 3167bb6
model 3167bb6  the model bench at tt, ss and ff, nominal, on that tree; its runs at the
               temperature ends were stopped by the bench's time limit
flow 3167bb6   the flow bench on that tree
sim e4b45a7    the model bench at tt at commit e4b45a7, with its
               temperature ends
logic e10ed7b  ``make logic-bench`` on the parameter files of commit e10ed7b
CI f68ca62     the ``.ci/run`` of commit f68ca62 (clkout, divider and startup benches),
               before the oscillator's V-to-I change and the detector's buffers
sim f9adcc3    the loop bench at commit f9adcc3, on the schematic pump and the earlier
               detector
=============  ==========================================================================

In the main table, (4) marks a figure over the first 4 seeds and (n) a
nominal figure where the row asks for 16 seeds. The corners are tt (tt models, 1.8 V, 27 C), ss (ss models,
1.71 V, 125 C, high R and C) and ff (ff models, 1.89 V, -40 C, low R and C).
The first 21 rows carry the specification's limits, and the other 23 are the
project's own rows, which follow the design review record. The source column
says whether a figure comes from the model, the schematic or the extracted
pump. The model bench takes the extracted
pump's parameters, and runs pll_ctrl against the model for lock_time,
trim_code and lock_region. The logic and flow benches have no corner, so their
figure stands in the tt column. A dash marks a corner at which a row is not
run. The rows are listed in the table below.

====================  =========================================  =================  ===============  ===============  ===============  =====================  =============
Row                   Meaning                                    Limit              tt               ss               ff               Source                 Run
====================  =========================================  =================  ===============  ===============  ===============  =====================  =============
range_low             band 0, lowest frequency in the window     at most 0.8 GHz    0.439            0.346            0.548            schematic              CI b6ed1d3
range_high            top band, highest frequency in the window  at least 1.0 GHz   1.468            1.233            1.697            schematic              CI b6ed1d3
band_overlap          overlap of adjacent bands, least pair      at least 20%       71.9             64.5             76.2             schematic              CI b6ed1d3
bandwidth             -3 dB bandwidth after trim, each ratio     1.5 to 2.5 MHz     2.08-2.18        2.05-2.37        2.08-2.12        model, extracted pump  model 3167bb6
phase_margin          sampled-loop phase margin after trim       at least 55 deg    62.0             59.9-60.9        61.5             model, extracted pump  model 3167bb6
lock_time             cold start to lock, logic with the model   at most 25 us      16.6-17.2        16.6-17.3        16.5-17.2        model, extracted pump  model 3167bb6
jitter                random jitter 10 kHz to 25 MHz, estimate   at most 15 ps rms  14.15            14.80            13.28            model, extracted pump  model 3167bb6
jitter_stretch        stretch goal for the random jitter         at most 11 ps rms  14.15            14.80            13.28            model, extracted pump  model 3167bb6
spur                  reference spur                             at most -32 dBc    -54.4            -54.9 (4)        -58.4 (n)        extracted pump         CI b6ed1d3
spur_stretch          stretch goal for the reference spur        at most -38 dBc    -54.4            -54.9 (4)        -58.4 (n)        extracted pump         CI b6ed1d3
phase_error           static phase error, nominal                at most 300 ps     83.6             6.7              81.8             schematic pump         sim f9adcc3
phase_error_mismatch  static phase error under mismatch          at most 300 ps     120.3            130.8 (4)        72.0 (n)         extracted pump         CI b6ed1d3
duty_cycle            output duty cycle into 100 fF              46 to 54%          48.9-50.7        49.1-51.3        48.0-49.8        schematic              CI f68ca62
power                 supply power in lock at 1.0 GHz            at most 14 mW      2.87             –                –                schematic pump         sim f9adcc3
lock_tt               closed loop reaches and holds lock         locked             locked           –                –                schematic pump         sim f9adcc3
lock                  closed loop reaches and holds lock         locked             locked           locked           locked           schematic pump         sim f9adcc3
model_agreement       model against transistors, phase step      at most 20%        1.20             2.09             1.06             schematic pump         sim f9adcc3
logic_bench           failing cases of the logic bench           0                  0                –                –                logic against model    logic e10ed7b
logic_reset           unknown outputs after reset                0                  0                –                –                logic in Icarus        logic e10ed7b
slack                 worst setup and hold slack, 5% derate      at least 0 ns      0.100            –                –                routed logic           flow 3167bb6
routing               routing and design-rule violations         0                  0                –                –                routed logic           flow 3167bb6
band0_preset          band 0 at the preset                       at most 0.76 GHz   0.533            0.413            0.673            schematic              CI b6ed1d3
band15_preset         band 15 at the preset                      at least 1.05 GHz  1.302            1.094            1.519            schematic              CI b6ed1d3
kvco_linearity        trim secant over Kvco at 0.85 V            0.9 to 1.1         1.004-1.007      1.002-1.006      1.007-1.011      schematic              CI b6ed1d3
kvco_ends             Kvco at 0.65 and 1.05 V over the secant    0.95 to 1.05       0.912-1.103      0.859-1.156      0.949-1.075      schematic              CI b6ed1d3
drift                 change at fixed codes over T and supply    at most 8%         4.3-4.6          6.8-7.2          8.0-8.8          schematic              CI b6ed1d3
vctrl_leak            current drawn from vctrl at 125 C          -50 to 50 nA       0                0                0                schematic              CI b6ed1d3
pulse_gain_ratio      pulse gain over DC, over the trim's ratio  0.89 to 1.11       0.912-1.158      0.929-1.187 (4)  0.895-0.959 (n)  extracted pump         CI b6ed1d3
phase_error_drift     static phase error at 0.48 and 1.34 V      at most 300 ps     237.2            469 (4)          127.5 (n)        extracted pump         CI b6ed1d3
spur_drift            reference spur at 0.48 and 1.34 V          at most -32 dBc    -51.1            -51.3 (4)        -54.8 (n)        extracted pump         CI b6ed1d3
trim_code             pump code chosen by the trim               2 to 62            20               21-22            18-19            model, extracted pump  model 3167bb6
lock_region           vctrl at lock after the band search        0.65 to 1.05 V     0.83-0.94        0.73-0.83        0.85-0.92        model, extracted pump  model 3167bb6
drift_lock            lock held with the other end's codes       locked             locked           –                –                model, extracted pump  sim e4b45a7
drift_window          vctrl with the other end's codes           0.45 to 1.25 V     0.81-1.00        –                –                model, extracted pump  sim e4b45a7
drift_bandwidth       bandwidth with the other end's codes       1.5 to 2.5 MHz     1.98-2.33        –                –                model, extracted pump  sim e4b45a7
drift_phase_margin    phase margin with the other end's codes    at least 55 deg    61.5-62.1        –                –                model, extracted pump  sim e4b45a7
model_pump_gain       model pump gain against transistors        -3 to 3%           -0.23            -0.06            -0.28            schematic pump         sim f9adcc3
model_kvco            model Kvco against transistors             -3 to 3%           +0.01            -0.75            -0.17            schematic pump         sim f9adcc3
model_bandwidth_fit   fitted bandwidth, model against loop       -10 to 10%         -1.57            +0.04            -1.76            schematic pump         sim f9adcc3
start_excursion       vctrl excursion 50 ns after en rises       at most 120 mV     54.4             51.0             68.2             schematic pump         sim f9adcc3
divider_miscounts     miscounts at 0.4 to 2.0 GHz                0                  0                0                0                schematic              CI f68ca62
start_error           start error, pd pulses and pd held         at most 1%         0.18             0.34             0.13             schematic              CI f68ca62
start_error_pd_low    start error, ramps with pd low             at most 1%         1.90             2.19             1.59             schematic              CI f68ca62
started               bias and oscillator start on a ramp        started            1                1                1                schematic              CI f68ca62
====================  =========================================  =================  ===============  ===============  ===============  =====================  =============

The stretch rows (jitter_stretch and spur_stretch) are printed but not judged.
Rows with 16 seeds give the worst figure over the seeds. The rows drift,
kvco_ends, pulse_gain_ratio, phase_error_drift and start_error_pd_low were
missed in earlier runs and stand open (section 9.4).

7. Power by block
=================

The supply power in lock at tt and 1.0 GHz is measured as a whole by the loop
bench, with every analog block on transistors. The last figure is 2.87 mW
(power row of section 6, loop bench at commit f9adcc3 on the schematic pump
and the earlier detector), against the specification's 14 mW. The loop bench
has not finished a run with the drawn pump. A split of the
power by block has not been measured yet, and no figure is given for the
supply current in power-down.

8. Area
=======

Area is reported only, and no limit applies to it. The parts that have a
layout are listed in the table below.

===============  ============================  ==============  ==================================
Part             Area                          Source          Run
===============  ============================  ==============  ==================================
cp with replica  31337 um2                     extracted, LVS  ``signoff run signoff/cp.toml``
pll_ctrl cells   15,720 um2, 48% utilisation   routed logic    flow bench, tree of commit 3167bb6
pll_ctrl die     about 189 x 189 um            routed logic    flow bench, tree of commit 3167bb6
===============  ============================  ==============  ==================================

The committed pump layout carries 2752 fF of extracted wiring capacitance in
all, with about 38 fF on vy and 36 fF on vx (sign-off extraction of the
committed layout, run outside CI). bias, pfd, lpf, vco, div2, mmd and clkbuf
are schematics and have no drawn area.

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

The supply is 1.8 V +/-5% (1.71 to 1.89 V) over -40 to 125 C. rst_n must be
held low while the supply ramps, so that pd stays high (section 9.4). rst_n is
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
ff (1.697 GHz, vco bench at ff on the schematic) over 16, rounded down.

9.4 Open items
--------------

The items below stand open in the project's list of open items, each with its
best figure and the run it comes from.

**Oscillator drift (drift).** At fixed band and code the oscillator moves 8.0
to 8.8% at ff over -40 to 125 C and the 5% supply range, against 8%, and 4.3
to 4.6% at tt and 6.8 to 7.2% at ss (vco bench, schematic).

**Kvco at the window's ends (kvco_ends).** Kvco at 0.65 and 1.05 V differs from
the trim's 0.60 to 1.10 V secant by up to 15 to 16% at ss, 9 to 11% at tt and
5 to 8% at ff, against 5% (vco bench, schematic), so the bandwidth after trim
moves with the lock voltage. The model's bandwidth rows carry the effect.

**Pulse gain against the trim (pulse_gain_ratio).** The extracted pump's
pulse gain exceeds its DC current by 12.5, 10.1 and 6.5 code units at codes
16, 32 and 48, which the trim's fixed offset of 11 cannot follow. The ratio
reads 0.92 to 1.06 nominal (pfdcp bench, extracted pump, tt, ss and ff), and
0.912 to 1.158 over 16 seeds at tt and 0.929 to 1.187 over the first 4 seeds
at ss (CI b6ed1d3), against 0.89 to 1.11.

**Static phase error at 1.34 V (phase_error_drift).** At ss the UP sources
lose headroom above the 1.25 V window, and the static phase error at 1.34 V
reaches 426 ps nominal, against 300 ps (pfdcp bench, extracted pump, 201 ps
at tt and 128 ps at ff), and 469 ps over the first 4 seeds at ss (CI
b6ed1d3). A loop locked at 1.05 V at one temperature end reaches 1.34 V
at the other.

**Start with pd low (start_error_pd_low).** With pd low through a 100 us
supply ramp the fast start never opens, and the oscillator is 1.6 to 2.2% off
at the first search window, against 1% (startup bench, schematic). With pd
held through the ramp, as reset holds it, the error is under 0.1%.

**Lock on a slowly slipping loop.** With the end band 0.1% short of the
target, lock can be claimed on a loop that slips too slowly for the count
windows to see: two claims were held up to 627 of 1036 cycles (logic bench
against the model on the parameter files of commit e10ed7b, a listed miss of
DR-8). At 0.5% short no lock was claimed in that run.

**Crossings.** The crossing corners were run once, without mismatch, on the
schematic pump only (design notes, section 3). There the static phase error at
1.34 V reaches 350 ps at ss models with low R and C, and the duty cycle reads
47.2% and 51.8% at two ff crossings, inside the row but short of the 2% margin
that DR-17 asks. The clkout bench with 16 seeds was not run there.
