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

## Results

RESULTS_TABLE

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
