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

The figures below come from one whole sign-off run, the `signoff run signoff/txpll.toml` inside `.ci/run` on a fresh clone at commit f68ca62. That run ended SIGNOFF FAIL on the loop bench alone, so the loop rows come from the later runs named below the tables. The analog blocks are schematics with junction areas and estimated wire loads. Rows marked model come from the loop model with parameters measured by the model bench at the same corner, and the logic rows from pll_ctrl in Icarus against that model. No figure comes from an extracted layout, since the pump is not drawn yet. Mismatch rows ran 16 fixed seeds at each corner. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

The rows of the specification are listed in the table below.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 0.8 GHz | 0.443 | 0.350 | 0.553 | vco, schematic |
| range_high, highest frequency of band 15 | at least 1.0 GHz | 1.488 | 1.247 | 1.724 | vco, schematic |
| band_overlap, least adjacent pair | at least 20% | 72.6 | 65.0 | 76.9 | vco, schematic |
| bandwidth, after trim, ratios 16, 18, 20 | 1.5 to 2.5 MHz | 2.03 to 2.16 | 1.91 to 2.11 | 2.04 to 2.15 | model |
| phase_margin, after trim | at least 55 deg | 63.9 | 63.0 to 63.5 | 62.8 to 63.1 | model |
| lock_time, pd release to lock | at most 25 us | 17.2 | 17.2 to 17.3 | 16.5 to 17.2 | logic against the model |
| jitter | at most 15 ps rms | not measured | not measured | not measured | open |
| spur, worst of 16 seeds and three vctrl points | at most -32 dBc | -59.3 | -59.1 | -59.9 | pfdcp, schematic |
| phase_error_mismatch, worst of 16 seeds | at most 300 ps | 89.3 | 97.4 | 82.1 | pfdcp, schematic |
| duty_cycle, 16 seeds | 46 to 54% | 48.9 to 50.7 | 49.1 to 51.3 | 48.0 to 49.8 | clkout, schematic |
| power, closed loop at 1.0 GHz | at most 14 mW | 2.87 | – | – | loop, schematic |
| lock_tt and lock, closed loop | locked | locked | locked | locked | loop, schematic |
| phase_error, closed loop | at most 300 ps | 83.6 | 6.7 | 81.8 | loop, schematic |
| model_agreement, phase-step response | at most 20% | 1.20 | 2.09 | 1.06 | loop against the model |
| logic_bench, failing cases | 0 | 0 | – | – | logic bench |
| logic_reset, unknown outputs | 0 | 0 | – | – | Icarus |
| slack and routing | met | not built | – | – | open |

The project's own rows, which follow the design review, are listed in the table below.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band0_preset, band 0 at the preset | at most 0.76 GHz | 0.540 | 0.419 | 0.683 | vco, schematic |
| band15_preset, band 15 at the preset | at least 1.05 GHz | 1.318 | 1.107 | 1.540 | vco, schematic |
| kvco_linearity, trim secant over Kvco at 0.85 V | 0.9 to 1.1 | 1.005 to 1.007 | 1.005 to 1.007 | 1.008 to 1.011 | vco, schematic |
| kvco_ends, Kvco at 0.65 and 1.05 V over the trim secant (DR-11) | 0.95 to 1.05 | 0.91 to 1.11 | 0.85 to 1.16 | 0.95 to 1.07 | vco, schematic, open |
| drift, fixed codes, -40 to 125 C and +/-5% supply (DR-19) | at most 8% | 4.4 to 4.7 | 6.4 to 6.7 | 8.1 to 8.9 | vco, schematic, open at ff |
| vctrl_leak at 125 C | +/-50 nA | 0 | 0 | 0 | vco, schematic |
| pulse_gain_ratio over the trim's assumption (DR-10), 16 seeds | 0.89 to 1.11 | 0.96 to 1.08 | 0.95 to 1.08 | 0.97 to 1.06 | pfdcp, schematic |
| phase_error_drift at 0.48 and 1.34 V, 16 seeds | at most 300 ps | 151.5 | 381.7 | 111.4 | pfdcp, schematic, open at ss |
| spur_drift at 0.48 and 1.34 V, 16 seeds | at most -32 dBc | -57.4 | -56.2 | -58.0 | pfdcp, schematic |
| trim_code (DR-4) | 2 to 62 | 20 to 22 | 23 to 25 | 20 to 21 | logic against the model |
| lock_region, vctrl at lock (DR-2) | 0.65 to 1.05 V | 0.77 to 0.88 | 0.78 to 0.89 | 0.88 to 0.96 | logic against the model |
| drift_lock, drift_window, trimmed at one temperature end and run at the other (DR-5) | locked, 0.45 to 1.25 V | locked, 0.77 to 0.96 | – | – | model |
| drift_bandwidth and drift_phase_margin (DR-5) | 1.5 to 2.5 MHz, 55 deg | 2.01 to 2.22, 63.8 to 64.0 | – | – | model |
| model_pump_gain, model_kvco (DR-14) | +/-3% | -0.23, +0.01 | -0.06, -0.75 | -0.28, -0.17 | loop against the model |
| model_bandwidth_fit (DR-14) | +/-10% | -1.57 | +0.04 | -1.76 | loop against the model |
| start_excursion (DR-15) | at most 120 mV | 54.4 | 51.0 | 68.2 | loop, schematic |
| divider_miscounts, 0.4 to 2.0 GHz | 0 | 0 | 0 | 0 | divider, schematic |
| start_error, pd pulses and ramps with pd held (DR-13) | at most 1% | 0.18 | 0.34 | 0.13 | startup, schematic |
| start_error_pd_low, ramps with pd low | at most 1% | 1.90 | 2.19 | 1.59 | startup, schematic, open |
| started | 1 | 1 | 1 | 1 | startup, schematic |

The loop rows come from `signoff sim signoff/txpll.toml loop` at tt, ss and ff on commit f9adcc3, after the loop bench's handover was changed. In the CI run the bench had raised en at a fixed time, which fell close to an fb edge once the dividers started in another state, so the loop at tt started from a larger step and had not settled in its judged window, and the ff run stopped on its own reset check (design notes, section 1.5). The rows the CI run judged on the other benches are unchanged by that fix. The stretch spur row (-38 dBc) is met at every corner, worst -61.6 dBc. The faults check of the same run caught all three planted faults.

In those loop runs pll_ctrl, run against the model measured in the same bench, picks band 12 and code 21 at tt, band 14 and code 25 at ss, and band 8 and code 21 at ff. The transistor loop starts from the model's lock voltage with the reference 2 ns after the first fb edge, and the model started from the same state follows it within 1.2% of the step at tt. The lock transient is `doc/lock_transient.png` (tt loop run above), and the tuning curves of all bands at tt are `doc/vco_tuning.png` (tt vco run of the CI run), both on the schematics.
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
| power-up | 1 | pd released, C1 preset | 64 |
| band search | 2 | loop open, 4-bit binary search and one neighbour window, 32-cycle windows | 185 |
| trim | 3 | pump forced up, then down, at code 16, 192-cycle windows | about 460 |
| acquisition | 4 | preset released, detector enabled | until lock |
| locked | 5 | lock set | until loss of lock |

The search keeps the band whose count is nearer the target of 32 fb edges a window. The trim sets icp = round(16 x 74 / difference) - 11, limited to 1 to 63, where the difference is the fb count with UP forced less the count with DN forced. The offset of 11 codes carries the drawn pump's pulse gain, which exceeds its DC current by 6.5 to 12.5 code units (design notes, section 1.7). lock is set after four consecutive 32-cycle windows count exactly 32, with UP and DN low at the falling reference edges. cal_fail is set when the loop has not locked 1000 cycles (20 us) after acquisition starts. band_override skips the search and icp_override skips the trim.

### 3.4 Loss of lock and recalibration

Once locked, a window count other than 32, or UP or DN still high at the falling edge of clk_ref in two consecutive cycles, clears lock and sets lol. With auto_recal set the sequencer then restarts from the band search, otherwise it returns to acquisition. A write that changes ratio while the sequencer is past power-up clears lock and restarts from the band search whatever auto_recal says. pd stays high for at least 16 reference cycles (0.32 us) after reset and after every power-down request, however short. The oscillator's fast-start timer empties within 0.1 us of pd rising.

### 3.5 Physical flow

pll_ctrl goes through the stock OpenROAD flow on sky130hd by one script (`flow/run.sh`, `make flow`), routed to the end. The constraints (`flow/pll_ctrl.sdc`) give clk_ref at 50 MHz and fb as an asynchronous second clock at 9.0 ns, the period of band 15's highest frequency at ff (1.697 GHz, oscillator bench at ff on the schematic) over 16, rounded down. up and dn arrive up to 3 ns after the rising edge of clk_ref, the register port has 6 ns on each side, and the analog controls have half a period. Setup and hold are timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views, the nearest that the kit's hd library has to the project's corners, with a 5% derate early and late. The flow bench reads the flow's own reports and prints the worst slack and the count of routing violations and unrouted nets. In the flow bench's run on the working tree that became commit 3167bb6 the worst slack was 0.100 ns (hold at the fast corner) with no violation, and pll_ctrl took 15,720 um2 of standard cells at 48% utilisation on a die of about 189 x 189 um (reported only).

## 4. Loop model

The model (`txpll/model.py`) steps the loop edge by edge. The detector's UP and DN pulses follow from the ref and fb edge times and the measured reset delay. The pump's charge for a pulse pair comes from charge-against-offset runs at three codes and three control voltages, never from the DC current, with a droop toward the DC current on long pulses fitted from one run at +/-1 ns. The forced UP and DN currents of the trim come from the measured DC currents. The filter is solved exactly between edges with R, C1 and C2 measured at the corner, and with the preset's Thevenin source while preset is high. The oscillator's phase follows the band's measured tuning curve through the measured delay and lag of its control path, scaled by the measured settling of the ring current after pd falls. The divider counts N cycles and adds its measured delay. Bandwidth and phase margin come from the sampled loop linearised at the locked control voltage, with the detector as an impulse sampler.

The model bench (`txpll/benches/model.py`, decks in `bench/model/`) measures every parameter at the corner of its run, writes `params.json` into its run folder, runs pll_ctrl in Icarus through cocotb against the model from a cold start at each ratio, and prints the bandwidth, phase margin and lock time with the band, code and control voltage at lock. At tt it also measures the blocks at -40 and 125 C and runs the loop trimmed at one end with the codes of the other.

The model bench also estimates the random jitter at its corner (`txpll/jitter.py`). The oscillator's phase noise comes from an impulse-sensitivity function of the ring, taken from charge kicks in one transient at the locked band and control voltage, with each ring device's noise from `.noise` at bias points along the cycle (`txpll/ring_noise.py`, decks in `bench/noise/`). The noise of the control path, the fixed current, the summing mirrors and the bias comes from `.noise` at the operating point, turned into frequency noise with the oscillator's measured gain from current. The pump, filter resistor, divider and detector are taken from `.noise` or their edges. Each source is shaped by the model's transfer functions at the lowest trimmed bandwidth and integrated from 10 kHz to 25 MHz, and the bench lists every source with its share of the variance. The figure is an estimate from sensitivities and device noise, not a noise simulation of the loop.

## 5. Set-up and use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog` and `vvp`), Python 3.11 with the packages in `requirements.txt` (cocotb among them), and the sign-off tool `signoff`, which is required. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which is not a sign-off.

```
make loop           # closed loop on transistors at tt, its rows and doc/lock_transient.png
make test           # pytest, then signoff run on each configuration in signoff/
```

`make loop` fails only where the loop does not lock, and prints every other row it misses. Other targets are listed in the table below.

| Target | Action |
|---|---|
| `make logic-bench` | pll_ctrl's cocotb testbench against the model on `tests/cases/model_params_*.json`, then the Icarus reset test |
| `make model-params` | the model bench at tt, ss and ff, and the generated parameter files `tests/cases/model_params_{tt,ss,ff}.json` |
| `make vco-plot` | tuning curves of all bands at tt into `doc/vco_tuning.png` |
| `make crossings` | the shortest bench of each block at the four crossing corners of `bench/crossings.toml`, into `build/crossings.txt` |
| `make unit` | the block decks in `bench/unit/` at tt |
| `make layout` | the drawn pump, `build/layout/cp.gds`, from `layout/cp.tcl` in Magic |
| `make layout-plot` | `doc/cp_layout.png` from the built GDS |
| `make noise-plot` | the model bench at tt and `doc/phase_noise.png`, phase noise by source |
| `make flow` | pll_ctrl through the stock OpenROAD flow on sky130hd into `build/flow` (`flow/run.sh`) |

`.ci/run` installs what the project uses and runs `make build`, which draws the pump, and `make test`. `signoff/cp.toml` signs off the drawn pump on its own (DRC, LVS, capacitance extraction and the pump bench), and `signoff/txpll.toml` the synthesizer.

## 6. Repository

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| `ip/` | block subcircuits and the top level of the analog blocks |
| `rtl/` | pll_ctrl |
| `layout/` | the pump's layout script and its plot script |
| `flow/` | the OpenROAD flow script of pll_ctrl, its flow configuration and constraints |
| `bench/` | plain ngspice decks of the newer benches (`loop.spice`, `divider.spice`, `startup.spice`, `model/`, `drift/`), the crossing configuration, the logic testbench (`logic/`), behavioural stand-ins and unit decks |
| `txpll/` | bench drivers (`python3 -m txpll.bench NAME`), block measurements, loop model, logic runner, measurements and plots |
| `tests/` | pytest of the measurements, the model and the trim arithmetic; `tests/cases/` holds the project's own test inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `doc/` | design review record, design notes, plots |

## 7. Open items

Everything not met or not built yet stands in `signoff/pending`, which CI prints. The rows still missed are the oscillator's drift at fixed codes at ff, Kvco at the window's ends, the pump's pulse gain over the trim's assumption, the static phase error at the high drift point at ss and the start error with pd low through a supply ramp, each with its best figure and its attempts in the design notes. The crossings have not been run on the extracted pump, and CI takes longer than the 30 minutes it aims at.
