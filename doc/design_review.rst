Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
specification and the plan. They worked concrete cases through it by hand and reported only faults
they could show. A second round read the plan again later. The table keeps each case that held,
in our own words, with its severity, the fix, and the test or run that covers it. "Pending" means
the part that would cover the case is not built yet, and the case stays on ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ``vring`` bound used the thresholds of the core devices at 600 MHz only. The pump clocks
       swing beyond the rails, so the real bound is on the clock's levels against the sum of the two
       pump switches' thresholds, and the highest band at the top of the window is the worst point.
     - serious
     - Each pump pairs a fast switch with a high-threshold recharge switch whose well sits at its own
       boosted rail; NMOS switches use 0.42 um fingers; the PMOS charge switch's well is at ``vdd``.
       The margin is measured at every band and both window ends, at every corner.
     - ``ring`` bench, row ``nonoverlap``, all three corners. Crossings: pending (not run yet).
   * - 2
     - A ring with the paper's device sizes reaches only 60 to 180 MHz at ss and 125 °C under the
       correct bound.
     - serious
     - Ring settled first at ss and 125 °C over three recorded attempts (design notes, ring_core),
       with low-threshold core devices, fast switches carrying the current and the widths searched
       against margins at all three corners.
     - ``ring`` bench at ss, rows ``range_high`` and ``nonoverlap``.
   * - 3
     - The loop budget did not close: lag, the spreads of Icp and gain, and R·C over corners push
       bandwidth and phase margin outside their rows, and a beta multiplier makes Icp·R drift.
     - serious
     - Icp is 0.2·vdd forced across a res_high_po resistor of the filter's own width, so Icp·R
       follows the supply only (``cp`` bench: 0.340 to 0.375 V over the corners); 2-bit pump trim;
       C1/C2 = 40.
     - ``cp`` bench, ``icp_r_v``; ``model`` bench, rows ``bandwidth`` and ``phase_margin`` with the
       lowest crossover the trim allows; ``loop`` bench, row ``model_agreement``.
   * - 4
     - Jitter was budgeted at nominal bandwidth and 27 °C only; at the lowest crossover and 125 °C
       it exceeds 12 ps.
     - serious
     - Ring budget of −97 dBc/Hz at 1 MHz at the worst corner, crossover held at 0.9 MHz or above
       by the trim.
     - ``model`` bench, row ``jitter``, at every corner, judged at the lowest loop gain that the trim
       can leave; the lowest crossover and its margin are printed beside it.
   * - 5
     - The search judged ``cal_fail`` on a short count with too tight a limit, failed good parts and
       never counted band 000.
     - serious
     - 64-cycle trials, the chosen band and its upper neighbour both counted, 128-cycle counts at
       both window ends, ``cal_fail`` only when no band reaches the target.
     - ``logic`` bench cases at both range ends, a search that cannot succeed (``cal_fail``) and cold
       starts on each corner's tuning; ``model`` bench, row ``cold_start_lock``, which runs the
       logic's search with the counts read from the package.
   * - 6
     - In lock every ``fb_clk`` edge sits on a ``ref_clk`` edge, so a synchroniser sampling on the
       rising edge falls in its aperture and lock flickers.
     - serious
     - Sample the Gray counter on the falling edge of ``ref_clk``; lock and loss of lock on exact
       window counts.
     - ``logic`` bench case with ``fb_clk`` edges within 3 ps of ``ref_clk`` edges; every lock case
       checks exact window counts; the planted fault that samples on the rising edge fails 7 cases.
       The flow's timing of the crossing: pending with the flow.
   * - 7
     - After ``start`` is released, the auxiliary NMOS keeps its gate at 0 V while its source is
       pumped below ground, so it drains the boost capacitor at 125 °C.
     - serious
     - The auxiliary NMOS gate is driven to the stage's own low rail once released (and the PMOS
       one to its high rail). The release is spread over a few nanoseconds by an RC in the ring core,
       because an abrupt release at ff and -40 °C could leave the ring in its common-mode latch.
     - ``ring`` bench start-up case, released after 32 reference cycles at the highest and lowest
       bands, every corner. Crossings: pending.
   * - 8
     - The divider was never run above 600 MHz or at ratios 9 to 11; a dropping divider drives the
       search to band 7.
     - serious
     - TSPC Johnson counter good to 1.2 GHz with its wrong start-up cycles removed; the ring's
       highest frequency is kept below 1.0 GHz.
     - ``divider`` bench, project row ``divider_counts``, every corner; ``ring_ends`` bench, row
       ``ring_ends_divider``, at every corner and crossing; ``logic`` bench case with a divider that
       drops edges (the search restarts from band 0, then sets ``cal_fail``).
   * - 9
     - A ring that stops prints 0 MHz and passes ``range_low``.
     - serious
     - Every measurement that finds no oscillation, lock or edge raises, so the bench prints no
       figure and exits non-zero.
     - pytest cases of ``asaro/measure.py`` on flat waveforms.
   * - 10
     - The XOR reads the mean of the rising and falling spacings, so a late rising edge passes.
     - moderate
     - The rising spacing is the reading less 180° times the difference of the two duty cycles.
     - ``logic`` bench case with unequal duties (a rising edge 5° late fails, a pure duty imbalance
       passes). The ``monitor`` bench: pending.
   * - 11
     - ``nonoverlap_mv`` needed device thresholds that a sign-off run cannot read.
     - moderate
     - Computed from node voltages, with thresholds from a replica DC bench of the four pump
       switches at the same corner, over body bias.
     - ``ring`` bench.
   * - 12
     - The monitor bench and a power bench with the logic's gates in the analog run broke CI's
       30-minute aim.
     - moderate
     - Monitor readings in one transient with the sequencer in ``d_cosim``; the logic's power in its
       own run.
     - Pending: the ``monitor`` and ``power`` benches are not built yet.
   * - 13
     - "Bandwidth" was undefined.
     - moderate
     - The row's figure is the open loop's unity-gain frequency, with the −3 dB frequency printed
       beside it.
     - ``model`` bench prints ``bandwidth_mhz`` and ``closed_loop_3db_mhz``.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Bias noise on ``i_vco`` is multiplied up into the band current and reaches the ring
       unfiltered, and the model that computes ``jitter_ps`` does not take it.
     - serious
     - The band bias passes a low-pass of about 32 kHz (250 kΩ res_high_po with MIM and gate
       capacitance; design-time AC run at tt) before the fine current joins it, bypassed while ``start`` is high so the search
       finds it settled. The model must take bias, V-to-I and mirror noise.
     - A design-time ``.noise`` run of bias and mirror at tt: 1.49 nA/√Hz into ``vring`` at 1 MHz
       bypassed, 0.12 nA/√Hz filtered (design notes, vco_mirror); the ``model`` bench takes bias,
       V-to-I and mirror noise into ``jitter_ps``.
   * - S2
     - A self-test that reads a phase against its complement measures the clocks' duty error, and
       fails good parts at 51.5% duty.
     - moderate
     - The full-scale self-test holds the XOR inputs at opposite static levels (select 17), and the
       zero reading holds them both low (select 16).
     - ``monitor_det`` bench, ``zero_code`` and ``full_code``; ``logic`` bench case with a self-test
       reading outside one code (``mon_fail``).
   * - S3
     - Loss of lock reruns only the search, so a ring that stopped while the reference paused is
       never restarted.
     - serious
     - On loss of lock the logic repeats the start-up step (``start`` and ``hold`` high for 32
       cycles) before the search.
     - ``logic`` bench case with the ring stopped after lock, then relock.
   * - S4
     - A 4-bit monitor select cannot encode the 18 readings.
     - moderate
     - The select is 5 bits, with one code map (duty 0 to 7, spacing 8 to 15, self-test 16 and 17)
       shared by the detector, the logic and the model.
     - ``monitor_det`` (built with ``sel[4:0]``) and ``rtl/asaro_pkg.sv``, which the logic and the
       model read.

Temperature
-----------

Later simulation of the project's own netlists found that the sign-off corners pair slow with hot and
fast with cold, the benign pairing for a ring whose current rose with temperature. The fix (a bias that
falls with temperature, a sink on the fine V-to-I that rises with it, and a wider band step) was then
read by a reviewer who had no part in it, with design-time decks of its own under the kit's corners.
The fix is in the netlist, and the closed loop holds lock on it at every corner once the ``loop``
bench estimates lock through the mirror's current (design notes, loop).
Cases 14 and 15 come from the first review of the plan after the first loop, T1 to T6 from the review
of the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Calibration at 125 °C picks band 0 at tt, and at −40 °C the same band reaches only 553.8 MHz,
       so lock is lost as the die cools.
     - serious
     - ``i_vco`` from a threshold-referenced source that falls by about 0.81 over the range, and a
       sink on the fine V-to-I that rises with temperature. A band and tap now move by ×0.899 to
       ×1.103 from −40 to 125 °C at tt, ss and ff (design notes, vco_mirror).
     - Project row ``drift`` at tt, ss and ff: met at tt (13.8%) and ff (22.0%), missed at ss
       (−0.55%, pending) in the ``drift`` bench with each window end in its own run.
   * - 15
     - At ss, 1.71 V and −40 °C no band reached 600 MHz; at ff, 1.71 V and 125 °C no band came down
       to 450 MHz.
     - serious
     - As 14, with the band step widened from 4 to 6 units of the reference.
     - Project rows ``ring_ends_low``, ``ring_ends_high``, ``ring_ends_divider`` and
       ``ring_ends_nonoverlap`` at every corner with ``temp`` at −40 and 125 °C and ``vdd`` at 1.71
       and 1.89 V. The range rows and the divider bound are met at all 12 points (428.8 MHz, 616.7 MHz
       and 993.4 MHz at worst); the pump margin misses at the six 125 °C points and at ff, −40 °C and 1.89 V
       (−37.0 mV in CI, pending).
   * - T1
     - At −40 °C and 1.71 V the bias core leaves saturation (ss: XMN2 has 34 mV of drain-source
       against 83 mV of saturation voltage), the two branches differ by 23%, and ``i_vco`` moves by
       27%/V between 1.8 and 1.71 V and 86%/V just below.
     - moderate
     - XMN2 is an lvt device and the six PMOS of the core and fold are 48/4 µm. At ss, −40 °C and
       1.71 V XMN2 now has 168 mV against 68 mV of saturation voltage. This added about 1% to the
       ring's current at ff and took the ``ring`` bench's release-transient margin at ff to −5.7 mV
       (design notes, vco_mirror).
     - ``bias`` bench at the crossings (figures only); row ``nonoverlap`` for the ff margin (pending).
   * - T2
     - The sink's noise reaches ``vring`` unfiltered (244 pA/√Hz of 308 at 1 MHz, tt), and the
       ``model`` bench read 13.28 ps of jitter at ff.
     - moderate
     - The sink's gate passes a 250 kΩ, 4 pF low-pass (about 160 kHz); the ``model`` bench at ff
       then reads 8.90 ps.
     - ``model`` bench, row ``jitter``, every corner.
   * - T3
     - The sink moves the fine path's knee into the window when cold: at tt and −40 °C band 6 reads
       564.8 to 565.3 MHz from 0.5 to 0.7 V, so the gain near the low tap is 5 to 50 MHz/V.
     - moderate
     - The sink is near zero when cold: 0.8 of a unit less a copy of the band bias. The knee is at
       or below the low tap when cold at tt and ff, but at ss and −40 °C the fine path's own offset
       leaves it near 0.55 V. No calibrated lock point found in that zone (tt locks at 0.84 to
       1.0 V).
     - Design-time DC runs of bias and mirror (design notes, vco_mirror); pending row
       ``temperature_knee`` for ss.
   * - T4
     - At ff, −40 °C and 1.89 V band 7 at the high tap reads 1012.5 MHz with ``vctrl`` driven
       through 1 kΩ (the drift bench's circuit), against 988.7 MHz in ``ring_ends`` (through
       20 kΩ into the filter), past the 1.0 GHz that the divider is sized against.
     - moderate
     - None needed in the circuit. The two circuits agree; decks run outside ``signoff`` without its
       ngspice settings read about 2.5% high (1017 to 1019 MHz), where ``ring_ends`` under ``signoff``
       reads 993.4 MHz. That explanation was not confirmed by a rerun with those settings.
     - Row ``ring_ends_divider``, met at every corner and crossing.
   * - T5
     - The drift bench reads a slot 1.5% differently after other slots in the same band (613.9
       against 623.1 MHz at ss, −40 °C, band 7, 1.235 V).
     - minor
     - Each window end is read in its own run, which adds about a third to the bench's simulated time.
     - Row ``drift``.
   * - T6
     - The ``drift`` row runs each corner at its own supply only.
     - minor
     - Not fixed yet: ``at = {vdd = [1.71, 1.89]}`` on the row, which doubles its CPU time.
     - pending row ``drift_supply``.

Later findings
--------------

Cases found while the ring core was drawn, the control logic went through the stock flow and the
monitor ran under its sequencer. No reviewer outside the work has read them yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn ring core loads each ring node with 103 to 115 fF of wiring, against the 5 fF of the
       wire estimate, and the core as sized tolerates 40 to 70 fF. Extracted at ss, band 7 reaches
       447.7 MHz; band 0 stops at tt and ff, and band 7 runs in a wrong mode at ff.
     - serious
     - Fixed, at a cost in pump margin (L7). The compact floorplan brings the ring nodes to 50 to 56
       fF. With them the first core still latched after release at ff, 125 °C and 1.71 V and in one
       mismatch sample at ss, so its boost capacitors are now twice the area. The extracted ring
       runs at 0.75 of the schematic's frequency for the same current and needs 16 to 18% more for
       the larger capacitors, so the mirror was sized again (base 58 units, band step 12.5 units,
       fine output 35 times its diode). Every bench of the loop configuration simulates the
       extracted core.
     - ``core`` bench, row ``core_settle``; every bench of ``signoff run
       signoff/asaro_phase.toml`` that holds the ring core (design notes, ring_core, Layout and
       Load tolerance, and vco_mirror, Sized for the extracted ring core).
   * - L2
     - The ``ring`` bench reads the pump switches' sizes from the ``ring_inverter`` subcircuit, which
       a flat extracted netlist lacks, so it fails once the core has its layout.
     - moderate
     - Fixed: the ring benches read the sizes from ``spice/ring_core.spice``, which LVS ties to the
       layout.
     - ``ring``, ``ring_ends`` and ``drift`` benches on the extracted core (``signoff run``).
   * - L3
     - The control logic drives ``ring_en``, but the analog top has no pin for it, so the mirror runs
       as soon as ``en`` enables the bias.
     - minor
     - Fixed in the mirror: its ``en`` input takes ``ring_en`` and turns every current path of the
       mirror off.
     - Design-time DC runs of bias and mirror with ``en`` low (design notes, vco_mirror).
   * - L4
     - Under the sequencer's clocking (comparator clock one cycle high, two low) the monitor's
       comparator misjudges inputs of 33 to 37 mV, so the self-test reads 0 and 243 at tt, 4 and 246
       at ss and 3 and 251 at ff, and ``mon_fail`` would be set.
     - moderate
     - Fixed: the latch gets a kick, the preamplifier a low-threshold pair with its well at ``vdd``,
       and the filter 0.59 pF; the self-test reads codes 22 and 228, at its filter's ratios, at
       every corner (design notes, monitor_det and monitor).
     - ``monitor`` bench (``make monitor``); pending row ``monitor_row``.
   * - L5
     - The start-up release's pump margin depends on where in its cycle the ring is released: a
       16-cycle hold instead of 32 turned band 0 at ff from +104.6 to −12.7 mV, and a 1% change of
       the ring's current moved it by about 110 mV.
     - moderate
     - Not fixed yet: the worst case over release phases is not searched.
     - ``ring`` and ``ring_ends`` benches, rows ``nonoverlap`` and ``ring_ends_nonoverlap``
       (pending).
   * - L6
     - The CPU time of CI is over its 150 minutes with the stock flow and the monitor under the
       sequencer, which take 21.3 and 13 to 24 CPU-minutes a corner.
     - minor
     - The sampler load is merged into one device of each kind and the ring benches keep only
       the nodes they read (design notes, ring_core, Run time of the ring benches). The flow and the
       monitor run as make targets outside CI until they fit.
     - CI time in the README; pending rows ``flow_*``, ``power`` and ``monitor_row``.
   * - L7
     - On the extracted core the ring needs more current for 600 MHz, with ``vring`` higher for the
       same frequency, and the larger boost capacitors that keep it out of its latch pump the low
       rails deeper, so the NMOS pumps' margin falls: ``nonoverlap`` reads about −200, −270 and
       −140 mV at tt, ss and ff, against 12.3, −38.7 and 31.5 mV on the schematic core.
     - serious
     - Not fixed yet: pump switches with their thresholds set against the deeper rails, with the
       mirror sized again for the resized core.
     - ``ring`` and ``ring_ends`` benches on the extracted core; pending rows
       ``asaro_phase:spec:nonoverlap`` and ``asaro_phase:spec:ring_ends_nonoverlap``.
   * - L8
     - Magic writes one transistor for every gate finger, so a bench on the extracted core took
       four times the CPU of the same bench on the schematic (the ``ring`` bench at ss 45.6
       CPU-minutes), which CI has no room for.
     - moderate
     - Fixed: ``make build`` merges the fingers of each transistor into one device with nf, as
       the schematic writes it, and both configurations can point ``extracted`` at that netlist;
       the ``core`` bench reads the same frequencies within 0.02% in a quarter of the time.
     - ``signoff run signoff/ring_core.toml`` (``pex`` and ``core_settle`` on the merged netlist);
       tests of ``layout/merge_fingers.py``.
   * - L9
     - The release kicks ``vbias`` by about 22 mV through the drain overlap of the band sources,
       which are nearly twice the schematic's size for the extracted core, and it recovers over
       about 100 ns, so the ``model`` bench's 100 ns probes could not fit a settled frequency. On
       the chip the bypass opens 85 ns after the release, before ``vbias`` has recovered.
     - moderate
     - Bench: the probes read 250 ns. Circuit: the bypass switches are 12 um; a longer bypass delay
       or band sources that couple less of ``vring`` is not built yet.
     - ``model`` bench (design notes, ring_core, Larger boost capacitors on the drawn core).
   * - L10
     - Under mismatch the comparator's offset took the self-test outside its one-code window in
       14 of 20 samples.
     - serious
     - Fixed: a pedestal keeps both readings inside the ladder; the window reaches 20 codes either
       side.
     - ``monitor_selftest`` rows; pedestal fault.

Third review: the drawn ring core
---------------------------------

Cases 16 to 26 come from the third review, which read the netlists, the benches and the documents
of the drawn ring core and reran the project's own benches. Cases R1 to R6 were found while cases
20 to 26 were answered. Figures are from ``signoff sim`` runs of the benches named, on the
extracted ring core with every other block on its schematic, unless the case names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The boosted ring leaves its devices' ratings: at tt in band 7 at the high tap the core NMOS
       sees 2.11 V from gate to source and the low rail sits 0.47 V below the substrate, so the n+
       sources on that rail are forward-biased every cycle.
     - serious
     - Not fixed yet. The ring is to be redesigned inside the ratings (plan, The ring inside its
       ratings). The rows on the device voltages are built and read every device of the core and
       every phase buffer's input devices from the netlist the run holds.
     - ``ring_ends``, rows ``ring_ratings_terminal``, ``ring_ratings_body_n`` and
       ``ring_ratings_body_p`` at its twelve points, and ``core``, rows ``core_ratings_terminal``,
       ``core_ratings_body_n`` and ``core_ratings_body_p`` (all pending, figures there).
   * - 17
     - Non-overlap can't be met at ss with the drawn core as sized: the clock's high level is above
       the threshold sum that the kit's 1.8 V NMOS pair allows there.
     - serious
     - Not fixed yet: the study of reverse body bias on ``mn2``, less high-side boost,
       thick-oxide recharge switches and load, in that order, is not run.
     - ``ring`` and ``ring_ends``, rows ``nonoverlap`` and ``ring_ends_nonoverlap`` (pending).
   * - 18
     - Power on the drawn core: the whole IP in lock needs more than the specification's 16 mW.
     - serious
     - Measured, not fixed. The logic's share now comes from each cell type's energy on the kit's
       transistors times the flow netlist's toggle counts in lock, and the ``power`` bench prints
       ``ip_mw`` on the drawn core. The ring's share is over the plan's 8.5 mW until the redesign
       of case 17.
     - ``power`` bench (``make power``, outside CI) and ``logic_power`` bench; pending row
       ``power``.
   * - 19
     - The IP has no off state, and the band current ramps in with ``start`` low.
     - serious
     - In the mirror: with ``en`` low its sources, fine V-to-I, sink and their start-up are off and
       ``vring`` is pulled low, and it draws at most 1.57 uA with ``i_vco`` off. The rest of the
       clock path is not done yet.
     - Design-time DC runs of bias and mirror with ``en`` low (design notes, vco_mirror); the
       off-current row is not built yet.
   * - 20
     - The model that signs ``bandwidth``, ``phase_margin`` and ``jitter`` was not the one compared
       with the transistors, the ``loop`` bench typed its band per corner and picked the trim by
       the nearest gain, and the gain extremes came from a typed 300 MHz/V ± 35%.
     - serious
     - Fixed: ``model.loop.build`` makes the model for every model row and for
       ``model_agreement``, mirror and ring-node poles included. Both benches take the band and
       the trim by the logic's own rules on their own runs (the search's counts and the trim
       thresholds of ``rtl/asaro_pkg.sv``), and the gain extremes from the counts' one-count
       resolution. ``bandwidth`` prints the extreme nearer its limit, ``phase_margin`` the lower,
       and ``jitter`` is taken at the lowest gain.
     - ``loop``, row ``model_agreement``; ``model``, rows ``bandwidth``, ``phase_margin``,
       ``jitter`` and ``cold_start_lock``; tests of ``model/loop.py`` and ``model/startup.py``.
   * - 21
     - The logic bench's plant followed the schematic ring's curves from before the temperature
       fix, and an unknown output after the first 20 cycles read as 0.
     - serious
     - Fixed: ``tools/tuning_cases.py`` writes the curves from ``ring`` bench runs with a hash of
       the ring core, mirror and bias netlists, and a test fails when they differ. An unknown or
       high-impedance output at any cycle after reset fails the case, and the trim check allows
       one window-end count, stated once. The case ``divider_drops_edges`` now misses two checks
       on the drawn ring's curves and stays in as a listed miss (R3).
     - ``logic`` bench; ``tests/test_tuning_cases.py``; pending row ``logic_bench``.
   * - 22
     - At ss the monitor read 40.94° for a true 45°, below the logic's 42° limit, so a good part
       set ``spacing_fail``.
     - serious
     - Fixed: the second selector is grouped by reading, so both XOR inputs take the same gate
       positions, and the XOR and its inverter are sized for equal edges. The logic's limits are
       the specification's ±3° and ±3% plus the detector's worst measured error. The duty readings
       rose by up to 2.4% with the larger XOR, and the hot crossing at ff still reads 5° high.
     - ``monitor`` bench (``make monitor``, outside CI); ``monitor_det`` bench; ``logic`` case
       ``monitor_error``; ``tests/test_monitor_det_netlist.py``; pending rows ``monitor_row`` and
       ``crossings``.
   * - 23
     - ``bias`` was a threshold-referenced source where the specification names a beta
       multiplier.
     - moderate
     - Fixed: a beta multiplier whose share, about 9% of the fold when cold, is subtracted from a
       low-threshold threshold branch, so ``i_vco`` falls by about 0.81 over temperature with ff
       over ss under 1.30 (design notes, bias).
     - ``bias`` bench at −40, 27 and 125 °C at every corner; ``drift`` and ``ring_ends`` rows.
   * - 24
     - The ring's noise deck held the boosted rails with ideal sources, and the ``spur`` bench
       held ``vring`` with a source and took the gain from a deck fed by an ideal current.
     - moderate
     - Fixed in part: the noise deck feeds the rails their level through 1 GH, so they are free at
       every noise offset, and the ``model`` bench prints the pump switches' share of the ring's
       noise. ``spur`` takes its band, trim, gain, ring slope and ``vring`` from the ``loop``
       bench's calibration runs of the whole clock path and the mirror's DC curves at the taps.
       Its detector and pump run still holds the mirror's output at that ``vring`` (pending row
       ``spur_ring_source``).
     - ``model`` and ``spur`` benches.
   * - 25
     - On a fresh clone the README's main command stopped, because ``make sim`` did not build the
       extracted ring core first.
     - moderate
     - Fixed: ``make sim`` depends on the extracted netlist, and the GDS is written with a fixed
       date so that its hash changes only with its drawing.
     - The README's two commands on a fresh clone with an empty HOME (README, Getting started).
   * - 26
     - The ``drift`` bench picked its band from a scan that changed band every 19 ns, while a
       band's current settles over microseconds.
     - serious
     - Fixed: each end's band comes from the logic's search on settled probes, one band and tap a
       run, and the row is met at ss as well.
     - ``drift`` bench, row ``drift``.
   * - R1
     - The logic counts a band 16 reference cycles after switching it in, while the band bias
       takes several microseconds to recover, so at ss and −40 °C bands 6 and 7 counted 62 and
       67 where their settled frequencies count 60 and 63.
     - serious
     - In the mirror: its band bias stays on the reference diode while ``hold`` is high (case 28).
     - Design-time run of the drift deck in the logic's trial timing; the ``drift`` bench, which
       now runs the logic's search in its own trial order and timing.
   * - R2
     - The filter fault reran the whole ``model`` bench at three corners, about 15 CPU-minutes.
     - minor
     - Fixed: the ``loop_gain`` bench measures the pump and the filter and computes the crossover
       and margin with ``model.loop.build``, taking the oscillator's side from
       ``model/oscillator.toml``, which ``model/oscillator.py`` writes from the model bench's runs.
       The fault is aimed at its row ``loop_gain_margin``.
     - ``loop_gain`` bench, rows ``loop_gain_margin`` and ``loop_gain_crossover``; the filter
       fault.
   * - R3
     - A divider that drops edges below the search's first trial makes every trial read half, so
       the search runs up to band 7 and sets ``cal_fail`` without naming a divider fault.
     - moderate
     - Not fixed in the logic. The divider's own row, good to 1.2 times the ring's highest
       frequency, rules it out on the chip.
     - ``logic`` case ``divider_drops_edges`` (listed miss); ``divider`` bench.
   * - R4
     - The stock flow stops in detailed routing (DRT-0218) on the control logic with the wider
       monitor limits' span table.
     - moderate
     - Not seen on the present RTL: the stock flow routes it with 0 violations and positive
       slack at both corners (design notes, flow); which change removed the stop was not
       isolated, and CI does not run the flow.
     - ``make flow``; pending flow rows.
   * - R5
     - CI's CPU time does not come down to the 110 CPU-minutes aimed at: the loop bench's own
       search, the settled probes of the drift bench and the real next stages on the phase outputs
       each add runs.
     - minor
     - Not fixed yet; the filter fault's move to ``loop_gain`` pays for part of it, and the
       ``spur`` bench now shares the ``loop`` bench's calibration runs within a signoff run instead
       of tuning the ring on its own. The ``model`` bench still runs its own probes, because on the
       ``loop`` bench's tuning ``ring_fom`` misses at ff (design notes, model).
     - CI time in the README; pending row ``ci_time``.
   * - R6
     - The model rows are signed on a band that the clock path does not keep at ff: the ``model``
       bench's own probes keep band 2, while the logic's search on the whole clock path keeps band
       1, one count away. On band 1 the model reads ``ring_fom`` at −140.56 dB against −141.
     - moderate
     - Not fixed yet. The ``model`` bench keeps its own probes, so its rows stay signed as before,
       and the disagreement is listed.
     - Pending row ``model_tuning``; design notes, model.

Fourth review: the bound and the clock path
-------------------------------------------

Cases 27 to 35 come from the fourth review, which read the plan's answer to the third and reran
the project's own netlists at the crossings of the specification's ranges. Figures are from
``signoff sim`` runs of the benches named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A band switch pulls the shared band bias down through the idle source's channel charge, and
       the 250 kΩ filter recovers over about 10 µs, while the logic counts 320 ns after the switch.
       At ss, −40 °C and 1.71 V bands 6 and 7 trialled 10.5 and 12.5% high in current, so the
       search keeps band 6.
     - serious
     - The mirror's bypass stays closed while ``hold`` is high, and the filter's capacitors are set
       apart meanwhile, so a band settles on the reference diode with the sources' gates alone
       (time constant about 80 ns at ss, 125 °C and 1.71 V). At ss, 125 °C and
       1.71 V, where ``i_vco`` is least, bands 4, 6 and 7 end their settling 0.23, 0.11 and 0.05%
       above their settled frequencies, and every count equals the settled one; at ss, −40 °C and
       1.71 V 0.08, 0.03 and 0.01%.
     - Design-time run of bias, mirror, extracted ring core and loaded buffers in the logic's
       trial order and timing (design notes, vco_mirror, Band settling in calibration); the
       ``drift`` bench, which runs the logic's search in its own trial order and timing at both
       ends of the temperature range and signs ``drift_margin_pct`` on the band it keeps.
   * - 27
     - Halved boost is the capacitor size that latched on the drawn core, and whether the ring
       latches depends on its state at release, so a few releases that start cleanly prove
       nothing.
     - serious
     - The logic's part is fixed: after every release of ``start`` it counts ``fb_clk`` over 16
       cycles, and a count below 2, where the slowest running ring counts 7, raises ``start``
       again, up to four starts before ``cal_fail``. ``start`` rises a cycle before ``ring_en``
       and stays high for 32 cycles with ``ring_en`` high. The ring's own redesign is not part
       of this row.
     - ``logic`` cases ``latched_first_release`` and ``ring_never_starts``; tests of
       ``model/startup.py``; ``power_up`` bench from a supply ramp with ``asaro_ctrl`` in
       ``d_cosim``, row ``power_up_start`` at ss and ff.
   * - 32
     - ``trim`` is registered on the edge after ``hold`` falls, so the first comparison after the
       close uses the previous trim.
     - serious
     - Fixed in the logic: ``trim`` is the register that the last window count writes, half a
       cycle before ``hold`` falls. The mirror and the pump take ``ring_en`` as their enable,
       which turns off the fine V-to-I, its temperature sink, the band sources and the hold
       driver, grounds ``vctrl`` and pulls ``vring`` low. The phase buffers and the divider have
       no enable yet, so the IP's off current still misses its 10 µA.
     - ``logic`` case ``trim_at_first_comparison``, which fails on the previous RTL; ``off``
       bench, row ``off_current`` (pending).
   * - 31
     - With the pump idle at trim ×1.5 at ss, −40 °C and 1.71 V the replica reached only 1.115 V,
       139 mV below ``vctrl`` at 1.25 V, near where ss locks, and the hold driver could not reach
       its high tap, which followed ``vdd`` (1.235 V at 1.71 V).
     - moderate
     - Fixed: the replica buffer and the hold amplifier have an NMOS input pair beside the PMOS
       pair, and the taps come from a bandgap into a resistor string, 0.4966 to 0.5027, 0.8938 to
       0.9049 and 1.2911 to 1.3071 V at every crossing. The replica stays within 17 mV of
       ``vctrl`` and the hold driver within 8.4 mV of the plan's tap (design notes, cp).
     - ``cp`` bench (``replica_*_mv``, ``tap_*_v``, ``hold_*_mv``) at tt, ss and ff and at the
       twelve crossings of process, −40 and 125 °C and 1.71 and 1.89 V, commit 46b523a; tests
       of the bench's readings.
   * - 30
     - The divider's 6 fF route loads ``clk_ph[0]`` alone, so phase 0 is 0.5 to 1.1° late on
       average over the ``phases`` samples.
     - moderate
     - Fixed: every other phase carries a dummy of the divider's clock input (its first inverter,
       loaded by the second inverter's gates) with the divider's own wire estimate. Phase 0 now
       sits between its neighbours within about 0.2° on average at every corner, and every other
       pair moved by under 0.05° (design notes, phases).
     - ``phases`` bench, each pair's signed spacing (``spacing_rise_01_deg`` and the others),
       20 samples at tt, ss and ff, before and after (commits dc723f4 and 2b69de1).
