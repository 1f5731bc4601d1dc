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

Every figure below comes from the CI run of commit a234698 (`signoff run` on a clean clone, 2026-12-23) unless its row names another run. Every bench that holds the ring core simulates its extracted layout (Magic, capacitance only, fingers merged), with every other block as transistors on the schematic and its estimated wires; the rows marked model are estimates of the phase-domain model fed by block simulations at the same corner. `signoff run` reruns all of them in CI and holds them to the specification; its report is in `build/signoff/asaro_phase/`. The `ring_fom` stretch row, which gates nothing, misses at ff on the extracted core (−142.1 dB on the schematic core).

| Row | Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| `range_low` | lowest band, 0.5 V, after a 32-cycle start | ≤ 450 MHz | 328.0 | 273.2 | 396.8 | `ring`, start-up run |
| `range_high` | highest band, 1.3 V, after a 32-cycle start | ≥ 600 MHz | 770.1 | 615.9 | 940.7 | `ring`, start-up run |
| `band_overlap` | least overlap of adjacent bands | ≥ 3% | 16.2 | 17.7 | 15.4 | `ring`, tuning runs |
| `nonoverlap` | least pump margin, every stage, band and window end, and the release after start-up | ≥ 0 mV | **−195.8** | **−253.2** | **−132.6** (pending) | `ring` |
| `lock_typical`, `lock_every_corner` | reference cycles held within 100 ps at the end of the closed run | ≥ 20 | 25 | 23 | 26 | `loop`, closed run |
| `model_agreement` | largest gap between the model's and the transistors' response to a 0.5 ns reference step, as a share of the step | ≤ 20% | 6.6 | 17.0 | 5.0 | `loop`, closed run and model |
| (loop detail) | preset band (the search's pick), gain at lock from the mirror's current, pump trim | | 5, 242 MHz/V, ×1.25 | 7, 176 MHz/V, ×1.5 | 1, 483 MHz/V, ×0.75 | `loop`, taps run |
| `cold_start_lock` | power-up to the lock flag, search included | ≤ 30 µs | 17.61 | 15.37 | 17.93 | `model` (model) |
| `bandwidth` | open-loop crossover | 0.8 to 2.4 MHz | 1.41 | 1.22 | 1.38 | `model` (model) |
| `phase_margin` | phase margin at the crossover | ≥ 55° | 63.5 | 64.8 | 61.9 | `model` (model) |
| `jitter` | random jitter 10 kHz to 25 MHz at the lowest loop gain the trim can leave, from the impulse sensitivity and `.noise` | ≤ 12 ps | 6.79 | 6.54 | 8.02 | `model` (model estimate) |
| `ring_fom` (stretch) | oscillator figure of merit at 1 MHz | ≤ −141 dB | −142.4 | −142.7 | **−140.6** | `model` (model estimate) |
| `reference_spur` | 50 MHz sideband from the ripple on `vctrl` in lock, with the gain at the locked band | ≤ −35 dBc | −86.7 | −87.3 | −73.3 | `spur` |
| (spur detail) | static phase offset in lock | | −43.0 ps | −66.4 ps | −41.1 ps | `spur` |
| `phase_spacing` | worst adjacent spacing error, rising or falling edges, 20 mismatch samples | ≤ 3° | 2.13 | 2.13 | 2.33 | `phases` |
| `duty_cycle` | worst duty error of the eight outputs, 20 mismatch samples | ≤ 3% | 1.35 | 1.35 | 2.13 | `phases` |
| `logic_bench`, `logic_checks`, `logic_reset` | failed checks, checks made, unknown outputs after reset | 0, ≥ 20, 0 | 0, 131, 0 | | | `logic` (RTL in Icarus around a plant) |
| `divider_counts` (own) | wrong counts, N = 9 to 12, up to 1.2 GHz | 0 | 0 | 0 | 0 | `divider` |
| `ring_ends_low` (own) | lowest band at the low tap, worst of −40 and 125 °C and 1.71 and 1.89 V | ≤ 450 MHz | 339.8 | 296.6 | 404.2 | `ring_ends` |
| `ring_ends_high` (own) | highest band at the high tap, same points | ≥ 600 MHz | 706.9 | 611.9 | 813.8 | `ring_ends` |
| `ring_ends_divider` (own) | highest band at the high tap, same points | ≤ 1000 MHz | 827.8 | 712.3 | 959.9 | `ring_ends` |
| `ring_ends_nonoverlap` (own) | pump margin at both range ends, same points | ≥ 0 mV | **−293.1** | **−284.1** | **−284.3** (pending: every point) | `ring_ends` |
| `drift` (own) | 600 MHz inside the calibrated band's window after the die crosses −40 to 125 °C, either way | ≥ 0% | 7.04 | **−4.59** (pending) | 20.46 | `drift` |
| `flow_routing`, `flow_setup`, `flow_hold` | stock flow on `asaro_ctrl`, slow and fast corners, 5% derate | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.743 ns, 0.141 ns | | | `flow` settings, design-time run outside CI, routed layout; pending in CI |
| `monitor_spacing` (stretch) | monitor reading of phases 0 and 1 after the self-test correction against the buffers | ≤ 2° | 1.96 | **4.06** | 0.42 | `monitor` (`make monitor`, outside CI, schematic; pending) |
| `power` | whole IP in lock at tt | ≤ 16 mW | analog 11.15, logic no figure | | | `power` (`make power`, outside CI, schematic; pending) |
| `core_settle` (ring core) | start-up of the extracted core alone at the ring's lowest and highest currents | ≤ 50 ns | 13.86 | 15.76 | 8.37 | `core`, extracted layout (`signoff run signoff/ring_core.toml`, merged fingers) |

The `loop` bench closes the loop on transistors from the band that the search picks, with `vctrl` preset at the lock estimate, found from the taps' frequencies against the mirror's DC current at each tap. The closed run stops 100 ns after `start` falls, places the reference on the next feedback edge and drops `hold` on the reference's falling edge before it. Twelve cycles later the reference steps 0.5 ns early, and 34 cycles follow. `model_error_pct` is the largest gap between the two responses to that step, as a percentage of the step. The transistors' response is the feedback-minus-reference time at every reference edge from the stepped one to the end of the run, less the error at the edge just before the step. The model's response is the phase-domain model's step response at the same times, with every parameter from the same bench at the same corner (pump current at the lock estimate with the chosen trim, R, C1 and C2 fitted to the filter's admittance, N = 12, and the gain at lock from the mirror's current).

The model's cold start runs the logic's own sequence with the counts read from `rtl/asaro_pkg.sv`. In the `logic` bench the cold start reaches lock 17.9 µs after reset on tt's tuning, 17.6 µs on ss's and 18.3 µs on ff's. The register map is in `doc/datasheet.md`.

The ring's current falls with temperature (a threshold-referenced bias with a sink on the fine V-to-I that rises with temperature), so a band and tap move by less than about 11% from −40 to 125 °C where the first bias moved them by a factor of 1.3 to 1.8 (design notes, bias and vco_mirror). The `loop` bench estimates lock through the mirror's DC current and corrects C1 and the reference for the hold release (design notes, loop).

The ring core is drawn by `layout/ring_core.py` (gdstk; `make build` writes `build/layout/ring_core.gds`) and has its own configuration, `signoff/ring_core.toml`. It passes DRC in the kit's KLayout deck and Magic's full rules, and LVS, and is 19796 µm² with 2219 fF of extracted wiring, 50 to 56 fF on each ring node. `make build` extracts it with Magic and merges each transistor's fingers into one device (`layout/merge_fingers.py`), which gives the same frequencies as Magic's netlist in a quarter of the CPU time. Every bench that holds the ring core, in both configurations, simulates that netlist in place of the schematic and its wire estimate, and the table marks those rows extracted. The extracted ring runs at 0.75 of the schematic's frequency for the same current, and on its drawn load the first core fell into a common-mode latch after release at ff, 125 °C and 1.71 V and in one mismatch sample at ss. Its boost capacitors are now twice the area, which keeps it running in order everywhere, and the mirror gives it about 1.7 times the schematic core's current (base 58 units of the reference, a band step of 12.5 units and a fine output of 35 times its diode). The deeper-pumped rails cost pump margin, so `nonoverlap` and `ring_ends_nonoverlap` now miss at every corner (design notes, ring_core and vco_mirror).

![Ring core layout](doc/plots/ring_core_layout.png)

The layout plot is made by `doc/plots/ring_core_layout.py`.

The control logic goes through the kit's stock OpenROAD flow (`make flow`, sky130hd, slow and fast corners with a 5% derate) with no routing violation, 0.743 ns of setup slack at the slow corner and 0.141 ns of hold slack at the fast corner (design-time run of the `flow` bench's settings on one thread, routed layout). The flow takes 16.6 CPU-minutes, which CI has no room for, so its rows stay on the pending list with these figures. The monitor under the RTL's sequencer in `d_cosim` (`make monitor`) reads the self-test codes 0 and 255 at every corner, and the spacing of phases 0 and 1 within 1.96° at tt and 0.42° at ff but 4.06° off at ss (`signoff sim` of the `monitor` bench, schematic; the stretch row is pending). It takes 2.6 to 4.4 CPU-minutes a corner and also runs outside CI.

The whole IP's power (`make power`, the `power` bench at tt, outside CI) is 11.15 mW for the analog IP in lock with the monitor converting (`signoff sim`, schematic):

| Part | Power |
|---|---|
| ring, mirror and bias | 6.90 mW |
| phase buffers into the samplers' load | 3.18 mW |
| monitor | 0.64 mW |
| detector and pump | 0.26 mW |
| divider | 0.17 mW |
| control logic | no figure yet |

The logic's part runs its gate netlist from the flow on the kit's cell transistors, which CI does not build and which has not finished in 13 CPU-minutes, so the row `power` is pending.

The datasheet (`doc/datasheet.md`) gives the pins, the registers and every row's figure at each corner with its bench and source. After a `signoff run`, `make datasheet` refills its tables from `build/` with `tools/fill_datasheet.py`.

Block figures at tt (`signoff sim` of each block's bench on the schematic): the pump gives 39.6 µA with Icp·R = 0.357 V and up/down matched within 0.8% (`cp`); the detector's reset pulse is 219 ps and its dead zone 5 ps (`pfd`); the bias gives 49.8 µA on `i_vco` and 10.0 µA on `i_mon` (`bias`); a phase buffer has 49.9% duty into the samplers' load (`phase_buffer`); the monitor reads code 0 and 255 in its two self-test selections, 48.63% for a true 48% duty and 48.71° for a true 50° spacing (`monitor_det`).

The ring's tuning at each corner, the loop's closing and step at tt with the model's step response over it, and the phase noise by source at the corner with the most jitter:

![Ring tuning](doc/plots/ring_tuning.png)

![Lock transient](doc/plots/lock_transient.png)

![Phase noise](doc/plots/phase_noise.png)

The first two plots are made by `doc/plots/make_plots.py` and the third by `doc/plots/phase_noise.py`, from those runs' folders. The phase noise is a model estimate: ngspice has no periodic noise analysis, so it combines the ring's impulse sensitivity from 24 charge kicks in one transient with `.noise` of the ring, the bias, V-to-I and mirror chain, and the pump, each shaped by the loop.

Rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## CI time

`.ci/run` on a clean clone of commit a234698 with an empty HOME, on an idle machine with 8 cores, took 28.5 minutes of wall time and 145.3 minutes of CPU time (user 144.0, sys 1.3), and exited 0 with SIGNOFF OPEN on `asaro_phase` (spec 20 of 27 items, the other seven on the pending list; faults 3 of 3 caught) and SIGNOFF PASS on `ring_core` (DRC, LVS, pex, `core_settle` and the layout fault). That is inside the 150 CPU-minutes that CI is allowed, with little room; on a machine with 2 cores the same CPU time needs about 75 minutes, inside the 120 allowed. No single simulation takes over 25 CPU-minutes. The longest benches on the extracted ring core, by their own runs while designing (`signoff sim`, CPU-minutes at tt, ss and ff): `ring` about 11.5, 8.7 and 10.1; `model` 4.2, 3.6 and 7.4, run twice in CI because the filter fault reruns `phase_margin`; `loop` 9.0, 7.1 and 12.0 (on the schematic core, before the core was drawn); `core` (ring core) under 1 a corner. The spec checks took 16.2 minutes of wall time and the faults 11.7. The `pfd`, `cp`, `bias`, `phase_buffer` and `monitor_det` benches feed no row, so `signoff run` does not run them. The stock flow (16.6 CPU-minutes), the monitor under its sequencer (2.6 to 4.4 a corner) and the power bench run outside CI as make targets.

## Getting started

The project needs ngspice 45, Python 3.11 and the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The project also needs Icarus Verilog and Yosys for the logic, OpenROAD with ORFS at `$FLOW_HOME` for the flow, Magic, Netgen and KLayout for the drawn ring core, and takes NumPy, SciPy, matplotlib, pytest, cocotb and gdstk from PyPI (`requirements.txt`).

Run the closed loop on transistors at the typical corner and print its figures (about 9 CPU-minutes; it prints one line of figures, among them `held_cycles` and `model_error_pct`, and a line for each row, and exits 0 when the loop locks):

```
python3 -m pip install -r requirements.txt && make sim BENCH=loop CORNER=tt
```

Install everything and pass the tests (this is what CI runs; the test command is `make check`):

```
.ci/run
```

`make sim BENCH=<bench> CORNER=<tt|ss|ff>` runs any one bench at one corner while designing. Five make targets run outside CI: `make flow` runs the stock flow on `asaro_ctrl` and prints its three figures, `make monitor CORNER=<tt|ss|ff>` runs the monitor under the RTL sequencer, `make power` runs the whole IP's power bench at tt, `make behavioural` runs the behavioural stepping-stone loop, and `make crossings` runs each block's bench at the crossings of the specification's ranges (slow and cold, fast and hot at 1.71 V, typical at both ends with the passives at the other extreme) and records what they print in `doc/crossings.md`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `asaro_phase.spice`, which wires them |
| `spice/wires/` | Estimated wire loads of each block's ports, instantiated beside the block, and the drawn ring core's form of them |
| `benches/` | Benches: Python measurement scripts and the plain ngspice decks they run |
| `benches/behavioural/` | Behavioural stand-ins used as stepping stones when the loop was first closed |
| `rtl/` | SystemVerilog control logic (`asaro_ctrl`), its package of counts and the monitor's select map |
| `model/` | Phase-domain model: loop gain, step response, cold start, noise and jitter, and the ring's tuning curves |
| `asaro/` | Shared measurement code and the ngspice runner |
| `tests/` | pytest tests of the measurement code and the model, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `sweeps/` | Configurations of the benches that run outside CI |
| `layout/` | gdstk script that draws the ring core, and the merge of its extracted transistors' fingers |
| `flow/` | Stock ORFS settings, constraints and the script that runs the flow on `asaro_ctrl` |
| `tools/` | Netlist check, the sweep recorder and the datasheet filler |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the design review, the datasheet and plots |
