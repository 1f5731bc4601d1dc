# Asaro-Phase

Asaro-Phase is the eight-phase receive clock of a four-lane serial receiver on SKY130 at 1.8 V. It multiplies a 50 MHz reference to 600 MHz (N = 9 to 12 covers 450 to 600 MHz) and drives eight phases, 45° apart, to the quarter-rate samplers of every lane. The oscillator is a four-stage pseudo-differential bootstrap ring whose embedded charge pumps are clocked by the complementary input phase, so the two switches of each pump never conduct together. An integer-N charge-pump loop locks it, and an on-chip detector lets the logic check duty cycle and phase spacing.

```
                 up/dn            vctrl                 vring            ph0..ph7
ref_clk ──► pfd ──────► cp ──► lpf ─────► vco_mirror ──────► ring_core ──────► phase_buffer x8 ──► clk_ph[7:0]
             ▲  pe      ▲ hold, trim       ▲ band[2:0], start   ▲ start                 │
             │          │                  │                    │                       ├──► divider /9..12 ──► fb_clk
             │          │                  │                    │                       └──► monitor_det ──► mon_cmp
             │          └────── control logic (ref_clk; not built yet) ◄── fb_clk, pe, mon_cmp
             └──────────────────────────────────────────────────────────── fb_clk
bias ──► i_vco to vco_mirror, i_mon to monitor_det
```

`hold` from the logic idles the pump and also holds the detector clear, so the loop closes on a clean first comparison.

## Results

Every figure below comes from a `signoff sim` run of the named bench on the schematic (every block as transistors, no layout extracted), on 2026-12-21 and 22. `signoff run` reruns all of them in CI and holds them to the specification; its report is in `build/signoff/asaro_phase/`.

| Row | Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| `range_low` | lowest band, 0.5 V, after a 32-cycle start | ≤ 450 MHz | 384.5 | 398.8 | 389.0 | `ring`, start-up run |
| `range_high` | highest band, 1.3 V, after a 32-cycle start | ≥ 600 MHz | 779.6 | 704.8 | 886.3 | `ring`, start-up run |
| `band_overlap` | least overlap of adjacent bands | ≥ 3% | 34.3 | 23.0 | 46.4 | `ring`, tuning runs |
| `nonoverlap` | least pump margin, every stage, band and window end, and the release after start-up | ≥ 0 mV | 13.0 | **−70.2** (pending) | 80.5 | `ring` |
| `lock_typical`, `lock_every_corner` | reference cycles held in lock at the end of 1.6 us closed, from a 1 ns phase error | ≥ 20 | 53 | 66 | 60 | `loop` |
| (loop detail) | preset band (the search's pick), oscillator gain at lock from the three taps, pump trim | | 4, 292 MHz/V, ×1 | 6, 187 MHz/V, ×1.5 | 1, 440 MHz/V, ×0.75 | `loop` |
| `divider_counts` (project's own) | wrong counts, N = 9 to 12, up to 1.2 GHz | 0 | 0 | 0 | 0 | `divider` |

Block figures at tt (`signoff sim` of each block's bench on the schematic): the pump gives 39.6 µA with Icp·R = 0.357 V and up/down matched within 0.8% (`cp`); the detector's reset pulse is 219 ps and its dead zone 5 ps (`pfd`); the bias gives 49.8 µA on `i_vco` and 10.0 µA on `i_mon` (`bias`); a phase buffer has 49.9% duty into the samplers' load (`phase_buffer`); the monitor reads code 0 and 255 in its two self-test selections, 49.0% for a true 48% duty and 50.1° for a true 50° spacing (`monitor_det`).

The ring's tuning at each corner, and the loop locking at tt from a preset band with the reference 1 ns early:

![Ring tuning](doc/plots/ring_tuning.png)

![Lock transient](doc/plots/lock_transient.png)

Both plots are made by `doc/plots/make_plots.py` from those runs' folders.

Rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

The project needs ngspice 45, Python 3.11 and the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the closed loop on transistors at the typical corner and print its figures:

```
python3 -m pip install -r requirements.txt && make sim BENCH=loop CORNER=tt
```

Install everything and pass the tests (this is what CI runs; the test command is `make check`):

```
.ci/run
```

`make sim BENCH=<bench> CORNER=<tt|ss|ff>` runs any one bench at one corner while designing.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `asaro_phase.spice`, which wires them |
| `spice/wires/` | Estimated wire loads of each block's ports, instantiated beside the block |
| `benches/` | Benches: Python measurement scripts and the plain ngspice decks they run |
| `benches/behavioural/` | Behavioural stand-ins used as stepping stones when the loop was first closed |
| `asaro/` | Shared measurement code and the ngspice runner |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the design review and plots |
