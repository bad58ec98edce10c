.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met and run times
.. ----------------------------------------------------------------------------

===================
txpll design notes
===================

1. Design failures
==================

Each failure below was met in a simulation of the schematic, and its fix is
in the block as committed. Every figure in this section is a schematic
figure. Each subsection names the decks and benches its figures come from.
Some figures come from design decks that were run once and are not kept in
the repository, and the subsection says so.

1.1 Bias and oscillator
-----------------------

Figures from ``bench/unit/bias.spice``, ``bench/unit/vco.spice``, the vco
bench and the loop bench at tt, the vco, startup and clkout benches at tt, ss
and ff and at the crossings, and from open-loop oscillator and drift decks
that are not kept.

**Long PMOS out of headroom.** The kit's PMOS needs 1.2 to 1.6 V of gate drive
from L = 0.3 um upward (its threshold is about 1 V there). The first bias and
mirror drafts with PMOS at L = 1 to 2 um left the NMOS sinks in triode, and
slow and cold they stopped working. Fix: wide PMOS at L = 0.5 um, and
L = 0.15 um where headroom is tight.

**Ring not starved.** Large, long starving devices acted through their drain
capacitance as local supply reservoirs, so band 0 moved only from 0.52 to
0.60 GHz for four times the current and the swing collapsed. Fix: small
starving devices, which give a full-rail swing.

**Ring PMOS at L = 0.3 um too slow.** A bare ring ran at 2.4 GHz with the PMOS
at L = 0.3 um against 4.75 GHz at L = 0.15 um, which compressed band 15. Fix:
ring PMOS at L = 0.15 um, ring NMOS kept at L = 0.3 um.

**DC load on vctrl.** A resistor straight from vctrl draws 10 to 40 uA from the
loop filter, which is a large static phase error. An NMOS-only or PMOS-only
buffer fails at one end of the window at 1.71 V and cold. Fix: a
complementary rail-to-rail follower ahead of the V-to-I resistor.

**Control follower unstable.** In the first closed loop with the transistor
oscillator (loop bench, tt) the fb periods swung by 50 ps in a three-cycle
pattern. An open-loop 5 mV step on vctrl showed the follower ringing at
87 MHz and growing. Miller capacitors stopped the growth but left 20 to 30%
of peaking at 45 to 63 MHz, next to the reference. Fix: Miller compensation
with 6 kOhm nulling resistors, which removes the peaking.

**band15_preset missed slow and cold.** The fixed current was (VDD - Vgs)/R
and the ring runs faster hot, so band 15 read 0.998 GHz at ss models, -40 C
and 1.71 V. Fix: the fixed reference node is regulated so that the current is
VDD/R, the current was raised by 20% and the bank widened. Band 15 now reads
1.145 GHz there.

**Fixed-current filter slow to settle.** The 100 kHz filter on the fixed
branch took 22 to 28 us to settle after power-down. Fix: a one-shot shorts the
filter resistor for about 3 us after pd falls, so the current is within 1% in
about 1 us.

**Floating plates of deselected band capacitors.** With its switch off, a
band capacitor's bottom plate floated, swung from -0.6 to +1.07 V with the
ring, forward-biased the switch drain junction, and crept upward for hundreds
of ns. The junction capacitance followed it, so the oscillator kept speeding
up: open loop from the operating point the fb period moved by 24 ps over
350 ns (band 12, 0.846 V, tt), and the closed loop settled 13.5 mV away from
the lock voltage read from short tuning runs. Fix: a small NMOS ties each
deselected plate to its own ring node, so the capacitor holds no DC voltage
and no junction conducts. The period now holds within 0.005 ps from 50 to
600 ns, and the frequency fell by about 4.6% from the added channel
capacitance.

**Output duty spread from the tap.** The clkout bench met its row at tt only
narrowly, 46.3% worst of 16 seeds with 1.4% sigma, and nearly all of it came
from the oscillator's minimum-size tap inverter. Stacking the starving devices
changed nothing, and enlarging all three taps cost 8% of frequency and nearly
lost band15_preset at ss. Fix: only the output tap grows to 2/4 um and the
output inverter to 4/8 um, which gives 0.5% sigma. The mean duty now moves with
the corner, from about 51% at ss to 47.8% at ff, so ff keeps the least margin.

**Model bin with a negative Pclm.** The bias start-up PMOS at 0.42/20 um fell
into a model bin that stops the ss run with a fatal model check. Fix: 0.5/4 um.

**Oscillator drift at fixed codes.** At the typical process the oscillator at
a fixed band and vctrl ran 18% faster at 125 C than at -40 C (band 0 at the
preset, 0.482 to 0.570 GHz) and 13% faster for 10% more supply, so a loop
calibrated at one temperature end needed 0.32 or 1.70 V at the other. The
fixed current was a share of VDD over a res_high_po, which rises with VDD and
barely moves with temperature. Runs with an ideal fixed current showed that
the ring needs 1.26 times the nominal current at -40 C and 0.75 times at
125 C, and 1.14 and 0.89 times at 1.71 and 1.89 V. Fix: a PMOS diode in
strong inversion over a res_high_po draws a current off the fixed reference
node that rises hot and faster than VDD. The change at fixed codes over
-40 to 125 C and 1.71 to 1.89 V fell from 25 to 29% to 4.7% at tt, from 21
to 24% to 6.7% at ss and from 27 to 32% to 8.9% at ff (vco bench and short
drift decks).

**Drift correction does not follow the process.** Over temperature the ring
needs its fixed current to fall by a factor of 1.46 at ss, 1.68 at tt and
1.94 at ff, because from ss to ff the ring drifts more and follows its
current less. The diode branch gives nearly the same factor at every process.
Three attempts were made: the correction fitted at tt (4.7, 6.7 and 8.9% at
tt, ss and ff, kept), refitted for tt and ss together (ss 4.7%, ff 11.7%),
and the tt fit with a share of the bias current added (ff 7.1%, ss 10.4%).
Every change that helps ff over-corrects ss by about as much. The drift row
stays open at ff, and a correction that follows the ring's own threshold, or
a ring that drifts less, is the next step.

**Kvco at the ends of the lock region.** The vco bench reads Kvco at 0.65 and
1.05 V over the trim's 0.60 to 1.10 V secant as 0.85 to 1.16 at ss, 0.92 to
1.10 at tt and 0.95 to 1.08 at ff, against the 5% that the trim budget
allows. The follower, the V-to-I and the summing mirror are linear within 2
to 4% over the window (DC decks with the ring held static). The ring's
starving devices run in triode with about 0.1 V across them, so the
frequency follows their conductance and flattens as their gate drive rises.
With an ideal summing current, band 8 at tt loses 12% of its gain from
current over the lock region, and the loss grows hot. Three attempts were
made (vco bench at tt, ss and ff). A weak-inversion NMOS on the summing
node, driven from a tap at 0.35 of the V-to-I resistor, adds a current that
grows towards the top of the window and grows hot. It met the row at every
corner (1.009 to 1.047), but its current at the preset also grows hot, and
the drift at ff rose to 11.3%. A replica on the fixed reference node, with
its gate at a VDD tap set to the preset, took that current back (tt drift
4.7%) and still met the row (worst 1.049 at tt). The tap follows VDD more
than the branch's gate does, so the drift rose to 7.3% at ss and 9.9% at ff.
A steeper tap with a smaller branch left ss at 1.051 and the drift at 7.0%
and 9.8%. The schematic is unchanged and the row stays open. The next step
is a correction whose current at the preset does not move with temperature
or supply, or a ring whose own devices set less of its delay. The model
takes Kvco from the measured curve at the locked voltage, so the bandwidth
rows carry the effect.

**band15_preset short at ss and -40 C.** Before the drift correction band 15
read 1.024 GHz at the 0.85 V preset at ss models, -40 C and 1.71 V, because
the ring was slowest cold. The correction raises the fixed current cold, and
band 15 now reads 1.145 GHz there at the real 0.807 V preset.

**vctrl leakage reads zero.** The kit's MOS models have no gate tunnelling and
vctrl reaches only gates inside the oscillator, so the leakage figure is 0 nA
at 125 C. The row bounds nothing that the models cannot show.

**Fast-start window skipped after a short power-down.** The timer node pdd
discharged only through its 743 kOhm resistor while pd was high, so after a
pd pulse of a few microseconds the window that shorts the fixed-current
filter never opened, and the ring restarted from a half-drained filter. In
the startup bench at tt it was 17.7% slow 1.28 us after a 0.3 us pulse, and
under about 0.5 GHz against 0.77 GHz settled until 2.5 us after a 1 us
pulse. Fix: a minimum NMOS empties the timer while pd is high. Every pd pulse
from 0.3 to 10 us now gives a frequency within 0.1% of settled from 1.28 us
through the close of the window at tt, ss and ff.

**Slow supply ramp with pd low.** On a 100 us supply ramp with pd low the
timer followed the supply, the fast start never opened, and the filtered
current lagged the ramp. The oscillator was then 1.6 to 2.3% off 1.28 us
after the ramp ended (startup bench, tt, ss and ff) and 3.7% off at the
ff_highrc crossing. With pd held through the ramp, as pll_ctrl's reset holds
it, the error was under 0.35%. A ramp sense was added, in which a capacitor
from VDD feeds a diode that is mirrored onto a pull-up. Held in reset by the
sense while VDD rose, the timer met the row at tt (0.14%), but it restarted
only once the sense current had decayed, so the window closed 10.5 us after a
100 us ramp with pd held instead of 1.95 us. With the sense holding the
window open directly, through a NAND with the timer, the row was met at tt
and ss (0.12 and 0.28%) and missed at ff (1.64%), where the narrow diode and
its wide sink lost their ratio in weak inversion and the window never opened.
The third attempt is kept. The sense opens the window directly, its sink is
24 units of the diode, and the pull-up, a copy of the oscillator bias, is
0.65 uA. The ramps with pd low now give 0.18, 0.31, 0.10 and 0.16% at tt, ss,
ff and ff_highrc, and the pd pulses and pd-held ramps stay within 0.34%. The
window still closes 1.95 us after pd falls at tt. The sense current decays
slowly once VDD stops rising, so the window closes 0.2 to 2.3 us after a
100 us ramp and 2.6 us or later after a 1 us ramp. The vco bench's figures at
tt are unchanged. At the ff_hot crossing the pull-up is 0.92 uA against a
1.12 uA sink (a sense deck that is not kept), the window does not open on the
100 us ramp and the error is 1.02%, over the row's limit at that crossing.
A smaller pull-up (about 0.45 uA at tt) is the next step, at the cost of a
longer window after fast ramps. A supply step inside the specified range
cannot open the window, because the capacitor then lifts the diode's gate by
less than a threshold. With the ring held, a step of 1.8 to 1.89 V in 1 us at
tt lifted it by 88 mV, and 1.71 to 1.89 V in 0.1 us at ff by 176 mV, and the
window stayed shut (design runs, not kept). The sense moves the ring
current in the first microseconds after pd falls by about 0.3% (the model
bench's start table at tt), so the model bench's trim now chooses code 19
at ratios 16 and 20 at tt where it chose 20. The committed parameter files
of the model predate the sense, and ``make model-params`` was not run since.

**Output duty follows the ring.** The duty at the ring node itself moved from
47.0% at ff to 50.2% at ss, and the tap and buffer passed it on, so the
clkout bench gave 46.9 to 52.3% over corners and seeds. Every buffer size
moves the duty further at ss than at ff, by different factors. Fix: the input
stack of clkbuf is narrowed, whose fall slows most at ss, and the merge
pull-up and output pull-down restore the mean. The clkout bench now gives
49.5 to 51.0% at tt, 49.2 to 51.2% at ss and 48.6 to 50.0% at ff over 16
seeds, with a 93 ps output fall at tt. At the crossings ff with high R and C
reads 47.2% and ff hot at 1.71 V 51.8% without mismatch, inside the row but
short of 2% of margin, because the ring's own duty spreads further there.

**Duty spread at the crossings.** With mismatch the clkout bench gave 45.50
to 47.79% at ff with high R and C at 1.89 V and -40 C, because the ring's own
duty there is 44.5 to 46.7%. Width changes alone move the duty further at
1.71 V and hot than at ff cold, so an even shift left less than 1% of margin
at both ends (nominal screens of one device at a time at four crossings).
Two buffer devices were given a longer channel instead. The merge pull-up at
L = 0.18 um loses more drive at 1.71 V and ss than at 1.89 V, and the drive
pull-down at L = 0.5 um gains more from cold than the short devices around
it. The merge pull-down was widened, and the drive pull-up and output
pull-down were narrowed to restore the mean. Over 16 seeds the clkout bench
now gives 47.4 to 49.6% at ff_highrc, 49.8 to 51.9% at ff_hot, 47.8 to 50.9%
at ss_lowrc and 50.0 to 52.6% at ss_cold, and 49.3 to 51.4% at tt, 46.8 to
49.8% at ss and 49.8 to 51.7% at ff (design runs on the schematic, one
attempt at 16 seeds). The buffer draws about 11% more at ff_highrc (0.75
against 0.68 mW nominal). The least margin was then at ss, 0.8%, short of the
2% that DR-17 aimed at. The sign-off of commit eb53a65 gave 49.48 to 51.78%
at tt, 46.42 to 50.12% at ss and 50.28 to 52.04% at ff over its own 16 seeds,
so the least margin there is 0.42 points at ss. Its mismatch draws differ
from those of the design runs, and from those of earlier sign-offs, because
the oscillator's ramp sense adds devices ahead of the ring in the netlist
(the ring's own duty in the first tt seed moved from 49.64 to 48.92% with no
change to the ring). The output rise and fall times were not measured after
the change.

**Fast start too slow from an empty filter at ss and -40 C.** After a 10 us
power-down or a supply ramp the fixed-current filter is empty, and the fast
start charged it with the amplifier's 10 uA tail. At ss and -40 C the filter
settles at its highest voltage, 0.73 V, and charging took about 1.6 us, so
the oscillator was 47 to 53% slow at the first search window (startup bench,
ss_cold crossing). Shorter pulses leave the filter partly charged and passed.
Fix: the tail is tripled while the fast-start window is open, so the filter
settles by 0.75 us. Every pd pulse and pd-held ramp is then within 0.34% at
ss_cold, tt, ss and ff, and the vco bench's figures are unchanged.

1.2 Charge pump and filter
--------------------------

Figures from ``bench/unit/cp.spice``, ``bench/unit/lpf.spice``, the pfdcp
and model benches, and from mismatch and step decks that are not kept.

**nf on kit devices.** ngspice picks the model bin by total width but
evaluates it at the finger width, which gave a fatal negative u0 at ff and
14% of error on the DN legs. Fix: single-finger units, repeated.

**m= without mult=.** The current scaled with m, but the mismatch term of the
kit's model stayed that of one unit, so one mismatch sample showed UP 23% off
DN. Fix: every repeated kit device carries m=N and mult=N.

**Narrow source units.** At 0.42/0.5 um the kit's width and area mismatch gave
2.8% for a 32-unit leg. Fix: L = 1 um units, about twice as well matched.

**Replica off at the window ends.** A plain diode at the replica amplifier's
output saw 1.3 V of drain voltage against the replica's 0.55 V, and the
amplifier could not hold vrep, which was 116 mV off at 0.45 V. Fix: the diode
is a two-unit copy of the UP side at the same drain voltage.

**UP switch and amplifier input without headroom.** With PMOS thresholds near
1 V the UP switch conducts only with its source near 1.25 V, and a plain PMOS
input pair is dead near 0.45 V. Fix: a 20 um UP switch and a complementary
amplifier with a pfet_01v8_lvt pair.

**Gate kick on the leg bias.** The turn-on of 1/1 um PMOS units pulled pbias by
35 mV, 30% more UP current. Fix: pbias filtered by 50 kOhm and 3.6 pF, and
3.6 pF on vbn.

**Dump balance follows the upb edge.** The UP switch conducts only in the last
0.3 V of the upb swing, so a faster PFD driver added about 4 fC of UP charge.
Fix: the trim capacitor moved from the UP drain to the DN drain and was
re-balanced at 0.85 V with the final PFD.

**Preset divider legs swapped.** The first filter had its divider tap at
0.945 V and a 228 Ohm preset switch at ss. Fix: legs corrected, switch widened
to 264 um.

**Resistor sheet value.** res_high_po was first sized from 2 kOhm/sq, which
belongs to the extra-high poly. The kit's res_high_po measures about
330 Ohm/sq at tt (3.45 kOhm for 0.35 x 2.5 um). Fix: every res_high_po was
sized again from a measured value at each corner.

**Pulse gain at the default tolerance.** The pump's charge-against-width
slope at code 32 and 0.85 V read 112.8 uA in one run and 123.8 uA in
another of the same deck, differing only in run options, and 119.1 uA at
reltol 1e-4 and 1e-5 alike. The slope is a difference of about 10 fC between
runs 80 ps apart. Fix: the model bench's pump deck runs at reltol = 1e-4.

**Bandwidth above 2.5 MHz after trim.** The pump's charge per unit phase error
is 1.54, 1.21 and 1.09 times its DC current at codes 16, 32 and 48 at every
corner (model bench), so the pulse gain exceeds the DC current by a nearly
fixed 14 to 27 uA rather than a ratio. With the plain trim (target 72) the
loop sat at 2.35 to 2.56 MHz. Fix: the trim computes
round(16 x 77 / difference) - 9, where the offset of 9 codes carries the
fixed excess. The constants were fitted on the sampled loop of the model at
tt, ss, ff and at tt -40 and 125 C for every ratio (codes within 1.8 of the
2.0 MHz code), and the model bench now gives 1.91 to 2.15 MHz. The pump's
drain settling inside the reset pulse, DR-10's first fix, is not made.

**Pump gain per pulse width against per phase offset (DR-14).** The model
first took its pump gain against the UP-minus-DN pulse width, and the loop
bench read it 4.5 to 5.5% below the charge slope against the ref/fb offset
at lock at tt, ss and ff. The detector's width difference grows about 1.05
times the offset, and the charge is not linear over long pulses: at tt and
code 32 the slope is 125 uA over +-40 ps and 112 uA over +-1 ns, because the
current at the end of a long pulse falls toward its DC value (98.8 uA). Fix:
the gain is taken against the offset, and a droop time constant (610 ps at
tt) is fitted from one run at +-1 ns, so the model delivers
``offset_c + sign(d) (I_dc |d| + (g - I_dc) tau (1 - exp(-|d| / tau)))`` a cycle.
At tt the pump row then read -0.3% and the model's phase-step response agreed
with the transistors within 1.2% of the step. A linear loop fitted to the
2 ns step still read 15% below the small-signal bandwidth, because that step
sits in the droop, so the bandwidth-fit row compares the same fit applied to
the transistor and the model responses.

1.3 Detector and dividers
-------------------------

Figures from ``bench/unit/pfd.spice``, ``bench/unit/div2.spice`` and
``bench/unit/mmd.spice`` at tt, ss and ff.

**Reset pulse too short.** Two inverters in the reset path gave 0.23 ns at tt.
Fix: an RC stage with a res_high_po in the reset path.

**RC spread with MIM.** A MIM-loaded RC spread 1.93 times from ff to ss, and
the reset pulse reached 0.83 ns at ss. Fix: NMOS and PMOS gate capacitors in
place of the MIM, so the pulse runs 0.46 to 0.74 ns over corners.

**Keepers in the phase splitter.** Cross-coupled keepers fought the splitter
at ff, slowed it by 0.4 ns and swallowed the short pulse on the late side when
edges were aligned. Fix: keepers removed, the matched inverter and pass gate
keep the phases within 10 ps.

**Phase alignment and load.** With 1.5/3 um drivers, 40 fF on upb against
20 fF on dn gave 23 to 48 ps of skew. Fix: 4/8 um drivers and a splitter
scaled to match, 18.6 ps worst at ss.

1.4 Output buffer
-----------------

Figures from ``bench/unit/clkbuf.spice``, the clkout bench, and a buffer
mismatch deck that is not kept.

**Threshold tuned on the wrong stimulus.** The input gate was first centred
on a sharp pulse, but behind the oscillator's slower output edge it cost 0.5
to 0.7% of duty, because gate delay depends on input slope. Fix: input gate at
mid-supply and the output stage at P/N 3.1.

**Mismatch spread at ss.** The first sizes gave 0.64% sigma of duty at ss for
the buffer alone. Fix: input, merge and drive gates doubled and the output
stage made 1.5 times larger, 0.31% sigma.

1.5 Benches
-----------

Failures of the benches themselves, met while running them at tt.

**Band pins as node names.** A deck that wrote "{vdd}" as a node name left
those band pins floating, with a singular matrix and minute-long runs. Fix:
band pins tied to the vdd node or to 0.

**Ring held at its metastable point.** After the operating point the ring can
sit at mid-supply for the whole run. Fix: the oscillator and output benches
hold xvco.n1 low in the operating point and release it at t = 0.

**Charge accuracy of the pump bench.** The default chgtol of 10 fC and a
200 ps step gave 2 fC errors. Fix: chgtol = 1e-17, 100 ps steps, and a third
run at the predicted zero.

**PFD latches both set at the operating point.** The pump bench started with
up and dn both high, and vctrl at 1.28 V. Fix: en held low for the first ns.

**Initial phase set by the dividers.** The loop bench first started the
reference 2 ns after t = 0, so the dividers' starting state set the initial
phase error (about -10 ns at tt). Fix: a 40 ns run finds the first fb edge,
and the reference starts 2 ns after it.

**Behavioural stand-ins without a DC path.** The behavioural oscillator's
phase node had no DC path, so the operating point failed and the presets were
dropped, and the behavioural divider latches started at mid-supply. Fix: the
integrator is held off at t = 0 through 1 TOhm, the latches have a weak pull
to the rails, and the mmd stand-in's next-state rounding was corrected.

**Parameter measures in unit decks.** ngspice 45 fails a ``.meas ... param=``
that divides one measure by a constant ("insertnumber: fails") in the
divider and detector decks. Fix: the decks print the periods and pulse widths
themselves.

**Deck defaults hid the driver's values.** A first tuning deck of the model
bench defined default .param values after the wrapper's, and ngspice keeps
the last definition, so band 8 ran as band 0. Fix: the decks define no value
that the driver sets, so a missing value fails the run.

**Control-path fit stuck at a pure delay.** The first least-squares fit of the
step response returned a delay of 4.86 ns and a lag of 0.01 ns, because its
variables in seconds lay below the solver's step tolerances. Fix: a coarse
grid, then a refined fit in units of the record length.

**Start-up ratio below zero.** The ring current read -8e-5 of its settled
value before the bias starts, and the model refuses a negative ratio. Fix:
the ratio is clipped at zero, since it is leakage before the bias runs.

**Pulse breakpoints too close.** The divider bench's clock source stopped
ngspice with a time step too small at 2.0 and 4.0 GHz, because two of the
pulse's breakpoints fell femtoseconds apart after many periods. Fix:
minbreak = 1e-14 in the divider and start-up decks.

**Hold device seen only in one window.** The first start-up bench held the
ring with two series NMOS, one for the settled window and one for the later
windows, and the other device's channel loaded the ring node in the settled
window, so the settled frequency read 1.4% low. Fix: one hold device driven
by both window sources.

**Detector enabled at the operating point.** The loop bench had en high from
t = 0, so the detector's DN latch settled set and vctrl fell from 0.852 to
0.624 V before the first reference edge. Fix: en is low through the
operating point and rises at 2 ns through 1 kOhm, before the first fb edge,
and the bench fails if UP or DN rises before that edge. vctrl now moves by
60 to 91 mV in the first 50 ns over the corners, which is the 2 ns step
itself (three DN pulses on C2, about 112 mV at the largest pulse gain).

**Detector enabled close to an fb edge.** The loop bench first raised en at a
fixed 2 ns and took the first fb edge after 3.1 ns as the start. In the CI run
at commit f68ca62 the oscillator's later netlist left the dividers in another
state at the operating point, and the fb edges moved: at ff an fb edge fell
while en was rising, so DN rose before the judged first edge and the bench
stopped, and at tt the first fb edge came at 4.9 ns, the step was not the
2 ns the model was started from (model error 208%), and the loop was 91 ps
from its final phase error when the judged window began. Fix: a first run
with the detector held in reset finds the fb edges, en rises 4 ns after an
fb edge that opens a whole period, and the reference starts 2 ns after the
next fb edge. The start-excursion figure counts its 50 ns from en.

**Repeated time point in the waveform table.** A 3 us loop run at ff stopped
after 16 CPU-minutes because ngspice had written one time point twice. Fix:
the bench drops a repeated time point and fails only if time runs backwards.

**Lock plot beat.** The lock plot sampled vctrl on a grid not commensurate
with the reference period, so the ripple showed as false 5 mV dips late in
lock. Fix: vctrl is plotted as means over 1 ns bins.

**Divider search stopped by its driver.** Above the 0.4 to 2.0 GHz span the
divider bench searches for the highest frequency that divides. At the ss_cold
crossing the bench's inverter chain could not make 3.6 GHz, and its edge
check failed the whole bench although the span divided. Fix: a driver
failure above the span ends the search there, while inside the span it still
fails the run. At ss_cold the divider's own limit is 2.4 GHz.

**Loop bench calling a removed function.** When the oscillator bench moved
to one session for all its sweep points, its per-band runner left the file,
but the loop bench still called it for the oscillator gain at lock, after
the lock transient. No test reached that call, and the first ``.ci/run`` of
commit a8741f0 would have failed there after 40 minutes of transient. It
was found by reading the callers before that run ended. Fix: the loop bench
takes the gain through the oscillator bench's one-session runner (374.6 MHz/V at
band 12 and 0.8187 V at tt), and every attribute that the project's modules take
from one another was checked to exist.

**Power deck out of lock.** ``make power-split`` on the present circuits
first read 3.162 mW with a mean fb period of 20.50 ns and vctrl at 0.772 V,
so the loop was slipping over its window, and the run still exited cleanly.
The deck's reference edge (43.31 ns) was the fb edge of the cells of commit
616930e, and with the new output buffer and the merged pump the first fb edge
after en falls at 33.65 ns (a 70 ns run of the deck at tt, schematic with the
extracted pump). Fix: the edge moved to 33.65 ns and the code to the check
run's 19, which gave 3.224 mW with the fb period at 19.994 ns, and ``make
power-split`` now fails when the mean fb period is off 20 ns by more than 20
ps.

**Repeated PWL source in the noise transient.** In ``make jitter-check`` the
ring devices' noise is scaled by a periodic function of time. As a repeated
PWL source it stopped ngspice with a vanishing time step, because its corners
landed within rounding of the trrandom steps. Fix: the scaling is a B-source
``pwl()`` of time.

**Correction sign read at the pins.** With the refitted trim the loop's zero
at ss lies 41 ps from aligned edges at the detector's pins, and the check run,
started from the settling run's -8 ps, read one cycle at -10 ps with a net
pulse of +3 ps as a wrong correction, so lock read 0 (``signoff run`` of
commit 73d84e1). fb's edge from the divider's output stage is slower than
ref's, so the detector's buffered clocks see it 10 to 13 ps later against
where the pins cross half the supply. Fix: the sign is judged against the
offset of the detector's buffered clocks, with the same 10 ps floor. The
check run at ss then holds lock with no wrong correction.

1.6 Loop model and logic
------------------------

Figures from ``tests/test_model.py`` on the design-value parameter file, and
from the logic bench (``make logic-bench``, pll_ctrl in Icarus against the
model). Every figure in this subsection is a model figure.

**Sampling costs less margin than planned.** The plan allowed about 5 deg for
sampling, which is the rule for a zero-order hold. With the detector as an
impulse sampler the exact sampled loop at the design values loses 0.74 deg
(66.95 deg continuous, 66.21 deg sampled), and the control delay, its lag and
the divider delay cost 1.7 deg more, 64.5 deg in all. The sampled bandwidth
is 2.16 MHz against 2.05 MHz continuous. The result agrees with the alias sum
of the continuous loop gain and with the time-domain plant.

**Sub-picosecond steps broke the control-lag integral.** A step of about
1e-24 s at the divider's start point let rounding swamp the quadratic fit of
the control input and moved later fb edges by 2 ps. Fix: a linear fit on steps
under 1 ps and expm1 in the lag integral. The edges now agree within 2 fs
between 1 ns and 25 ps steps, which a test holds.

**A test tolerance hid a sign error.** pytest.approx keeps an absolute
tolerance of 1e-12 unless told otherwise, which is larger than the charge of a
pulse pair, so a case with the wrong pump sign passed. Fix: every comparison
of charge, current or time carries its own tolerance.

**Enum state refused by Icarus 13.** An enum state assigned from a conditional
expression failed to elaborate. Fix: a 3-bit state vector with named
constants.

**Testbench writes lost in reset.** The first cold start never released pd,
because the control write reached pll_ctrl while rst_n was still low. Fix:
the bus stays idle until three cycles after reset release. Status is also
kept from the last idle read, since a read during another write decoded
false states.

**End band not short in the model.** The first DR-8 runs scaled band 15's
table to 3% under the target at 1.25 V, and the model's pump, which drives
vctrl to the supply, locked it at 1.34 V. Fix: the cases scale band 15's
frequency at the supply, so the band really is short.

**Tie in the neighbour window at ff.** With the target placed on band 0 at
0.5 V on the ff table, the search chose band 1 and locked at 0.44 V, outside
the control window. At the slow end of the ff table bands 0 and 1 lie only
3.5% apart at the preset, about one count in a 32-cycle window, so their
windows read equal and the tie kept the binary search's last trial. Fix: a
tie goes to the neighbour, which lies towards the target when both counts
sit on one side of it, except when band 15 read slow and band 14 was
measured below it.

**Lock claimed on a slowly slipping loop.** With band 15 0.1% or 0.5% short
of the target, three exact 32-cycle windows claimed lock 3 and 2 times, each
withdrawn within one slip. A loop that drifts by less than a reference period
in the detect counts exactly, and the UP/DN rule sees only phase errors beyond
half a period. Fix: four exact windows, and acquisition drops its run on an
UP/DN slip, so at 0.5% the phase reaches half a period before lock can be
claimed. At 0.1% the drift in 128 cycles is about 2.6 ns and lock is still
claimed and withdrawn within one slip. Catching it would need about 500
exact cycles (10 us) against the 25 us lock-time limit, so the case stays in
the bench as a listed miss. On the final tt table, with the pump's droop in
the model, the phase drifts unevenly: at 0.5% one claim came after all and
was withdrawn after 76 cycles, and at 0.1% one claim outlasted a slip. Five
exact windows (tried once) still claimed at 0.5%, so both cases are listed
misses.

**Loop gain read from aligned pulses.** The pump's net charge bends at
aligned edges, where UP and DN swap which pulse is longer. At tt, code 19
and 0.82 V its UP side rose 97 uA and its DN side 68 to 76 uA per unit of
offset, against 58 uA of DC current, and the loop locks on the DN side: the
pump deck with the loop's drivers read 74.3 uA through its zero, where the
model's one line through -40, 0 and +40 ps gave 93.4 uA. The sampled loop,
the jitter shaping and the trim's offset of 11 codes all took that line, so
with the slope at lock the trimmed loop read 1.63 to 1.83 MHz and the jitter
16.21, 16.32 and 15.41 ps at tt, ss and ff (model bench, ``signoff sim`` of
commit 0edf88a). model_pump_gain compared the line with itself and could not
see it. Fix: the model's pump deck adds a cycle at -120 ps, its tables hold
the DN side beyond the bend (-120 to -40 ps) and within it (-40 ps to
aligned) and the UP side, and the sampled loop takes the slope where the
net charge crosses zero. The DN side exceeds its DC current by 5.9 to 7.8
code units at codes 16 and 32 at every corner, so the trim's offset is now 6
with a target of 72, and the project row model_lock_gain holds the model's
gain at lock against the pump deck's slope through its zero.

**Jitter taken at the slowest loop.** With the slope at lock the estimate at
ss read 15.83, 15.04 and 14.06 ps at ratios 16, 18 and 20, and the bench
gave only ratio 18's, its slowest loop. The ratio-16 lock at 0.73 V has the
noisiest bias path. Fix: the model bench estimates every ratio side by side
and reports each. With the refitted trim and the NMOS summing diode of
section 1.8 the trimmed loop reads 1.99 to 2.07, 2.17 to 2.20 and 1.89 to
2.13 MHz and the jitter 12.78 to 13.27, 13.36 to 14.77 and 11.52 to 12.41 ps
at tt, ss and ff over the ratios (fresh-clone ``.ci/run`` of commit 8ecd6f0).
The logic bench's static-error case had set its aligned charge from the
aligned-pulse slope and read 360 ps, so it now takes the charge that the
model's DN side cancels at 300 ps.

1.7 Drawn pump
--------------

Figures from ``make layout``, ``signoff extract`` and ``signoff run`` of the
pump's own configuration, from the pump bench (``bench/pump.spice``) and from
the pfdcp bench with the extracted pump (``signoff sim`` at tt, ss and ff,
``--samples 0``). Pump-bench and pfdcp figures in this subsection are
extracted figures unless they say schematic.

**Generator cell without an instance.** The first ``magic::gencell_create``
in a new layout returned no instance, because the generator leaves the box
in the new device cell the first time. Fix: the script's device procedure
repeats the call once when no instance comes back.

**Contacts without metal.** ``magic::gencell_makecell`` skips the generator's
parameter check and drew the devices with no metal1 on their contacts. Fix:
``magic::gencell_create`` places the first unit of each size, and further
units are instances of that cell.

**XCX under the generator's minimum.** The MIM generator clamps a 1.6 um
plate to its 2 um minimum, which LVS flagged. Fix: XCX was painted by hand
(the kit's rule allows 1 um). It left the design later (below).

**Tap strips and stubs.** The first DRC run found metal1 notches where a
stub ended on a tap strip beside the strip's own via, and a tap strip tied
to vdd only through the n-well. Fix: the strip's metal1 covers its via pads,
a stub ending on a strip gets no via of its own, and every strip carries its
own metal2 bus.

**Magic exits 0 after a script error.** Fix: ``make layout`` removes the GDS
first and fails when none is written.

**Switch nodes loaded by the routing.** The first extracted pump gave 197 to
508 ps in the pump bench at tt against 89 ps on the schematic, with 100 and
122 fF of wiring on vy and vx against the 5 fF wire loads of the schematic.
The switches sat in the rows of small devices behind long trunks. Fix: the
switches moved to the inner end of the source rows on the legs' own drain
bus, which gave 41 and 40 fF. A vctrl guard bus along vy and vx made the
pump 3.5 fC more DN-heavy at 0.85 V and was removed.

**XCX overcompensated once drawn.** XCX trimmed the DN dump to the UP dump on
the schematic. On the extracted pump vy and vx carry about 40 fF each, and
the pump read 5.5 fC DN-heavy at 0.85 V (105 ps at tt, 165 ps at ss in the
pump bench). Fix: XCX was removed from the schematic and the layout, so the
drawn wiring balances the dumps. The pump bench then read 98 ps at tt and
115 ps at ss.

**Pulse gain grew with the routing (DR-10).** With the extracted pump the
pfdcp bench read a pulse gain of 103.9, 138.6 and 176.0 uA at codes 16, 32
and 48 (tt) against 48, 96 and 143 uA of DC current, so pulse_gain_ratio
reached 1.38 against its 1.11 limit. A disabled leg's shared node pe_k
(ne_k) floats up to vy (down to vx) while the switch is open and drains
through its legs into vy (vx) during the pulse, so its capacitance adds
charge that grows with the pulse width. The disabled legs' nodes carried 187,
161 and 100 fF at the three codes, which tracks the excess. Fix: each unit's
node joins its enable and leg by one short stub, the node buses moved beyond
the legs on metal3 risers at minimum width, and the rail buses stop at the
array ends. The disabled nodes fell to 79, 70 and 36 fF and the excess to
45, 39 and 28 uA. The remaining excess, about 15, 13 and 9 code units at
every corner (pfdcp bench at tt, ss and ff), is carried by the trim's code
offset, raised from 9 to 13, which puts pulse_gain_ratio at 0.93 to 1.07
(nominal, all three corners). Folding each array into two rows would
shorten the buses further and was not drawn.

**Pulse gain ratio missed under mismatch (DR-10).** The whole sign-off of
commit 07685c1 read pulse_gain_ratio from 0.922 to 1.13 over 16 seeds, 1.13
at ss, against 0.89 to 1.11, while the nominal figures lay inside 0.93 to
1.07. The excess of the pulse gain over the DC current falls from about 15
code units at code 16 to 9 at code 48, and a fixed code offset cannot
follow it. Three attempts were made, each run with the pump's gain decks
(``bench/model/gain.spice`` at codes 16, 32 and 48, tt and ss, design runs
not kept) and the pfdcp and pump benches:

1. A longer reset pulse. Doubling and quintupling the detector's delay
   resistor stretched the reset pulse from 0.61 to 0.70 and 0.99 ns at tt
   and moved the pulse gain at code 32 only from 106.3 to 105.7 uA, so the
   excess at the pulse's end is not a settling tail. The runs showed that
   the detector itself had a gain of 1.055: the second flip-flop to fire
   carried the reset gate's Miller load as both_b fell, so q_u rose 3.6 ps
   later when fb led by 40 ps. Fix, kept: the reset gate takes q_u and q_d
   through buffers, and the width difference now follows the offset within
   0.8%. This took about 4% off every pulse gain, and the trim was refitted
   to an offset of 11 codes and a target of 74 (pfdcp bench on the
   extracted pump at tt, ss and ff: excess 12.5, 10.1 and 6.5 code units at
   codes 16, 32 and 48 at tt, within 0.9 units at ss and ff).
2. Legs on the rail and enables on the drain side, so a disabled leg's node
   stays at the rail behind its open enable. On the schematic the ratio over
   the DC current came to 1.023, 1.040 and 1.050 at tt with the detector fix
   (nearly flat, so a code offset of 1 would serve), but each enabled
   group's node now follows vy or vx through its enable, and its wiring
   adds to the dumped charge. The drawn pump of attempt 3, which has this
   order, dumped a charge that fell with vctrl at 149 fC/V extracted
   against 56 fC/V on its schematic, and its pump bench read 375 to 490 ps
   at 0.65 V against the 190 ps limit. The group nodes' wiring alone was
   about 31 fC/V of that, so no drawing of these arrays gets the row back.
3. The same order with lvt UP switches (L = 0.35 um) and UP enables of
   0.42 um, so vy settles near vctrl within the pulse instead of hanging at
   a PMOS threshold above it. The dumps balanced at 0.85 V and the ratio
   came to 1.063 to 1.084 before the detector fix, but the lvt switches leak
   at 125 C (vctrl drifts 1.3 mV a cycle at ss and the spur rose from -59 to
   -48 dBc), and the static phase error at 1.34 V reached 463 ps at ss on
   the schematic.

The pump was left in its committed order, and the row stays open with its
figures in ``signoff/pending``. A pump without enables, whose legs' gates
are switched per bit between pbias (vbn) and the rail, gave a ratio of 1.02
to 1.07 and a dump slope of -18 fC/V on the schematic at tt (design runs,
not kept). It needs decoupling on each gate line against the legs' Miller
kicks, the dumps balanced again and a new unit row in the layout, and was
not drawn.

**Static phase error at the high drift point (phase_error_drift).** At ss
(125 C, 1.71 V) the pfdcp bench read 427 ps at 1.34 V against 300 ps.
Separate UP and DN pulses on the extracted pump showed that the DN charge a
cycle is flat above 0.9 V, because vx stops near 0.79 V below the DN switch's
gate. The UP charge falls by 30 fC from 1.05 to 1.34 V. About a third of that
is DC current. The legs keep only 0.31 V at 1.34 V, and the replica's own UP
source is in triode too, so vrep stops at 1.22 V and the UP current is 7.7%
low. The rest is the charge that vy gives up as it falls from the supply at
each pulse, which shrinks as vy follows vctrl upward. An ideal 1 nF on pbias
changed the charge by 0.01 fC. Three attempts were made (design runs, not
kept):

1. UP legs and the replica's units at 1/0.52 um in place of 0.5/1 um, the
   same area at four times the W/L. On the schematic the UP current at
   1.34 V held within 0.3% of its 1.05 V value and vrep followed to 1.34 V.
   Drawn with DRC and LVS clean, the pfdcp bench read 365.5 ps at 1.34 V at
   ss (229.8 ps at tt, 142.3 ps at ff), nominal, and the pump bench 125 ps
   worst at ss. The vy charge remains, and the balance at 0.85 V moved 6 fC
   towards DN, so tt got worse. At 0.5 um the metal3 pads of a leg's
   terminals sit 0.29 um apart, hence 0.52 um. Not kept, because it misses
   the row and its pulse gain and mismatch runs were not made.
2. Half the UP switch, with the replica's copies halved. On the schematic
   the charge at 1.34 V went from -18.0 to -24.8 fC, because the larger drop
   took the legs' headroom, so the switch's own capacitance does not set the
   slope. Weaker DN switches moved the whole curve by 7 to 10 fC and kept its
   span. Not drawn.
3. A lower lock window, as an estimate only. Pump-bench figures on the
   extracted pump at 0.38 and 1.25 V put the two drift ends near 255 to
   295 ps nominal at ss for a shift of 0.07 to 0.1 V, inside the mismatch
   spread of the row, with the low end below the 0.45 V that the replica
   amplifier covers. No change to the calibration was made.

The vco bench's drift table puts the high point at 1.14 to 1.18 V for a loop
locked at 1.05 V at -40 C and run at 125 C and 1.71 V, and at 1.27 V when
calibrated at 1.89 V. The bench's 1.34 V takes the whole 7% of the ss drift
figure, which includes 125 C at 1.89 V, where the pump has 0.18 V more
headroom. The drift points were left as they are, since moving them would
change what the row judges. pll_ctrl recalibrates only on loss of lock, so
it does not bound vctrl. Holding vy near vctrl while the UP switch is open,
which removes the vy charge, is the next step and was not drawn. The row
stays open.

1.8 Random jitter
-----------------

Figures from the model bench (``signoff sim`` at tt, ss and ff,
``--samples 0``) and from runs of ``txpll/ring_noise.py`` and the jitter
estimate alone at tt on the same parameter file (band 8, code 20, 0.876 V,
ratio 16). Every jitter figure is an estimate from simulated sensitivities and
device noise (model, schematic blocks, extracted pump), not a noise
simulation of the loop.

**Kick trains on a pulse breakpoint.** The kick transient stopped with
"Timestep too small" at the start of its second kick train, because ngspice
keeps a breakpoint for the pulse after the last one of a train and the next
train started within rounding of it. Fix: each train starts half a cycle
later.

**No plot named noise1.** ngspice numbers plots by a global count, so after
two ``op`` runs the noise spectra sat in noise2. Fix: ``setplot previous``
right after ``noise``.

**KLU in this build.** KLU breaks ``.noise`` and is compiled in. Fix: the
noise decks set ``.option sparse``, and the drivers fail a run whose log does
not show the sparse solver.

**Edge noise over the whole node.** The first edge-jitter figure took the
whole integrated output noise of an inverter at its threshold over the edge
slope, 272 fs an edge at tt. The node's time constant at the threshold is far
longer than the 90 ps edge, so the node never gathers that noise. Fix: the
noise current is integrated on the node for the edge's duration only (115 fs).
The divider and detector carry well under 1% of the variance either way.

**Flicker fit read low.** The kit's flicker falls slower than 1/f, so a
white plus 1/f fit over 1 kHz to 100 MHz read about 25% low near 1 MHz for the
largest devices. Fix: the fit is taken over 100 kHz to 25 MHz, where the loop
passes the oscillator's noise to the output. The estimate at tt rose from
15.9 to 17.5 ps.

**Jitter over the limit from the V-to-I.** The first whole estimates read
17.6 ps at tt, 18.3 ps at ss and 16.3 ps at ff against 15 ps, with 99.7% of the
variance from the oscillator: the V-to-I's low-node device XMX5 36 to 41%,
the summing mirrors 34 to 40%, the V-to-I amplifier about 10%. XMX5's noise
reaches the ring through XMS2 times their ratio of 3.2. Attempt 1 doubled W
and L of XMX5, XMS2 and the amplifier's NMOS load (same ratios, a quarter of
the flicker): 17.5 to 15.6 ps at tt. Attempt 2 also halved the mirror ratio,
with twice the V-to-I current through half of XRV, so Kvco holds (370 MHz/V,
vco bench at tt, every oscillator row as before): 14.0 ps at tt. Attempt 2 is
in the schematic. What remains is shared by XMS5, XMX5, XMS1, XMS2 and XMS3
at 11 to 18% each.

**Estimate against a noise transient (DR-25).** The oscillator part of the
jitter estimate was checked against a noise transient by ``make
jitter-check`` on the working tree at commit d3ffff9 (schematic, tt). The
free-running oscillator runs at band 10 and 0.8987 V, the lock point of the
estimate in the model bench, with a seeded noise current across the channel
of each of the 34 devices of the nine sources that carry 93.3% of the
estimate's variance. Each current is white plus flicker, sized from its
device's own .noise spectrum. The white part is a held trrandom sequence and
the flicker a seeded 1/f sequence read from a file, and the ring devices'
currents follow their noise over the cycle. The accumulated jitter of n1 over
two seeded runs of 3 us is compared in the table below with the estimator's
prediction for the same sources from 0.3 to 449 MHz.

========  =======  ============  =============  =====  ===============
Span      Periods  Transient     Prediction     Ratio  Scatter, 1 sigma
========  =======  ============  =============  =====  ===============
100 ns    90       12.82 ps      14.11 ps       0.909  8.7%
200 ns    179      19.56 ps      21.50 ps       0.910  12.6%
500 ns    449      32.68 ps      36.82 ps       0.888  19.7%
1000 ns   897      47.84 ps      48.28 ps       0.991  26.4%
========  =======  ============  =============  =====  ===============

The transient agrees within 25% at every span, so the check is met. It reads
9 to 11% below the prediction from 100 to 500 ns. The statistical scatter,
worked out from the prediction's own spectrum, is 9% at 100 ns and 26% at 1
us, so the 1 us figure bounds the estimate only loosely. The run took 1595
CPU-s. The check covers the oscillator's noise model (kick sensitivities,
bias-node gains and fits), not the loop shaping or the pump, filter, divider
and detector sources, which carry under 1% at tt. The bias devices are sized
at the operating point with the ring at its metastable point, as the
estimator does.

**Bias path for a lower jitter (DR-25).** Three changes to the oscillator's
bias path were tried in design runs on the schematic. The first is in the
schematic, since the estimate at the loop's real gain needed it (section
1.6). The others are not, because each made the drift at fixed codes worse
at one corner. The figures come from ``signoff sim`` of the model and vco
benches on copies of the working tree at commit d3ffff9 with the change,
against the fresh-clone ``.ci/run`` of commit 9a81751.

1. NMOS summing diode. XMS5 (5.4/0.5 um) carried 17.8% of the variance at
   tt. The kit's NMOS threshold peaks near L = 0.5 um, so a longer diode gives
   a lower Vgs, and a single device at L = 2 um holds nbias only at W = 15 um
   for a fifth of the flicker power. Four devices of L = 0.5 um in series, each
   of four 6 um fingers (18 times the gate area), held nbias within 9 mV and
   the current unchanged, cut XMS5 to 1.7% and the estimate from 14.30 to
   13.03 ps at tt, 14.96 to 13.55 ps at ss and 13.26 to 11.88 ps at ff. Kvco
   fell by about 2%, and the drift at fixed codes rose from 8.0 to 8.8% to 8.3
   to 9.9% at ff and from 4.3 to 4.6% to 4.9 to 5.5% at tt, while it fell to
   5.4 to 6.1% at ss. About a quarter of the drift change came from the extra
   capacitance on nbias, and the rest was not found. In the schematic the
   vco bench reads the same drift, 4.91 to 5.54%, 5.42 to 6.10% and 8.35 to
   9.90% at tt, ss and ff, with every other oscillator row as before
   (``signoff sim`` of the working tree that became commit 73d84e1).

2. V-to-I and follower. The V-to-I ran 2.17 times its current through a
   shorter XRV with XMS2 copying 0.8 of it (Kvco held at 368 MHz/V), XMX5 at
   240/3 um kept saturated at 0.2 V, the V-to-I amplifier's tail was tripled
   to hold its bandwidth, the follower's NMOS mirrors went to L = 4 um, and
   XMS1 and XMF1 to L = 6 um. The estimate fell from 14.30 to 12.83 ps at tt,
   for 0.09 mW more, with XMX5's share from 35.6 to 17.2 ps squared and the
   amplifier's from 15.1 to 3.6 ps squared. The drift at fixed codes rose from 6.8 to
   7.2% to 7.1 to 7.8% at ss and band15_preset at ss fell to 1.084 GHz, while
   kvco_ends came within its row at ff. The cause of the ss drift was not
   found.

3. A larger NMOS diode at the same density. Four units of XMS4 and of XMS5
   (each as before) hold the diode's current density, so nbias and the ring's
   current stay, and cut the estimate to 13.26, 13.89 and 12.06 ps at tt, ss
   and ff. The NMOS side then carries four times the summed current, about
   0.2 mA at tt, so about 1 mW more. The drift at fixed codes read 8.0 to
   9.1% at ff and 4.4 to 4.8% at tt, again above the present figures, which
   points at the capacitance on nbias (``signoff sim`` of the vco and model
   benches at tt, ss and ff on a copy of the working tree at commit 0a32fb1
   with the change, schematic).

Attempts 1 and 2 together would leave about 11.5 ps at tt, short of the 10 ps
that DR-25 asks. Summing mirrors and starving sources of pfet_01v8_lvt at L =
0.5 um ran the ring 22% fast at band 10 and doubled XMS5's share, so that
route needs the NMOS side, the PMOS side and the band capacitors sized
together. The item stands in ``signoff/pending``.

1.9 pll_ctrl flow
-----------------

Figures from ``make flow`` and the flow bench (OpenROAD flow scripts on
sky130hd, one or two cores). Slack is the worst at the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views with the 5% derates, and
is taken after extraction unless it says otherwise.

**Count arithmetic in half a period.** The Gray count is taken at the falling
edge of clk_ref and must be decoded, less the window start, compared with the
target and reach band_result by the next rising edge, so the path has 10 ns.
With the platform's adder map the subtraction became a ripple of the kit's
full- and half-adder cells, and the path from gray_sync to band_result missed
by 1.50 ns before placement and 0.86 ns after clock tree synthesis at the slow
view. Fix: the flow's ADDER_MAP_FILE is empty, so ABC maps the arithmetic for
delay, and setup is repaired to 0.3 ns of slack. Without the adder map alone
the path met by 0.13 ns after routing, while the global-route estimate read
0.14 ns short and its repair spent 2.5 minutes without closing it. With the
margin as well the path meets by 0.69 ns (trim constants 74 and 11).

**Pins against the edge stripe.** With the core 1.4 um inside the die, the
VSS stripe on met4 at the right core edge took its via stack down to met1
0.2 um from the met3 pins, and the detailed router kept 10 met3 spacing
violations from its fifth iteration to its eleventh, where the run was
stopped. Fix: a core margin of 4 um, after which the router ended with no
violation at its fifth iteration.

2. Closing the loop
===================

The loop was first closed on behavioural stand-ins (``bench/behavioural/``)
and then one block at a time was swapped for its transistor schematic, with the
loop bench deck run at tt after each swap, outside signoff, on a netlist that
mixed the stand-ins and the schematics named in the table. The table below lists those runs. Power
in the early runs includes the behavioural blocks' budget loads.

=====  ====================================  ======  ========  =========
Run    Blocks on transistors                 Locked  SPE (ps)  CPU (s)
=====  ====================================  ======  ========  =========
1      none                                  yes     10        71
2      lpf                                   yes     10        117
3      lpf, bias                             yes     10        136
4      lpf, pfd                              yes     29        295
5      lpf, bias, pfd, cp                    yes     81        387
6      lpf, bias, pfd, clkbuf                yes     30        342
7      lpf, bias, pfd, cp, clkbuf, vco       no      63        996
8      lpf, bias, pfd, cp, clkbuf, div2      yes     80        638
9      as run 7, follower compensated        yes     5         1048
10     all but vco                           yes     11        1272
11     all eight                             yes     21        1429
=====  ====================================  ======  ========  =========

Run 7 failed on the unstable control follower of the oscillator (section 1.1).
The last oscillator changes, the band plates and the output tap, came after
run 11, and the sign-off run of section 3 holds them.

3. Crossings
============

Each block's shortest bench ran once, without mismatch, at the four crossings
of ``bench/crossings.toml``, which are ss_cold (ss models, 1.71 V, -40 C, high
R and C), ff_hot (ff models, 1.71 V, 125 C, low R and C), ss_lowrc (ss models,
1.71 V, 125 C, low R and C) and ff_highrc (ff models, 1.89 V, -40 C, high R and
C). The runs hold the drift points 0.56 and 1.27 V of section 10.1 and the pump
extraction with merged fingers. Every figure below comes from ``signoff sim``
of commit 4b370c1's circuits on ``bench/crossings.toml``, nominal. The pfdcp
figures are on the drawn pump, extracted with its wiring capacitance, and the
vco, clkout, divider and startup figures are schematic figures. The model rows
come from the model bench and are model figures, with the parameters measured
at each crossing on the schematic blocks and the extracted pump. The
pump-and-detector bench runs code 22 at the crossings, the LOWEST_CODE of
``txpll/benches/pfdcp.py`` that it takes at every corner other than tt, ss and
ff, and its log at each crossing reads code 22. The trim of the model bench
chooses codes 20 and 21 at ff_highrc, below that code. The duty row gives the
clkout bench's seven points, the static phase error row the magnitudes at 0.65,
0.85 and 1.05 V, and the pulse gain ratio row codes 16, 32 and 48 at 0.85 V.
The model rows give the three ratios 16, 18 and 20, and the trim codes are
listed in that order. The duty cycle over 16 mismatch seeds at the crossings is
given in section 10.2.

The table below gives the figures that bear on a row.

======================================  ==============  ==============  ==============  ==============
Figure                                  ss_cold         ff_hot          ss_lowrc        ff_highrc
======================================  ==============  ==============  ==============  ==============
range_low over 0.45 to 1.25 V (GHz)     0.3508          0.6026          0.5682          0.3203
range_high over 0.45 to 1.25 V (GHz)    1.274           1.625           1.417           1.327
band_overlap over 0.45 to 1.25 V (%)    62.06           69.25           61.82           63.18
band0_preset (GHz)                      0.4130          0.6865          0.6321          0.4013
band15_preset (GHz)                     1.122           1.474           1.316           1.177
drift (%)                               5.42 to 6.10    8.34 to 10.12   6.96 to 10.90   8.94 to 14.04
kvco_ends                               0.910 to 1.102  0.873 to 1.144  0.818 to 1.199  0.968 to 1.053
duty, no mismatch (%)                   50.48 to 51.59  48.99 to 49.75  49.36 to 49.96  48.43 to 50.61
start_error (%)                         0.096           0.310           0.352           0.084
start_error_pd_low (%)                  0.083           1.027           0.615           0.091
divider miscounts                       0               0               0               0
static phase error (ps)                 31.5 to 84.5    8.1 to 197.3    17.8 to 195.5   13.7 to 199.1
SPE at 0.56 V (ps)                      95.9            251.0           258.3           250.2
SPE at 1.27 V (ps)                      182.5           173.0           242.7           66.8
pulse_gain_ratio                        0.955 to 0.975  0.982 to 1.067  0.980 to 1.030  0.973 to 1.005
spur (dBc)                              -58.78          -53.97          -53.97          -54.74
drift points spur (dBc)                 -56.02          -52.13          -51.72          -52.71
trimmed bandwidth (MHz)                 2.298 to 2.471  1.986 to 2.199  1.807 to 1.995  1.945 to 1.979
phase margin (deg)                      60.1 to 60.6    60.8 to 61.0    60.5 to 61.0    62.5
trim codes                              25, 26, 27      31, 32, 34      44, 44, 49      20, 21, 21
lock vctrl (V)                          0.719 to 0.798  0.748 to 0.922  0.817 to 0.930  0.769 to 0.806
jitter estimate (ps rms)                12.79 to 13.18  9.80 to 11.16   8.20 to 8.44    not measured
======================================  ==============  ==============  ==============  ==============

Three rows miss at the crossings, all of them the project's. The drift at
fixed codes reads 10.12% at ff_hot, 10.90% at ss_lowrc and 14.04% at
ff_highrc against the 8% of the drift row. ss_cold holds with the figures of
ss (5.42 to 6.10%), whose process and R and C corner it shares, since the row
sweeps temperature and supply itself. Kvco at the ends leaves the 0.95 to
1.05 of kvco_ends at every crossing, most at ss_lowrc (0.818 to 1.199), and
ff_highrc misses only at the top (1.053). After the 100 us supply ramp with pd
low the start error at ff_hot is 1.027% against the 1% of start_error_pd_low.
Section 1.1 gives the cause, a fast-start window that does not open on that
ramp at ff_hot.

The other rows hold at every crossing. Of the specification's rows on the
blocks, range_low, range_high and band_overlap hold, the duty cycle stays
within 48.43 to 51.59% against the 46 to 54% of duty_cycle, the static phase
error at 0.65 to 1.05 V is at most 199.1 ps against the 300 ps of
phase_error_mismatch, and the spur is at most -53.97 dBc against the -32 dBc
of spur. Of the project's rows, band0_preset, band15_preset, kvco_linearity
(1.004 to 1.022) and vctrl_leak (0 nA) hold. The start error after pd pulses
and pd-held ramps is at most 0.352% against the 1% of start_error, the
oscillator starts on every ramp, and the divider bench reads no miscount. The
static phase error at the drift points is at most 258.3 ps (ss_lowrc at
0.56 V) against the 300 ps of phase_error_drift, and the spur there at most
-51.72 dBc against the -32 dBc of spur_drift. The pulse gain ratio stays
within 0.955 to 1.067 against the 0.89 to 1.11 of pulse_gain_ratio.

On the model the trimmed bandwidth lies within the specification's 1.5 to
2.5 MHz at every crossing. At ss_cold it reads 2.471 MHz for ratio 16, 1.2%
under the upper limit. The phase margin is at least 60.1 deg against the
specification's 55 deg and the lock time 16.50 to 17.60 us against its 25 us.
The trim codes 20 to 49 lie within the project's 2 to 62 and the control
voltage at lock, 0.719 to 0.930 V, within the project's 0.65 to 1.05 V. The
jitter estimate is at most 13.18 ps (ss_cold, ratio 16) against the
specification's 15 ps. Its stretch row of 11 ps, which is printed and not
judged, is exceeded at ss_cold and at ff_hot for ratios 16 and 18.

The jitter estimate was not measured at ff_highrc. The model bench stopped in
it after its trimmed loops had printed, because the estimator's own linearity
check of the ring's kick response failed there, where a doubled kick on n1
moves the phase 1.143 times as much per unit charge as a single one. The
crossing misses stand in the project's list of open items.

4. Run times
============

The loop bench now runs the whole synthesizer on transistors for 90 reference
cycles after the first reference edge (1.8 us at 20 ps steps), after the
block runs that the handover and the model comparison need. The phase error
is within 50 ps of its final value from cycle 42 to 62 over the corners. The
table below gives the bench's CPU time per corner, the transient alone and
the whole bench, in two sets of runs: the whole sign-off inside ``.ci/run`` on
a fresh clone of commit f68ca62, with every other bench beside it, and the
three ``signoff sim`` runs of the loop bench at commit f9adcc3, run side by
side on the same eight cores while the CI run's faults check went on.

=======  ========================  ========================
Corner   f68ca62 (CI), transient   f9adcc3, transient/bench
=======  ========================  ========================
tt       585 s                     686 s / 1079 s
ss       570 s                     647 s / 1017 s
ff       stopped (section 1.5)     816 s / 1269 s
=======  ========================  ========================

The transient stays under the 15 CPU-minutes a corner that the plan gives
it, against 1446 to 1996 s before. The whole bench, with the calibration
against the model and the comparison, takes 17 to 21 minutes.

The whole of ``.ci/run`` on a fresh clone of commit f68ca62, with an empty
HOME, took about 63 minutes of wall time (02:54 to 03:57 UTC on this
machine) and ended SIGNOFF FAIL on the loop bench, every other failing item
being listed in ``signoff/pending``. The spec check took 2262 s and the
faults check 1447 s, most of it the filter fault, which reruns the model
bench at three corners with its cross-temperature runs at tt. Adding the
benches' own CPU figures gives about 300 CPU-minutes (pfdcp about 90, loop
50, model 38 and again 38 under the fault, divider 20 and again 20 under the
fault, vco 17, clkout 14, startup 8). Both exceed the 30 minutes and 200
CPU-minutes that the plan aims at, and a 2-core machine would take about
150 minutes, over CI's limit. The open items list this.

Two cuts keep every figure to its last printed digit (pfdcp at tt, ss and ff
with two seeds, divider at tt, ss and ff). The pulse-gain runs no longer
repeat the run at zero offset, since a slope over three evenly spaced offsets
equals the slope through the outer two, which saves 13 to 16 CPU-s a pfdcp
run. The divider's frequency search starts from the limit of the last CI run
at the corner, and a right guess takes two runs where bisection took four.
Cuts that moved a figure were measured and left out: no warm-up edge in the
pump runs (pulse gain up to 0.9%), reltol 2e-4 (0.26%), KLU (zero-charge
offset up to 4.4 ps), one ripple settling cycle instead of two (spur
0.05 dB), and the three codes in one session (pulse gain up to 0.21%, which an
``alter`` to an unchanged value causes by itself).

The extracted pump roughly doubles the CPU of a run that holds it: the pfdcp
bench takes 245 to 370 CPU-s a run against about 120 s on the schematic
(``signoff sim`` at tt, ss and ff). The random-jitter estimate adds 110 to
125 CPU-s to each model run. No whole sign-off was run with both.

The model bench at tt then ran past its 45-minute limit in ``make
model-params`` (three corners side by side, with pfdcp and flow runs on the
same machine): the corner's own runs took about 32 minutes with the jitter
estimate, and the two temperature ends, which ran after them, about 30
minutes each. Fix: each end runs in a process and run folder of its own
beside the corner's runs, which leaves the figures as they were (the same
decks), and the bench takes about as long as its slowest part. On this
machine one pump gain deck took 22.4 CPU-s alone and 38 to 42 CPU-s with
eight runs side by side, so every CPU figure here depends on the load it
was taken under.

The ``.ci/run`` of commit abac502 did not finish within CI's two hours. The
sign-off runs the benches' runs in the order of the rows, the specification's
rows first, on as many workers as the machine has cores. So the 48 pfdcp
samples of the spur row start before any loop run, the loop runs start
late, and the faults check, which reruns the model bench at three corners,
only starts once the spec check has ended. The longest path was the wait for
the pfdcp samples, then a loop run, then the filter fault's model runs.
Several cuts shorten it.

* The temperature ends left the model bench for a drift bench of their own,
  whose rows stand at tt alone, and the model bench at tt takes as long as
  at the other corners.
* The independent block measurements of the model, drift and loop benches
  (the pump table a code at a time, the filter, the divider and groups of
  bands) run side by side in four processes, each in a subfolder of the run
  folder, because the decks write their tables under fixed names. The
  figures come from the same decks.
* The divider bench's search above the 2.0 GHz span judges no row and took
  about as many runs as the span itself. It moved to ``make divider-limit``.
* The pump and the txpll configurations are signed off side by side.
* The loop bench's pump slope at lock is the pump point of the model's
  tables, run at the lock voltage, in place of a second copy of that run.
* The loop bench hands over from the committed model of its corner
  (``tests/cases/model_params_CORNER.json``, which ``make model-params``
  writes from the model bench and which the logic bench also runs against),
  with only the control step measured again at the lock band. Its own block
  measurements took 15 to 30 minutes under load, and the handover now takes
  30 s. At tt it gives band 12, code 20 and 0.8184 V, against band 12, code
  20 and 0.8187 V from its own measurements. The parameter files were
  regenerated from the model bench of the ``.ci/run`` of commit 8643918, and
  a stale file shows as a model row of the loop bench that misses.
* The pulse gain runs (three gain decks a run, about a third of a pfdcp
  run's CPU) left the pfdcp bench for a pumpgain bench with the
  pulse_gain_ratio row. Its row stands after the specification's rows, so
  its 48 runs start after the loop runs, and the 48 pfdcp runs that the loop
  runs wait for are shorter. The decks and their figures are the same (tt,
  nominal: 1.052, 0.979 and 0.927 in 183 CPU-s).
* The filter fault (C1 at half) was caught by the model bench's phase-margin
  row, which reran the model bench at three corners after the spec check,
  about 15 minutes and 80 CPU-minutes. It is now caught by ``make
  filter-check``, which runs the model's filter deck on the schematic at tt,
  puts the fitted filter into the committed tt model and holds the sampled
  loop's phase margin after trim, at each ratio, to the specification's
  phase_margin row. It takes a minute. Clean, it reads R 5.00 kOhm, C1 100.1
  pF, C2 4.42 pF and 62.1 to 62.2 deg; with the fault, C1 51.0 pF and 51.1
  to 51.3 deg.

The loop transient alone, with the extracted pump and the buffered detector
at tt (band 12, code 20, preset 0.8187 V), took 2400 CPU-s with five other
simulations on the machine. It locked, with a static phase error of -81.9 ps
and an fb period spread of 3.2 ps. With a 40 ps time step it took 1880 CPU-s,
but the phase error moved to -60.5 ps and the fb period spread to 19.7 ps,
so the step stays at 20 ps. The bench's limit is now 90 minutes, because the
handover runs and the model comparison add about 15 minutes under load.

The ``.ci/run`` of commit eb53a65 took 7068 s on a fresh clone, 6083 s in
the spec check and 964 s in the faults check. The spec check is bound by
simulator CPU. Its benches reported about 45000 CPU-s, and pumpgain, loop,
startup and model each took 5 to 35% more CPU than in the run of commit
616930e with unchanged decks, so the machine itself was slower. Most of the
faults check was the divider fault, which reran the divider bench at three
corners on two workers. That fault is now caught by ``make divider-check``,
which runs the divider deck at tt at 2.0 GHz for each ratio: no miscount
clean and 4 of 4 fb periods miscounted at every ratio with the fault, in
about 2.5 minutes each (design runs on commit eb53a65).

5. Plots
========

``lock_transient.png`` is the 90-cycle transistor loop of ``make loop`` at tt
on the working tree at commit 19b69fd, with the extracted pump (``python3 -m
txpll.plots lock`` on its run folder), band 12 and code 24. It locked with a
static phase error of 47.95 ps, 3.225 mW, model_error_pct 2.85,
pump_bench_agreement -9.8 ps and model_lock_gain +0.70%, in 752 CPU-s of
transient and 1025 CPU-s in all. The vco tuning curves were drawn on the
oscillator before its NMOS summing diode became four series devices, which
moved Kvco by about 2%, and were not drawn again.
``vco_tuning.png`` is drawn by ``make vco-plot`` from the vco bench at tt on
the working tree at commit 0465992 (schematic, ``plot_tuning`` on its
``vco_tuning.csv``).

``cp_layout.png`` is drawn from the GDS that ``make layout`` builds, by
``make layout-plot``. ``phase_noise.png`` shows the output phase noise of
every source at tt from the model bench's ``phase_noise.csv`` of the
fresh-clone ``.ci/run`` of commit e61f388 (``python3 -m txpll.plots noise``
on its run folder; ``make noise-plot`` draws it from a fresh tt run).
``cold_start.png`` is pll_ctrl's cold start against the loop model with the
committed tt parameters of commit 021f39e (``make cold-start-plot``).

6. Pump decks
=============

The pump decks of the model benches (``bench/model/pump.spice`` and
``gain.spice``) and the charge runs of the pfdcp bench now run one transient
a point in place of one a charge offset. Each transient starts with warm-up
cycles, after which every reference cycle has its own fb offset (a PWL
source set from ``.param`` values) and its own integration window of one
reference period, from the middle of the cycle before to the middle of its
own. The pump deck runs two warm-up cycles and a measured cycle at 0 ps,
then cycles at -40, +40 and -40 ps, and the mean of the two -40 ps cycles is
taken, which cancels a steady drift of the charge from cycle to cycle. The
gain deck runs the same without the aligned cycles (-40 ps twice as warm-up,
then -40, +40 and -40 ps). Their options are reltol 2e-4 and chgtol 3e-17,
chosen from runs against reltol 1e-5 and chgtol 1e-18 at code 32 and 0.85 V.
The table below gives those runs.

========  =============  ==================  ================  ===============
Corner    Deck           Pulse gain change   Aligned charge    Time points
========  =============  ==================  ================  ===============
tt        pump           +0.03%              0.003 fC          3093 / 18144
tt        gain           +0.002%             not measured      2367 / 14157
ss        gain           +0.16%              not measured      2261 / 14316
========  =============  ==================  ================  ===============

The time points are those of the chosen options against those of the
reference. These runs were made on the first form of the decks, with one
warm-up cycle and the offsets in rising order, and were not repeated on the
final form. On the same deck, reltol 5e-4 moved the pulse gain by 0.56% and
a 500 ps largest step by 0.61%, so neither was kept. chgtol 1e-16 with reltol
2e-4 moved it by 0.02% at tt and cut the time points by another 16%, but was
not checked at ss.

The pfdcp bench runs, at every control point, a warm-up cycle and cycles at
-40 and +40 ps. The run then pauses (``stop when`` and ``resume``), fb's next
edge is moved to the zero that the two charges predict, and the charge of
that cycle over their slope corrects the zero, as the third run did before.
ngspice reports each pause with a ``doAnalyses`` line whose text can be a
stale message of the operating point, so the bench counts those lines and
accepts them only as pauses. The charge runs now take the gain deck's
options. At the default reltol that the old runs used, the new 0.48 V point
at tt read -125.2 ps against -146.9 ps with the gain deck's options, and the
old three-run method at the gain deck's options gives -66.3 ps at 0.65 V
(tt) against -61.6 ps in the old bench, so the old figures carried several
picoseconds of numerical error.

The spur no longer needs the five 72 ns ripple runs. The reference-frequency
component of the pump current over the cycle at the zero (vctrl held) times
the impedance at vctrl at 50 MHz, from an ac run with the filter, the idle
pump and the oscillator input, gives the ripple, which the
conversion of ``measure.ripple_spur_dbc`` turns into the spur.

The pfdcp figures of the old and the new bench (``signoff sim`` at tt, ss
and ff, no samples, side by side with other simulations on the machine) are
given in the table below, points in the order of the rows.

=============================  =======================  =======================  =======================
Figure                         tt old / new             ss old / new             ff old / new
=============================  =======================  =======================  =======================
static_phase_error_ps          61.6 15.9 54.8 /         94.8 4.5 62.4 /          72.0 5.9 36.6 /
                               66.1 15.5 55.6           96.6 3.8 63.9            71.7 6.1 37.5
spur_dbc                       -58.2 -64.4 -73.1 /      -57.1 -64.8 -77.1 /      -58.4 -63.2 -70.0 /
                               -58.0 -64.0 -73.6        -57.1 -64.5 -77.8        -58.5 -62.7 -70.1
static_phase_error_drift_ps    147.1 200.6 /            206.8 426.2 /            127.5 100.5 /
                               146.9 201.9              210.1 427.0              131.0 101.5
spur_drift_dbc                 -54.1 -63.8 /            -52.6 -58.1 /            -54.8 -72.0 /
                               -54.2 -63.5              -52.8 -58.1              -54.7 -71.0
pulse_gain_ratio               1.055 0.980 0.925 /      1.064 0.982 0.925 /      1.030 0.973 0.925 /
                               1.058 0.980 0.925        1.067 0.986 0.927        1.024 0.971 0.925
cpu_s                          740 / 503                708 / 474                840 / 537
=============================  =======================  =======================  =======================

The pulse gain ratios of the new bench come from the final gain deck, run by
``pump_gains`` in a folder of its own with the corner's header, because the
pfdcp runs above took an earlier gain deck of the same length, whose
ratios at code 16 were 1.6% low at tt. Every spur agrees within 1 dB
(largest 0.95 dB, ff at 1.34 V), and every ratio within 0.35% but code 16 at
ff (0.54%). The static phase errors agree within 3 ps but at tt 0.65 V
(4.5 ps), ss 0.48 V (3.3 ps) and ff 0.48 V (3.5 ps). There the old method
(three transients and a ripple run) at the new options gives -66.3, -209.8
and -133.5 ps, against -66.1, -210.1 and -131.0 ps new, so the old figures
carried the numerical error described above. Its ripple runs give -58.03,
-52.54 and -54.55 dBc at those points, against -58.02, -52.75 and
-54.69 dBc from the pump current. The bench's CPU fell by 1.5 times, not
the three times that was aimed at, because the charge runs now take the gain
deck's options.

The pump tables of the model benches were compared at tt on three points
and the droop run (old and new ``pump_point`` and ``droop`` in run folders
of their own), as the table below gives.

==============================  ==============  ==============
Figure                          old             new
==============================  ==============  ==============
pulse gain, code 32, 0.85 V     126.39 uA       126.72 uA
pulse gain, code 16, 0.65 V     84.46 uA        84.46 uA
pulse gain, code 48, 1.05 V     163.89 uA       163.98 uA
aligned charge, code 32         -2.064 fC       -2.031 fC
pulse widths, code 32           624.0/622.5 ps  624.1/622.6 ps
droop time                      863 ps          873 ps
CPU of the four sessions        465 s           339 s
==============================  ==============  ==============

The old sessions ran two at a time and the new ones one at a time, beside
other simulations. ``characterise.pump`` runs nine such points and the
droop run, so its CPU falls by about 1.4 times, not the 2.5 times that was aimed at, because
the new deck runs six cycles, as many as the three old transients.

The pump's charge is not settled after one warm-up cycle. At ss (code 32)
the charge at a fixed offset rises by about 0.1 fC from the second cycle to
the third and then stays. At tt and code 16 it falls by about 0.05 fC a
cycle through the fifth, which is 0.7% of the slope between -40 and +40 ps
for every cycle between the two cycles that give it. A cycle right after one
at another offset carried 0.03 fC more at tt and code 32 (+40 ps after -40
ps). The old decks measured the cycle right after the warm-up, so they were
not settled either. Decks that measured -40, 0 and +40 ps in rising order
after one or two warm-up cycles read the pulse gain 1.3 to 1.6% low at code
16 (tt), which the repeated -40 ps cycle removes.

The oscillator was kept in the pump decks at first. With xvco replaced by
its bias branch load (the diode and power-down switch on ibias_vco) the pulse
gain moved by -0.19% at tt, and with the gates on ibias_vco added it moved by
+0.17%, both at the 0.2% limit of the check then in force.

6.1 Second cut
--------------

The pfdcp bench still took about 500 CPU-s a run after the first cut, and
the 48 mismatch runs must finish well inside the CI time. The cuts below
were measured on the charge runs of the pfdcp bench (points 0.48, 0.85 and
1.34 V in one session) and on the gain deck (code 32, 0.85 V), each against
the same deck with one thing changed, at tt. The tolerances are 3 ps of
static phase error, 1 dB of spur and 0.5% of pulse gain.

1. Options. reltol 5e-4 with chgtol 1e-16 moved the static phase error at
   0.48 V by 6.5 ps and the slope at 0.48 V by 5%, and with chgtol 3e-17 by
   3.4 ps and 1.9% at 1.34 V, so reltol stays at 2e-4. chgtol 1e-16 at
   reltol 2e-4 took 11% off the charge runs and held at tt, but on the gain
   deck at ss (code 16, oscillator replaced) it moved the pulse gain by
   +0.28% on top of the +0.28% of the oscillator's replacement, 0.56% in all,
   so chgtol stays at 3e-17.
2. Oscillator. The powered-down oscillator (146 of about 725 devices) is
   replaced by its bias branch and the gates on ibias_vco, with the
   oscillator's device names and sizes. This took 39% off the charge runs and
   37% off the gain deck. Its input pair draws no gate current in the kit's
   models, so the input only adds capacitance on vctrl. The ac runs put it at
   42 fF (the magnitude of Z at 50 MHz went from 704 to 711 Ohm without it, 0.08 dB of
   spur), so the pfdcp deck carries a 42 fF capacitor on vctrl in its place.
   The model decks have no ac run and need none.
3. Slow falling edges. Falls of 1.5 ns, placed a quarter period after the
   rising edges, kept every figure within 0.3 ps and 0.05 dB, but the CPU did
   not fall (160 s against 161 s), so the edges were left as they were.
4. Fewer rising edges. Taking the code 32 pulse gain from the static runs
   and cutting warm-up cycles were not tried in this cut.

The options were checked against reltol 1e-5 and chgtol 1e-18 on the charge
runs and the gain deck at tt, as the table below gives. They were not checked
against that reference at ss or ff.

=================  ===============  ===============  ===============  ===============
Figure             reference        2e-4 / 3e-17     2e-4 / 1e-16     5e-4 / 1e-16
=================  ===============  ===============  ===============  ===============
zero, 0.48 V       -147.06 ps       -146.46 ps       -146.86 ps       -140.51 ps
zero, 0.85 V       15.83 ps         15.76 ps         15.56 ps         15.38 ps
zero, 1.34 V       202.23 ps        201.89 ps        201.37 ps        201.19 ps
spur, 0.48 V       -54.16 dBc       -54.17 dBc       -54.17 dBc       -53.82 dBc
gain deck, 32      126.54 uA        not run          127.06 uA        not run
charge runs CPU    940 s            182 s            161 s            102 s
=================  ===============  ===============  ===============  ===============

The gain deck at 2e-4 and 3e-17 (the first cut's options) gave 126.50 uA in
the first cut's own runs. With the oscillator replaced and 1.5 ns falls the
gain deck at 2e-4 and 1e-16 gave 126.71 uA (+0.13% against the reference).

The pfdcp bench of the first cut and of this one (``signoff sim`` at tt, ss
and ff, no samples) are compared in the table below, points in the order of
the rows. The machine carried a load average of about 23 on 8 cores from
other work during these runs, so the CPU figures are inflated and move
between runs.

=============================  =======================  =======================  =======================
Figure                         tt old / new             ss old / new             ff old / new
=============================  =======================  =======================  =======================
static_phase_error_ps          66.11 15.54 55.57 /      96.61 3.752 63.88 /      71.69 6.066 37.48 /
                               66.3 15.64 55.52         96.56 3.795 63.76        71.63 6.026 37.41
spur_dbc                       -58.02 -64 -73.59 /      -57.1 -64.5 -77.84 /     -58.46 -62.69 -70.13 /
                               -58.03 -63.98 -73.56     -57.1 -64.5 -77.87       -58.44 -62.69 -70.12
static_phase_error_drift_ps    146.9 201.9 /            210.1 427 /              131 101.5 /
                               146.9 201.4              209.8 427.3              131.7 101.4
spur_drift_dbc                 -54.17 -63.5 /           -52.75 -58.12 /          -54.69 -71.01 /
                               -54.17 -63.52            -52.75 -58.12            -54.69 -71.06
pulse_gain_ratio               1.057 0.9815 0.927 /     1.068 0.9856 0.9278 /    1.032 0.9751 0.9261 /
                               1.055 0.9832 0.9308      1.069 0.9854 0.9265      1.031 0.9766 0.9276
cpu_s                          662.7 / 481.4            652.6 / 443.8            713.3 / 499
=============================  =======================  =======================  =======================

The new runs at tt and ff were made with chgtol 1e-16, before it was
dropped. The ss run above is the final form (chgtol 3e-17). The ss run with
chgtol 1e-16 read the code 16 ratio at 1.074, 0.56% above the old run, at
400.6 CPU-s. Every static phase error agrees within 0.7 ps, every spur
within 0.06 dB and every ratio within 0.41% (tt, code 48, chgtol 1e-16).
The bench's CPU fell by about 30%, well short of the 150 to 200 CPU-s that
was aimed at.

The pump point of the model benches (code 32, 0.85 V) and the droop run,
old and new ``pump_point`` and ``droop`` in run folders of their own, are
compared in the table below. The new runs were made with chgtol 1e-16,
before it was dropped, and were not repeated with 3e-17.

==========================  ====================  ====================  ====================
Figure                      tt old / new          ss old / new          ff old / new
==========================  ====================  ====================  ====================
pulse gain (uA)             126.72 / 126.79       100.73 / 100.87       157.51 / 157.92
aligned charge (fC)         -2.031 / -2.034       -0.382 / -0.377       1.149 / 1.149
pulse widths (ps)           624.1, 622.6 /        814.3, 814.0 /        502.9, 501.0 /
                            624.0, 622.6          814.3, 813.9          502.8, 500.9
droop time (ps)             873 / 870             1022 / 1006           835 / 817
CPU, point and droop (s)    76 + 77 / 56 + 62     74 + 90 / 48 + 60     89 + 91 / 63 + 65
==========================  ====================  ====================  ====================

The pulse gains move by up to 0.26% and the CPU falls by 23 to 34%. The
droop time moves by -1.6% at ss and -2.2% at ff. Which of the two changes
moves it was not separated, and the droop has no tolerance of its own.

7. Oscillator, output-clock and start-up benches
================================================

The vco, clkout and startup benches were cut in simulator CPU with their
judged figures kept. Each bench ran once with ``signoff sim`` at tt, ss and
ff nominal from a tree at commit abac502 and once from the changed tree, one
or two runs side by side while other runs kept five to seven of the eight
cores busy. CPU figures therefore move by up to about 50% between runs, and
the ngspice iteration counts (``rusage``) are quoted where they show a cut
better.

1. Sweep in one session. The 16 band decks are now one deck that sets the
   band bits through 0/1 sources, as the drift deck does, so the kit's models
   are loaded once instead of 16 times (2.7 to 3.5 CPU-s a load here).
2. Operating-point guesses. Every sweep and drift point started its
   operating point from zero and needed gmin stepping, about 700 Newton
   iterations at tt. An ``op`` at band 8 and 0.85 V now gives ``.nodeset``
   values for every circuit node but the kicked one. At tt each point then
   converges in about 30 iterations and the frequencies are the same to the
   last bit. At ff most points still need gmin stepping, which is why the
   ff sweep gains least.
3. Frequency on the ring node. The frequency is read on xvco.n3 instead of
   vco_out. The output's edges are fast against the time step, so linear
   interpolation put up to 3 ps on a crossing and up to 140 ppm on a
   12-period reading. The slow edges of n3 interpolate to a few hundredths
   of a picosecond, and 3 ns of settling (at least one period) and four
   periods replace 3 ns (at least two periods) and 12 periods. The step per
   period is unchanged, because its bias of about -0.08% in frequency would
   otherwise move the Kvco ratios. Band 0 at tt took 14468 iterations
   against 41838.
4. Drift in one session. The nine temperature and supply conditions run in
   one session through ``option temp`` and an ``alter`` of the supply, which
   gives the same frequencies as the rewritten headers to the last bit
   (checked at -40 C and 1.71 V). The runs read n3 over 15, 11 and 8 ns for
   bands 0, 8 and 15 instead of vco_out over 40, 28 and 17.5 ns.
5. Output-clock search. The search runs the band expected at the corner (12
   at tt, 14 at ss, 9 at ff) and its two neighbours in one session, where the
   binary search took four sessions, and steps outward only when they do not
   bracket 1.0 GHz. The answer is the same as the binary search's for any
   rising tuning.
6. Output-clock run. The measured run is 13 ns at 10 ps steps with 3 ns of
   settling instead of 45 ns at 5 ps with 5 ns. The duty cycle holds to
   0.001 points from the second period on, and the 10 ps step moves it by
   less than 0.01 points.
7. Start-up windows. A run stops after the first window that starts
   0.1 us past the close of the fast-start window expected at the corner
   (1.95, 2.77 and 1.41 us after pd falls at tt, ss and ff). Later windows
   are never judged, so the figures are unchanged. A run whose window closes
   later or never opens runs again with all ten windows, and the ramps with
   pd low always run all ten, since started is read there. The errors by
   window that the bench prints for information stop at the last window run.

The following table gives the CPU that each bench reports for itself,
before and after the cuts, in CPU-s.

=========  ==============  ==============  ==============
Bench      tt              ss              ff
=========  ==============  ==============  ==============
vco        598 / 268       797 / 309       784 / 557
(drift)    188 / 74        178 / 79        201 / 85
clkout     24.6 / 11.0     49.8 / 13.8     48.3 / 13.4
startup    441 / 233       388 / 275       574 / 224
=========  ==============  ==============  ==============

The clkout figure is a single nominal run. The duty-cycle row runs it 16
times at each corner, so the bench's share of a sign-off falls from about
1970 to about 610 CPU-s.

Every printed figure of the three benches stayed within its tolerance
(duty cycle 0.05 points, frequency 0.1%, drift 0.1 points, start error
0.05 points) except the Kvco ratios. The start errors and started are the
same to the last printed digit. Frequencies moved by up to 0.02%, drift by
up to 0.001 points and the duty cycle by up to 0.01 points. The Kvco end
ratios moved by up to 0.0041, 0.0042 and 0.0033 at tt, ss and ff, and the
linearity ratios by up to 0.0013, 0.0024 and 0.0019, against a tolerance
of 0.002. The old readings carried the interpolation noise of vco_out. With
24 periods on n3 at the same steps as a reference, the end ratios of bands
0 to 2 at tt lie within 0.0002 of it after the cuts and up to 0.0039 away
before. The clkbuf power, printed for information, moved by 0.2% at tt,
0.6% at ss and 1.1% at ff with the 10 ps step.

Four cuts were measured and left out. One period of settling in the sweep
read bands 13 to 15 fast by 40 to 110 ppm, because the ring runs up to
800 ppm fast for the first 3 ns after the kick. A guess taken from the
operating point with the kick held was so close for band 8 that Newton
stopped early, and it moved band 8 by up to 37 ppm at tt and 235 ppm at ss.
A 100 ns maximum step over the 100 us supply ramp saved 15% of that run's
iterations and moved window frequencies by up to 0.045%. Running the clkout
search on the loaded circuit in the session of the measured run saved no
CPU (10.4 to 11.4 CPU-s against 10.6 to 12.1 CPU-s at tt).

8. Plain decks
==============

The deck text of the vco, clkout and pfdcp benches left their drivers for
plain decks under ``bench/``, and the loop and divider decks now include the
top level and the standard cells themselves. Each driver writes a wrapper of
the corner header, the netlist, ``.param`` and ``.csparam`` lines and the
``.include`` of its deck, so any bench runs by hand in ngspice. The decks are
listed in the table below with what changed in the results. Old and new deck
text were run side by side on the corner header and cells of the tt runs of
the sign-off of commit 616930e, with the sign-off's own ngspice init file.

==========================================  ==============================================
Deck                                        Comparison
==========================================  ==============================================
``bench/vco/oscillator, guess, sweep``      same tables and printed figures at tt, ss and
                                            ff (full vco bench runs)
``bench/clkout/search``                     band tables the same to the last bit
``bench/clkout/clkout``                     up to 3 ppm in frequency and 0.0002 points in
                                            duty cycle, no printed duty figure changed
                                            over the nominal and 48 sample headers
``bench/pfdcp/pump``                        log the same to the last digit at all five
                                            points (full pfdcp run at tt)
``bench/pfdcp/kvco``                        frequencies within 3 ppm and Kvco within
                                            52 ppm, spur at 1.05 V -73.55 to -73.56 dBc
``bench/loop``, ``bench/divider``           output the same to the last bit (shortened
                                            loop run, full divider bench at tt)
==========================================  ==============================================

The clkout and pfdcp oscillator decks now set the band bits through sources
where the old text tied the pins to vdd and ground. A plain deck cannot
choose an instance line by band, because any ``.if`` in a deck stopped
ngspice 45 with undefined parameters in the kit's capacitor models. The extra
nodes move the ring's frequency in the last few ppm. A value passed through
``.param`` or written with an SI suffix can also become a slightly different
double in ngspice, so the pump deck keeps its fixed source values as literals.
The clkbuf power, printed for information, moved in 2 of the 48 sample runs
(0.6254 to 0.6302 mW at tt_sample_6), because its window is cut at sample
points and the last clk_out edge moved by about 2 fs across one.
ngspice tries a relative include from the working folder before the deck's
own folder, so no ``ip/`` folder may sit beside a run folder.

9. Sign-off within CI's budget
==============================

The sign-off took 98% of CI's 120 minutes (DR-24). The benches below were
cut without removing a row, a corner or a seed, and the pump-and-detector,
loop and output-clock benches were set on the loop's own operating point
(DR-21 to DR-23). Each subsection gives the figures of the old and the new
bench side by side, from ``signoff sim`` of the working trees named there,
with the pump extracted from its layout and every other block schematic.
CPU figures from a machine shared with other runs moved by up to 40% from
one run of the same deck to the next, so only runs made at the same time
compare closely.

9.1 Pump-and-detector bench in one session
------------------------------------------


Design
~~~~~~

One session a sample
^^^^^^^^^^^^^^^^^^^^

The pfdcp bench now makes every run of a sample in one ngspice session,
``bench/pfdcp/pump.spice``: the five pump points, one ac run, the pulse-gain
runs at codes 16, 32 and 48 that the pumpgain bench made before, and the
oscillator runs. The oscillator of ``bench/pfdcp/kvco.spice`` is loaded into
the same session as a second circuit (``source``), so the pump transients
carry none of its devices. Its file reads the same corner header, whose seed
restarts the mismatch draws, so the oscillator draws are those of the former
separate sessions (band 12 of sample 1 at tt read 0.99918 GHz in both). The
band search (binary search with the nearest band on a log scale, as
``nearest_band`` did) runs in the control script by altering the band
sources between 6 ns oscillator runs.

The pump devices are drawn before the new driver devices, so the blocks keep
the mismatch draws they had (the seed runs in instance order). The pumpgain
bench, its [[bench]] entry and ``txpll/benches/pumpgain.py`` are removed, and
the row pulse_gain_ratio now reads ``pfdcp.pulse_gain_ratio``, computed as
before from pulse gain over the mean DC current, times code / (code +
TRIM_OFFSET). ``characterise.pump_gains`` and ``bench/model/gain.spice`` are
no longer used by any bench and were removed later (section 9.9).

The bench prints one value a sample for static_phase_error_ps and spur_dbc,
the worst of the points 0.65, 0.85 and 1.05 V. With three values a sample the
rows phase_error_3sigma and spur_3sigma read "not measured" at HEAD (signoff
sim of commit 91fe36f at tt), because a statistic needs one value a sample.
The plain rows judge the same worst value as before. The drift figures still
print one value a point.

Method
^^^^^^

The changes of method are these.

======================  ==========================================  ==========================================
Item                    Before                                      Now
======================  ==========================================  ==========================================
pump point              warm-up, -40 ps, +40 ps, one moved cycle    -40 ps, +40 ps, two moved cycles
zero                    source offset, slope of the first two       offset at the detector's pins, secant of
                        cycles                                      the last two cycles
impedance at vctrl      ac run at each point                        one ac run at 0.85 V
pulse gain              session a code, first ref edge at 3 ns      in the session, codes altered, 2 ns
oscillator runs         10 ns, session each band and Kvco set       6 ns, in the session
solver                  SPARSE                                      KLU
======================  ==========================================  ==========================================

The zero is read where ref and fb reach the detector, the place where the
loop bench reads its static phase error, because the loop's drivers delay fb
about 70 ps more than ref at tt. The control script places the source edges
from the skew (fb's delay less ref's) that each point's first cycle measures.
The pulse-gain cycles stand at -40 and +40 ps at the pins for the same
reason. With the zero up to 360 ps from the first two cycles, and the net
charge bending at zero offset, a single move with the slope of the first two
cycles left up to 7 fC in the moved cycle and an error near 20 ps at 0.48 V
(tt, sample 1), so each point now takes two secant steps.

The impedance at vctrl moves by less than 0.08 dB over the points, so one ac
run at 0.85 V serves all of them. The table gives the impedance at each point
against 0.85 V (tt from the per-point ac runs of the HEAD bench, ss and ff
from an ac-only run of the new deck's circuit, nominal).

======  ===============  ===============  ===============
Point   tt               ss               ff
======  ===============  ===============  ===============
0.48 V  705 Ohm, +0.03   632.4, +0.021    787.6, +0.013
0.65 V  704, +0.01       631.9, +0.015    786.6, +0.003
0.85 V  703, 0           630.9, 0         786.3, 0
1.05 V  701, -0.02       629.1, -0.024    784.1, -0.025
1.34 V  699, -0.05       627.4, -0.048    779.7, -0.073
======  ===============  ===============  ===============

Differences are in dB. KLU against SPARSE on the pulse-gain run of code 16
(sample 1, tt, two runs side by side) moved the pulse gain by 0.02% and took
12.4 against 16.5 CPU-s.

Codes and drivers of the loop (DR-21)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The pump points run at the lowest code that the model bench's trim gave at
the corner over the ratios: 19 at tt, 21 at ss and 18 at ff, and 18 at any
other corner. The static phase error grows as the pump current falls, so the
lowest code is each corner's worst case, and a table per corner keeps each
corner at the loop's own current rather than ff's code everywhere.

ref comes from the loop bench's source, 100 ps edges through 50 Ohm. fb comes
from a transistor copy of the divider's output stage (XMN105 and XMP105 of
mmd, with its 5 fF wire) in the bench deck, whose input is driven with the
edges that the divider's internal node rqb has at tt: 73 ps falling and
137 ps rising, 20 to 80% (a divider-only run, 500 MHz input, divide by 10).

``txpll.benches.pfdcp.static_phase_errors(code, points, name)`` runs the pump
deck nominally, without the oscillator and pulse-gain runs, and returns the
signed zeros, fb minus ref at the detector, positive for fb late.

Side-by-side at tt
~~~~~~~~~~~~~~~~~~

Three runs make the comparison, each with `signoff sim` at tt, nominal and
two seeds, schematic blocks and the pump extracted from its layout: the
bench at HEAD (commit 91fe36f, pfdcp and pumpgain), the new session at code
32 with the old drivers (ideal sources through 100 Ohm, 70 ps edges, a copy
of the working tree with those lines changed), and the new bench. The first
two columns give the effect of the method, the last two the effect of the
codes and drivers.

The static phase errors (signed zero, ps) are these.

=========  =====  ========  ========  =========
Run        Point  HEAD      Method    New bench
=========  =====  ========  ========  =========
nominal    0.48   -146.8    -148.1    -344.4
nominal    0.65   -66.0     -66.5     -222.3
nominal    0.85   +15.6     +15.7     -90.2
nominal    1.05   +55.6     +55.6     -23.2
nominal    1.34   +201.6    +202.0    +163.2
sample 1   0.48   -98.7     -99.2     -270.9
sample 1   0.65   -21.5     -21.6     -154.6
sample 1   0.85   +52.5     +52.3     -29.7
sample 1   1.05   +91.7     +91.7     +28.2
sample 1   1.34   +238.0    +238.1    +201.7
sample 2   0.48   -155.4    -159.0    -360.4
sample 2   0.65   -86.5     -87.7     -253.5
sample 2   0.85   -7.7      -7.8      -124.0
sample 2   1.05   +31.8     +30.9     -47.3
sample 2   1.34   +175.5    +175.6    +133.5
=========  =====  ========  ========  =========

The spurs (dBc) are these.

=========  =====  ========  ========  =========
Run        Point  HEAD      Method    New bench
=========  =====  ========  ========  =========
nominal    0.48   -54.16    -53.94    -47.92
nominal    0.65   -58.03    -57.94    -51.34
nominal    0.85   -64.02    -64.27    -56.18
nominal    1.05   -73.56    -73.24    -61.66
nominal    1.34   -63.50    -63.46    -69.46
sample 1   0.48   -56.13    -55.95    -49.43
sample 1   0.65   -60.36    -60.47    -53.02
sample 1   0.85   -68.80    -68.66    -58.95
sample 1   1.05   -84.81    -87.78    -65.31
sample 1   1.34   -60.91    -60.70    -64.39
sample 2   0.48   -52.58    -52.41    -46.59
sample 2   0.65   -56.33    -56.12    -50.06
sample 2   0.85   -61.08    -61.36    -54.50
sample 2   1.05   -66.89    -66.95    -59.17
sample 2   1.34   -66.62    -66.46    -78.07
=========  =====  ========  ========  =========

The pulse gain over DC current, over the trim's ratio, is this (HEAD from
the pumpgain bench, which runs the seeds alone).

=========  =====  ======  ======  =========
Run        Code   HEAD    Method  New bench
=========  =====  ======  ======  =========
nominal    16     --      1.056   1.041
nominal    32     --      0.9773  0.975
nominal    48     --      0.9252  0.9235
sample 1   16     1.083   1.085   1.066
sample 1   32     0.9938  0.9923  0.9848
sample 1   48     0.929   0.9299  0.9302
sample 2   16     1.163   1.158   1.147
sample 2   32     1.027   1.022   1.017
sample 2   48     0.9445  0.9431  0.9415
=========  =====  ======  ======  =========

The method moved the pulse-gain ratio by at most 0.49% (sample 2, code 32).
The static phase error moved by at most 1.3 ps except at 0.48 V of sample 2
(3.6 ps), and the spur by more than 0.2 dB at seven points (up to 0.32 dB,
and 2.97 dB at -85 dBc). These are errors of the HEAD method, whose moved
cycle kept up to 1.8 fC. A reference run of the new deck with six cycles a
point (four secant steps, old drivers, code 32) gives the converged figures.

=========  =====  ===========  ===========  ===========  ==========  =========  =========
Run        Point  zero, ref    zero, new    zero, HEAD   spur, ref   spur, new  spur, HEAD
=========  =====  ===========  ===========  ===========  ==========  =========  =========
nominal    0.48   -147.68      -148.1       -146.8       -53.94      -53.94     -54.16
nominal    0.85   +15.78       +15.7        +15.6        -64.35      -64.27     -64.02
nominal    1.34   +202.00      +202.0       +201.6       -63.43      -63.46     -63.50
sample 2   0.48   -158.31      -159.0       -155.4       -52.36      -52.41     -52.58
sample 2   0.65   -87.66       -87.7        -86.5        -56.07      -56.12     -56.33
sample 2   0.85   -7.78        -7.8         -7.7         -61.36      -61.36     -61.08
sample 2   1.34   +175.91      +175.6       +175.5       -66.40      -66.46     -66.62
=========  =====  ===========  ===========  ===========  ==========  =========  =========

The new method lies within 0.7 ps and 0.08 dB of the reference at these
points, and HEAD within 2.9 ps and 0.33 dB. At 1.05 V the charge of the
cycles near the zero scatters by about 0.1 fC from cycle to cycle, so the
extra secant steps of the reference wander there (its zero moved 4 ps and
its spur 1.5 dB at -72 dBc), and that point has no converged reference. The
spurs below -70 dBc follow residual charges of 0.1 fC and stand 38 dB inside
the limit.

The codes and drivers of the loop move the zero by -201 to -36 ps (towards
fb early), the spur by -11.6 to +22.5 dB (most points higher, the largest
move from -87.8 dBc), and the pulse-gain ratio by -1.0 to -1.8% at code 16
and by at most 0.8% at codes 32 and 48. At tt the nominal zero at 0.85 V is
now -90.2 ps, against a static phase error of magnitude 81.3 ps in the loop
bench (code 20, fresh-clone CI of commit 488c084), where HEAD read +15.6 ps.

New bench at ss and ff
~~~~~~~~~~~~~~~~~~~~~~

The new bench ran once at ss and once at ff, nominal (signoff sim of the
working tree, schematic blocks, pump extracted). The figures are these.

======================================  ==================  ==================
Figure                                  ss (code 21)        ff (code 18)
======================================  ==================  ==================
zero at 0.48 / 0.65 / 0.85 V (ps)       -400.5 / -243.0     -323.6 / -230.7
                                        / -96.0             / -124.2
zero at 1.05 / 1.34 V (ps)              -0.6 / +440.7       -40.2 / +50.7
static_phase_error_ps                   243                 230.7
spur_dbc                                -51.68              -51.10
static_phase_error_drift_ps             400.5, 440.7        323.6, 50.69
spur_drift_dbc                          -47.80, -57.77      -47.75, -70.92
pulse_gain_ratio (16, 32, 48)           1.074, 0.9886,      1.011, 0.9657,
                                        0.9265              0.9231
band, impedance at 0.85 V               14, 631 Ohm         9, 786 Ohm
cpu_s                                   110                 124.4
======================================  ==================  ==================

CPU
~~~

CPU is the simulator's. The machine carried the other helpers' runs, so the
same deck took up to 40% more CPU at one time than at another, and only runs
made side by side compare well. The HEAD decks of sample 1 at tt (four band
sessions, the Kvco session, the pump deck and the three gain decks, one after
another) and the new session of the same sample ran at the same time on this
machine. The table gives their CPU.

============================================  ==========
Runs of sample 1 at tt, side by side           CPU-s
============================================  ==========
HEAD band search, four sessions                7.6
HEAD Kvco session                              11.7
HEAD pump deck                                 82.9
HEAD gain decks, codes 16, 32 and 48           65.7
HEAD total                                     168.0
new session                                    135.9
============================================  ==========

The merged bench takes about 19% less CPU than the two benches it replaces,
far from the 75 CPU-s a sample asked. A profile of the new session (sample 1,
tt) put 65 CPU-s in the five pump points, 72 in the three pulse-gain runs and
17 in the oscillator circuit, of 157 in all at that time. The bench's own
cpu_s read 110.8 to 128.8 (tt), 110 (ss) and 124.4 (ff) in the sign-off runs
of section 2 and 3, against 94.8 to 100.9 for the HEAD pfdcp bench plus 54.7
to 66.3 for the pumpgain bench in theirs.

The operating points are not the cost here: each took 0.4 to 0.6 CPU-s with
dynamic gmin stepping (the HEAD pump deck, sample 1, tt). The cost is the
switching at each reference edge, about 1.5 ns at steps of a few ps under
the gain deck's tolerances, 20 edges in the points and 15 in the pulse-gain
runs. Three faster settings were tried and dropped:

* A maximum step of 1 ns between edges (0.1 ns kept) saved about 30% and set
  the DN latch with no input edge at 0.48 V.
* trtol 20 (7 kept) saved 32% on a point and a gain run and moved the pulse
  gain of code 16 by 2.3% (sample 1, tt).
* One warm-up cycle in the gain runs (two kept) moved the ratio of code 16 by
  0.65% (sample 1, tt).

The new drivers cost about 20% more CPU than the ideal sources on the gain
run of code 16 (two runs side by side).

Design failures shown
~~~~~~~~~~~~~~~~~~~~~

With the loop's codes and drivers the bench now judges the loop's own offset,
and the rows below miss on it. The design is unchanged.

* phase_error_drift: 360.4 ps at tt sample 2 (0.48 V), 344.4 ps nominal at
  tt, 400.5 and 440.7 ps at ss and 323.6 ps at ff, nominal. The 0.48 V end
  now fails as well as 1.34 V at ss. Cause: at code 19 the pump current is
  about 0.6 of code 32's, while the net charge at 0.48 V with fb 40 ps early
  at the pins is still +17 to +23 fC (UP ahead), so the zero moves about
  twice as far.
* phase_error_3sigma (stretch): 413.8 ps over two seeds at tt.
* pulse_gain_ratio: 1.147 at tt sample 2 (HEAD 1.163 on the pumpgain bench);
  the row was open before.

Runs outside signoff
~~~~~~~~~~~~~~~~~~~~

signoff runs ngspice with its own .spiceinit (ngbehavior=hsa, numdgt=10). A
deck run by hand without it gives other figures: the zero of sample 1 at
0.85 V read +2.4 ps against +52.5 ps, and the same transient took about 35%
less CPU. Every hand run in these notes used a copy of that file.

Not run
~~~~~~~

The bench did not run its 16 seeds at any corner, nor at the crossings, and
ss and ff ran nominal only. ``static_phase_errors(19, [0.85])`` ran once on
its own in the nominal tt run folder (-90.14 ps, 19 CPU-s, against -90.2 ps
in the bench's session); the loop bench's call of it was not run here. The
whole pytest suite ran once at the end: 1057 passed, and one test of the
logic's committed model tables failed on missing file digests, outside this
bench.


9.2 Model and drift characterisation
------------------------------------


What changed
~~~~~~~~~~~~

The block characterisation of the loop model (``txpll/characterise.py`` and
``bench/model``) was cut in ngspice sessions, the drift bench measures only
the pump codes its rows reach, and the committed model tables now carry the
digests of the files they were measured from.

* Tuning curves. The 16 band sessions of ``vco.spice`` are one session of
  the new ``vco.spice``, which steps every band and control voltage with
  ``alter`` (band bits through 0/1 sources, as in the oscillator bench) and
  ``option temp`` for the point's temperature. An operating point of band 8
  at 0.85 V (``guess.spice``) gives every point its ``.nodeset`` guesses.
  The circuit is in ``oscillator.spice``, with the pump's 8/1 input diode
  on ibias_cp as before. The frequency is read on the ring node n3 over
  four periods after 3 ns, as in the oscillator bench. A point out of size
  runs again alone, where a band ran again whole before.
* Pump table. ``pump.spice`` runs the three control voltages of one code
  in one session (``alter`` of the holding source, fresh operating points
  and transient for each). The droop run is gone: at code 32 and 0.85 V the
  transient runs on for cycles at -1 ns, +1 ns and -1 ns, whose charges
  against the aligned cycle give the droop time. ``pump_point`` (used by
  the loop bench) runs the same deck with one control voltage.
* Control step and start-up run side by side.
* Drift bench. The temperature ends measure the pump at codes 16 and 32
  only. The trim measures the loop at code 32 and sets codes 17 to 19 at
  tt, and the model interpolates codes up to 32 from the rows of 16 and 32
  alone, so the row of code 48 never reaches a drift row. An end whose trim
  sets a code outside 16 to 32 fails rather than extrapolate the table.
  Every other block is measured at both ends, because each moves a drift
  row: R by 9.0%, the control delay by 16% and its lag by 10%, the pulse
  gain by 2 to 6% and the divider delay by 21 ps between -40 and 125 C.
* Digests. The parameter file records the sha256 of every ``ip/*.spice``,
  ``layout/cp.tcl`` and ``bench/model/*.spice`` under ``digests``.
  ``make model-params`` refuses a bench file whose digests do not match
  the files, and the logic bench fails, naming each table, when a
  committed table records no digests or a digest differs from its file.

``characterise.parameters`` keeps its arguments and output, and takes an
optional sixth argument ``codes`` (the pump codes, default 16, 32 and 48).
Its output carries the extra key ``digests``, which ``check_params``
ignores.

Profile at tt
~~~~~~~~~~~~~

The table below gives the simulator CPU of each part of the model bench at
tt (``signoff sim`` of the model bench, side by side with other helpers'
runs), from wrappers timing each function. The old figures are from a run
of the tree at commit 91fe36f, the new from ``make model-params`` of the
working tree. Both ran one block at a time while the other helpers kept
four to six ngspice processes busy, so the same unchanged deck moved by up
to 2 times between runs (the filter deck took 7.4 to 15.5 CPU-s).

===========================  ===================  ===================
Part                         old (CPU-s)          new (CPU-s)
===========================  ===================  ===================
pump codes 16, 32, 48        71, 124 with droop,  105, 107 with droop,
                             72                   85
tuning curves                115 (16 sessions)    86 (1 session)
filter                       6.7                  5.8
divider                      25.3                 21.1
control step                 5.7                  6.0
start-up                     7.9                  8.9
characterise.parameters      428                  426
cold starts, three ratios    3.8                  4.3
jitter: ring gain runs       30                   31
jitter: ring kicks           82                   66
jitter: device, bias, pump,  5                    5
edges
bench cpu_s                  551                  534
===========================  ===================  ===================

At tt the model bench is no cheaper within the scatter of the machine.
The tuning curves fell by about a quarter, because the time in a tuning
point is its transient (about 0.65 CPU-s) and not the 2 to 3 s of a deck
load. The pump sessions did not fall in these runs, although a code 16
session alone took 64 CPU-s against 76 for its three old sessions on a
quieter machine. The two kick and gain runs of the jitter estimate take
about a fifth of the bench and were not changed.

Side by side at tt
~~~~~~~~~~~~~~~~~~

The model and drift benches have no mismatch rows, so they were run
nominally. The table below gives the model bench at tt, old (tree at
commit 91fe36f) against new (working tree), ratios in order.

=======================  ===========================  ===========================
Figure                   old                          new
=======================  ===========================  ===========================
band                     8 10 12                      8 10 12
icp_code                 19 20 19                     19 20 19
vctrl_lock_v             0.9239 0.9057 0.8152         0.9236 0.9054 0.8155
lock_time_us             16.56 17.22 17.20            16.56 17.22 17.20
bandwidth_mhz            2.029 2.085 2.127            2.040 2.098 2.127
phase_margin_deg         62.04 62.02 61.99            62.04 62.01 62.00
jitter_ps                14.46                        14.41
cpu_s                    551                          534
=======================  ===========================  ===========================

The pump tables, the filter, the divider delay, the reset delay and the
start-up ratio are the same to the last digit. The droop time moved from
884 to 881 ps. The tuning frequencies moved by up to 583 ppm. The control
delay moved by +11 ps and its lag by -19 ps; the step deck is unchanged,
but its time step follows the measured frequency at the lock point, and
that fit moves by tens of picoseconds with the step. Its effect on the
rows is at most 0.01 deg.

The bandwidth rises by up to 0.6% because the old curves read vco_out,
whose fast edges put up to 3 ps on each interpolated crossing. A reference
of bands 8, 10 and 12 on n3 over 24 periods at twice the time steps lies
351 to 703 ppm above the old curves and 524 to 568 ppm above the new, so the
new curves carry a smooth bias of the time step and the old ones 350 ppm of
scatter on top. With the reference curves in the old and new tables the
sampled loops give 2.041, 2.099 and 2.128 MHz against 2.040, 2.098 and
2.127 MHz new and 2.029, 2.085 and 2.127 MHz old.

The drift bench at tt, old (tree at commit 91fe36f, run earlier on a
quieter machine) against new, is compared in the table below.

=======================  ===========================  ===========================
Figure                   old                          new
=======================  ===========================  ===========================
drift_lock_held          1 (all)                      1 (all)
drift_vctrl_v            0.8067 to 0.9983             0.8064 to 0.9982
drift_bandwidth_mhz      1.982 to 2.336               1.983 to 2.339
drift_phase_margin_deg   61.44 to 62.04               61.44 to 62.04
cpu_s                    1058                         568
=======================  ===========================  ===========================

The pump gains of codes 16 and 32 at both ends are the same to the last
digit, the tuning frequencies moved by up to 438 ppm at -40 C and 231 ppm
at 125 C, and the control delay by up to 28 ps. At 125 C the old sizing
guess sent most bands round twice (295 CPU-s of tuning); the new sweep
ran one point again.

Other corners
~~~~~~~~~~~~~

The model bench at ss and ff (``make model-params``, working tree, both
corners side by side with one block at a time) read the figures below,
against the last fresh-clone CI, ratios in order.

=======================  ==========================  ==========================
Figure                   ss new (CI old)             ff new (CI old)
=======================  ==========================  ==========================
bandwidth_mhz            2.360 2.145 2.094           2.123 2.088 2.084
                         (2.09 to 2.36)              (2.09 to 2.12)
phase_margin_deg         59.89 60.62 60.77           61.56 61.48 61.47
                         (59.9 to 60.8)              (61.5 to 61.6)
lock_time_us             16.60 16.62 17.28           16.56 17.18 16.54
                         (16.6 to 17.3)              (16.5 to 17.2)
jitter_ps                14.60 (14.61)               13.26 (13.23)
icp_code                 21 22 23 (21 to 23)         19 18 18 (18 to 19)
vctrl_lock_v             0.744 0.824 0.848           0.920 0.876 0.850
                         (0.74 to 0.85)              (0.85 to 0.92)
cpu_s                    440                         558
=======================  ==========================  ==========================

The old benches were not run at ss and ff here, so their CPU is only the
CI's (25 to 28 CPU-minutes a corner under CI's load).

Cuts measured and left out
~~~~~~~~~~~~~~~~~~~~~~~~~~

* Aligned charge from the outer cycles. The mean of the -40 and +40 ps
  charges would save a sixth of each pump transient, but it reads 0.27 to
  0.44 fC above the aligned cycle (codes 16 and 32, tt) and the reset delay
  from the later pulse of each 4 ps short, so the aligned cycle stays.
* KLU. The pump session on KLU took as long (67 against 64 CPU-s) and moved
  the pulse gain by up to 0.17%.
* Divider step. A 20 ps largest step read the divider delay 3.5 ps late
  (480.2 against 476.7 ps), so the step stays at 10 ps.
* One tuning session against sixteen. ``option temp`` in the loop costs
  nothing measurable (21.9 against 21.3 CPU-s for 28 points).

Open
~~~~

* ``characterise.parameters`` takes about 7 CPU-minutes at tt on this
  machine under load, against the 4 aimed at, and the model bench about
  9, against 7. The drift bench takes 9.5 CPU-minutes against 8. The pump
  transients (about 19 CPU-s each, 4600 time points of which a fifth are
  rejected) and the ring's kick run are the floor of the present decks.
* The jitter estimate's kick and gain runs (about 105 CPU-s a corner)
  were not touched.

Checks run
~~~~~~~~~~

``make logic-bench`` on the regenerated tables reads failures = 0,
unknown_outputs = 0 and the listed miss short_0.1pct (testbench CPU 86 s).
``python3 -m pytest -q tests`` passed (1058 tests), among them a copied
table with one digest changed, which fails naming that table, a table
without digests, and the committed tables, which pass.


9.3 Loop bench as a settling run and a check run
------------------------------------------------


Design
~~~~~~

The loop bench no longer runs the whole transistor loop for 90 reference
cycles in sign-off.  It measures the blocks at its own corner, hands over from
a cold start of pll_ctrl against that model, and then runs the two runs that
the specification allows in place of a transistor loop of over 30 minutes a
corner.

The bench runs these steps in order at each corner:

====================  =====================================================================
Step                  What it does
====================  =====================================================================
Block runs            ``characterise.parameters`` in the bench's own run folder, written
                      to ``params.json`` there; the log names the folder.
Handover              cold start of pll_ctrl against that file (band, code), lock voltage
                      from the model, control step again at the lock band, oscillator
                      gain at lock +-50 mV (bench sizing, for the model_kvco row).
Settling run          ``bench/loop_settle.spice``: bias, detector, extracted pump, filter
                      and the output buffer on transistors, the oscillator and both
                      dividers fitted at the corner (``bench/behavioural/*_fitted.spice``),
                      90 reference cycles from the 2 ns phase step.
Model comparison      the four model rows against the settling run, as before.
Check run             ``bench/loop.spice`` unchanged, every block on transistors, 10
                      reference cycles started from the settling run's final vctrl and
                      C1 with the reference at its settled phase offset from fb.
Pump bench agreement  ``pfdcp.static_phase_errors`` at the loop's code and the check run's
                      settled vctrl, minus the check run's signed static phase error.
====================  =====================================================================

``LOOP_FULL=1`` (set by ``make loop``) runs the 90-cycle transistor loop in
place of the two runs, with the same block runs, figures and plot.

Fitted oscillator and dividers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stand-ins are fitted to what the bench itself measures at its corner.

=====================  ======================================================================
Quantity               Source
=====================  ======================================================================
Tuning table           the lock band's seven tuning points of ``params.json``, with the
                       points within 20 mV of lock +-0.1 V replaced by five runs at lock,
                       +-50 and +-100 mV, taken with the loop deck's own 20 ps step and
                       30 whole periods (``d_osc``, linear between points)
Control delay and lag  ``characterise.control_step`` at the lock band (a matched line and
                       an RC in the stand-in)
vctrl load             ac admittance of the transistor oscillator's control input at lock
                       and 50 MHz (``bench/loop_settle_load.spice``), 54 fF at tt
Bias branch            a copy of the oscillator's bias diode XMB0 on ibias_vco
Divider delay          ``characterise.divider`` (477 ps at tt), kept from oscillator edge to
                       fb: div2 1 ps, half of rqb's 150 ps fall, and the output inverter's
                       own delay, measured in the settling run's short first run, come off
                       the mmd count's delay
fb driver              a copy of mmd's output inverter (XMN105, XMP105) and its 5 fF wire
                       load, driven by a bridge with rqb's edges measured in the divider at
                       tt (122 ps fall, 213 ps rise, 10 to 90%)
=====================  ======================================================================

The near-lock points take the loop deck's step because the ring's frequency
depends on the time step: at band 12 and 0.8176 V at tt it read 1000.43 MHz
with the oscillator bench's sizing (15.5 ps, 3 periods), 999.94 MHz at 20 ps
and 1000.86 MHz at 10 ps (39 periods each).  With the bench-sized table the
first check run started about 1 MHz off lock, its first fb period was 22 ps
long, and the lock rule failed.

Lock rule
~~~~~~~~~

``locked`` is 1 when the settling run meets the lock rule over its last 25
cycles (every fb period within 20 ps of 20 ns, every phase error within 50 ps
of the final value), and the check run keeps every count, every correction
and every fb period within 20 ps of 20 ns over its ten cycles.  The check
run's phase errors are not held to the 50 ps rule, because it starts at the
settling run's phase offset, which is not the transistor loop's own (section
6).

A count is right when an fb period holds exactly 20 rising oscillator edges.
A correction is right when the net detector pulse in a reference cycle (UP's
high time minus DN's within 0.4 of a period of the reference edge) has the
sign of the phase error (fb minus ref, so UP for a late fb); cycles with an
error within 10 ps are not judged, because UP and DN end a few ps apart at
the reset.  At tt all eleven cycles were judged.

Settling run's time step
~~~~~~~~~~~~~~~~~~~~~~~~

The settling deck is new, and its largest time step was chosen by a side by
side run at tt (development harness of the working tree, the same block
parameters in both, nominal; the loop bench has no mismatch samples).  The
figures agree within 1.3 ps and 0.11 points.

=================================  ==========  ==========
Figure (settling run, tt)          step 20 ps  step 100 ps
=================================  ==========  ==========
vctrl_excursion_mv                 56.50       56.53
settle_static_phase_error_ps       -91.46      -92.72
model_error_pct                    4.417       4.525
bandwidth_fit_error_pct            -3.787      -3.856
output stage delay (ps)            31.5        31.0
settling run CPU (s, loaded)       410         190
=================================  ==========  ==========

Stop and resume
~~~~~~~~~~~~~~~

The separate 60 ns run that finds the fb edges was to be replaced by a pause
in one session (``stop when time > 60n``, measure, ``alter``, ``resume``).
On a small test deck ``resume`` kept going after ``delete all``, but
``alter @ven[pwl]`` during the pause left the PWL source with a waveform
that matched neither the old nor the new values (high from 10 ns, low after
148 ns), and a PULSE source has no alterable delay.  The two-run form was
kept: the short run costs about 3 CPU-s in the settling deck and 28 CPU-s in
the transistor deck.

Results by corner
~~~~~~~~~~~~~~~~~

The table below gives every figure of the working tree's loop bench from
``signoff sim signoff/txpll.toml loop --corner C --samples 0 -j 1`` (runs
tt3, ss3 and ff2 under build/h2/), with the pump extracted from its layout and
every other block schematic.  The 90-cycle column at tt is ``make loop``
(LOOP_FULL=1, every block on transistors, same working tree), and the last
column is the fresh-clone CI of commit 488c084 (all-transistor, 90 cycles).
Each figure names its run: settling (S), check (C), both (S+C), full
transistor loop (F), pump deck (P).

=================================  ======  ======  ======  ===========  =====================
Figure                             tt      ss      ff      tt 90-cycle  CI 488c084 tt/ss/ff
=================================  ======  ======  ======  ===========  =====================
band, code                         12, 19  14, 23  9, 18   12, 19       12/14/9, 20/22/18
locked (S+C; F)                    1       1       1       1            1/1/1
vctrl_excursion_mv (S; F)          55.9    52.38   64.74   55.45        57.0/50.8/64.5
settle_static_phase_error_ps (S)   -92.32  -38.71  -120.7  (F: -91.9)   81.3/49.9/122.6 (abs)
model_error_pct (S; F)             4.18    3.59    4.675   2.393        1.31/1.08/3.11
pump_gain_error_pct (S; F)         0.2712  1.331   0.1062  0.2259       0.73/1.29/0.22
kvco_error_pct (S; F)              -0.266  0.070   -0.081  -0.314       -0.35/-0.27/0.17
bandwidth_fit_error_pct (S; F)     -3.796  -2.47   -1.726  -3.733       -3.3/-2.9/-4.3
static_phase_error_ps (C; F)       67.1    19.91   220.9   91.87        81.3/49.9/122.6
power_mw (C; F)                    2.984   2.574   3.524   2.985        2.99 (tt)
miscounted_cycles (C; F)           0       0       0       0            not printed
wrong_corrections (C; F)           0       0       0       0            not printed
check_period_miss_ps (C)           8.51    8.03    18.11   4.0 spread   --
pump_bench_agreement_ps (P-C/F)    -41.49  -54.39  +99.41  -16.31       not printed
=================================  ======  ======  ======  ===========  =====================

Every row passes at each corner but pump_bench_agreement, which misses at
all three against the mean of the check run's last errors (finding 2 below, and section 9.5 for the figure that replaced it) and is met against the
90-cycle transistor loop at tt.  The model rows now compare the model with
the settling run, whose detector, pump, filter and bias are transistors;
model_error_pct reads 3.6 to 4.7% there against 2.4% for the transistor
loop at tt, well inside 20%.  The bands and codes differ from the last CI's
because the blocks are now measured in the bench's own run (code 19 where
the committed file gave 20 at tt, as the design notes foresaw).

CPU
~~~

The table below gives the CPU of each part in seconds, from the bench's own
``cpu_s`` lines, on a machine loaded by four helpers.

=====================  ======  ======  ======  ===========
Part (CPU-s)           tt      ss      ff      tt 90-cycle
=====================  ======  ======  ======  ===========
block runs, handover   398.7   326.7   533.6   325.6
settling run           195.7   195.2   184.3   --
model comparison       20.6    24.2    24.7    26
check run              196.2   177.8   214.1   --
90-cycle transient     --      --      --      1316
pump deck agreement    13.4    16.3    15.6    15.5
whole bench (cpu_s)    824.6   740.1   972.3   1683
=====================  ======  ======  ======  ===========

Before, the loop bench took 30 to 47 CPU-minutes a corner (about 135
CPU-minutes for three corners in the last CI) without block runs of its own.
Now it takes 12 to 16 CPU-minutes a corner, of which 5.4 to 8.9 are the
block runs.

The block runs are ``characterise.parameters`` and are being made cheaper
elsewhere; the settling and check runs together take 6.2 to 6.6 CPU-minutes
a corner against the 8 aimed at, and 22 to 47 CPU-minutes for the 90-cycle
transistor loop they replace.  The block runs use that function's own four
worker processes, so each bench run had four ngspice processes for its first
few minutes.

Findings
~~~~~~~~

8.1 The check run does not start at the transistor loop's own frequency.
The check run starts from the settling run's filter voltages and phase
offset.  The fitted oscillator matches the transistor ring measured alone
with the loop deck's step, but in the loop the ring runs a few hundredths of
a percent off it, a different way at each corner.  Its phase errors then
move over the ten cycles by +27 ps at tt, +17 ps at ss and -107 ps at ff
(-94 to -67, -39 to -18 and back to -22, -122 to -229 ps), and its fb periods come within 8.5,
8.0 and 18.1 ps of the 20 ps rule.  The check run's static phase error,
the mean of its last five errors as the lock rule defines it, is therefore a
moving value: 67.1 ps at tt against 91.9 ps from the 90-cycle transistor
loop, 19.9 ps at ss against 49.9 ps, and 220.9 ps at ff against 122.6 ps in
the last CI.  Two causes were
found and fixed on the way: the near-lock table first came from the
oscillator bench's sizing (0.05% off at 20 ps, first fb period 22 ps long),
and the filter nodes first started from the record's last values, 10 ns after
a pump pulse, 0.4 to 0.8 mV apart.  What is left is not found.  Runs of the
settling deck with a transistor oscillator hanging on vctrl, on its own bias
or on the shared one, moved the phase over 20 cycles exactly as without it
(-97 to -106 ps in all three), so the oscillator's control input and bias
load are not the cause.

8.2 pump_bench_agreement is met against the settled loop and missed
against the check run.  The pump deck reads -108.6 ps at tt (code 19,
0.820 V).  The 90-cycle transistor loop reads -91.9 ps after 90 cycles
(still moving by about 1.5 ps a cycle) and the settling run -92.3 ps, which
give -16.3 and -16.3 ps.  Against the check run the row reads -41.5 ps at
tt, -54.4 ps at ss and +99.4 ps at ff, and misses.  The row is as the task
set it (against the check run); it needs either a check run that starts at
the transistor loop's frequency (for example vctrl corrected by the ring's
frequency measured under the settling run's vctrl waveform), or the
settling run's static phase error as the loop's own, which is a decision for
the team.

8.3 The 90-cycle transistor loop is not settled at its end either.  Its
last 25 phase errors at tt run from -48 to -95 ps, so the locked rows'
"static" phase error of 91.9 ps is a value on a slow tail of the loop's zero
(R C1 of about 0.5 us).  The settling run's tail is the same: continued for
20 more cycles from its end it moved from -97 to -106 ps.

Runs
~~~~

These runs were made, all of the working tree as it stood at the time:

- ``signoff sim signoff/txpll.toml loop --corner tt|ss|ff --samples 0 -j 1
  --out build/h2/{tt3,ss3,ff2}``: the results by corner above.  Earlier runs
  tt1 and ss2 had the filter nodes started from the record's last values
  (tt1 check run static 56.3 ps, agreement -52.2 ps; ss2 2.0 and -76.6 ps);
  ss1 failed on a near-lock run sized from the oscillator bench's guess (29
  of 30 periods), which is now sized from the measured curve; ff1 was
  stopped and rerun as ff2.
- ``make loop CORNER=tt``: the 90-cycle transistor loop, which also drew
  doc/lock_transient.png.  ss and ff were not run with LOOP_FULL=1.
- Development runs of the bench's functions with copied block parameters
  (build/h2/dev) for the step side by side and the first check runs, and
  three diagnostic decks (build/h2/diag) for finding 1 above.
- ``python3 -m pytest -q tests/test_loop.py``: 30 passed; the whole suite, ``python3 -m pytest -q tests``, 1058 passed at 17:50.


9.4 Output clock at every rate, divider and start-up benches
------------------------------------------------------------


Output clock bench (DR-23)
~~~~~~~~~~~~~~~~~~~~~~~~~~

What changed
^^^^^^^^^^^^

The clkout bench now runs in one ngspice session a seed. The deck
(``bench/clkout/clkout.spice``) holds the oscillator, div2 and clkbuf into
100 fF in the same instance order as before, so the mismatch draws of each seed
are those of the old bench. Its control section first walks the band sources
with ``alter`` between short runs at the 0.85 V preset until two neighbouring
bands straddle each of 1.0, 0.9 and 0.8 GHz, and picks the nearer band on a log
scale, as ``nearest_band`` and pll_ctrl's search do. Each picked band then runs
at vctrl 0.65 and 1.05 V. The search run of the 1.0 GHz band is also the old
single point (1.0 GHz band at 0.85 V), where the buffer power is read, so no
run is repeated. ``bench/clkout/search.spice`` is no longer used and was
removed.

The driver measures every search waveform again in Python and fails the run
when those frequencies give a different band than the deck picked. The search
now runs on the loaded oscillator (div2 and clkbuf attached), as in the top,
where the old search ran the bare ring. At tt seed 1 band 12 read 1.0253 GHz
loaded against 1.025 GHz bare, and the 1.0 GHz band picked nominally at tt, ss
and ff and at tt seeds 1 and 2 is the one the old bench picked.

The run settings changed as follows. The ring's period and duty hold from its
first period after the kick, within a beat against the time step of 0.4 ps
and 0.02 points (per-period table of the old deck, tt seed 1), so settling
went from 3 to 2 ns and the stop from 13 to 7 ns. The
time step went from 10 to 12.5 ps (80 steps a period at 1 GHz), and the deck
uses ``.option klu``. Every duty moved by at most 0.02 points against a 10 ps,
8 ns run of the same session (tt seed 1, seven points).

Signoff accepts only one value a sample for the statistic row
duty_cycle_3sigma: a first version that printed all seven ``duty_pct`` values
left that row "not measured" (``signoff sim`` at tt, two seeds). The bench now
prints one ``duty_pct`` a run, the point farthest from 50%. The limits are 46
and 54%, symmetric about 50%, so the plain row duty_cycle judges exactly
what it would judge on all seven values. Every point is also printed under its
own name, ``duty_pct_<rate>mhz_<vctrl>mv``, with ``osc_duty_pct_...`` and
``f_clk_ghz_...``. The 3sigma statistic on the worst point of each seed is
pessimistic where the worst point changes side of 50% from seed to seed (tt):
with two tt seeds it read 54.3%, from values of 49.42 and 51.28%.

The buffer power is now integrated over the run and read at the clk_out edges
by interpolation. The old window cut at the nearest time points moved the
figure by about 1% with the window length (0.6775 to 0.6956 mW for windows of
3 to 10 periods, tt seed 1); the new reading is 0.6965 mW for every window of 3
to 10 periods.

Side by side at the old single point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table compares the old bench (``signoff sim`` of git HEAD at tt, nominal
and seeds 1 and 2) with the new session's run of the 1.0 GHz band at 0.85 V
(``signoff sim`` of the working tree). All figures are schematic.

========== ============ ============ ========== ============ ============ ========== ==========
Run        old duty (%) new duty (%) difference old power    new power    old cpu_s  new cpu_s
========== ============ ============ ========== ============ ============ ========== ==========
tt nominal 50.64        50.637       -0.003     0.6862 mW    0.6874 mW    6.1        12.2
tt seed 1  50.01        49.993       -0.017     0.6936 mW    0.6965 mW    7.4        13.3
tt seed 2  50.96        50.959       -0.001     0.6720 mW    0.6772 mW    7.7        16.9
ss nominal 48.61        48.617       +0.007     0.6187 mW    0.6219 mW    9.5        9.3
ff nominal 51.12        51.097       -0.023     0.7347 mW    0.7372 mW    7.2        13.1
========== ============ ============ ========== ============ ============ ========== ==========

The old run at tt seed 1 printed 50.01; the old deck run again by hand on
that seed's header gave 50.009. The power differs by the change of
measurement in 1.1. CPU times were taken on a machine shared with other runs
(load 5 to 6 on 8 cores), and the same run repeated by hand varied by up to
30%. Over the 16 ss seeds the new session took 8.1 to 10.2 CPU-s.

The six points
^^^^^^^^^^^^^^

The table gives the duty of clk_out at each rate and control voltage,
nominal, from ``signoff sim`` of the working tree (schematic).

=========== ======== ========= ========= =========
Rate        vctrl    tt (%)    ss (%)    ff (%)
=========== ======== ========= ========= =========
1.0 GHz     0.65 V   50.236    48.577    50.452
1.0 GHz     1.05 V   50.985    48.581    51.701
0.9 GHz     0.65 V   50.161    48.875    50.249
0.9 GHz     1.05 V   50.904    49.087    51.416
0.8 GHz     0.65 V   50.143    49.140    50.163
0.8 GHz     1.05 V   50.845    49.531    51.269
1.0 GHz     0.85 V   50.637    48.617    51.097
=========== ======== ========= ========= =========

The bands picked were 12, 10 and 8 at tt, 14, 13 and 11 at ss and 9, 7 and 5
at ff for 1.0, 0.9 and 0.8 GHz.

With 16 seeds at ss (``signoff sim ... clkout --corner ss --samples 16``) the
points read as follows (sample standard deviation; schematic).

======================= ======= ======= ======= ======= ==============
Point                   min (%) max (%) mean    std     mean - 3 std
======================= ======= ======= ======= ======= ==============
1.0 GHz at 0.65 V       46.597  49.991  48.429  1.072   45.213
1.0 GHz at 1.05 V       46.185  50.175  48.359  1.239   44.643
0.9 GHz at 0.65 V       47.163  50.163  48.752  0.957   45.880
0.9 GHz at 1.05 V       47.075  50.511  48.906  1.077   45.675
0.8 GHz at 0.65 V       47.737  50.280  49.040  0.837   46.529
0.8 GHz at 1.05 V       47.938  50.769  49.366  0.922   46.601
1.0 GHz at 0.85 V       46.428  50.123  48.431  1.156   44.965
printed duty_pct        46.180  50.770  48.447  1.399   44.249
======================= ======= ======= ======= ======= ==============

Pooled over both control voltages, 1.0 GHz reads 46.18 to 50.17% (mean 48.39,
std 1.14, mean - 3 std 44.97), 0.9 GHz 47.07 to 50.51% (48.83, 1.01, 45.81)
and 0.8 GHz 47.74 to 50.77% (49.20, 0.88, 46.56). The row duty_cycle is met
at ss with 0.18 points to spare (46.18% at the 1.0 GHz band and 1.05 V,
sample 10). duty_cycle_3sigma, a stretch row, reads 44.25% and is missed. The
1.0 GHz point at 0.85 V reproduces the figures of the last CI at ss (46.42 to
50.12%, mean minus three deviations 44.96%) because the draws are the same.
The miss belongs to the duty design (a buffer threshold that tracks the
process, or a duty corrector), which was not part of this work. The 16-seed
runs at tt and ff were not made.

Divider bench
~~~~~~~~~~~~~

What changed
^^^^^^^^^^^^

Each run used to leave out one whole fb period after the operating point
and count the next four, with a stop of 6.3 fb periods. The new runs leave out
the fb edges of the first four input periods and count the four fb periods
that follow the first fb edge after them, with a stop sized for the latest
that first edge can come (one fb period after the guard) plus two input
periods and 1.5 ns of divider delay. The stop falls at 0.8 of a source
period, because a stop on a source corner gave two time points at one time in
a first try (the bench then failed on a time column that was not strictly
increasing). The ratios, frequencies (0.4, 1.2 and 2.0 GHz), the four counted
periods at each, the driver, the loads and the time step are unchanged, and
the deck is the committed one. ``make divider-check`` and the search behind
``DIVIDER_SEARCH=1`` use the same run.

Three other cuts were tried and dropped:

* One transient a ratio over the three frequencies: ngspice holds one
  maximum step for a transient, so the 0.4 GHz segment would run at the
  2 GHz step (five times the steps), or the 2 GHz segment at a step that
  moves fb edges. A 100 ps step at 0.4 GHz moved every fb edge by 30 ps,
  and a 20 ps step at 2 GHz by 1.9 ps.
* ``.option bypass=1`` left the fb edges within 0.01 ps at 2 GHz, but its CPU
  saving could not be told from the machine's noise (24.7 against 25.1 CPU-s
  at best of three alternating runs, and 304.1 CPU-s for a whole tt run with
  it against 245.6 without), and in the start-up deck it moved the start
  error from 0.19 to 50.7%. It was not kept anywhere.
* ``reltol=2e-3`` did not reduce the Newton iterations (22976 against 23093).

Device evaluation is about 70% of the divider's analysis time (``rusage all``
at tt, ratio 16 at 2 GHz: 14.3 of 20.1 s of load), and every input period
costs about 60 time points at every frequency, so the CPU follows the
number of input periods simulated, which the counted periods fix.

Side by side
^^^^^^^^^^^^

The table compares ``signoff sim`` of git HEAD with ``signoff sim`` of the
working tree (schematic, nominal; the bench has no mismatch rows).

====== ============== ============== =========== =========== ===================
Corner old miscounts  new miscounts  old cpu_s   new cpu_s   time points old/new
====== ============== ============== =========== =========== ===================
tt     0              0              245.6       226.5       63094 / 54991
ss     0              0              265.5       184.4       62412 / 54403
ff     0              0              426.3       226.9       66065 / 57571
====== ============== ============== =========== =========== ===================

The total of time points over the nine runs fell by 13%, which is the
structural saving. The CPU figures carry the noise of the shared machine.

Fault check
^^^^^^^^^^^

``make -s divider-check`` was run in a copy of the working tree (without
``build/``) with ``tests/faults/div_q_pullup_length.patch`` applied: it printed
"4 of 4 fb periods miscounted" for ratios 16, 18 and 20 at 2.0 GHz and exited
with an error (86.6 CPU-s). In a clean copy it printed "counts right" for all
three and exited 0 (76.3 CPU-s).

Start-up bench
~~~~~~~~~~~~~~

What changed
^^^^^^^^^^^^

A case that is sized to stop after the windows its error needs now pauses
there in ngspice (``stop when time >``) and, when the fast-start window has not
opened and closed before the start of its last window, resumes to all ten
windows in the same session. The old bench ran such a case again from the
start with all windows, which happened for ramp_1u_pd at every corner (it
never opens at tt and ss and closes at 2.61 us at ff). The driver still runs a
case again when its own reading of the waveform disagrees with the deck's.

ngspice ends a paused run with "doAnalyses: pause requested" or, in some runs,
"doAnalyses: Too many iterations without convergence" although the run is
sound (pd_0u3 at tt). Both lines are accepted only directly after the line
that names the stop condition, and the run's last time point must be the
pause or the full stop, else the run fails.

Shorter windows were tried and dropped. A 12 ns window with 4 ns of skip moved
the case errors by up to 0.046 points, and a 14 ns window with 4 ns of skip by
up to 0.055 points (ramp_100u), against the 0.02 points allowed.

Side by side
^^^^^^^^^^^^

The table gives every figure of ``signoff sim`` of git HEAD and of the working
tree (schematic, nominal).

====================== ========= ========= ========= ========= ========= =========
Figure (%)             tt old    tt new    ss old    ss new    ff old    ff new
====================== ========= ========= ========= ========= ========= =========
pd_0u3                 0.1443    0.1443    0.2942    0.2942    0.07301   0.07301
pd_1u                  0.1878    0.1878    0.2835    0.2835    0.08727   0.08727
pd_3u                  0.1448    0.1448    0.2914    0.2914    0.09182   0.09182
pd_10u                 0.1471    0.1471    0.2964    0.2964    0.08854   0.08854
ramp_1u                0.1458    0.1458    0.2787    0.2787    0.08551   0.08551
ramp_100u              0.02219   0.02219   0.2739    0.2739    0.03605   0.03605
ramp_1u_pd             0.1615    0.1682    0.2754    0.2754    0.09692   0.09963
ramp_100u_pd           0.1872    0.1872    0.3358    0.3358    0.07114   0.07114
start_error_pct        0.1878    0.1878    0.3358    0.3358    0.09692   0.09963
start_error_pd_low_pct 0.1458    0.1458    0.2787    0.2787    0.08551   0.08551
started                1         1         1         1         1         1
cpu_s                  137.8     120.8     155.9     111.6     150.0     115.1
====================== ========= ========= ========= ========= ========= =========

ramp_1u_pd moved by 0.0067 points at tt and 0.0027 points at ff (where
start_error_pct follows it), and not at ss, because the resumed run holds one
more time point (the pause) than the old second run. Every other figure is
unchanged. The CPU per case at tt (a run by hand of the working tree on the
signoff folder's header) was 11.0, 11.0, 11.3 and 13.4 CPU-s for the four
pulses, 16.7 and 20.4 for the ramps with pd low and 16.8 and 12.2 for the ramps
with pd held, 112.8 CPU-s in all. The windows (16 ns of running ring each, 59
of them at tt) are most of it.

Search above the span
^^^^^^^^^^^^^^^^^^^^^

The search behind ``make divider-limit`` was run as ``DIVIDER_SEARCH=1 signoff
sim signoff/txpll.toml divider --corner tt --samples 0`` with its own run
folder (the make target itself was not run, since it writes into a shared
folder). It gave 3.6 GHz for ratios 16, 18 and 20, none limited by the
driver, and no miscount in the span (315.8 CPU-s, schematic). The same search on git HEAD gave
the same figures (415.2 CPU-s).

Runs not made
~~~~~~~~~~~~~

The 16-seed clkout runs at tt and ff, the crossings, and a whole ``signoff
run`` were not made. CPU figures are single runs on a shared machine.

9.5 Static phase error of the check run
---------------------------------------

The check run's phase errors still move over its ten cycles (section
9.3), so the mean of its last five errors was not the loop's static phase
error: at tt it read -67.1 ps where the settling run read -92.3 ps and the
pump-and-detector deck -108.6 ps at the same code and control voltage. The
check run now reads the static phase error as the zero of the net charge
into the filter a cycle (C1 and C2 times the change of their voltages over a
reference period that starts a quarter period before the reference edge,
where the pump is idle) against the phase error at that edge, from a
straight line through cycles 2 to 10. This is the pump-and-detector bench's
own definition of its zero. The loop bench at tt (``signoff sim`` of the
working tree that became commit a6d3191) read a zero of -119.4 ps with a
slope of 65.2 uA, against -108.6 ps from the pump deck, so
pump_bench_agreement reads +10.8 ps. The errors of those cycles span -94 to
-67 ps, so the zero is extrapolated by about 25 ps, and the slope lies below
the 93.1 uA pulse gain that the pump deck measures at lock. The figure is
therefore good to about 10 ps at tt. The check run's last error stays in
the log as check_end_phase_error_ps.


9.6 Pump extraction with merged fingers
---------------------------------------

Magic extracts every finger of the pump's unit arrays as a device of its
own, 365 transistors where the schematic has 67 lines, and about 60% of the
CPU of every run that holds the pump went to those devices. ``make
extract`` now writes the pump's extraction (``signoff extract`` on the
pump's own configuration, wiring capacitance only) with its parallel fingers
merged by ``layout/merge.py``: fingers with the same gate, bulk, model,
width and length, whose drain and source join the same two nets, become one
device with m and mult set to their count and the mean of their junction
areas and perimeters. The 365 transistors become 71, and every capacitor and
resistor of the extraction is kept. The txpll configuration simulates this
netlist. The pump's own configuration still signs off Magic's netlist as
extracted.

The kit scales each device's mismatch by 1 / sqrt(l w mult), so a merged
device has the spread of its fingers' sum, but one draw in place of one per
finger. The seeds therefore draw other values than before. The nominal
figures of the pump-and-detector bench are unchanged within the tolerances
of section 9 (``signoff sim`` of commit 5a97ae1 and of its parent at tt,
ss and ff, extracted pump, every other block schematic). The zero at
1.05 V lies a few ps from the bend of the net charge at zero offset, and the
same deck read it at -18.7 and -23.2 ps in two runs of the parent at tt, so
its differences are within the deck's own spread.

The table gives the nominal figures side by side.

========= ====================== ============= ============= ==============
Corner    Figure                 before merge  after merge   difference
========= ====================== ============= ============= ==============
tt        zero at 0.48 V         -344.4 ps     -343.7 ps     +0.7 ps
tt        zero at 0.65 V         -222.3 ps     -222.1 ps     +0.2 ps
tt        zero at 0.85 V         -90.2 ps      -90.2 ps      0.0 ps
tt        zero at 1.05 V         -23.2 ps      -20.4 ps      +2.8 ps
tt        zero at 1.34 V         +163.2 ps     +163.2 ps     0.0 ps
tt        spur, worst window     -51.34 dBc    -51.34 dBc    0.00 dB
tt        pulse gain, code 16    84.8 uA       84.6 uA       -0.24%
tt        pulse gain, code 48    162.9 uA      162.7 uA      -0.12%
ss        zero at 0.48 V         -400.5 ps     -400.4 ps     +0.1 ps
ss        zero at 1.34 V         +440.7 ps     +440.8 ps     +0.1 ps
ss        pulse gain, code 16    69.3 uA       69.6 uA       +0.43%
ss        spur, worst window     -51.68 dBc    -51.68 dBc    0.00 dB
ff        zero at 0.65 V         -230.7 ps     -230.7 ps     0.0 ps
ff        pulse gain, code 16    103.5 uA      103.8 uA      +0.29%
ff        spur, worst window     -51.10 dBc    -51.09 dBc    +0.01 dB
========= ====================== ============= ============= ==============

Every DC current read the same to 0.1 uA at every corner. A nominal
pump-and-detector run took 126.8 CPU-s before and 62.0 CPU-s after at tt,
and the two tt seeds 154 to 158 CPU-s before and 69 to 77 CPU-s after, run
side by side.

9.7 Loop bench at pump codes 16 and 32
--------------------------------------

The loop bench measures its pump table at codes 16 and 32 only, as the drift
bench does. The logic trims the loop to codes 19, 23 and 18 at tt, ss and
ff, and the model reads every code from 16 to 32 from the rows of 16 and 32
alone, so the row of code 48 never reached a loop figure. A cold start that
sets a code outside the measured ones fails the run and names the code
(``characterise.check_codes``, shared with the drift bench). Two pairs of
runs at tt (``signoff sim`` of commit 5a97ae1 and of the working tree,
nominal, each pair at the same time) gave the same band, code, lock voltage
and every printed figure to the last digit. The parameter files differ only
by the row of code 48. The bench took 468 and 474 CPU-s before and 424 and
455 CPU-s after.

9.8 Oscillator runs near lock
-----------------------------

The fitted oscillator's table near lock and the oscillator gain at lock were
measured with the oscillator bench's sweep deck, whose run list wrote vctrl
with two decimals, while the table stored the frequencies at the unrounded
voltages. At tt the lock lies at 0.8188 V and the runs were made at 0.82 V,
so the table read 442 ppm fast at lock (554 ppm fast at ss, 973 ppm slow at
ff). The settling run locked on that table, and the transistor ring of the
check run then ran off lock by as much, which accounts for most of the walk
of section 9.3 and for the 18.3 ps period miss at ff. These runs now write
their voltages to 1 uV, so every deck, result and table entry holds the
voltage that was run. The oscillator bench keeps its 10 mV points, and its
decks are byte-identical.

With the walk gone at ff the check run's phase held within 1 ps, where a
straight line through charge and phase error has no defined slope (one run
fitted 430 uA against 112 uA of pulse gain). Where the errors spread less
than 10 ps, the zero of the net charge now takes the pump's pulse gain at
lock as its slope. The table compares the loop bench before and after the
voltage change (``signoff sim`` of the working tree at tt, ss and ff,
nominal, each pair at the same time, before the slope rule).

======================== ========= ======== ========= ======== ========= ========
Figure                   tt before tt after ss before ss after ff before ff after
======================== ========= ======== ========= ======== ========= ========
model_error_pct          4.225     1.503    3.545     2.124    4.718     2.073
bandwidth_fit_error_pct  -3.798    -2.652   -2.437    -1.216   -1.629    -2.894
check_period_miss_ps     9.24      4.86     8.23      7.43     18.34     1.12
check errors, first (ps) -96       -91      -40       -34      -121      -122
check errors, last (ps)  -67       -113     -22       -89      -229      -122
static_phase_error_ps    119.2     110.8    82.5      83.6     123.3     122.0
pump_bench_agreement_ps  +10.6     +2.6     +8.2      +9.8     +1.8      -0.2
power_mw                 2.984     2.986    2.574     2.575    3.524     3.522
======================== ========= ======== ========= ======== ========= ========

At tt and ss the phase still moves, now towards the transistor loop's own
zero, because the settling run has not reached its zero after 90 cycles
(finding 8.3 of section 9.3) and because the check run starts both filter
nodes at vctrl's mean, which lies above C1 by the drop of the remaining pump
current across R (0.44 mV at tt, 1.2 mV at ss). Starting both nodes at C1
cut the walk to 13 ps at tt and 21 ps at ss in a trial copy. That change was
not made, and the zero of the net charge stays the check run's static phase
error.

9.9 Model and drift benches without repeated runs
-------------------------------------------------

The three cold starts of the model and drift benches now run as the three
cases of one logic simulation, each from reset with a new plant as in the
logic bench. The jitter estimate sizes its gain runs from the measured
tuning curve at the lock point, leaves out the n3 kick train and the stage
symmetry that only the stand-alone ring noise report uses, and places its
kicks two cycles apart, each delay read one cycle after its kick.
``characterise.pump_gains`` and ``bench/model/gain.spice`` were removed. The
model bench at tt (``signoff sim`` of commit 5a97ae1 and of the working tree,
nominal, at the same time) gave the same bands, codes, lock voltages, lock
times, bandwidths and margins to the last digit, and a jitter of 14.4098
against 14.4120 ps. It took 277 against 327 CPU-s. A divider deck that ended
at the first fb edges it needs saved 8 CPU-s a characterisation, but failed
at ss, -40 C and 1.71 V, where the slow copy's first rise came before two
fast input edges, so it was not kept.

Two cuts were measured and left out. Sizing the drift ends' tuning runs from
a better guess moved their frequencies by up to 272 ppm through the time
step, which flipped one trim code at 125 C. A settling time of 2 ns in place
of 3 ns in the tuning runs held 12 points within 15 ppm but would change
every parameter file.

10. Drift and duty over temperature and supply
==============================================

10.1 Drift rows at every corner
-------------------------------

The drift bench now trims the loop at one end of temperature and supply
together and runs it at the other, at tt, ss and ff (DR-20). The ends lie on
the diagonal of -40 to 125 C and 1.71 to 1.89 V over which the ring moves
most at fixed codes in the oscillator bench's drift table: -40 C at 1.89 V
and 125 C at 1.71 V at tt, and -40 C at 1.71 V and 125 C at 1.89 V at ss and
ff, where the other diagonal moves band 8 by 1.2 and 2.1% against 5.6 and
7.2%. Each end runs the whole characterisation with the corner header's
temperature and supply changed, and the bench's supply for its own
thresholds. The trim at -40 C and 1.89 V sets code 15 at tt, below the pump
table's code 16, so the ends measure codes 8, 16 and 32.

The table gives the rows at each corner (``signoff sim`` of the working tree
that became commit a850df6, nominal, model from blocks measured at each end).

====== ============= ================ ================ ==================
Corner drift_lock    drift_window (V) drift_bandwidth  drift_phase_margin
====== ============= ================ ================ ==================
tt     held          0.794 to 0.960   1.53 to 2.78 MHz 61.3 to 61.8 deg
ss     held          0.697 to 0.989   1.45 to 3.09 MHz 57.7 to 61.9 deg
ff     held          0.614 to 1.211   1.67 to 3.17 MHz 59.1 to 61.3 deg
====== ============= ================ ================ ==================

**Bandwidth over temperature and supply.** Lock, the control window and the
margin hold at every corner, but the bandwidth leaves 1.5 to 2.5 MHz at each
one. The trims at the two ends set codes 15 and 23 to 25 at tt and 11 to 13
and 21 to 23 at ss, so the pump current and the oscillator gain at fixed
codes move the loop gain by up to 1.6 times between the ends. With the
temperature alone at tt the row read 1.98 to 2.34 MHz. No design change has
been made for it yet, and the row stands in ``signoff/pending``.

pfdcp's drift points are now the widest control voltages that these rows
reach at any corner, 0.614 and 1.211 V at ff, widened by 50 mV to 0.56 and
1.27 V. The static phase error there reads up to 348.7, 398.6 and 331.2 ps
over 16 seeds at tt, ss and ff (``signoff sim`` of commit 29a8904), against
up to 491.9 ps at 0.48 and 1.34 V before.

10.2 Output buffer at three standard deviations
-----------------------------------------------

**Buffer mismatch at ss (DR-23).** The clkout bench missed duty_cycle_3sigma
at ss (44.25%), because the buffer's own mismatch gave about 0.9 points of
standard deviation there, against 0.33 for the ring's tap (32 buffers on one
ring, design runs). Nearly all of it came from the 0.84 um input stack, about
24 mV of threshold spread in the kit's model, which fell slowly on purpose to
take out the corner shift. The 3.2 um drive pull-up and the 2.4 um output
pull-down gave most of the rest.

**Ring duty over the corners.** Without mismatch the tap's duty at the 1.0
and 0.8 GHz bands and both ends of the lock region reads 49.3 to 50.0% at tt,
50.2 to 50.9% at ss, 47.7 to 48.6% at ff, 49.3 to 49.9% at ss_cold, 50.6 to
51.3% at ff_hot, 51.1 to 51.6% at ss_lowrc and 45.3 to 46.9% at ff_highrc. It
follows the supply, the temperature and the R and C corner, and hardly the
process. A buffer of balanced stages of 4 um and more shifted every corner
by -1.0 to -1.5 points and passed this spread on. No buffer without a
resistor can tell ff from ff_highrc.

**Tracking delays.** A long input stack (L = 0.5 um) cut its mismatch
fivefold but tripled the temperature tracking (-8.0 points at ss, +2.7 at
ss_cold). Fix: the input gate's rise passes a res_high_po, the merge pull-up
is a 15/0.5 um PMOS and the drive pull-down a 2.6/0.5 um NMOS, all large
devices. The output then falls later at high R, rises later at 1.71 V and
rises later hot.

**Resistor head mismatch.** With a 0.35 um res_high_po of l = 1 um the
buffer's spread at ss was 0.70 points, against 0.25 without the resistor,
because the poly head carries about 9% mismatch at that width. Fix: 1.41 um
wide and 5.3 um long (1.5 kOhm at tt), 0.34 points.

**Duty gain of the merge gate.** With the merge pull-up at L = 0.69 um its
gate loaded sel_in with about 90 fF. sel_in reached only 92% of the supply at
1.06 GHz at ss, and the output duty moved 1.30 points per point of input
duty. Fix: L = 0.5 um and a 6 um input PMOS, which gives 1.09 at ss and 1.00
at ff (1.14 at ss before).

The table gives the worst of the clkout bench's points over 16 seeds
(``signoff sim`` of the working tree that became the commit of the new
buffer, schematic): minimum, maximum, mean, standard deviation and the mean
less and plus three deviations.

========= ====== ====== ====== ===== ========= =========
Corner    min    max    mean   std   mean-3std mean+3std
========= ====== ====== ====== ===== ========= =========
tt        49.11  51.75  51.10  0.61  49.28     52.92
ss        49.51  52.13  51.39  0.60  49.59     53.19
ff        47.96  50.90  49.55  0.88  46.90     52.19
ss_cold   49.01  52.19  51.39  0.74  49.17     53.61
ff_hot    48.22  49.60  49.10  0.36  48.03     50.18
ss_lowrc  48.49  50.60  49.50  0.51  47.97     51.04
ff_highrc 46.86  51.42  48.72  1.13  45.34     52.10
========= ====== ====== ====== ===== ========= =========

duty_cycle_3sigma is met at tt, ss and ff, and duty_cycle at the four
crossings. The three-sigma figure at ff_highrc is not a row there, and reads
45.34% because its worst point lies on either side of 50% from seed to seed.
The buffer draws 0.893 mW at tt (0.683 mW before), and its rise and fall into
100 fF at ss are 77 and 81 ps (unit deck). The divider bench at ss read no
miscount with the new buffer as its load.

**Planted fault.** The buffer's planted slip draws the merge pull-up XMP10 at
0.15 um, the kit's minimum and the length of the merge gate's NMOS, in place
of 0.5 um, while XMP11 keeps 0.5 um. With the clock selected, mux and then
clk_out rise early, and the duty climbs. ``make clkbuf-check`` runs the
clkout bench's deck at tt without mismatch, on the schematics of the
oscillator, div2 and clkbuf, and holds the duty at each of its seven points
to the duty_cycle row, in about 15 CPU-s. Without the slip the duty reads
50.15 to 51.10%, and with it 54.73 to 58.04%, over the row at every point
(``make clkbuf-check`` on a copy of the working tree and on a patched copy).
In design runs of the same deck at ss, ff and the four crossings the slip's
worst point lay over 54% as well, and so did those of two other slips that
were tried (XMN14 at L = 0.15 um and XR6 shorted, the latter below 46%).

10.3 Lock claim on the regenerated tables
-----------------------------------------

**Lock claimed with the end band 0.5% short.** On the model tables
regenerated for the merged pump extraction and the new buffer (commit
021f39e), the logic bench's case short_0.5pct failed in the fresh-clone
``.ci/run`` of that commit: the loop slips one cycle in about 236, more than
the cycles that claim lock, so lock was claimed once and held 98 cycles
until the slip cleared it. On the earlier tables it slipped sooner and never
claimed. The cause is that of short_0.1pct (DR-8). No fix is made yet, and
the case stands as a listed miss in ``signoff/pending``.

10.4 Loop gain over temperature and supply
------------------------------------------

**Where the gain moves.** In the fresh-clone ``.ci/run`` of commit 9a81751
the drift bandwidth reads 1.53 to 2.82 MHz at tt, 1.45 to 3.17 MHz at ss and
1.67 to 3.17 MHz at ff, while lock, the control window (0.614 to 1.156 V) and
the margin (at least 57.4 deg) hold. The loop gain Icp x R x Kvco moves by
1.3 to 1.5 times between the ends of a corner, and nearly all of it comes
from the supply. The pump gives Icp x R in proportion to vdd by design, 10.5%
over 1.71 to 1.89 V. Kvco rises much faster with vdd. A design run of the
oscillator at tt (schematic, band 8, ring node, a deck that is not kept) read
277 and 323 MHz/V at -40 C and 1.71 and 1.89 V, and 260 and 336 MHz/V at 125
C, so Kvco goes about as vdd squared and hardly moves with temperature at a
fixed supply. The slope of the V-to-I share changed by 6% over the same four
ends. The ring itself runs faster for its current at a higher supply, and the
drift correction lowers the fixed current to hold the frequency (149 to 121
uA at -40 C, 97 to 73 uA at 125 C). The ring's slope per unit current rises
as its current falls, so the correction that holds the frequency at fixed
codes raises Kvco with the supply.

**Design studies.** Each study rescales the pump tables of the drift bench's
two ends by (vdd / 1.8 V) to the power (n - 1), so that Icp x R follows vdd
to the power n, lets pll_ctrl trim the loop at each end against that model,
and runs it at the other end with the same codes (``make drift-study`` on the
drift run folders of the fresh-clone ``.ci/run`` of commit 9a81751, model
only, every other block as measured). n = 1 reproduces the bench's figures.
The table gives the drift bandwidth in MHz.

==========================================  ==============  ==============  ==============
Study                                       tt              ss              ff
==========================================  ==============  ==============  ==============
n = 1, as built                             1.53 to 2.82    1.45 to 3.17    1.67 to 3.17
n = 1, TRIM_TARGET 66 (trim with room)      1.41 to 2.50    1.32 to 2.84    1.55 to 2.94
n = 0, Icp x R independent of the supply    1.70 to 2.52    1.59 to 2.78    1.82 to 2.86
n = -1                                      1.90 to 2.24    1.74 to 2.56    2.01 to 2.64
n = -1, TRIM_TARGET 69                      1.79 to 2.10    1.68 to 2.40    1.91 to 2.50
n = -2                                      2.01 to 2.41    1.99 to 2.35    2.16 to 2.44
==========================================  ==============  ==============  ==============

1. A trim target with room. The spread at ss, 3.17 over 1.45, is 2.2 times,
   where the row allows 1.67, so no target can hold it. A target of 66
   instead of 74 lowers every figure by about 10% and misses at both ends.
2. A pump current that does not follow the supply (n = 0), as a reference
   of a gate voltage at its zero temperature coefficient would give. It
   misses at every corner, by up to 0.36 MHz at ff.
3. A pump current that falls with the supply. With n = -1 the row misses by
   0.06 MHz at ss and 0.14 MHz at ff, and with the target lowered to 69 it
   reaches 2.500 MHz at ff, with no margin. With n = -2 it holds at every
   corner with at least 0.06 MHz of margin.

The studies are of the model, with the pump's law imposed on its tables, and
no circuit gives n = -2 here. Such a law needs a reference that is
independent of the supply and of temperature, which the IP does not have. The
bias is a beta multiplier, and every other voltage is a share of vdd. A ring
on a regulated supply from such a reference would take the supply out of Kvco
and of the drift at fixed codes. With the pump as built the loop gain would
then follow vdd as in the study n = -1, which still misses at ss and ff, so
the pump's current would also have to stop following the supply, which the
study n = -2 stands for. Neither is built, and the row stays in
``signoff/pending``.

**Tracking in lock.** Tracking of the pump code was considered and not
built. A locked type-II loop settles to the same state whatever its gain, so
pll_ctrl can read the gain only from the loop's response to a disturbance,
for instance a divider phase step of one oscillator period. At 1 GHz that is
a 1 ns step of the output phase, half a unit interval at 2 Gb/s, and reading
the response to within 10% takes many steps. The trim's own forced UP and DN
runs open the loop and stop the clock.
