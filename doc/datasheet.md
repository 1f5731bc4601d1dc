# Asaro-Phase datasheet

Asaro-Phase is the eight-phase receive clock of a four-lane serial receiver, on SKY130 at 1.8 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 9 to 12, so it runs at 450 to 600 MHz, and it drives eight phases 45° apart, each into 80 fF of sampler inputs and wire. At 600 MHz the quarter-rate samplers of each lane run at 2.4 Gb/s. It works from a 1.8 V ±5% supply over −40 to 125 °C.

The oscillator is a four-stage pseudo-differential bootstrap ring. The embedded charge pumps of each stage are clocked by the complementary input phase, so the two switches of a pump do not conduct together and the boosted rails keep their charge. Control logic on the reference clock starts the ring, picks its band and the pump trim, watches lock, and runs an on-chip monitor that checks the frequency, every duty cycle and every adjacent spacing. The logic is reached through an APB3 register port.

## Block diagram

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

| Block | Function |
|---|---|
| `pfd` | Tri-state phase detector. `pe` is high while `up` or `dn` is. `hold` keeps it reset while the pump idles. |
| `cp` | Current-steering pump of 40 µA, scaled by the trim to 0.75, 1, 1.25 or 1.5 times. Its current is a fixed share of `vdd` across a resistor matched to the filter's, so Icp·R tracks the supply. While `hold` is high it idles and ties `vctrl` to a tap at 5/18, 9/18 or 13/18 of `vdd` (low, middle or high). |
| `lpf` | Second-order passive filter (res_high_po and cap_mim_m3_1). |
| `vco_mirror` | Fine V-to-I from `vctrl`, eight switched mirror bands and a filtered PMOS mirror that feeds the ring's supply node `vring`. |
| `ring_core` | Four pseudo-differential bootstrap stages. `ph(k)` runs k·45° after `ph0`, and `ph(k+4)` is the complement of `ph(k)`. |
| `phase_buffer` | Eight level-restoring buffers, each driving one output. |
| `divider` | TSPC multi-modulus divider on `clk_ph[0]`, N = 9 + `ratio`. Dummy loads keep the eight outputs equally loaded. |
| `monitor_det` | XOR of two phases (or one phase alone for its duty cycle), an averaging filter over a pedestal, and a clocked comparator against the tap of an R-2R ladder of res_high_po that `mon_code` sets. |
| `bias` | Threshold-referenced branch less about a tenth of a beta multiplier's current, with start-up, giving `i_vco`, which falls slightly with temperature, to the mirror and `i_mon` to the monitor. |
| `asaro_ctrl` | SystemVerilog logic on `ref_clk`: start-up, band search and trim, lock detection, the monitor's sequence and the registers. |

## Operation

After reset the logic enables the bias for 64 reference cycles. It raises `start` in the last of them and `ring_en` one cycle later, so the mirror's and the pump's current ramps in with the ring's start-up devices already on, and it releases `start` after 32 cycles with `ring_en` high. It then waits 4 cycles and counts `fb_clk` over 16. The slowest running ring, the lowest band at the low tap at N = 12, gives about 8 edges there, and a ring caught in its latch gives none, so a count below 2 raises `start` for another 32 cycles and checks again. After four starts in a row without edges the logic sets `cal_fail` and leaves the loop open. A binary search over the three band bits follows, with `vctrl` held at the middle tap. Each trial settles for 16 cycles and counts `fb_clk` over 64. The chosen band and its upper neighbour are both counted and the nearer one is kept. Two 128-cycle counts at the low and high taps then check that the band reaches the target and give the oscillator gain, from which the pump trim is picked. If no band reaches the target inside the window, `cal_fail` is set and the loop stays open. Otherwise the new trim is applied on the rising edge that ends the count, and `hold` drops on the falling edge after it, so the detector's first comparison already runs at the new trim.

Lock is declared after four consecutive 16-cycle windows of exactly 16 feedback edges with `pe` low at every falling edge of `ref_clk`. A window two or more edges off, or `pe` high at four falling edges in a row, is a loss of lock. It clears `lock`, sets `lock_lost`, and repeats the start-up step and the search unless `relock` is off. The monitor runs each time lock is reached (with `monitor_auto` set) and on command, and reports through the MON registers and the `mon_error` and `mon_fail` bits.

A count that falls as the band code or the control voltage rises means that the divider drops edges. The logic then sets `divider_fault` and searches again upward from band 0, one band at a time, and a second such fault ends in `cal_fail`.

## Pins

The IP comes as two views that are connected at integration: the analog top `asaro_phase` in `spice/asaro_phase.spice`, and the control logic `asaro_ctrl` in `rtl/asaro_ctrl.sv`. These are the pins of the whole IP.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| `vdd` | supply | | 1.8 V ±5% for the analog blocks |
| `vss` | ground | | |
| `ref_clk` | in | reference | 50 MHz reference, the logic's clock and the detector's `ref` input |
| `rst_n` | in | `ref_clk` | Reset of the logic, active low, asserted asynchronously |
| `psel`, `penable`, `pwrite` | in | `ref_clk` | APB3 control |
| `paddr[7:0]` | in | `ref_clk` | APB3 byte address |
| `pwdata[31:0]` | in | `ref_clk` | APB3 write data |
| `prdata[31:0]` | out | `ref_clk` | APB3 read data |
| `pready` | out | `ref_clk` | Always high |
| `pslverr` | out | `ref_clk` | Error response (see Registers) |
| `clk_ph[7:0]` | out | `vdd` | The eight phases, 0 to 1.8 V, each into 80 fF. `clk_ph[k]` runs k·45° after `clk_ph[0]`. |
| `lock` | out | `ref_clk` | The loop is locked |
| `cal_fail` | out | `ref_clk` | No band reaches the target, or the ring gave no edges after four starts |
| `mon_fail` | out | `ref_clk` | The monitor's self-test failed |

The logic and the analog top are connected as follows. The analog top's buses are split into single bits (`band0` is `band[0]`).

| Logic port | Analog port | Direction | Meaning |
|---|---|---|---|
| `bias_en` | `en` | to analog | Enables the bias |
| `ring_en` | `ring_en` | to analog | Enables the oscillator mirror and the pump. Their enable circuits are not built yet, so the mirror is fed as soon as `en` enables the bias |
| `start` | `start` | to analog | Holds the ring's start-up devices on |
| `hold` | `hold` | to analog | Idles the pump with `vctrl` on a tap, and holds the detector reset |
| `sel_lo`, `sel_hi` | `sel_lo`, `sel_hi` | to analog | Low or high tap in place of the middle one while `hold` is high (`sel_lo` wins) |
| `trim[1:0]` | `trim1`, `trim0` | to analog | Pump current 0.75, 1, 1.25 or 1.5 times 40 µA |
| `band[2:0]` | `band2` to `band0` | to analog | Mirror band |
| `ratio[1:0]` | `ratio1`, `ratio0` | to analog | Divide ratio N = 9 + `ratio` |
| `mon_en` | `mon_en` | to analog | Enables the monitor's detector |
| `mon_sel[4:0]` | `mon_sel4` to `mon_sel0` | to analog | Monitor selection, 0 to 17 (see Registers) |
| `mon_code[7:0]` | `mon_code7` to `mon_code0` | to analog | Ladder tap that the comparator reads against |
| `mon_clk` | `mon_clk` | to analog | Comparator clock |
| `fb_clk` | `fb_clk` | to logic | Divider output, a second clock domain that the logic samples on the falling edge of `ref_clk` |
| `pe` | `pe` | to logic | High while the detector's `up` or `dn` is high |
| `mon_cmp` | `mon_cmp` | to logic | Comparator output |
| `ref_clk` | `ref` | from the pin | The same reference |

## Registers

The control logic has an APB3 port on `ref_clk` with 8-bit byte addresses and 32-bit data. Every transfer completes in its access phase (`pready` is always high). A transfer to an address not listed below, a write to a read-only register and a write of a divide ratio outside 9 to 12 are answered with `pslverr` and change nothing, and a read of an unlisted address returns 0. Bits not listed read as 0.

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | `relock` | read/write | 1 | After a loss of lock, repeat the start-up step and the band search |
| | | 1 | `monitor_auto` | read/write | 1 | Run the monitor each time lock is reached |
| 0x04 | COMMAND | 0 | `recalibrate` | write 1 | 0 | Repeat the start-up step and the band search |
| | | 1 | `monitor` | write 1 | 0 | Run the monitor now (only while locked) |
| 0x08 | RATIO | 3:0 | `n` | read/write | 12 | Divide ratio N, 9 to 12 (the target is N × 50 MHz) |
| 0x0C | STATUS | 0 | `lock` | read | 0 | Four consecutive 16-cycle windows of exactly 16 feedback edges, with `pe` low |
| | | 1 | `cal_fail` | read | 0 | No band reaches the target inside the control window |
| | | 2 | `mon_fail` | read | 0 | A self-test reading is outside its window: zero at codes 2 to 43, full scale at 208 to 248 |
| | | 3 | `mon_busy` | read | 0 | The monitor is running |
| | | 4 | `mon_done` | read | 0 | The monitor has finished its last run |
| | | 5 | `mon_error` | read | 0 | Frequency, a duty cycle or a spacing is outside its limits |
| | | 11:8 | `state` | read | 0 | Sequencer state (0 off, 1 bias, 2 start, 3 search, 4 neighbour, 5 search after a divider fault, 6 window ends, 7 closed, 8 failed, 9 open after a loss with `relock` off, 10 release check) |
| 0x10 | EVENTS | 0 | `lock_lost` | read/write 1 to clear | 0 | Lock was lost |
| | | 1 | `divider_fault` | read/write 1 to clear | 0 | A count fell as the band or the control voltage rose |
| | | 2 | `start_retry` | read/write 1 to clear | 0 | A release check counted fewer than 2 edges, and `start` was raised again or `cal_fail` set |
| 0x14 | CALIBRATION | 2:0 | `band` | read | 0 | Band chosen by the search |
| | | 5:4 | `trim` | read | 1 | Pump trim (0 to 3 for 0.75, 1, 1.25 and 1.5 times 40 µA) |
| | | 15:8 | `release_count` | read | 0 | Feedback edges in the last release check's 16 cycles (saturates at 255) |
| | | 17:16 | `retries` | read | 0 | Starts repeated since the last release check that passed |
| 0x18 | ENDS | 9:0 | `low_count` | read | 0 | Feedback edges in 128 cycles at the low tap |
| | | 25:16 | `high_count` | read | 0 | Feedback edges in 128 cycles at the high tap |
| 0x1C | LOCK | 5:0 | `window_count` | read | 0 | Feedback edges in the last 16-cycle window |
| | | 15:8 | `inexact_windows` | read | 0 | Windows since lock that did not count exactly 16 (saturates at 255) |
| 0x20 | MON_FREQ | 9:0 | `count` | read | 0 | Feedback edges in the monitor's 128-cycle frequency count |
| | | 16 | `fail` | read | 0 | The count is more than one edge from 128 |
| 0x24 | MON_CHECKS | 7:0 | `duty_fail` | read | 0 | Phase k reads a duty cycle outside 50 ± 6.37% (the specification's 3% plus the detector's worst measured error) |
| | | 15:8 | `spacing_fail` | read | 0 | Phases k and k + 1 read a rising spacing outside 45 ± 8.06° (the specification's 3° plus the detector's worst measured error) |
| 0x40 + 4s | MON_CODE[s] | 7:0 | `code` | read | 0 | Raw ladder code of monitor selection s (0 to 17) |

The monitor's selections follow the detector's `sel` input: 0 to 7 read the duty cycle of phase k, 8 to 15 the spacing of phases k and k + 1 (8 + k), 16 the self-test zero (both XOR inputs low) and 17 the self-test full scale (one XOR input held high). The detector's filter puts zero near code 23 and full scale near code 229 by its resistor ratios, so the comparator's offset moves both self-test readings inside the ladder, whichever its sign, and the correction below takes it out. The duty and spacing checks use the raw codes corrected by the two self-test codes, so a reading r stands for (r − zero) / (full − zero) of full scale, which is 100% for a duty cycle and 180° for a spacing. The XOR averages the rising and falling spacings, so the rising spacing of phases k and k + 1 is the spacing reading less 180° times (duty of k + 1 − duty of k).

## Performance

The rows below are those of the specification and of the project's own checks, as `signoff run` judges them on `signoff/asaro_phase.toml`. A row names its bench, and says whether its figure comes from the model, the schematic or an extracted layout. The model rows come from the phase-domain model, whose parameters are measured by block benches on the same netlists at the same corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. After a `signoff run`, `make datasheet` refills the tables below from `build/`, and `make plots` redraws the first two plots.

| Bench | What it runs |
|---|---|
| `ring` | Ring, mirror and loaded buffers in every band at both ends of the control window (0.5 and 1.3 V), and a start-up release after 32 reference cycles |
| `loop` | The closed loop on transistors from the band that the search picks, with `vctrl` preset and a phase error, then a 0.5 ns reference step compared with the model |
| `model` | Block benches at the corner, then the phase-domain model (loop gain, cold start, noise and jitter) |
| `spur` | Detector, pump and filter in lock, with the ring's gain at the locked band |
| `phases` | Ring and loaded buffers under mismatch, 20 samples a corner |
| `logic` | The control logic in Icarus under cocotb, closed around a plant, with a search that cannot succeed and a reset test |
| `divider` | The divider at every ratio with its clock at 1.2 times the ring's highest frequency |
| `ring_ends` | Range ends and pump margin at −40 and 125 °C and 1.71 and 1.89 V at each corner |
| `drift` | Calibration at one end of −40 to 125 °C, then 600 MHz sought in the same band at the other end |

<!-- begin generated: results -->
<!-- generated by tools/fill_datasheet.py; edit the script, not this section -->

This section is generated by `tools/fill_datasheet.py` from the `signoff run` of commit 522ba3c (signoff 1.6c, verdict OPEN, report written 2026-12-25 06:15 UTC), using its `spec/table.md` and `spec/values.csv`.
This tree's configuration gives a layout for `ring_core`, which is simulated as extracted.
The netlists and patches that the run hashed are the same as this tree's.

The corners are these:

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.71 | 125 | high |
| ff | ff | 1.89 | −40 | low |

Each figure is the worst at that corner, over its mismatch samples and supply and temperature points where the row has them. A figure outside its limit is in bold. A dash marks a corner at which the row is not run, and an empty cell a corner at which it printed no figure.

| Row | Figure | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|---|
| `range_low` | lowest frequency reached, lowest band at the low end of the control window | at most 450 MHz | 342.8 | 296.4 | 402.2 | `ring` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `range_high` | highest frequency reached, highest band at the high end of the control window | at least 600 MHz | 772.4 | 621 | 937.2 | `ring` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `band_overlap` | least overlap of two adjacent bands across the control window | at least 3% | 18.09 | 17.69 | 18.48 | `ring` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `nonoverlap` | least margin that keeps the two switches of every embedded pump from conducting together, over stages, bands and the control window | at least 0 mV | **−186.9** | **−253.4** | **−108.9** | `ring` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | missed on the schematic, pending |
| `lock_typical` | reference cycles held in lock at 600 MHz at the end of the run, from a preset band and a phase error | at least 20 cycles | 29 | — | — | `loop` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `lock_every_corner` | reference cycles held in lock at 600 MHz at the end of the run, from a preset band and a phase error | at least 20 cycles | 29 | 20 | 27 | `loop` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `model_agreement` | largest gap between the model's and the transistors' phase-step response, as a share of the step | at most 20% | 12.33 | 4.976 | 4.315 | `loop` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `cold_start_lock` | power-up to lock, band search included (model) | at most 30 µs | 18.01 | 15.77 | 18.33 | `model` bench, model, from blocks on the extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `bandwidth` | open-loop unity-gain frequency at 600 MHz (model) | at least 0.8 MHz and at most 2.4 MHz | 1.273 | 0.8885 | 1.273 | `model` bench, model, from blocks on the extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `phase_margin` | phase margin at 600 MHz (model) | at least 55° | 63.24 | 65.09 | 61.57 | `model` bench, model, from blocks on the extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `jitter` | random jitter from device noise, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 12 ps rms | 6.071 | 6.378 | 7.459 | `model` bench, model, from blocks on the extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `ring_fom` | ring phase-noise figure of merit at 1 MHz offset (model estimate from the impulse sensitivity and .noise) | at most −141 dB | −143.1 | −143.9 | −141.4 | `model` bench, model, from blocks on the extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic (stretch) |
| `reference_spur` | reference spur at 600 MHz from the detector and pump bench, with the ring's gain at the locked band | at most −35 dBc | −85.6 | −90.71 | −80.19 | `spur` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `phase_spacing` | largest departure of an adjacent-phase spacing, over rising and over falling edges, from 45 deg (worst of 20 mismatch samples a corner) | at most 3° | 2.218 | 2.149 | 2.365 | `phases` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `duty_cycle` | largest departure of an output's duty cycle from 50% (worst of 20 mismatch samples a corner) | at most 3% | 1.45 | 1.394 | 2.257 | `phases` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `monitor_spacing` | largest gap between the monitor's spacing readings and the same run's spacing at the buffer outputs | at most 2° |  |  |  | `monitor` bench, no figure | not measured (stretch) |
| `power` | whole IP in lock at 600 MHz with loaded outputs and the monitor running (transistors) | at most 16 mW |  | — | — | `power` bench, no figure | not measured, pending |
| `logic_bench` | failed checks of the self-checking bench, closed around the loop model | at most 0 failures | **1** | — | — | `logic` bench, RTL in Icarus (signoff's label: configured) | missed, pending |
| `logic_checks` | checks that the bench made, the failing calibration case among them | at least 20 checks | 200 | — | — | `logic` bench, RTL in Icarus (signoff's label: configured) | met |
| `logic_reset` | output bits unknown after reset | at most 0 bits | 0 | — | — | `logic` bench, RTL in Icarus (signoff's label: configured) | met |
| `flow_routing` | violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 violations |  | — | — | `flow` bench, no figure | not measured, pending |
| `flow_setup` | worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns |  | — | — | `flow` bench, no figure | not measured, pending |
| `flow_hold` | worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns |  | — | — | `flow` bench, no figure | not measured, pending |
| `divider_counts` | wrong output counts over ratios 9 to 12 with the clock at 1.2 times the ring's highest frequency (design review, case 8) | at most 0 errors | 0 | 0 | 0 | `divider` bench, schematic (signoff's label: schematic) | met on the schematic |
| `ring_ends_low` | lowest band at the hold driver's low tap after a start-up release, over temperature and supply (design review, later findings) (worst of 4 points a corner) | at most 450 MHz | 356 | 308.8 | 422.1 | `ring_ends` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `ring_ends_high` | highest band at the hold driver's high tap after a start-up release, over temperature and supply (design review, later findings) (worst of 4 points a corner) | at least 600 MHz | 712.2 | 621.3 | 812.6 | `ring_ends` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `ring_ends_divider` | highest frequency below the 1.0 GHz that the divider is sized against at 1.2 times, over temperature and supply (design review, divider) (worst of 4 points a corner) | at most 1000 MHz | 812.1 | 704 | 937.4 | `ring_ends` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `ring_ends_nonoverlap` | least pump margin at both range ends, release transient included, over temperature and supply (worst of 4 points a corner) | at least 0 mV | **−278.3** | **−262.9** | **−268.6** | `ring_ends` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | missed on the schematic, pending |
| `ring_ratings_terminal` | largest gate-to-source, gate-to-drain or drain-to-source voltage of a 1.8 V device in the ring core or a phase buffer's input, at both range ends from 10 ns after release (kit's device details, operating voltages) (worst of 4 points a corner) | at most 1.95 V | **2.381** | **2.426** | **2.346** | `ring_ends` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | missed on the schematic, pending |
| `ring_ratings_body_n` | largest forward bias of an NMOS body junction in the ring core or a phase buffer's input, at both range ends from 10 ns after release (kit's device details, operating voltages) (worst of 4 points a corner) | at most 0.3 V | **0.4913** | **0.5356** | **0.4546** | `ring_ends` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | missed on the schematic, pending |
| `ring_ratings_body_p` | largest forward bias of a PMOS body junction in the ring core or a phase buffer's input, at both range ends from 10 ns after release (kit's device details, operating voltages) (worst of 4 points a corner) | at most 0.1 V | **0.5527** | **0.5465** | **0.4829** | `ring_ends` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | missed on the schematic, pending |
| `drift` | least distance of 600 MHz inside the calibrated band's window after the die moves from one end of -40 to 125 C to the other, either way, as a share of 600 MHz (design review, later findings) | at least 0% | 2.548 | 2.352 | 16.53 | `drift` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `loop_gain_margin` | phase margin of the model at the lower of the two margins that the lowest and highest trimmed gain leave, pump and filter measured at the corner (design review, later findings) | at least 55° | 62.56 | 64.64 | 60.65 | `loop_gain` bench, schematic (signoff's label: schematic) | met on the schematic |
| `loop_gain_crossover` | crossover of the model at whichever of the lowest and highest trimmed gain lies nearer a limit, pump and filter measured at the corner (design review, later findings) | at least 0.8 MHz and at most 2.4 MHz | 1.395 | 1.157 | 1.178 | `loop_gain` bench, schematic (signoff's label: schematic) | met on the schematic |
| `off_current` | whole analog IP's supply current with the bias and the ring disabled and the reference running, at the highest supply and both ends of the temperature range (design review, later findings) (worst of 2 points a corner) | at most 10 uA | **3355** | **2866** | **3584** | `off` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | missed on the schematic, pending |
| `power_up_start` | start rises before ring_en and falls START_CYCLES after it, the ring gives no edge before ring_en, and the release check counts at least RELEASE_MIN_EDGES before the first band trial (design review, later findings) | at least 1 pass | — | 1 | 1 | `power_up` bench, extracted ring_core, the rest schematic (signoff's label: schematic) | met on the schematic |
| `monitor_selftest` | least margin of the zero and full-scale self-test readings inside the window that the logic accepts, under the sequencer's search and timing (worst of 20 mismatch samples a corner) | at least 0 codes | 14 | — | — | `monitor_selftest` bench, schematic (signoff's label: schematic) | met on the schematic |
| `monitor_selftest_extremes` | least margin of the zero and full-scale self-test readings inside the window that the logic accepts, under the sequencer's search and timing (worst of 5 mismatch samples a corner) | at least 0 codes | — | 15 | 17 | `monitor_selftest` bench, schematic (signoff's label: schematic) | met on the schematic |
<!-- end generated: results -->

## Not met yet

<!-- begin generated: pending -->
<!-- generated by tools/fill_datasheet.py from signoff/pending; edit that file, not this section -->

`signoff/pending` lists what is not met or not built yet, and CI prints it with every run. A row listed here is run and printed, but it is not signed off.

| Item | Reason |
|---|---|
| row `nonoverlap` | missed at every corner on the extracted core with the larger boost capacitors: -186.9 mV at tt, -253.4 mV at ss and -108.9 mV at ff, best ff (ring bench, CI run of commit f3f869a, on the mirror with its hold bypass; -202.3, -260.9 and -119.8 mV in the CI run of commit 5e0192a; -195.8, -253.2 and -132.6 mV with the samplers alone, CI run of commit 7a342e8); the schematic core read +12.3, -38.7 and +31.5 mV (CI run of commit b702732) and the extracted core with the first capacitors -45.2, -123.9 and +1.1 mV, but that core fell into its common-mode latch after release; the capacitors that keep the drawn core out of the latch pump the low rails deeper, and pump switches with thresholds set against the deeper rails are not built; the release transient's margin also depends on the release phase (design notes, vco_mirror and ring_core); best of three recorded attempts and two width searches at ss on the schematic, and two capacitor sizes on the drawn core |
| row `flow_routing` | met outside CI on the present RTL: 0 violations after detailed routing (signoff sim of the flow bench in the sweeps configuration, as make flow runs it, on the RTL of commit ce5b90c, which has the release check, routed layout, figures read by benches/flow.py's report reader), but the stock flow took 17.3 CPU-minutes on one thread, most of it in detailed routing, which CI has no room for (ci_time), so signoff run does not measure it; on the RTL before the release check (commit 41ac4f1) the same flow gave 0 violations, 0.203 ns and 0.142 ns in 20.6 CPU-minutes, and the earlier stop in detailed routing with DRT-0218 (RTL of commit 67c3519) has not recurred since |
| row `flow_setup` | met outside CI on the present RTL: 0.633 ns of setup slack at the slow corner with the 5% derate (signoff sim of the flow bench in the sweeps configuration, as make flow runs it, on the RTL of commit ce5b90c, which has the release check, routed layout, figures read by benches/flow.py's report reader), but the stock flow took 17.3 CPU-minutes on one thread, most of it in detailed routing, which CI has no room for (ci_time), so signoff run does not measure it; on the RTL before the release check (commit 41ac4f1) the same flow gave 0 violations, 0.203 ns and 0.142 ns in 20.6 CPU-minutes, and the earlier stop in detailed routing with DRT-0218 (RTL of commit 67c3519) has not recurred since |
| row `flow_hold` | met outside CI on the present RTL: 0.151 ns of hold slack at the fast corner with the 5% derate (signoff sim of the flow bench in the sweeps configuration, as make flow runs it, on the RTL of commit ce5b90c, which has the release check, routed layout, figures read by benches/flow.py's report reader), but the stock flow took 17.3 CPU-minutes on one thread, most of it in detailed routing, which CI has no room for (ci_time), so signoff run does not measure it; on the RTL before the release check (commit 41ac4f1) the same flow gave 0 violations, 0.203 ns and 0.142 ns in 20.6 CPU-minutes, and the earlier stop in detailed routing with DRT-0218 (RTL of commit 67c3519) has not recurred since |
| row `power` | missed outside CI on the drawn ring core: 17.24 mW at tt against 16 (make power, power bench by signoff sim on the extracted ring core with the other blocks schematic, design-time run of commit 49510a5, 607.9 CPU-seconds), of which the analog IP is 15.76 mW (ring 11.47, buffers 3.18, monitor 0.65 still converting, pump 0.29, divider 0.17) and the logic 1.48 mW (logic_power bench, the flow's routed netlist in lock with the monitor off: clock 1.40, switching 0.08, leakage 0.001; 294.6 CPU-seconds on its own); the ring part is 3 mW over the plan's 8.5 mW and the ring is not yet redesigned for it; the bench has not been rerun since the mirror's hold bypass and enable and the pump's bandgap taps, and its closed run does not take the loop deck's starting point from a run with C1 at vctrl (loop notes, History); the bench stays outside CI because the logic part needs the flow's netlist and SPEF, which CI does not build, and a Yosys netlist of the RTL, which CI could build, reads 0.88 mW (logic_power_synth bench, 147.4 CPU-seconds) because it has no clock tree |
| part `crossings` | make crossings ran the bias, pfd, cp, phase_buffer, divider, monitor_det and ring benches at ss cold, ff hot at 1.71 V and tt at both ends with the passives opposite (doc/crossings.md, commit f0c6eea, schematic): every bench ran; the ring's pump margin misses in the hot runs (-403.8 mV at ff hot, -49.4 mV at tt hot, the same cause as ring_ends_nonoverlap), the monitor detector read 55.5 deg for a true 50 at ff hot (55.05 deg with its pedestal, monitor_det bench, design-time signoff sim of the crossings configuration, schematic; 55.06 deg before the pedestal), read 50.73% for a true 48% duty at ss cold with the pedestal (51.37% before it), and at tt hot stopped at the bench's settling check before the pedestal (0.51 LSB against 0.5; not rerun since), and the bias gave 44.0 to 49.5 uA on i_vco there before its beta-multiplier subtraction, which the crossings have not rerun; these misses are not mended yet |
| row `ring_ends_nonoverlap` | missed at all twelve points on the extracted core with the larger boost capacitors, from -86.1 mV at best (ss, -40 C, 1.71 V) to -278.3 mV (tt, 125 C, 1.89 V) with every phase output carrying its next stages (ring_ends bench, CI run of commit f3f869a; -82.6 to -292.5 mV in the CI run of commit 5e0192a; -85.2 to -293.1 mV with the samplers alone, CI run of commit 7a342e8); on the schematic core it missed at the six 125 C points and at ff, -40 C, 1.89 V (CI run of commit 0d41d67); the same cause as nonoverlap, and the core's pumps are not resized for the drawn load yet |
| part `temperature_knee` | the temperature sink is now near zero when cold (-0.21, -0.69 and +0.72 uA at tt, ss and ff, -40 C, 1.71 V, design-time DC runs of bias and mirror on the schematic, commit d4aa2bc), which puts the fine path's knee at or below the low tap when cold at tt and ff (0.68 and 1.72 mA/V into vring at 0.5 V, band 6, against 0.02 and 0.08 before), but at ss and -40 C the follower and the diode alone leave the knee near 0.55 V (0.04 mA/V at 0.5 V, 0.67 at 0.6 V); calibrated lock points sit at 0.90 to 1.17 V, clear of it; a fine path whose own offset clears the low tap at ss when cold is not built (design notes, vco_mirror) |
| part `drift_supply` | the drift row runs each corner at its own supply only; the other supply doubles the bench's runs, two search runs of up to 1764 ns after their estimates and four window runs of 48 ns after their estimates a corner more (34.2 CPU-minutes for the bench over the three corners in the CI run of commit f3f869a), and is left until CI's time allows it |
| part `monitor_row` | the monitor bench runs outside CI (make monitor, 2.2 to 4.5 CPU-minutes a corner on a loaded machine), so signoff run does not measure the stretch row monitor_spacing; by that bench on the detector with its pedestal (design-time signoff sim of the sweeps configuration, ring core extracted, other blocks on the schematic) the self-test reads codes 22 and 228 at tt, ss and ff and the row is met at tt (1.51 deg), ss (0.98 deg) and ff (0.89 deg), against 0.93, 0.45 and 0.54 deg with codes 0 and 255 before the pedestal; under the kit's mismatch the monitor_selftest rows hold the self-test inside the window that the logic accepts in every sample run (20 at tt, 5 at ss and ff, CI), but the monitor bench itself has run without mismatch only, and not at the crossings since the pedestal; the monitor_det bench at 50 deg reads 2.4 deg high at ss and ff and 5.05 deg high at ff, 125 C, 1.71 V, and its duty readings 1.0 to 2.7% high, which is not mended; under the kit's mismatch the same bench read the 50 deg spacing up to 4.44 deg high at tt (samples 1 to 15) and 5.92 deg high at ss (samples 1 to 5), past the 5.06 deg that the logic allows for the detector's error, which is taken to be the mismatch of the selectors and the XOR (not isolated), which the self-test does not see, and is not mended (design notes, monitor_det) |
| part `loop_logic` | not built: the closed loop on transistors with asaro_ctrl in d_cosim driving hold and its lock detector counting the transistors' fb_clk, printing the reference cycle at which lock rises; the loop bench drops hold from the bench itself, and the logic's lock detector runs only in the logic bench around its Python plant |
| `signoff:netlist_label` | tool: in the models configuration signoff labels every figure of a bench that holds ring_core "schematic" (values.csv netlist column, and "met on the schematic" in table.md), while the decks it wrote held the extracted core (each run's cells.spice reads "ring_core, extracted by the project"; seen in signoff sim of the phases bench at tt on commit 048f935); the datasheet and the README print the netlist that each run's cells.spice names beside signoff's label (tools/fill_datasheet.py, asaro/runs.py) |
| row `logic_bench` | 1 failure in 200 checks (20 cases) at tt (logic bench, CI run of commit f3f869a, on the tuning files regenerated from ring bench runs on the mirror with its hold bypass): the case range_high_end finds bands 6 and 7 at the high tap at ss more than four counts apart (603.4 and 621.5 MHz), so the bands' overlap at the window's top is short of what the case asks at ss; divider_drops_edges, which failed twice on the earlier curves (commit ce5b90c), passes on these (the loop bench read band 4 at 608.5 MHz at the middle tap at tt in the same CI run, below the divider's 620 MHz); the band step at ss is not redesigned yet (design notes, logic) |
| `asaro_phase:faults:logic_rising_sample` | the planted Gray-counter fault (sampled on the rising edge) still fails the logic bench (11 failures in 200 checks on commit ce5b90c against the clean bench's 2 then, the patch applied to a copy and the logic bench run there by hand), but signoff can't count it as caught while logic_bench itself fails, now once in range_high_end (row logic_bench, pending) |
| part `ci_time` | CI is over its budget: the CI run of commit 522ba3c on a clean clone took 630.0 CPU-minutes and 91.1 minutes of wall time on an 8-core machine (README, CI time), against the 150 aimed at and the 160 that a 2-core machine can finish within 120 minutes; a 2-core run was not made, and at about 0.69 minutes of wall time a CPU-minute it would need about 435 minutes, so on such a machine CI runs far past its 120 minutes and nothing lands. The best figure is 253.2 CPU-minutes, the CI run of commit f3f869a on a faster machine, itself over the 160. Every bench took 1.9 to 3.0 times the CPU time it took in the CI run of commit f3f869a (253.2 CPU-minutes, 42.2 minutes of wall time), the logic bench in Icarus too (2.1 against 0.9 CPU-minutes) and the ring core's bench, whose netlists did not change (4.8 against 2.5), so this run's machine did less work a CPU-minute and the two totals are not comparable; the monitor_selftest bench, new in that run, took 22.2 CPU-minutes over its 30 samples and its planted pedestal fault 6.0 over 10. In the run of commit f3f869a, for the first 20 minutes three more ngspice runs shared the machine, and by bench it took: loop 59.9, ring 39.5, spur 34.5, drift 34.2, model 28.4, power_up 16.7 (new in CI), phases 13.1, ring_ends 12.6 (24.2 before the mirror's hold bypass). The loop and spur benches now run an operating-point run before each of their ring runs (loop notes, History). Built on side branches and not in this tree: the model bench's probes started at the running vring and fitted from 30 to 130 ns after release, 20.9 CPU-minutes over the three corners against 27.5 before with every row met and the same bands and trims (signoff sim at a load of 5 to 12 on 8 cores); the loop deck's calibration released early (loop, Run time), which held too few cycles at ss |
| row `ring_ratings_terminal` | missed at all twelve points: 2.12 V at best (ff, 125 C, 1.71 V) to 2.43 V against 1.95 (CI run of commit f3f869a, extracted ring core, ring_ends bench; 2.17 to 2.38 V at tt, 2.20 to 2.43 V at ss, 2.12 to 2.35 V at ff, highest at ss, -40 C, 1.89 V; the same spread as in the CI run of commit a81aa70): the keepers' start-up NMOS, whose gate sits at vdd once start falls while their channel sits on the pumped low rail, a phase buffer's input PMOS, whose gate follows the ring node below ground, at tt, -40 C, 1.71 V and ss, -40 C, 1.89 V, and a PMOS on a boosted high rail, gate to drain, at ss, -40 C, 1.71 V; the ring is not yet redesigned inside the ratings (design review, finding 16) |
| row `ring_ratings_body_n` | missed at all twelve points: 0.41 V at best (ff, 125 C, 1.71 V) to 0.54 V against 0.3 (CI run of commit f3f869a, extracted ring core, ring_ends bench; 0.46 to 0.49 V at tt, 0.49 to 0.54 V at ss, 0.41 to 0.46 V at ff), the core NMOS whose n+ sources sit on the pumped low rails in the substrate; not redesigned yet (design review, finding 16) |
| row `ring_ratings_body_p` | missed at all twelve points: 0.33 V at best (tt, 125 C, 1.71 V) to 0.55 V against 0.1 (CI run of commit f3f869a, extracted ring core, ring_ends bench; 0.33 to 0.55 V at tt, 0.33 to 0.55 V at ss, 0.36 to 0.48 V at ff), the keepers' start-up PMOS and a high pump switch, each with its well on a boosted high rail and vring above it in the release transient; not redesigned yet (design review, finding 16) |
| `ring_core:spec:core_ratings_terminal` | missed: 2.28, 2.20 and 2.35 V at tt, ss and ff against 1.95, best ss (CI run of commit f3f869a, extracted ring core, core bench; the same in that of commit a81aa70), a keeper's start-up PMOS from vdd to the keeper gate that follows the pumped low rail at tt and a keeper's start-up NMOS across to the low rail at ss and ff; not redesigned yet (design review, finding 16) |
| `ring_core:spec:core_ratings_body_n` | missed: 0.48, 0.49 and 0.46 V at tt, ss and ff against 0.3, best ff (CI run of commit f3f869a, extracted ring core, core bench; the same in that of commit a81aa70), a core NMOS with its source on a pumped low rail in the substrate; not redesigned yet (design review, finding 16) |
| `ring_core:spec:core_ratings_body_p` | missed: 0.38, 0.34 and 0.48 V at tt, ss and ff against 0.1, best ss (CI run of commit f3f869a, extracted ring core, core bench; 0.39, 0.33 and 0.49 V in that of commit a81aa70), the keepers' start-up PMOS or a high pump switch with its well on a boosted high rail, 10 to 11 ns after release; not redesigned yet (design review, finding 16) |
| part `spur_ring_source` | the spur bench's pump runs (detector, pump, filter, bias and mirror in lock) hold the mirror's output with an ideal voltage source at the vring that the mirror-fed ring reads at the lock point, and read the reference tone of the mirror's current into it; the ring core that the mirror feeds is not in those runs, because it would have to oscillate through every run of the bench (benches/spur.sp, benches/spur.py); a kit-device stand-in for the ring's load on vring, or the ring itself in the ripple run, is not built |
| part `model_tuning` | not built: the model bench signs bandwidth, phase_margin, jitter, cold_start_lock and ring_fom on its own tuning probes (model_ring deck, released 3 ns after the operating point, settled frequency fitted), while the loop bench's search runs on the whole clock path; at ff the two keep different bands one count apart (band 2 counted 66 on the model's probes, band 1 counted 62 and band 2 counted 67 on the clock path), and on the clock path's band 1 the model reads ring_fom -140.56 dB against -141 at ff, with every other model row met (design notes, model; signoff sim of commit 8e49875), so the model bench was left on its own probes and the model rows at ff are signed on a band that the clock path's search does not keep |
| row `off_current` | missed: 2858 to 3584 uA against 10 at 1.89 V, -40 and 125 C, worst ff at -40 C (off bench, CI run of commit f3f869a, extracted ring core, the rest schematic): the mirror and the pump now turn off with ring_en, and vring and vctrl sit at ground, but with every ring node low both inputs of each phase buffer are equal and its cross-coupled stage fights itself (2.823 mA over the eight buffers in a probed-supply .op at ss, -40 C), and the divider's dynamic nodes draw 42 uA with its clock stopped; an enable in the buffer's latch pull-ups and pull-ups on the divider's nodes were built on a side branch and cut this to 1 to 8 uA at tt and ss and 44 uA at ff, 125 C, where the monitor detector alone leaks 14 uA, but the changed buffer drew a new mismatch set in which phase_spacing read 3.11 deg at ss (3.07 deg with the switches bypassed), so that change is not in this tree |
| part `ring_deck_estimate` | the ring deck (asaro/ring_deck.py) estimates the running vring from 10 to 20 ns of a run that releases start at 4 ns, which overlaps the ring's start-up transient; the same window in the drift deck at ss and -40 C set vring 0.13 V above the running level and moved drift_margin_pct from 2.32 to 1.75% (design notes, drift), so the drift deck now reads 20 to 30 ns of 30 ns runs; in the ring bench's start-up runs, which release start at 640 ns, the same estimate reads a stopped ring's vring (read from the code, not run); and .ic holds vring only at the operating point, so with the ring stopped the mirror lifts vring by 0.1 to 0.15 V before the release at 4 ns, which left the model bench's probes 0.04 to 0.13% above their settled frequency 30 ns after release (design-time runs of the model_ring deck on a side branch); whether the ring and ring_ends benches read high by about 0.1% from it was not checked |
| part `mirror_pump_ratings` | the ratings rows read the ring core's and the phase buffers' inputs only (asaro/ratings.py); the mirror's new enable and bypass switches, its temperature sink and the pump's bandgap and hold driver have no check of their terminal voltages and body bias at the range ends, which has not been run |
<!-- end generated: pending -->

## Plots

<!-- begin generated: plots -->
<!-- generated by tools/fill_datasheet.py from the plots in doc/plots -->

The plots are committed images that their scripts redraw from a run's folders, so they can be older than the tables above. The title of each plot names its bench, corner and netlist.

![Ring tuning](plots/ring_tuning.png)

The ring's frequency in every band at both ends of the control window, at each corner (`ring` bench), drawn by `doc/plots/make_plots.py`.

![Lock transient](plots/lock_transient.png)

The closed loop on transistors from a preset band and `vctrl`, then a 0.5 ns reference step, with the model's step response over it (`loop` bench), drawn by `doc/plots/make_plots.py`.

![Phase noise](plots/phase_noise.png)

Phase noise in lock by source at the corner with the most jitter (`model` bench), drawn by `doc/plots/phase_noise.py`. It is a model estimate from the ring's impulse sensitivity and `.noise` of the blocks.

![Ring core layout](plots/ring_core_layout.png)

The ring core as drawn, boost capacitors included.
<!-- end generated: plots -->
