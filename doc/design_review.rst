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
     - ``cp`` bench, ``icp_r_v``. Rows ``bandwidth``, ``phase_margin`` and ``model_agreement``:
       pending, the model is not built yet.
   * - 4
     - Jitter was budgeted at nominal bandwidth and 27 °C only; at the lowest crossover and 125 °C
       it exceeds 12 ps.
     - serious
     - Ring budget of −97 dBc/Hz at 1 MHz at the worst corner, crossover held at 0.9 MHz or above
       by the trim.
     - Row ``jitter``: pending, the model is not built yet.
   * - 5
     - The search judged ``cal_fail`` on a short count with too tight a limit, failed good parts and
       never counted band 000.
     - serious
     - 64-cycle trials, the chosen band and its upper neighbour both counted, 128-cycle counts at
       both window ends, ``cal_fail`` only when no band reaches the target.
     - Pending: the logic and its bench are not built yet.
   * - 6
     - In lock every ``fb_clk`` edge sits on a ``ref_clk`` edge, so a synchroniser sampling on the
       rising edge falls in its aperture and lock flickers.
     - serious
     - Sample the Gray counter on the falling edge of ``ref_clk``; lock and loss of lock on exact
       window counts.
     - Pending: the logic and the flow are not built yet.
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
     - ``divider`` bench, project row ``divider_counts``, every corner. The search's restart on a
       falling count: pending with the logic.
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
     - Pending: the monitor sequencer and the ``monitor`` bench are not built yet.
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
     - Pending: the model is not built yet.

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
       bypassed, 0.12 nA/√Hz filtered (design notes, vco_mirror). The jitter figure: pending with
       the model.
   * - S2
     - A self-test that reads a phase against its complement measures the clocks' duty error, and
       fails good parts at 51.5% duty.
     - moderate
     - The full-scale self-test holds the XOR inputs at opposite static levels (select 17), and the
       zero reading holds them both low (select 16).
     - ``monitor_det`` bench, ``zero_code`` and ``full_code``. The self-test mode of the logic:
       pending.
   * - S3
     - Loss of lock reruns only the search, so a ring that stopped while the reference paused is
       never restarted.
     - serious
     - On loss of lock the logic repeats the start-up step (``start`` and ``hold`` high for 32
       cycles) before the search.
     - Pending: the logic is not built yet.
   * - S4
     - A 4-bit monitor select cannot encode the 18 readings.
     - moderate
     - The select is 5 bits, with one code map (duty 0 to 7, spacing 8 to 15, self-test 16 and 17)
       shared by the detector, the logic and the model.
     - ``monitor_det`` (built with ``sel[4:0]``); the shared package: pending with the logic.
