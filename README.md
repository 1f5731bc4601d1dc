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

The table below is written by `tools/fill_datasheet.py` from one CI run's folder (`make datasheet BUILD=<build folder>` after `signoff run`), the same run and the same code that fill the datasheet's table, so no figure in it is typed. Each row names the bench that made it and the netlists that the bench's decks held, read from the run's own `cells.spice`. Every bench that holds the ring core simulates its extracted layout (Magic, capacitance only, fingers merged), and every other block is a schematic with its estimated wires. `signoff` itself labels these figures "schematic" (the `tool:` row on the pending list). The rows marked model are estimates of the phase-domain model, fed by block simulations at the same corner.

<!-- begin generated: results -->
<!-- end generated: results -->

Rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints, with each one's best figure and its run. The datasheet (`doc/datasheet.md`) gives the same table, the pending list with reasons, the pins, the registers and the plots.

Three benches run outside CI as make targets, because CI has no room for them yet: the stock flow on the control logic (`make flow`), the monitor under the RTL's sequencer (`make monitor`), and the whole IP's power (`make power`). Their rows stand on the pending list with the figures of their last runs.

## How it is verified

The `loop` bench closes the loop on transistors. It first runs the logic's own band search and trim on its own transistor runs of the ring and mirror, then closes from that band with `vctrl` preset at the lock estimate and a phase error, and steps the reference 0.5 ns early once the loop has settled. The phase-domain model, built by the same function and from the same measured blocks as the one that signs `bandwidth`, `phase_margin` and `jitter`, predicts that step response, and `model_agreement` is the largest gap between the two as a share of the step. The model's cold start runs the logic's sequence with the counts read from `rtl/asaro_pkg.sv`.

ngspice has no periodic noise analysis, so the jitter and the phase noise are model estimates. They combine the ring's impulse sensitivity, from charge kicks in one transient, with `.noise` of the ring at points of its cycle, of the bias, V-to-I and mirror chain, and of the pump, each shaped by the loop.

The ring core is drawn by `layout/ring_core.py` (gdstk) and has its own configuration, `signoff/ring_core.toml`, which passes DRC in the kit's KLayout deck and Magic's full rules, LVS and extraction, and holds the core alone to its start-up time. `make build` extracts it with Magic and merges each transistor's fingers into one device (`layout/merge_fingers.py`), which gives the same frequencies as Magic's own netlist in a quarter of the CPU time.

![Ring core layout](doc/plots/ring_core_layout.png)

The ring's tuning at each corner, the loop's closing and step at tt with the model's step response over it, and the phase noise by source at the corner with the most jitter, each titled with its bench and the netlists its run held:

![Ring tuning](doc/plots/ring_tuning.png)

![Lock transient](doc/plots/lock_transient.png)

![Phase noise](doc/plots/phase_noise.png)

`make plots` redraws all four from a run's folders (`doc/plots/make_plots.py`, `doc/plots/phase_noise.py` and `doc/plots/ring_core_layout.py`).

## CI time

CI (`.ci/run`) installs what it needs, builds the extracted ring core, runs the tests and then `signoff run` on every configuration. It must stay inside 150 CPU-minutes, so that a machine with two cores finishes within 120 minutes, and no single simulation may take over 25 CPU-minutes. The table is written by the same filler from the CI run: each bench prints its own CPU time (`cpu_s`, the bench script and its ngspice runs) into signoff's `command.log`, and `.ci/run` records its wall and CPU time in `build/ci_time.txt`. A planted fault reruns its row's bench, and those runs are listed under the fault's folder.

<!-- begin generated: cpu -->
<!-- end generated: cpu -->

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
