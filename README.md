# txpll

txpll is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by 16, 18 or 20 and gives the 0.8, 0.9 or 1.0 GHz half-rate transmit clock of a 1.6 to 2.0 Gb/s serializer, into a 100 fF load. The loop is a type-II, third-order loop designed for a 2 MHz bandwidth. Its charge pump switches the drains of its current sources, and a replica branch with its own amplifier keeps the UP and DN currents equal over the control window.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and MIM capacitors. The start-up logic, the loop model and the drawn pump are not built yet (section 5).

## 1. Block diagram

```
 ref ──► pfd ──up/dn──► cp ──► vctrl ──► vco ──┬──► clkbuf ──► clk_out (100 fF)
          ▲             ▲ icp[5:0]   │ lpf      │ band[3:0]
          │ fb          │            │ preset   ▼
          └──── mmd ◄── div2 ◄────────────────── ┘
              ÷8/9/10    ÷2
 bias ──► cp, vco
```

| Block | File | Function |
|---|---|---|
| bias | `ip/bias.spice` | beta multiplier with start-up, 10 uA sinks for the pump and oscillator amplifiers |
| pfd | `ip/pfd.spice` | tri-state phase-frequency detector with matched input buffers, RC reset delay, enable and test forcing |
| cp | `ip/cp.spice` | drain-switched pump, 6-bit binary legs (100 uA at code 32), replica branch and amplifier, reference current from VDD across a res_high_po |
| lpf | `ip/lpf.spice` | 5 kOhm, 100 pF and 4.3 pF passive filter, preset switch to 0.85 V |
| vco | `ip/vco.spice` | rail-to-rail follower and V-to-I into a regulated low node, filtered fixed current, three-stage current-starved ring, 16 bands on a 4-bit MIM bank |
| div2 | `ip/div2.spice` | TSPC divide-by-2 |
| mmd | `ip/mmd.spice` | divide by 8, 9 or 10 from three 2/3 cells, retimed on its input clock |
| clkbuf | `ip/clkbuf.spice` | bypass mux and tapered buffer into 100 fF, output low in power-down |
| txpll | `ip/txpll.spice` | top level, wiring only |

## 2. Results

The figures below come from one whole sign-off run, the `signoff run signoff/txpll.toml` inside `.ci/run` on a fresh clone at commit fdf3dd4, on the schematics of every block with junction areas and estimated wire loads. No figure here comes from the model or from an extracted layout, since neither exists yet. Mismatch rows ran 16 fixed seeds at each corner. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 0.8 GHz | 0.432 | 0.361 | 0.537 | vco |
| range_high, highest frequency of band 15 | at least 1.0 GHz | 1.471 | 1.261 | 1.697 | vco |
| band_overlap, least adjacent pair | at least 20% | 73.6 | 63.0 | 77.6 | vco |
| band0_preset, band 0 at 0.85 V (own row) | at most 0.76 GHz | 0.530 | 0.434 | 0.658 | vco |
| band15_preset, band 15 at 0.85 V (own row) | at least 1.05 GHz | 1.297 | 1.140 | 1.488 | vco |
| kvco_linearity, Kvco between 0.60 and 1.10 V over Kvco at 0.85 V, each band (own row) | 0.9 to 1.1 | 1.005 to 1.006 | 1.004 to 1.008 | 1.007 to 1.009 | vco |
| spur, worst of 16 seeds and three vctrl points | at most -32 dBc | -58.7 | -59.9 | -58.6 | pfdcp |
| phase_error_mismatch, worst of 16 seeds at 0.65, 0.85, 1.05 V | at most 300 ps | 78.8 | 91.0 | 91.3 | pfdcp |
| duty_cycle, 16 seeds | 46 to 54% | 49.1 to 51.0 | 50.2 to 52.3 | 46.9 to 48.6 | clkout |
| lock_tt and lock, closed loop on transistors | locked | locked | locked | locked | loop |
| phase_error, closed loop | at most 300 ps | 9.3 | 12.4 | 21.7 | loop |
| power, closed loop at 1.0 GHz | at most 14 mW | 2.74 | – | – | loop |

The rows of the model (bandwidth, phase margin, lock time, jitter and agreement with the transistors) and of the logic (bench, reset test, slack and routing) are not measured yet and stand in `signoff/pending`. The stretch spur row (-38 dBc) is met at every corner in the same run.

In that run the closed loop at tt picks band 12 and starts 20 mV above its lock voltage of 0.832 V, with the reference edge 2 ns after the first fb edge. At ss it locks in band 14 near 0.762 V and at ff in band 9 near 0.873 V. The lock transient is `doc/lock_transient.png` and the tuning curves of all bands at tt are `doc/vco_tuning.png`, both from the tt runs of the same sign-off, on the schematics.

## 3. Set-up and use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and the sign-off tool `signoff`, which is required. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which is not a sign-off.

```
make loop     # closed loop on transistors at tt, and doc/lock_transient.png
make test     # pytest, then signoff run on each configuration in signoff/
```

Other targets are `make vco-plot` (tuning curves of all bands at tt into `doc/vco_tuning.png`) and `make unit` (the block decks in `bench/unit/` at tt). `.ci/run` installs what the project uses and runs `make build` and `make test`.

## 4. Repository

| Folder | Contents |
|---|---|
| `ip/` | block subcircuits and the top level |
| `bench/behavioural/` | behavioural stand-ins with the blocks' ports, used to close the loop before the transistor blocks existed |
| `bench/unit/` | one ngspice deck a block |
| `txpll/` | bench driver (`python3 -m txpll.bench NAME`), measurements and plots |
| `tests/` | pytest of the measurements; `tests/cases/` holds the project's own test inputs |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review record, design notes, plots |

## 5. Open items

Everything not met or not built yet stands in `signoff/pending`, which CI prints. The loop model, the pll_ctrl logic with its cocotb bench and flow, the drawn pump and the four planted faults are not built yet.
