.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the txpll plan
.. ----------------------------------------------------------------------------

==========================
txpll design review record
==========================

1. Findings
===========

The plan was read against the specification before design work began, and each
fault below was shown with a concrete failing case. The figures in the failing
cases are hand calculations from the plan and the kit's model files, not
simulations. Every fix is in the
architecture, and no limit was eased. The last column names the test or run
that covers the finding, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Eight bands over 0.62 to 1.45 GHz at tt put band 0 at 0.806 GHz at ff,
       and at ss band 7 reads 0.90 GHz at the preset although 1.0 GHz is
       reachable at 1.2 V. MIM spread alone moves the bank by 11 to 15%.
     - high
     - Sixteen bands on a 4-bit MIM bank with preset-point frequencies from
       0.55 to 1.65 GHz at tt, sized for a 35% corner shift.
     - Rows range_low, range_high and band_overlap, and the project's rows
       band0_preset and band15_preset of the vco bench at tt, ss and ff.
       The bench ran once at the crossings (ss models cold, ff models hot at
       1.71 V) before the last oscillator change, not since.
   * - DR-2
     - Three comparisons cannot tell nine outcomes, so at ff and ratio 16
       band 0 is chosen unmeasured, and in range the one-sided search locks
       near 1.2 V.
     - high
     - Four-bit binary search plus one window on the neighbour of the result,
       keeping the band whose count is nearer the target.
     - The logic bench's band sweeps in 1% steps across two bands on the tt,
       ss and ff tables (locked vctrl within 0.65 to 1.05 V) and its end-band
       cases; the model bench's row lock_region at tt, ss and ff.
   * - DR-3
     - Design values already give 2.10 to 2.33 MHz in the sampled loop, and
       count, preset and slope errors stack to about 2.8 MHz.
     - high
     - Sampled-loop bandwidth centred at 2.0 MHz, trim about the 0.85 V preset
       at code 16 with 192-cycle windows, 6-bit code, divider resistance
       divided out of the target, switch under R/100.
     - The model bench's bandwidth row for each ratio at tt, ss and ff; the
       pytest of the trim arithmetic at plus and minus two counts; the logic
       bench's cases at plant gain 0.6 to 1.5 times.
   * - DR-4
     - A gate-driven NMOS V-to-I conducts nothing at 0.45 V cold, so the trim
       reads half the slope and the loop reaches about 3.7 MHz with 51 deg.
     - high
     - V-to-I through a res_high_po into a low node held by a regulated
       common-gate NMOS, linear from 0.45 to 1.25 V.
     - The project's row kvco_linearity of the vco bench (Kvco between the
       trim points over Kvco at 0.85 V, 0.9 to 1.1) at tt, ss and ff, and the
       model bench's row trim_code (never at 1 or 63).
   * - DR-5
     - With a beta-multiplier pump current, Icp x R doubles from -40 to
       125 C, so a loop trimmed cold and run hot reaches about 3.7 MHz.
     - high
     - Pump reference from a fraction of VDD across a res_high_po matched to
       R, and a V-to-I set by a res_high_po.
     - The drift bench's rows drift_lock, drift_window, drift_bandwidth and
       drift_phase_margin at tt: the loop trimmed at -40 C runs at 125 C with
       the same codes, and the reverse, for each ratio.
   * - DR-6
     - The fixed 70 to 87% of the ring current, mirrored 100 times from a
       10 uA bias, gives 18 to 49 ps rms of jitter from flicker noise.
     - high
     - Low-pass of 100 kHz or below on the fixed branch ahead of the summing
       mirror, and long, large summing mirrors.
     - The model bench's row jitter at tt, ss and ff, which lists every
       noise source by name with its share of the integrated jitter (the
       summing mirrors, the fixed-current filter and the V-to-I among them),
       and the stretch row jitter_stretch.
   * - DR-7
     - Lock near 1.2 V, output-conductance mismatch and UP switch leakage at
       125 C add up to 285 to 348 ps of static phase error.
     - medium
     - Nearest-band lock, an amplifier that holds the replica drain at vctrl,
       and L = 0.3 um on the UP switch and its dummy.
     - pfdcp static_phase_error_ps at vctrl 0.65, 0.85 and 1.05 V with 16
       seeds at tt, ss and ff (row phase_error_mismatch).
   * - DR-8
     - Loss of lock needs a count off by two, so a loop slipping at 0.5% of
       frequency error can assert lock.
     - high
     - Windows half a period from fb, any count other than the window length
       sets lol, and so does UP or DN high at the falling ref edge twice.
     - The logic bench's cases with band 15 short by 0.1, 0.5, 1 and 3% and a
       locked run with 300 ps of static error for 1 ms. Lock is needed after
       four exact windows. At 0.1% lock is still claimed and withdrawn within
       one slip, a listed miss.
   * - DR-9
     - A -32 dBc spur is FM with 0.25% deviation, so a per-cycle 0.1% period
       rule calls a legal loop unlocked.
     - medium
     - Lock judged on every fb period within 20 ps of 20 ns and the phase
       error within 50 ps of its final value over the last 25 reference
       cycles. Oscillator period spread is printed for information only.
     - pytest of the lock measurement: -34 dBc FM reads locked, a 0.2% offset
       reads unlocked, an empty or garbled edge list fails. The loop bench
       applies the same rule.

2. Findings on the first transistor loop
========================================

The first closed loop on transistors was read against its netlists, bench
decks and logs, with hand calculations of the loop from the logged pump and
oscillator figures and the pump's DC currents simulated at ss and ff. The
table below keeps each finding with its fix and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The pfdcp bench's charge slope against ref/fb offset is 121 to
       132 uA at tt against a DC current of 98.8 uA at code 32, because the
       shared leg drains have not settled when the reset pulse ends. A trim
       that lands 2.0 MHz on DC figures leaves 2.5 to 2.7 MHz in the loop.
     - high
     - The model takes its pump gain from charge-against-width runs, never
       from the DC current, and the trim target of the logic carries the
       ratio of pulse gain to DC current.
     - The row pulse_gain_ratio of the pump gain bench (charge per unit
       phase offset over DC current, read against the trim's code offset)
       at codes 16, 32 and 48 with 16 seeds at tt, ss and ff; the model bench's bandwidth row after
       trim at tt, ss and ff. The drawn pump gives 1.14 to 1.78 times its DC
       current at codes 48 to 16 (pfdcp bench on the extracted pump at tt),
       after the detector's own gain of 1.055 against the offset was removed
       with buffered reset inputs. The correction sits in the logic's code
       offset, and the row is open (design notes, section 1.7).
   * - DR-11
     - At ss Kvco is 385, 328 and 281 MHz/V at 0.65, 0.85 and 1.05 V, so at
       the lock-region ends it differs from the trim's secant by +17 and
       -14%, which kvco_linearity cannot see on an evenly curved curve.
     - high
     - The model's bandwidth uses the measured tuning curve at the locked
       voltage, and the vco bench prints Kvco at each end over the secant.
     - The vco row kvco_ends at tt, ss and ff (open, listed), and the model
       bench's bandwidth row, which takes Kvco from the measured curve at the
       locked voltage.
   * - DR-12
     - The preset divider gives 0.472 x VDD, which is 0.807 V at 1.71 V and
       0.892 V at 1.89 V, while rows and benches assumed 0.85 V.
     - medium
     - Benches, rows and the model use the preset that lpf makes at the
       corner's supply.
     - The vco rows band0_preset and band15_preset read at 0.472 x VDD; the
       model bench measures the preset's Thevenin source at the corner's
       supply; the logic bench's band sweeps run on the tt, ss and ff tables.
   * - DR-13
     - A power-down pulse of about 3 us or less leaves the fast-start timer
       charged, so the window never opens and the search reads an oscillator
       still drifting by percents.
     - high
     - A minimum NMOS empties the fast-start timer while pd is high, and
       pll_ctrl holds pd for at least 16 reference cycles.
     - The startup bench (pd pulses of 0.3, 1, 3 and 10 us, supply ramps of
       1 and 100 us) at tt, ss and ff, rows start_error, start_error_pd_low
       and started.
   * - DR-14
     - A model fed DC currents still meets the 20% agreement row while it
       reports 2.0 MHz for a loop at 2.6 MHz.
     - medium
     - The project's own rows compare the model's pump gain and Kvco with
       the transistor figures within 3%, and the bandwidth fitted to the
       transistor step response with the model's within 10%.
     - The loop bench's rows model_pump_gain, model_kvco and
       model_bandwidth_fit at tt, ss and ff, beside model_agreement.
   * - DR-15
     - The lock transient fell 228 mV in its first 14 ns because the
       detector started with DN set, a start the product never makes.
     - medium
     - The loop bench holds the detector in reset at the operating point and
       enables it before the first edges, as the logic hands over.
     - The loop bench's row start_excursion (largest vctrl excursion in the
       first 50 ns, at most 120 mV) at tt, ss and ff, and the bench's own
       check that neither UP nor DN rises before the first fb edge.
   * - DR-16
     - The loop bench took 25 to 33 CPU-minutes a corner and CI 40 minutes.
     - medium
     - The transient ends once settling leaves the judged 25 cycles, and the
       bench measures only what its comparison needs.
     - Loop CPU per corner and the whole CI wall time, recorded in the design
       notes.
   * - DR-17
     - Output duty was 46.9 to 48.6% at ff and 50.2 to 52.3% at ss over 16
       seeds, so ff kept 0.9% of margin.
     - medium
     - The input stack of clkbuf is narrowed, since its fall slows most at ss,
       and the merge pull-up and output pull-down restore the mean.
     - The duty_cycle row with 16 seeds at tt, ss and ff; the clkout bench
       with and without 16 seeds at each crossing, recorded in the design
       notes. With high R and C at ff, 1.89 V and -40 C two seeds read 45.5
       and 45.7%, below the row. After a buffer change the row holds at
       all seven corners, with 0.42 points of margin at ss in the sign-off
       of commit eb53a65.
   * - DR-18
     - The follower and V-to-I lag by a few degrees at crossover, which a
       static tuning curve leaves out.
     - medium
     - The control path's response to a small vctrl step is measured and
       carried in the model as a delay and a first-order lag.
     - The model bench measures a 40 mV vctrl step as a delay and a lag, and
       the phase_margin row carries it; the loop bench's model_bandwidth_fit
       row.
   * - DR-19
     - At fixed band and vctrl the oscillator ran 12.8 to 18% faster at
       125 C than at -40 C, about the whole control window, so a loop
       calibrated at one end of the range loses lock at the other.
     - high
     - A PMOS diode in strong inversion over a res_high_po draws a current
       off the fixed reference node that rises hot and faster than VDD, so
       the fixed current falls where the ring speeds up.
     - The vco row drift at tt, ss and ff (open at ff, listed); the drift
       bench's rows at tt, with the loop trimmed at one temperature end
       and run at the other; the pfdcp rows phase_error_drift and spur_drift
       at 0.48 and 1.34 V.

3. Cases from the second review of the plan
===========================================

The cases below came from a second reading of the plan. Each was run in the
shortest simulation that shows it, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - R2-1
     - The band search starts at 1.28 us while the filtered fixed current of
       the oscillator still lacks about a third of its value, so the search
       lands several bands too high.
     - Held for the plan only in part. The fast-start window already shorted
       the filter resistor after pd falls, but a pd pulse under about 3 us
       skipped it (DR-13). Fixed with the timer reset.
     - The startup bench: within 0.1% of settled at 1.28 us after every pd
       pulse at tt, ss and ff; the model carries the measured ring-current
       settling after pd falls.
   * - R2-2
     - A V-to-I resistor fed straight from vctrl draws about 10 uA from the
       loop filter, 2 ns of static phase error.
     - Already handled. vctrl drives only the gates of a complementary
       follower, which drives the resistor.
     - The vco bench prints vctrl_leak_na at 0.45, 0.85 and 1.25 V at 125 C
       (row vctrl_leak). The kit's models carry no gate current, so it reads
       zero.
   * - R2-3
     - A ratio written while locked keeps the old band and code, and the
       loop can settle outside the control window with lock still high.
     - Fixed in pll_ctrl. Any accepted ratio write while running clears
       lock and restarts from the band search, whatever auto_recal says.
     - The logic bench's case ratio_write_locked, with auto_recal set and
       clear.
   * - R2-4
     - Nothing checks that a band chosen at one temperature holds at the
       other, and the plan has no drift figure.
     - Held. The oscillator drifted 21 to 32% over temperature and supply at
       fixed codes. Cut to 4.5 to 8.9% by the fixed-current correction
       (DR-19), still open at ff.
     - The vco row drift and the drift bench's rows, as for DR-19.

4. Findings on the calibrated loop
==================================

The calibrated loop was read against its netlists, the loop, pfdcp, clkout,
drift and model benches with their decks, the open items against the logs,
and a whole sign-off run on a fresh clone. The table below keeps each
finding with its fix and the test or run that covers it. The quieter bias
path of DR-25 is not built, and the design fix of DR-20 is open. Both stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - Drift after calibration is judged at tt and over temperature alone,
       while the oscillator drifts 6.8 to 7.2% at ss and 8.0 to 8.8% at ff
       at fixed codes and the supply moves too. pfdcp's drift points 0.48
       and 1.34 V are an estimate, not what the drift rows measure.
     - medium
     - The drift bench trims the loop at one end of temperature and supply
       and runs it at the other, at tt, ss and ff, on the diagonal over
       which the ring moves most at each corner. pfdcp's drift points are
       the widest control voltages that these rows reach, widened by 50 mV.
       The loop's bandwidth still moves out of 1.5 to 2.5 MHz between the
       ends, because Kvco goes about as vdd squared and the pump's Icp x R
       as vdd. Studies on the model show that a pump current falling as
       1/vdd squared would hold it, which needs a reference independent of
       the supply that the IP does not have (design notes, section 10.4).
     - Rows drift_lock, drift_window, drift_bandwidth and
       drift_phase_margin at tt, ss and ff; phase_error_drift and
       spur_drift at the new drift points; ``make drift-study`` for the
       supply laws. drift_bandwidth stands in ``signoff/pending``.
   * - DR-21
     - The pump-and-detector bench read 15.6, 3.8 and 5.8 ps at 0.85 V and
       code 32 with ideal drivers, while the transistor loop read 81.3, 49.9
       and 122.6 ps, so its 16 seeds judged another offset.
     - high
     - pfdcp runs at the lowest code the trim gives at each corner (19, 21
       and 18 at tt, ss and ff), with fb through a copy of mmd's output
       stage and ref from the loop bench's 100 ps, 50 Ohm drive, and reads
       the zero at the detector's pins. The loop bench runs the same deck
       at its own code and control voltage.
     - The loop bench's row pump_bench_agreement (within 20 ps at tt, ss
       and ff); the rows phase_error_mismatch, phase_error_3sigma,
       phase_error_drift, spur and spur_3sigma on the new bench.
   * - DR-22
     - The loop and logic benches ran on committed model files made before
       the last oscillator and buffer changes, so a sign-off row rested on a
       model that no block run of that sign-off made.
     - medium
     - The loop bench measures its own model parameters at its corner and
       names the run folder. The committed tables record the sha256 of every
       ``ip/`` file, the pump's layout script and the model decks, and the
       logic bench fails on a table whose digests differ, naming it.
     - pytest ``tests/test_logic.py`` (a copied table with one digest
       changed fails, a table with none fails, the committed tables pass);
       the loop bench's log; the tables regenerated by ``make model-params``.
   * - DR-23
     - The duty cycle was judged at one band and 0.85 V, and at ss its 16
       seeds gave a mean less three deviations of 44.96%.
     - medium
     - The clkout bench runs, in one session a seed, the bands that the
       search picks for 0.8, 0.9 and 1.0 GHz at 0.65 and 1.05 V and prints
       the worst. The buffer's input gate rises through a poly resistor and
       its merge pull-up and drive pull-down are long, large devices, so
       the duty tracks the ring's over R, supply and temperature with a
       spread of 0.6 to 0.9 points (design notes, section 10.2).
     - Rows duty_cycle and duty_cycle_3sigma with 16 seeds at tt, ss and
       ff; duty_cycle with 16 seeds at the four crossings (design notes,
       section 10.2).
   * - DR-24
     - The sign-off took 98% of CI's 120 minutes and 761 CPU-minutes on 8
       cores, so a 2-core machine could not run it.
     - high
     - The loop bench runs a settling run with the oscillator and dividers
       fitted at the corner and a ten-cycle check run on transistors. The
       pump-and-detector bench and the pulse-gain runs share one session a
       sample. The model characterisation runs every band in one session and
       a pump code in one session, and the drift and loop benches measure
       only the pump codes their trims reach. The benches simulate the
       pump's extraction with its parallel fingers merged, which halves the
       CPU of every run that holds the pump.
     - ``.ci/run`` prints its own wall and CPU time; the fresh-clone run is
       recorded in the README and in the design notes, section 9.
   * - DR-25
     - The jitter estimate meets 15 ps with 3% of margin, from the flicker
       of the ring's bias path, and has never been checked against a noise
       transient.
     - medium
     - The estimate is checked against a free-running oscillator with
       seeded noise currents on the devices of 93% of its variance, sized
       from their .noise spectra. The NMOS summing diode is four series
       devices with 18 times the gate area (design notes, section 1.8). The
       10 ps is not reached.
     - ``make jitter-check`` (met, the transient 1 to 11% below the
       prediction at 100 ns to 1 us); the 10 ps stands in
       ``signoff/pending`` (item jitter-margin).

5. Findings on the loop within CI's budget
==========================================

The loop after the sign-off budget work was read against its netlists, the
loop, pfdcp, drift and clkout benches and a whole sign-off run on a fresh
clone. The table below keeps each finding with the test or run that covers
it. Of the fixes, only the trim's refit on the DN side's gain is built, and
the rest stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - The pump's aligned charge falls about 0.7 fC a code unit, so the
       trim's offset put the loop at codes 18 to 24, where
       phase_error_mismatch reached 319.5 ps at ss.
     - high
     - Trim legs with no floating node, the dumps balanced where the trim
       puts the code, and the pump redrawn. Not built. The trim's offset is
       now fitted on the DN side's gain (6 codes), which puts the loop at
       codes 22 to 28.
     - phase_error_mismatch and pulse_gain_ratio with 16 seeds at tt, ss and
       ff. The leg change, the run at codes 31 and 32 and the skewed
       process corners are not built.
   * - DR-27
     - pfdcp judges the drift points at the corner's own temperature,
       supply and code, not at the drift ends'.
     - high
     - pfdcp's drift points at the drift ends' code, temperature, supply and
       control voltage, and a row against the drift bench's ends.
     - Not built.
   * - DR-28
     - The check run starts in lock and gives the transistor loop no error
       to correct, while the whole transistor loop now fits 30 minutes a
       corner.
     - medium
     - The loop bench runs the whole transistor loop from the preset with
       the 2 ns step until settled, at tt, ss and ff.
     - Not built; ``make loop`` runs it at one corner.
   * - DR-29
     - The loop gain moves 1.5 to 1.6 times between the drift ends, which
       were chosen for frequency drift.
     - medium
     - A pump reference that follows the oscillator's gain, a regulated ring
       supply or tracking in lock, and drift ends where the loop gain moves
       most.
     - Not built; drift_bandwidth stands in ``signoff/pending``.
   * - DR-30
     - The sign-off printed 227 CPU-minutes on another machine of this
       kind, over its 200.
     - medium
     - The sign-off within 170 CPU-minutes on the team's machine.
     - Not built; item ci-time in ``signoff/pending``.
   * - Lock gain
     - The loop locks on the pump's DN side, a fifth below the
       aligned-pulse slope that model and trim used. The jitter read 15.4
       to 16.3 ps.
     - high
     - The model takes the slope at lock. The trim is refitted.
     - Row model_lock_gain. Jitter at every ratio.
