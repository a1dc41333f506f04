Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan.
They worked cases by hand and with an ideal loop, and ran no circuit. A second reading of the
plan added two cases on comparator offset (S1 and S2). Each row gives the failing case, its
severity, what we changed, and the run that now covers it. Rows marked *later* name a test of a
part that is not built yet; those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The 74 dB SFDR row sits 2 to 4 dB under the ideal loop's own tones near the band edge.
     - high
     - SFDR on 2^18 points, Blackman-Harris, coherent tone; optional four-level dither of
       +-LSB/8 (``dither_en``).
     - *later*: model rows ``sfdr_fast`` over 32 samples. Ideal ceiling re-run with
       ``analysis/loop_study.py``: 75.9 dB without dither, 76.2 to 78.5 dB with it (2^18 points,
       c1 = 1 and 0.8 alike).
   * - R2
     - Comparator input capacitance lowers the summer's gain and moves the thresholds.
     - high
     - Cx sized with the comparator load; ladder taps set from the measured gain.
     - Project rows ``quantizer_thresholds`` (every threshold within 0.05 V at the summer input,
       every corner) and ``comparator_offset`` (fixed-seed samples, offset and input
       capacitance).
   * - R3
     - Sixteen units with eight integrating gave c1 = 2 and an unstable loop.
     - medium
     - The array holds the sixteen DAC units only; C_int1 is in ``int_caps``.
     - ``settle`` prints ``step_v``, the v1 change for a 0.8 V transfer, which must read
       c1 x 0.8 = 0.64 V (project row ``settle_step``). LVS of the array: *later*.
   * - R4
     - The low-power whole-circuit run at four corners overran CI.
     - high
     - ``function_lowpower`` at tt only; time step set by the clock's breakpoints.
     - CPU time of one tt run of ``modulator`` and ``modulator_lp`` in the README.
   * - R5
     - err_pct ignored the output register: one cycle off reads 1.31% on a perfect loop.
     - medium
     - The code read in cycle k + 1 is compared with the input sampled at the end of phase 1
       of cycle k, at the recorded ``clk_out`` edges.
     - ``analysis/tests``: aligned ideal sequence 0.14%, one cycle either way 1.19% and 1.31%,
       truncated and garbled records fail.
   * - R6
     - Transmission gates of standard devices stop conducting near mid-supply at ss_cold.
     - high
     - Bootstrapped input switches; lvt gates at 0.9 V nodes; plain nfets at 0.35 V and at refn.
     - Project rows ``switch_on_resistance`` and ``unit_tracking`` (bench ``switches``), every
       corner.
   * - R7
     - A pfet_01v8 input pair at 0.55 V common mode leaves the tail in triode at ss_cold.
     - high
     - pfet_01v8_lvt pair at 0.35 V input common mode; 50 mV over Vdsat for every stack.
     - Project row ``ota_headroom`` (bench ``ota_op``, outputs held at 0.9 +-0.4 V), every
       corner and both modes.
   * - R8
     - The divider had no defined start; a flip moves every sample by one clock period.
     - medium
     - The divider is reset by ``rst_n``; phase 1 starts on the first rising clock after it.
     - Project row ``phase_start`` (bench ``phase_gaps``); project row ``function_late`` and
       goal ``reset_shift_pct``: err_pct of ``modulator_late`` (rst_n one clock period later)
       within 0.05% of ``modulator`` at tt. ``agree_pct`` is *later*, with the model.
   * - R9
     - Settling missed 20 ns at ss_hot with capacitors high.
     - high
     - OTA1 sized at ss_hot for 17 ns.
     - ``settle`` at every corner; project row ``settle_heavy`` with 10% more phase-2 load.
   * - R10
     - No non-overlap at the phase 2 to phase 1 edge.
     - medium
     - One non-overlap generator gives gaps at both edges; the OTA-side switch opens first.
     - Project row ``phase_gaps`` (least gap 0.3 ns, both edges, every corner); ``settle`` is
       clocked by ``phase_gen``.
   * - S1
     - An 11 mV (3 sigma) comparator offset on a 43 mV step costs SFDR: 69.7 to 75.6 dB over
       six offset seeds against the 74 dB row (ideal loop, 2^18 points).
     - high
     - Offset budget 5 mV (3 sigma) at the latch, with Cx and the OTA1 phase-1 load sized for
       the larger latch. At that budget the ideal loop still read 73.6 dB for one of six seeds.
     - Project row ``comparator_offset`` (sigma over 16 fixed-seed samples at tt, at most
       1.67 mV): not met, 4.1 mV over 8 samples, listed in ``signoff/pending``. *Later*:
       ``sfdr_fast`` in the model with the measured offsets.
   * - S2
     - Offset adds to the quantization error in the integrators: with dither and 11 mV (3 sigma)
       v2 reached 0.32 V against 0.3 V.
     - high
     - c1 = 0.8, a1 = 2.5, a2 = 0.625 (C_int1 = 1.25 pF), which keeps the NTF and scales both
       swings by 0.8: 0.24 V and 0.26 V in the same case.
     - Rows ``swing1`` and ``swing2`` at every corner; project row ``swing_offset``: *later*, a
       whole-circuit run with dither on and 3-sigma comparator offsets.
