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
     - Not built yet (logic bench against the model).
   * - DR-3
     - Design values already give 2.10 to 2.33 MHz in the sampled loop, and
       count, preset and slope errors stack to about 2.8 MHz.
     - high
     - Sampled-loop bandwidth centred at 2.0 MHz, trim about the 0.85 V preset
       at code 16 with 192-cycle windows, 6-bit code, divider resistance
       divided out of the target, switch under R/100.
     - Not built yet (model bandwidth row, trim arithmetic test, logic bench).
   * - DR-4
     - A gate-driven NMOS V-to-I conducts nothing at 0.45 V cold, so the trim
       reads half the slope and the loop reaches about 3.7 MHz with 51 deg.
     - high
     - V-to-I through a res_high_po into a low node held by a regulated
       common-gate NMOS, linear from 0.45 to 1.25 V.
     - The project's row kvco_linearity of the vco bench (Kvco between the
       trim points over Kvco at 0.85 V, 0.9 to 1.1) at tt, ss and ff. The
       model's clamp check is not built yet.
   * - DR-5
     - With a beta-multiplier pump current, Icp x R doubles from -40 to
       125 C, so a loop trimmed cold and run hot reaches about 3.7 MHz.
     - high
     - Pump reference from a fraction of VDD across a res_high_po matched to
       R, and a V-to-I set by a res_high_po.
     - Designed into the pump and oscillator. The model case that trims at
       one temperature end and runs at the other is not built yet.
   * - DR-6
     - The fixed 70 to 87% of the ring current, mirrored 100 times from a
       10 uA bias, gives 18 to 49 ps rms of jitter from flicker noise.
     - high
     - Low-pass of 100 kHz or below on the fixed branch ahead of the summing
       mirror, and long, large summing mirrors.
     - Designed into the oscillator. The model's jitter row with its sources
       by name is not built yet.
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
     - Not built yet (logic bench against the model).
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
