# Asaro-Phase datasheet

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
| | | 2 | `mon_fail` | read | 0 | A self-test reading is more than one code from its end of the ladder |
| | | 3 | `mon_busy` | read | 0 | The monitor is running |
| | | 4 | `mon_done` | read | 0 | The monitor has finished its last run |
| | | 5 | `mon_error` | read | 0 | Frequency, a duty cycle or a spacing is outside its limits |
| | | 11:8 | `state` | read | 0 | Sequencer state (0 off, 1 bias, 2 start, 3 search, 4 neighbour, 5 search after a divider fault, 6 window ends, 7 closed, 8 failed, 9 open after a loss with `relock` off) |
| 0x10 | EVENTS | 0 | `lock_lost` | read/write 1 to clear | 0 | Lock was lost |
| | | 1 | `divider_fault` | read/write 1 to clear | 0 | A count fell as the band or the control voltage rose |
| 0x14 | CALIBRATION | 2:0 | `band` | read | 0 | Band chosen by the search |
| | | 5:4 | `trim` | read | 1 | Pump trim (0 to 3 for 0.75, 1, 1.25 and 1.5 times 40 µA) |
| 0x18 | ENDS | 9:0 | `low_count` | read | 0 | Feedback edges in 128 cycles at the low tap |
| | | 25:16 | `high_count` | read | 0 | Feedback edges in 128 cycles at the high tap |
| 0x1C | LOCK | 5:0 | `window_count` | read | 0 | Feedback edges in the last 16-cycle window |
| | | 15:8 | `inexact_windows` | read | 0 | Windows since lock that did not count exactly 16 (saturates at 255) |
| 0x20 | MON_FREQ | 9:0 | `count` | read | 0 | Feedback edges in the monitor's 128-cycle frequency count |
| | | 16 | `fail` | read | 0 | The count is more than one edge from 128 |
| 0x24 | MON_CHECKS | 7:0 | `duty_fail` | read | 0 | Phase k has a duty cycle outside 50 ± 3% |
| | | 15:8 | `spacing_fail` | read | 0 | Phases k and k + 1 have a rising spacing outside 45 ± 3° |
| 0x40 + 4s | MON_CODE[s] | 7:0 | `code` | read | 0 | Raw ladder code of monitor selection s (0 to 17) |

The monitor's selections follow the detector's `sel` input: 0 to 7 read the duty cycle of phase k, 8 to 15 the spacing of phases k and k + 1 (8 + k), 16 the self-test zero (both XOR inputs low) and 17 the self-test full scale (one XOR input held high). The duty and spacing checks use the raw codes corrected by the two self-test codes, so a reading r stands for (r − zero) / (full − zero) of full scale, which is 100% for a duty cycle and 180° for a spacing. The XOR averages the rising and falling spacings, so the rising spacing of phases k and k + 1 is the spacing reading less 180° times (duty of k + 1 − duty of k).
