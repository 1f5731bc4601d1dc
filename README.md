# Asaro-Phase

Asaro-Phase is the eight-phase receive clock of a four-lane serial receiver on SKY130 at 1.8 V. It multiplies a 50 MHz reference to 600 MHz (N = 9 to 12 covers 450 to 600 MHz) and drives eight phases, 45° apart, to the quarter-rate samplers of every lane. The oscillator is a four-stage pseudo-differential bootstrap ring whose embedded charge pumps are clocked by the complementary input phase, so the two switches of each pump never conduct together. An integer-N charge-pump loop locks it, and an on-chip detector lets the logic check duty cycle and phase spacing.

```
                 up/dn            vctrl                 vring            ph0..ph7
ref_clk ──► pfd ──────► cp ──► lpf ─────► vco_mirror ──────► ring_core ──────► phase_buffer x8 ──► clk_ph[7:0]
             ▲  pe      ▲ hold, trim       ▲ band[2:0], start   ▲ start                 │
             │          │                  │                    │                       ├──► divider /9..12 ──► fb_clk
             │          │                  │                    │                       └──► monitor_det ──► mon_cmp
             │          └────── asaro_ctrl (ref_clk)        ◄── fb_clk, pe, mon_cmp
             └──────────────────────────────────────────────────────────── fb_clk
bias ──► i_vco to vco_mirror, i_mon to monitor_det
```

`hold` from the logic idles the pump and also holds the detector clear, so the loop closes on a clean first comparison.

## Results

Every figure below comes from a `signoff sim` run of the named bench on the schematic (every block as transistors, no layout extracted), on 2026-12-21 and 22, except the rows marked model, which are estimates of the phase-domain model fed by block simulations at the same corner. The `loop`, `model` and `spur` figures are those of the CI run of commit 73e9c40. `signoff run` reruns all of them in CI and holds them to the specification; its report is in `build/signoff/asaro_phase/`.

| Row | Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| `range_low` | lowest band, 0.5 V, after a 32-cycle start | ≤ 450 MHz | 384.5 | 398.8 | 389.0 | `ring`, start-up run |
| `range_high` | highest band, 1.3 V, after a 32-cycle start | ≥ 600 MHz | 779.6 | 704.8 | 886.3 | `ring`, start-up run |
| `band_overlap` | least overlap of adjacent bands | ≥ 3% | 34.3 | 23.0 | 46.4 | `ring`, tuning runs |
| `nonoverlap` | least pump margin, every stage, band and window end, and the release after start-up | ≥ 0 mV | 13.0 | **−70.2** (pending) | 80.5 | `ring` |
| `lock_typical`, `lock_every_corner` | reference cycles held within 100 ps at the end of the closed run | ≥ 20 | 26 | 25 | 28 | `loop`, closed run |
| `model_agreement` | largest gap between the model's and the transistors' response to a 0.5 ns reference step, as a share of the step | ≤ 20% | 13.4 | 10.6 | 12.2 | `loop`, closed run and model |
| (loop detail) | preset band (the search's pick), gain at lock from the taps, pump trim | | 4, 289 MHz/V, ×1 | 6, 184 MHz/V, ×1.5 | 1, 437 MHz/V, ×0.75 | `loop`, taps run |
| `cold_start_lock` | power-up to the lock flag, search included | ≤ 30 µs | 17.93 | 17.61 | 17.93 | `model` (model) |
| `bandwidth` | open-loop crossover (closed-loop −3 dB beside it) | 0.8 to 2.4 MHz | 1.37 (2.11) | 1.24 (1.93) | 1.63 (2.56) | `model` (model) |
| `phase_margin` | phase margin at the crossover | ≥ 55° | 64.5 | 65.4 | 62.9 | `model` (model) |
| `jitter` | random jitter 10 kHz to 25 MHz at the lowest loop gain the trim can leave, from the impulse sensitivity and `.noise` | ≤ 12 ps | 8.94 | 8.27 | 9.55 | `model` (model estimate) |
| `ring_fom` (stretch) | oscillator figure of merit at 1 MHz | ≤ −141 dB | −143.2 | −144.7 | −141.8 | `model` (model estimate) |
| `reference_spur` | 50 MHz sideband from the ripple on `vctrl` in lock, with the gain at the locked band | ≤ −35 dBc | −85.1 | −84.9 | −73.6 | `spur` |
| (spur detail) | static phase offset in lock | | −41.4 ps | −42.8 ps | −40.2 ps | `spur` |
| `phase_spacing` | worst adjacent spacing error, rising or falling edges, 20 mismatch samples | ≤ 3° | 2.04 | 2.27 | 2.40 | `phases` |
| `duty_cycle` | worst duty error of the eight outputs, 20 mismatch samples | ≤ 3% | 1.58 | 0.76 | 2.23 | `phases` |
| `logic_bench`, `logic_checks`, `logic_reset` | failed checks, checks made, unknown outputs after reset | 0, ≥ 20, 0 | 0, 131, 0 | | | `logic` (RTL in Icarus around a plant) |
| `divider_counts` (own) | wrong counts, N = 9 to 12, up to 1.2 GHz | 0 | 0 | 0 | 0 | `divider` |
| `ring_ends_*`, `drift` (own) | range ends, divider bound and pump margin at −40 and 125 °C and 1.71 and 1.89 V; 600 MHz inside the calibrated band's window after the die crosses the range | see `signoff/asaro_phase.toml` | drift −18.3% (pending) | drift −21.3%, no figure at −40 °C and 1.71 V (pending) | drift −26.1%, 1118.2 MHz at 125 °C (pending) | `ring_ends`, `drift`, CI run of 73e9c40 |

The `loop` bench closes the loop on transistors from the band that the search picks, with `vctrl` preset at the lock estimate from the three hold taps. The closed run stops 100 ns after `start` falls, places the reference on the next feedback edge and drops `hold` on the reference's falling edge before it. Twelve cycles later the reference steps 0.5 ns early, and 34 cycles follow. `model_error_pct` is the largest gap between the two responses to that step, as a percentage of the step. The transistors' response is the feedback-minus-reference time at every reference edge from the stepped one to the end of the run, less the error at the edge just before the step. The model's response is the phase-domain model's step response at the same times, with every parameter from the same bench at the same corner (pump current at the lock estimate with the chosen trim, R, C1 and C2 fitted to the filter's admittance, N = 12, and the gain from the taps).

The model's cold start runs the logic's own sequence with the counts read from `rtl/asaro_pkg.sv`. In the `logic` bench the cold start reaches lock 17.9 µs after reset on tt's tuning, 17.6 µs on ss's and 18.3 µs on ff's. The register map is in `doc/datasheet.md`.

The ring's frequency at a fixed band and tap still rises by a factor of 1.3 to 1.8 from −40 to 125 °C, because the beta multiplier's current rises with temperature. A bias that falls with temperature, with a sink on the fine V-to-I, held every band and tap within 10.3% and met the range rows at all twelve crossing points, but the closed loop held only 13 cycles at ff on it. It is kept at commit 12181dc and described in the design notes (bias, vco_mirror and loop), and its rows run in CI on the first bias and stay pending.

Block figures at tt (`signoff sim` of each block's bench on the schematic): the pump gives 39.6 µA with Icp·R = 0.357 V and up/down matched within 0.8% (`cp`); the detector's reset pulse is 219 ps and its dead zone 5 ps (`pfd`); the bias gives 49.8 µA on `i_vco` and 10.0 µA on `i_mon` (`bias`); a phase buffer has 49.9% duty into the samplers' load (`phase_buffer`); the monitor reads code 0 and 255 in its two self-test selections, 49.0% for a true 48% duty and 50.1° for a true 50° spacing (`monitor_det`).

The ring's tuning at each corner, the loop's closing and step at tt with the model's step response over it, and the phase noise by source at the corner with the most jitter:

![Ring tuning](doc/plots/ring_tuning.png)

![Lock transient](doc/plots/lock_transient.png)

![Phase noise](doc/plots/phase_noise.png)

The first two plots are made by `doc/plots/make_plots.py` and the third by `doc/plots/phase_noise.py`, from those runs' folders. The phase noise is a model estimate: ngspice has no periodic noise analysis, so it combines the ring's impulse sensitivity from 24 charge kicks in one transient with `.noise` of the ring, the bias, V-to-I and mirror chain, and the pump, each shaped by the loop.

Rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## CI time

`.ci/run` on a clean clone with an empty HOME, on an idle machine with 8 cores, took 26.0 minutes of wall time and 156.7 minutes of CPU time (user 155.1, sys 1.6), with `signoff run` spending 22.5 minutes on the rows and 3.4 minutes on the two planted faults, and exited 0 with SIGNOFF OPEN. That is 6.7 CPU-minutes over the 150 that CI is allowed, which stays on the pending list (`ci_cpu_budget`). On a machine with 2 cores the same CPU time needs about 80 minutes, inside the 120 allowed. The longest benches, by their own runs while designing (`signoff sim`, schematic, CPU-minutes at tt, ss and ff): `loop` 8.9, 7.3 and 13.0; `ring` about 11 to 12.5 a corner; `ring_ends` about 1.7 for each of its twelve points; `drift` 3.6, 3.4 and 3.8; `model` 2.3, 2.0 and 3.4; `phases` 12.3 for all 60 samples; `spur` 1.0, 0.9 and 1.5; `logic` 0.7. The `pfd`, `cp`, `bias`, `phase_buffer` and `monitor_det` benches feed no row, so `signoff run` does not run them.

## Getting started

The project needs ngspice 45, Python 3.11 and the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The project also needs Icarus Verilog and Yosys for the logic, and takes NumPy, SciPy, matplotlib, pytest and cocotb from PyPI (`requirements.txt`).

Run the closed loop on transistors at the typical corner and print its figures (about 9 minutes on one core; it prints one line of figures, among them `held_cycles` and `model_error_pct`, and a line for each row, and exits 0 when the loop locks):

```
python3 -m pip install -r requirements.txt && make sim BENCH=loop CORNER=tt
```

Install everything and pass the tests (this is what CI runs; the test command is `make check`):

```
.ci/run
```

`make sim BENCH=<bench> CORNER=<tt|ss|ff>` runs any one bench at one corner while designing. Two make targets run outside CI: `make behavioural` runs the behavioural stepping-stone loop, and `make crossings` runs each block's bench at the crossings of the specification's ranges (slow and cold, fast and hot at 1.71 V, typical at both ends with the passives at the other extreme) and records what they print in `doc/crossings.md`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `asaro_phase.spice`, which wires them |
| `spice/wires/` | Estimated wire loads of each block's ports, instantiated beside the block |
| `benches/` | Benches: Python measurement scripts and the plain ngspice decks they run |
| `benches/behavioural/` | Behavioural stand-ins used as stepping stones when the loop was first closed |
| `rtl/` | SystemVerilog control logic (`asaro_ctrl`), its package of counts and the monitor's select map |
| `model/` | Phase-domain model: loop gain, step response, cold start, noise and jitter, and the ring's tuning curves |
| `asaro/` | Shared measurement code and the ngspice runner |
| `tests/` | pytest tests of the measurement code and the model, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `sweeps/` | Configurations of the benches that run outside CI |
| `tools/` | Netlist check and the sweep recorder |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the design review and plots |
