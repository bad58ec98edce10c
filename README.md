# txpll

txpll is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by 16, 18 or 20 and gives the 0.8, 0.9 or 1.0 GHz half-rate transmit clock of a 1.6 to 2.0 Gb/s serializer, into a 100 fF load. The loop is a type-II, third-order loop designed for a 2 MHz bandwidth. Its charge pump switches the drains of its current sources, and a replica branch with its own amplifier keeps the UP and DN currents equal over the control window. A controller clocked by the reference, pll_ctrl, powers the loop up, picks the oscillator band by counting fb, trims the pump current so that the bandwidth holds across bands and corners, and reports lock.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and MIM capacitors. The charge pump is drawn in Magic from the kit's device generators by one script (`layout/cp.tcl`), and every bench that holds the pump simulates its extracted netlist with wiring capacitance. pll_ctrl is synthesisable SystemVerilog. An edge-by-edge loop model in Python takes its parameters from block simulations at each corner, pll_ctrl's testbench closes its loops around that model, and the model estimates the random jitter from simulated sensitivities and device noise.

## 1. Block diagram

```
 ref ──► pfd ──up/dn──► cp ──► vctrl ──► vco ──┬──► clkbuf ──► clk_out (100 fF)
          ▲             ▲ icp[5:0]   │ lpf      │ band[3:0]
          │ fb          │            │ preset   ▼
          └──── mmd ◄── div2 ◄────────────────── ┘
              ÷8/9/10    ÷2
 bias ──► cp, vco                      pll_ctrl (ref domain) ◄── fb, up, dn, register port
```

The blocks are listed in the table below.

| Block | File | Function |
|---|---|---|
| bias | `ip/bias.spice` | beta multiplier with start-up, 10 uA sinks for the pump and oscillator amplifiers |
| pfd | `ip/pfd.spice` | tri-state phase-frequency detector with matched input buffers, RC reset delay, enable and test forcing |
| cp | `ip/cp.spice` | drain-switched pump, 6-bit binary legs (100 uA DC at code 32), replica branch and amplifier, reference current from VDD across a res_high_po |
| lpf | `ip/lpf.spice` | 5 kOhm, 100 pF and 4.3 pF passive filter, preset switch to 0.472 x VDD |
| vco | `ip/vco.spice` | rail-to-rail follower and V-to-I into a regulated low node, filtered fixed current with a temperature and supply correction, fast start after power-down, three-stage current-starved ring, 16 bands on a 4-bit MIM bank |
| div2 | `ip/div2.spice` | TSPC divide-by-2 |
| mmd | `ip/mmd.spice` | divide by 8, 9 or 10 from three 2/3 cells, retimed on its input clock |
| clkbuf | `ip/clkbuf.spice` | bypass mux and tapered buffer into 100 fF, output low in power-down |
| txpll | `ip/txpll.spice` | top level of the analog blocks, wiring only |
| pll_ctrl | `rtl/pll_ctrl.sv` | sequencer, band search, pump trim, lock and loss-of-lock detection, registers |
| model | `txpll/model.py` | edge-by-edge loop model and its sampled small-signal loop |

## 2. Results

The figures below come from several runs, and the run column of each table names the one a figure comes from. The `.ci/run` of commit 8ecd6f0 on a fresh clone gives every row of the synthesizer, and the circuits of that commit are those of the present tree. In that run `signoff/txpll.toml` ended SIGNOFF OPEN with 41 of its 46 judged rows met, and the five rows not met stand in `signoff/pending` (section 7). They are kvco_ends, drift at ff, phase_error_drift at ss, drift_bandwidth and model_lock_gain at ss. The pump's own configuration, `signoff/cp.toml`, passed (SIGNOFF PASS) in the same run. `doc/datasheet.rst` gives every row from these runs. The runs are these.

| Run | What was run |
|---|---|
| CI 8ecd6f0 | `.ci/run` of commit 8ecd6f0 on a fresh clone with an empty HOME (2051 s, exit 0); pfdcp and clkout with 16 seeds at each corner |
| CI 9a81751 | `.ci/run` of commit 9a81751 on a fresh clone with an empty HOME (1654 s), after the pump extraction with merged fingers, the loop bench at pump codes 16 and 32, the drift rows at tt, ss and ff, the drift points at 0.56 and 1.27 V, the new output buffer and the model tables of commit 021f39e; pfdcp and clkout with 16 seeds at each corner |
| CI 616930e | `.ci/run` of commit 616930e on a fresh clone with an empty HOME (started 01:06 UTC); pfdcp, pumpgain and clkout with 16 seeds at each corner |
| CI b6ed1d3 | `.ci/run` of commit b6ed1d3 on a fresh clone with an empty HOME, stopped after about an hour |
| sim 3167bb6 | `signoff sim` of one bench on the working tree that became commit 3167bb6, `--samples 0` (nominal) |
| model 3167bb6 | `make model-params` on that tree (model bench at tt, ss and ff, nominal; the tt run stopped at its time limit after its main figures, and sim e4b45a7 gives the same main figures) |
| flow 3167bb6 | the flow bench on that tree |
| sim e4b45a7 | `signoff sim` at tt at commit e4b45a7 of the divider bench and of the model bench, whose temperature ends ran in their own processes (44 minutes beside three loop runs) |

The pfdcp, model, drift and loop benches simulate the pump extracted from its layout with its wiring capacitance and its parallel fingers merged, and every other block as its schematic with junction areas and estimated wire loads. Rows marked model come from the loop model with parameters measured at the same corner, and the logic rows from pll_ctrl in Icarus against that model. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). Rows with seeds give the worst figure over the seeds.

The drawn pump's own rows are listed in the table below. The pump bench of `signoff/cp.toml` holds vctrl at 0.65, 0.85 and 1.05 V at code 32. The pfdcp bench of `signoff/txpll.toml` runs at the lowest code that the trim gives at each corner (24, 25 and 22 at tt, ss and ff), with ref and fb through the loop's drivers. Its pulse-gain runs read the DN side beyond the bend (offsets -120 and -40 ps), where the trimmed loop locks, against (code + 6) / code.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| pump static phase error, worst of three control voltages, extracted | at most 190 ps | 117.6 | 136.3 | 113.3 | CI b6ed1d3, `signoff/cp.toml` |
| DRC (KLayout and Magic), LVS | clean, match | clean, 82 devices and 14 ports match | – | – | CI b6ed1d3, `signoff/cp.toml`; CI 9a81751 and CI 8ecd6f0 passed every check of it again |
| area from LVS, wiring capacitance | reported only | 31337 um2, 2752 fF | – | – | CI b6ed1d3, `signoff/cp.toml`; CI 8ecd6f0 reads the same area |
| pulse_gain_ratio (DR-10), 16 seeds, in the pfdcp session | 0.89 to 1.11 | 0.947 to 1.037 | 0.952 to 1.099 | 0.947 to 1.019 | CI 8ecd6f0 |
| static phase error at 0.65, 0.85 and 1.05 V at the trimmed code with the loop's drivers (DR-21), 16 seeds | at most 300 ps | 136.9 to 211.3 | 161.3 to 260.8 | 145.1 to 212.5 | CI 8ecd6f0 |
| spur, three control voltages, 16 seeds | at most -32 dBc | -51.22 | -50.59 | -50.90 | CI 8ecd6f0 |
| static phase error at the drift points 0.56 and 1.27 V, 16 seeds | at most 300 ps | up to 261.7 | up to 330.8 | up to 250.9 | CI 8ecd6f0, open at ss |
| reference spur at 0.56 and 1.27 V, 16 seeds | at most -32 dBc | -49.48 | -48.71 | -48.98 | CI 8ecd6f0 |

The schematic of the same pump, before its wire loads left the schematic, read 89, 76 and 85 ps in the pump bench at tt, ss and ff, so the drawn wiring adds about 30 to 60 ps (design notes, section 1.7).

The other rows are listed in the table below.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, band 0, lowest frequency over 0.45 to 1.25 V | at most 0.8 GHz | 0.4395 | 0.3503 | 0.5438 | CI 8ecd6f0, schematic |
| range_high, band 15, highest frequency over 0.45 to 1.25 V | at least 1.0 GHz | 1.463 | 1.236 | 1.682 | CI 8ecd6f0, schematic |
| band_overlap, overlap of adjacent bands over 0.45 to 1.25 V, least pair | at least 20% | 71.25 | 63.65 | 75.73 | CI 8ecd6f0, schematic |
| band0_preset, band15_preset | at most 0.76, at least 1.05 GHz | 0.531, 1.300 | 0.416, 1.100 | 0.666, 1.507 | CI 8ecd6f0, schematic |
| kvco_linearity | 0.9 to 1.1 | 1.005 to 1.007 | 1.005 to 1.007 | 1.007 to 1.010 | CI 8ecd6f0, schematic |
| kvco_ends (DR-11) | 0.95 to 1.05 | 0.912 to 1.104 | 0.857 to 1.158 | 0.950 to 1.075 | CI 8ecd6f0, schematic, open |
| drift at fixed codes (DR-19) | at most 8% | 4.9 to 5.5 | 5.4 to 6.1 | 8.3 to 9.9 | CI 8ecd6f0, schematic, open at ff |
| vctrl_leak at 125 C | +/-50 nA | 0 | 0 | 0 | CI 8ecd6f0, schematic |
| bandwidth, after trim, ratios 16, 18, 20 | 1.5 to 2.5 MHz | 1.99 to 2.07 | 2.17 to 2.20 | 1.89 to 2.13 | CI 8ecd6f0, model bench |
| phase_margin | at least 55 deg | 62.0 | 60.4 to 60.5 | 60.8 to 61.6 | CI 8ecd6f0, model bench |
| lock_time, pd falling to lock | at most 25 us | 16.6 to 17.2 | 16.6 to 17.3 | 17.2 | CI 8ecd6f0, model bench |
| jitter, 10 kHz to 25 MHz, estimate at each ratio's trimmed lock, ratios 16, 18, 20 | at most 15 ps rms | 12.78 to 13.27 | 13.36 to 14.77 | 11.52 to 12.41 | CI 8ecd6f0, model bench, the row takes the worst |
| trim_code (DR-4), lock_region (DR-2) | 2 to 62, 0.65 to 1.05 V | 24, 0.82 to 0.94 | 25 to 28, 0.73 to 0.83 | 22 to 24, 0.88 to 0.95 | CI 8ecd6f0, model bench |
| drift_lock, drift_window, drift_bandwidth, drift_phase_margin: trimmed at one end of temperature and supply, run at the other, -40 C with 1.89 V and 125 C with 1.71 V at tt, -40 C with 1.71 V and 125 C with 1.89 V at ss and ff (DR-5, DR-20) | locked, 0.45 to 1.25 V, 1.5 to 2.5 MHz, 55 deg | locked, 0.78 to 0.98 V, 1.46 to 3.23 MHz, 60.6 to 61.5 deg | locked, 0.72 to 0.87 V, 1.44 to 3.05 MHz, 57.9 to 61.9 deg | locked, 0.60 to 1.19 V, 1.96 to 2.78 MHz, 60.3 to 61.8 deg | CI 8ecd6f0, drift bench (model), bandwidth open at every corner |
| logic_bench, logic_reset | 0, 0 | 0, 0 | – | – | CI 8ecd6f0, on the model tables of commit 73d84e1; short_0.1pct is a listed miss |
| slack, routing | at least 0 ns, 0 | 0.096, 0 | – | – | CI 8ecd6f0, flow bench |
| duty_cycle, 16 seeds | 46 to 54% | 49.25 to 51.94 | 49.30 to 52.13 | 48.44 to 51.15 | CI 8ecd6f0, schematic |
| duty_cycle_3sigma, mean less and plus three deviations over the seeds (printed, not judged) | 46 to 54% | 49.09 to 53.10 | 49.10 to 53.22 | 46.71 to 52.95 | CI 8ecd6f0, schematic |
| clkbuf power at the 1.0 GHz band at the preset, 16 seeds | reported only | 0.86 to 0.91 mW | 0.81 to 0.84 mW | 0.94 to 0.99 mW | CI 8ecd6f0, clkout bench, schematic |
| divider_miscounts, 0.4 to 2.0 GHz | 0 | 0 | 0 | 0 | CI 8ecd6f0, schematic |
| start_error, started (DR-13) | at most 1%, 1 | 0.14, 1 | 0.36, 1 | 0.08, 1 | CI 8ecd6f0, schematic |
| start_error_pd_low | at most 1% | 0.13 | 0.30 | 0.08 | CI 8ecd6f0, schematic, with the ramp sense |
| lock_tt and lock, settling run and check run | locked | locked | locked | locked | CI 8ecd6f0, extracted pump |
| loop_count, loop_correction, check run | 0, 0 | 0, 0 | 0, 0 | 0, 0 | CI 8ecd6f0, every block on transistors |
| phase_error, check run, zero of the net charge a cycle | at most 300 ps | 63.5 | 51.0 | 58.5 | CI 8ecd6f0, every block on transistors, extracted pump |
| pump_bench_agreement, pump deck at the loop's code and vctrl minus the check run | +/-20 ps | +6.2 | +9.8 | +6.5 | CI 8ecd6f0 |
| power, check run at 1.0 GHz | at most 14 mW | 3.23 | – | – | CI 8ecd6f0, every block on transistors, extracted pump |
| model_agreement, phase-step response | at most 20% | 3.976 | 4.685 | 3.615 | CI 8ecd6f0, settling run |
| model_pump_gain, model_kvco, model_bandwidth_fit | +/-3, +/-3, +/-10% | 2.06, -0.34, 2.2 | 2.51, -0.30, 2.4 | 1.80, 0.06, 1.0 | CI 8ecd6f0, settling run |
| model_lock_gain, the model's small-signal pump gain at the loop's code and vctrl against the slope of net charge through its zero on the pump deck with the loop's drivers, 20 ps either side | +/-5% | +0.22 | +5.10 | -0.25 | CI 8ecd6f0, loop bench, extracted pump, open at ss |
| start_excursion | at most 120 mV | 63.72 | 57.95 | 77.73 | CI 8ecd6f0, settling run |

The jitter estimate lists 35 sources. The model bench makes it at the trimmed lock of each ratio, and the row takes the worst, which is ratio 20 at tt, ratio 16 at ss (locked at 0.73 V) and ratio 18 at ff. At tt the V-to-I's low-node device XMX5 and the summing mirrors XMS1 to XMS3 carry 13 to 19% of the variance each, and the pump, filter resistor, divider and detector together 0.52% (model bench of CI 8ecd6f0). The oscillator's NMOS summing diode XMS5 is four series devices, XMS5A to XMS5D, each 4 x 6/0.5 um, with 18 times the gate area of a single diode at the ring sinks' current density, for less flicker noise, and it carries 1.0 to 2.5% of the variance at the worst ratio of each corner. At the worst ratio the output phase noise reads -92.6, -88.2 and -107.7 dBc/Hz at tt, -92.6, -89.7 and -108.7 dBc/Hz at ss, and -95.4, -89.2 and -109.3 dBc/Hz at ff, each at 100 kHz, 1 MHz and 10 MHz. With the check runs' 3.23, 2.79 and 3.80 mW the loop's jitter figure of merit is -212.5, -212.2 and -212.3 dB at tt, ss and ff (datasheet, section 6.5). `doc/phase_noise.png` is drawn from the model bench of CI 8ecd6f0 at tt. `make jitter-check` on the working tree at commit d3ffff9 found the oscillator's share of the estimate 1 to 11% above a seeded noise transient at 100 ns to 1 us, within its 25% (design notes, section 1.8), and it has not been run on the present oscillator. The stretch rows are printed and not judged. jitter_stretch (11 ps) is missed at every corner, and phase_error_3sigma (300 ps, 238.6, 297.4 and 239.4 ps at tt, ss and ff), spur_stretch (-38 dBc), spur_3sigma and duty_cycle_3sigma are met.

The loop rows come from the loop bench's settling and check runs (section 4), each figure naming its run, with the extracted pump at every corner (bands 12, 14 and 9, codes 24, 28 and 24 at tt, ss and ff in CI 8ecd6f0). `make loop`, the whole synthesizer on transistors for 90 cycles at tt on the working tree at commit 19b69fd (the circuits of CI 8ecd6f0), locked at band 12 and code 24 with a static phase error of 47.95 ps, 3.225 mW, model_error_pct 2.85, pump_bench_agreement -9.8 ps and model_lock_gain +0.70%, in 752 CPU-s for its transient and 1025 CPU-s in all. The lock transient `doc/lock_transient.png` is drawn by `make loop` from that run. The tuning curves `doc/vco_tuning.png` were drawn by `make vco-plot` from the vco bench at tt on the working tree at commit 0465992, before the NMOS summing diode became four series devices, which moved Kvco by about 2%.
## 3. Control logic and register port

pll_ctrl runs on the reference clock (clk_ref). rst_n is asserted asynchronously and released on a clock edge, and every output is defined during and after reset. fb is counted by a Gray-code counter in its own clock domain and read in the reference domain through two flip-flops. Count windows open and close on the falling edge of clk_ref, half a period from the locked fb edge, so every count in lock is exact.

### 3.1 Ports

The ports of pll_ctrl are listed in the table below. Every analog control is a full-swing level.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divided oscillator from mmd |
| up, dn | in | 1 each | detector outputs, sampled at the falling edge of clk_ref |
| bus_addr | in | 3 | register address |
| bus_write | in | 1 | write strobe, taken at the rising edge of clk_ref |
| bus_wdata | in | 16 | write data |
| bus_rdata | out | 16 | read data, combinational from bus_addr |
| band | out | 4 | oscillator band |
| icp | out | 6 | pump code |
| ratio | out | 2 | divider ratio, 0, 1 and 2 select 16, 18 and 20 |
| pd, en, test_up, test_dn, preset, bypass | out | 1 each | power-down, detector enable, forced UP and DN, filter preset, output bypass |
| lock | out | 1 | lock |

### 3.2 Register map

The registers are listed in the table below. Unused bits and addresses 0x5 to 0x7 read as 0.

| Address | Bits | Field | Reset | Access |
|---|---|---|---|---|
| 0x0 | 0 | pd | 1 | read/write |
| 0x0 | 1 | bypass | 0 | read/write |
| 0x0 | 3:2 | ratio | 2 | read/write; a write with ratio 3 is ignored as a whole |
| 0x0 | 4 | start | 0 | write 1 to restart calibration, reads 0 |
| 0x0 | 5 | auto_recal | 1 | read/write |
| 0x1 | 0 | lock | 0 | read only |
| 0x1 | 1 | lol | 0 | read only, sticky, cleared by start, pd or reset |
| 0x1 | 2 | cal_fail | 0 | read only |
| 0x1 | 5:3 | state | 0 | read only |
| 0x2 | 3:0 | band | 8 | write sets the forced band, read gives the band in use |
| 0x2 | 4 | band_override | 0 | read/write |
| 0x3 | 5:0 | icp | 32 | write sets the forced code, read gives the code in use |
| 0x3 | 6 | icp_override | 0 | read/write |
| 0x4 | 9:0 | count | 0 | read only, fb count of the last finished window |

### 3.3 Start-up

After reset pd is set. Clearing pd, with the wanted ratio in the same write, starts the sequence in the table below. The state field of 0x1 reads the step's code.

| Step | state | Action | Reference cycles |
|---|---|---|---|
| power-down | 0 | everything off | at least 16 after reset or a power-down request |
| power-up | 1 | pd released, C1 preset | 65 |
| band search | 2 | loop open, 4-bit binary search and one neighbour window, 32-cycle windows | 185 |
| trim | 3 | pump forced up, then down, at code 16, 192-cycle windows | 425 plus the code |
| acquisition | 4 | preset released, detector enabled | until lock |
| locked | 5 | lock set | until loss of lock |

The search keeps the band whose count is nearer the target of 32 fb edges a window. The trim sets icp = round(16 x 72 / difference) - 6, limited to 1 to 63, where the difference is the fb count with UP forced less the count with DN forced. The drawn pump gives more charge per unit of phase offset on its UP side than on its DN side, and the trimmed loop locks on the DN side. The offset of 6 codes carries the pump's DN-side pulse gain, which exceeds its DC current by 5.9 to 7.8 code units at codes 16 and 32 at every corner (model pump tables). The trimmed codes are 24 at tt, 25 to 28 at ss and 22 to 24 at ff (trim_code row, CI 8ecd6f0). lock is set after four consecutive 32-cycle windows count exactly 32, with UP and DN low at the falling reference edges. cal_fail is set when the loop has not locked 1000 cycles (20 us) after acquisition starts. band_override skips the search and icp_override skips the trim.

### 3.4 Loss of lock and recalibration

Once locked, a window count other than 32, or UP or DN still high at the falling edge of clk_ref in two consecutive cycles, clears lock and sets lol. With auto_recal set the sequencer then restarts from the band search, otherwise it returns to acquisition. A write that changes ratio while the sequencer is past power-up clears lock and restarts from the band search whatever auto_recal says. pd stays high for at least 16 reference cycles (0.32 us) after reset and after every power-down request, however short. The oscillator's fast-start timer empties within 0.1 us of pd rising.

### 3.5 Physical flow

pll_ctrl goes through the stock OpenROAD flow on sky130hd by one script (`flow/run.sh`, `make flow`), routed to the end. The constraints (`flow/pll_ctrl.sdc`) give clk_ref at 50 MHz and fb as an asynchronous second clock at 9.0 ns, the period of band 15's highest frequency at ff over 16, rounded down. The oscillator bench at ff on the schematic puts that frequency at 1.682 GHz in CI 8ecd6f0, a shortest fb period of 9.51 ns. up and dn arrive up to 3 ns after the rising edge of clk_ref, the register port has 6 ns on each side, and the analog controls have half a period. Setup and hold are timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views, the nearest that the kit's hd library has to the project's corners, with a 5% derate early and late. The flow bench reads the flow's own reports and prints the worst slack and the count of routing violations and unrouted nets. In the flow bench of CI 8ecd6f0 the worst slack was 0.096 ns (hold at the fast corner) with no violation. In the flow bench's run on the working tree that became commit 3167bb6, with the same pll_ctrl and flow, pll_ctrl took 15,720 um2 of standard cells at 48% utilisation on a die of about 189 x 189 um (reported only).

## 4. Loop model

The model (`txpll/model.py`) steps the loop edge by edge. The detector's UP and DN pulses follow from the ref and fb edge times and the measured reset delay. The pump's charge for a pulse pair comes from charge-against-offset runs at three codes and three control voltages, never from the DC current, with a droop toward the DC current on long pulses fitted from one run at +/-1 ns. The forced UP and DN currents of the trim come from the measured DC currents. The filter is solved exactly between edges with R, C1 and C2 measured at the corner, and with the preset's Thevenin source while preset is high. The oscillator's phase follows the band's measured tuning curve through the measured delay and lag of its control path, scaled by the measured settling of the ring current after pd falls. The divider counts N cycles and adds its measured delay. Bandwidth and phase margin come from the sampled loop linearised at the locked control voltage, with the detector as an impulse sampler. The drain-switched pump's net charge bends at aligned edges, and its UP side gives more charge per unit of offset than its DN side. The sampled loop takes the pump's slope where the net charge crosses zero at the locked control voltage, the slope at lock, from three measured slopes. These are the DN side beyond the bend (-120 to -40 ps), the DN side within it (-40 ps to aligned edges) and the UP side (aligned edges to +40 ps).

The model bench (`txpll/benches/model.py`, decks in `bench/model/`) measures every parameter at the corner of its run, writes `params.json` into its run folder, runs pll_ctrl in Icarus through cocotb against the model from a cold start at each ratio, and prints the bandwidth, phase margin and lock time with the band, code and control voltage at lock.

The drift bench (`txpll/benches/drift.py`, at tt, ss and ff) measures the same blocks at two ends of temperature and supply together, -40 C and 125 C with 1.71 V and 1.89 V on the diagonal over which the ring moves most at the corner, each end in a process and run folder of its own, with the pump at codes 16 and 32, and runs the loop trimmed at one end with the codes of the other. The model characterisation runs the tuning points of every band in one ngspice session and each pump code in one session, and its independent parts (the pump codes, the filter, the divider and the bands) run side by side in four processes, each in a subfolder of the run folder.

The committed tables `tests/cases/model_params_CORNER.json`, written by `make model-params` from the model bench, serve the logic bench alone. Each records the sha256 of every file it was measured from (every `ip/` file, the pump's layout script and the model decks), and the logic bench fails, naming the table, when one of them has changed since.

The loop bench (`txpll/benches/loop.py`) measures the model's parameters itself at its corner, writes them into its own run folder and names that folder in its log. pll_ctrl's cold start against that model gives the band, the code and the preset. Two runs then stand in for a transistor loop of over 30 minutes a corner, and every figure names its run. The settling run (`bench/loop_settle.spice`) holds the detector, the extracted pump, the filter, the bias and the output buffer on transistors, with the oscillator and the dividers behavioural (`bench/behavioural/*_fitted.spice`) and fitted to the lock band's tuning curve, control-path delay and lag, control-input load and divider delay measured by the bench at the same corner. It runs 90 reference cycles from a 2 ns phase step and gives lock, the start excursion and the model comparison rows. The check run (`bench/loop.spice`) runs every block on transistors for ten reference cycles, started from the settling run's filter voltages and phase offset, and gives the count of every fb period, the sign of every correction, the power and the static phase error. It judges the sign of each correction against the phase error at the detector's buffered clocks, which fb's slower edge reaches 10 to 13 ps later than ref's relative to the pins. Its phase still moves over ten cycles, so the static phase error is the phase error at which the net charge into the filter a cycle is zero, from a straight line through the cycles' charges and errors, as the pump-and-detector bench defines its own zero. The bench then runs the pump-and-detector deck at its own code and control voltage and prints the difference, which the row pump_bench_agreement holds within 20 ps. On the same deck with the loop's drivers it takes the slope of net charge through the zero, 20 ps either side, against the model's small-signal pump gain at that code and control voltage, which the row model_lock_gain holds within 5%. `make loop` runs the whole synthesizer on transistors for 90 cycles in place of the two runs.

The model bench also estimates the random jitter at its corner (`txpll/jitter.py`). The oscillator's phase noise comes from an impulse-sensitivity function of the ring, taken from charge kicks in one transient at the locked band and control voltage, with each ring device's noise from `.noise` at bias points along the cycle (`txpll/ring_noise.py`, decks in `bench/noise/`). The noise of the control path, the fixed current, the summing mirrors and the bias comes from `.noise` at the operating point, turned into frequency noise with the oscillator's measured gain from current. The pump, filter resistor, divider and detector are taken from `.noise` or their edges. The bench makes the estimate at the trimmed lock of each ratio, 16, 18 and 20. Each source is shaped by the model's transfer functions at that lock, with the pump's slope at lock, and integrated from 10 kHz to 25 MHz. The jitter row takes the worst ratio, and the bench lists every source of that ratio with its share of the variance. The figure is an estimate from sensitivities and device noise, not a noise simulation of the loop.

## 5. Set-up and use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog` and `vvp`), Python 3.11 with the packages in `requirements.txt` (cocotb among them), and the sign-off tool `signoff`, which is required. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which is not a sign-off.

```
make loop           # whole transistor loop for 90 cycles at tt, its rows and doc/lock_transient.png
make test           # pytest, then signoff run on every configuration in signoff/, side by side
```

`make loop` fails only where the loop does not lock, and prints every other row it misses. Other targets are listed in the table below.

| Target | Action |
|---|---|
| `make logic-bench` | pll_ctrl's cocotb testbench against the model on `tests/cases/model_params_*.json`, after the check of their digests, then the Icarus reset test |
| `make model-params` | the model bench at tt, ss and ff, and the generated parameter files `tests/cases/model_params_{tt,ss,ff}.json` |
| `make vco-plot` | tuning curves of all bands at tt into `doc/vco_tuning.png` |
| `make crossings` | the shortest bench of each block at the four crossing corners of `bench/crossings.toml`, into `build/crossings.txt` |
| `make unit` | the block decks in `bench/unit/` at tt |
| `make layout` | the drawn pump, `build/layout/cp.gds`, from `layout/cp.tcl` in Magic |
| `make layout-plot` | `doc/cp_layout.png` from the built GDS |
| `make noise-plot` | the model bench at tt and `doc/phase_noise.png`, phase noise by source |
| `make flow` | pll_ctrl through the stock OpenROAD flow on sky130hd into `build/flow` (`flow/run.sh`) |
| `make filter-check` | the model's filter deck on the schematic at tt, and the sampled loop's phase margin after trim at each ratio with the committed tt model, held to the phase_margin row; the filter fault's check |
| `make clkbuf-check` | the clkout bench's deck at tt, nominal, on the schematics of the oscillator, div2 and clkbuf, with the duty of clk_out at each of its seven points held to the duty_cycle row; the output buffer fault's check, about 15 CPU-s |
| `make jitter-check` | the free-running oscillator at tt at the lock point of the jitter estimate in a model bench run (`JITTER_RUN`, default the tt run under `build/signoff`), with seeded noise currents on the devices of the sources that carry 90% of the estimate's variance, each sized from its device's .noise spectrum; the accumulated jitter of two 3 us transients over 100 ns to 1 us against the estimator's prediction for the same sources, which must agree within 25%, into `build/jitter_check.txt`; outside CI, about 27 CPU-minutes |
| `make divider-limit` | the divider bench with its search above the span, the highest frequency each ratio divides at `CORNER` (default tt), into `build/divider_limit_CORNER.txt` |
| `make cold-start-plot` | pll_ctrl's cold start against the model with the committed tt parameters, drawn into `doc/cold_start.png` |
| `make power-split` | supply power of each block in lock at tt (`bench/power.spice`, about 5 CPU-minutes, outside CI; fails when the loop is not in lock), with the extracted pump of `CP_NETLIST` |

`.ci/run` installs what the project uses and runs `make build`, which draws the pump, and `make test`. `signoff/cp.toml` signs off the drawn pump on its own (DRC, LVS, capacitance extraction and the pump bench), and `signoff/txpll.toml` the synthesizer. Each configuration's log goes to `build/signoff_NAME.log` and is printed when its run ends.

## 6. Repository

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| `ip/` | block subcircuits and the top level of the analog blocks |
| `rtl/` | pll_ctrl |
| `layout/` | the pump's layout script and its plot script |
| `flow/` | the OpenROAD flow script of pll_ctrl, its flow configuration and constraints |
| `bench/` | plain ngspice decks of every bench (`loop.spice`, `divider.spice`, `startup.spice`, `power.spice`, `vco/`, `clkout/`, `pfdcp/`, `model/`, `drift/`, `noise/`), the crossing configuration, the logic testbench (`logic/`), behavioural stand-ins and unit decks |
| `txpll/` | bench drivers (`python3 -m txpll.bench NAME`), block measurements, loop model, logic runner, measurements and plots |
| `tests/` | pytest of the measurements, the model and the trim arithmetic; `tests/cases/` holds the project's own test inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `doc/` | design review record, design notes, plots |

## 7. Open items

Everything not met or not built yet stands in `signoff/pending`, which CI prints. In CI 8ecd6f0 the rows still missed are the oscillator's drift at fixed codes at ff (8.3 to 9.9%), Kvco at the window's ends at every corner, the static phase error at the drift points at ss (330.8 ps, 4 of 16 seeds over 300 ps, each at 0.56 V), and the model's small-signal pump gain at lock at ss (+5.10% against +/-5%). With the loop trimmed at one end of temperature and supply and run at the other (DR-20), its bandwidth leaves 1.5 to 2.5 MHz at every corner, while lock, the control window and the margin hold. The logic bench's case short_0.1pct claims lock on a loop that slips too slowly for the count windows and stands as a listed miss (DR-8). The jitter estimate meets 15 ps at every corner, at most 14.77 ps at ss for ratio 16, and DR-25's target of 10 ps is not reached. Its quieter bias path is not built, and two attempts on the schematic are recorded (design notes, section 1.8). The drift bandwidth's three design studies on the model (design notes, section 10.4, `make drift-study`) show that only a pump current falling as 1/vdd squared would hold it, which needs a reference independent of the supply that the IP does not have. At the crossings (design notes, section 3) drift, kvco_ends, the static phase error at the 0.56 V drift point, start_error_pd_low at ff_hot and pulse_gain_ratio at ff_hot miss, while the duty cycle holds. CI took 34.2 minutes and 229 CPU-minutes, over the budget of 200, on a fresh clone of commit 8ecd6f0, after 208 and 214 CPU-minutes on two runs of commit bc799ac (section 8).

## 8. Run time

`.ci/run` prints its own wall time and its CPU time, user and system with every child process. The latest, the `.ci/run` of commit 8ecd6f0 on a fresh clone with an empty HOME on this machine kind (8 vCPUs), was green in 2051 s and printed 229 CPU-minutes (user 13624 s, system 168 s). That is over the 200 CPU-minutes of the budget, and its wall time is near the budget's 35 minutes (`signoff/pending`, item ci-time). The earlier fresh-clone runs took 1868 s with 208 and, run again, 214 CPU-minutes for commit bc799ac, 1649 s and 187 CPU-minutes for commit c132d2a, 1576 s and 180 CPU-minutes for commit e61f388, 1654 s and 191 CPU-minutes for commit 9a81751, 2349 s and 282 CPU-minutes for commit 4c0d143 and 6395 s and 761 CPU-minutes for commit 488c084. Most of the cut since commit 488c084 comes from the pump's extraction with its parallel fingers merged (design notes, section 9.6), and the drift bench runs at three corners (section 10.1). CPU figures on this machine move by several percent from run to run with the same benches.

The CPU of each bench is listed in the table below, in CPU-minutes summed over its runs at each corner (the count of runs in parentheses), from the `cpu_s` that each bench prints in the `.ci/run` of commit 8ecd6f0.

| Bench | tt | ss | ff | All |
|---|---|---|---|---|
| clkout | 4.2 (16) | 3.2 (16) | 5.2 (16) | 12.6 |
| divider | 5.1 (1) | 4.7 (1) | 5.5 (1) | 15.3 |
| drift | 11.6 (1) | 10.3 (1) | 12.2 (1) | 34.0 |
| loop | 9.4 (1) | 9.2 (1) | 11.6 (1) | 30.2 |
| model | 9.8 (1) | 9.5 (1) | 11.6 (1) | 30.9 |
| pfdcp | 20.5 (17) | 18.1 (17) | 21.7 (17) | 60.3 |
| startup | 3.0 (1) | 3.1 (1) | 3.0 (1) | 9.2 |

The model bench now estimates the jitter at all three ratios, which costs about 160 CPU-s more a corner than one ratio. The vco bench prints its CPU in a log line of its own and is not in the table. The flow, logic and fault runs and the pump's own sign-off are not in it either. The faults took 208 s of wall time in that run.
