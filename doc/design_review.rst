Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan.
They worked cases by hand and with an ideal loop, and ran no circuit. A second reading of the
plan added two cases on comparator offset (S1 and S2), and the review of the first circuit added
C1 to C5 and R11 to R15 (second table). Each row gives the failing case, its severity, what we
changed, and the run that now covers it. Every part that a row's test needs is now built; a row whose test still fails stands in
``signoff/pending``.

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
     - Model rows ``sfdr_fast`` at every corner over 8 samples each; the model bench prints the
       ideal loop's figures beside them (``ideal_sfdr_fast_db``, 74.5 dB at the model's tone).
       Ideal ceiling re-run with ``analysis/loop_study.py``: 75.9 dB without dither, 76.2 to
       78.5 dB with it (2^18 points, c1 = 1 and 0.8 alike).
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
       c1 x 0.8 = 0.533 V (project row ``settle_step``). LVS of the array in
       ``signoff/dac_array.toml``.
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
       truncated and garbled records fail. ``agree_pct`` (locked row ``agreement``) aligns the
       model's codes with the circuit's in the same way.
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
       within 0.05% of ``modulator`` at tt (0.057% in run ci; in the model two records one
       clock apart differ by more than 0.05% in 18% of pairs, ``make reset-study``;
       ``signoff/pending``). The model takes the input at the recorded
       ``clk_out`` edges of the same run (``agree_pct``, locked row ``agreement``).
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
     - Project row ``comparator_offset``: the rms of the eight comparators in place in each
       sample, at every corner over 8 samples (block figures of the model bench), at most
       1.67 mV; not met, listed in ``signoff/pending``. Model rows ``sfdr_fast`` take each
       sample's offsets.
   * - S2
     - Offset adds to the quantization error in the integrators: with dither and 11 mV (3 sigma)
       v2 reached 0.32 V against 0.3 V.
     - high
     - c1 = 0.8, a1 = 2.5, a2 = 0.625 (C_int1 = 1.25 pF), which keeps the NTF and scales both
       swings by 0.8: 0.24 V and 0.26 V in the same case.
     - Rows ``swing1`` and ``swing2`` at every corner; with dither and mismatch, R13 below.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists, benches and results, and three of its faults were
traced by simulation: a logic-only d_cosim deck, an ideal loop with the measured comparator
offsets, and short whole-circuit runs under several simulator settings. The plan was revised
(threshold rotation, the d_cosim workaround, reset and simulation budgets), and one more reader
with only the specification, the locked rows and the revised plan worked cases through it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - d_cosim drops an output change when two thermometer inputs change inside one accepted
       time step and its delay (4 ns) is longer than the step: the DAC drove five units while
       the register took 4 (err_pct 3.11% low power, 1.38% with rst_n late).
     - high
     - d_cosim at 1 ps; the logic's delay in d_buffer models on its outputs.
     - Project rows ``dac_slips`` on every whole-circuit bench; bench ``cosim`` (logic alone,
       1000 cycles, bit changes 0.01 to 0.15 ns apart) with row ``cosim_slips``, and the planted
       fault ``cosim_delay_in_model``, which puts the delay back in d_cosim (37 slips in 1000
       cycles); ``function_lowpower`` and ``function_late`` rerun.
   * - C2
     - Comparator offset (3.38 mV sigma at a summer gain of 0.143) breaks the 74 dB SFDR row:
       six of eight ideal-loop samples under it.
     - high
     - Random rotation of the comparators over the thresholds through a switch matrix.
     - R11 and R14 below; model rows ``sfdr_fast`` with each sample's offsets in place and the
       logic's rotation sequence.
   * - C3
     - The DWA selection drove the DAC while reset held phase 2, kicking v1 by 0.6 V; four reset
       clocks left -1 to -11 mV, set by the solver.
     - medium
     - The logic drives four units (no differential charge) from reset until the first clk
       edge, and registers code 4 there. Wider summing-node and OTA1 output reset switches
       clear the kick that the simulator's start-up still gives within four fast clocks.
     - Project rows ``v1_release`` and ``v2_release`` (bench ``reset_release``, both modes,
       every corner, at most 0.1 mV); dwa_tb checks the reset selection; ``function_late`` and
       goal ``reset_shift_pct``.
   * - C4
     - Whole-circuit runs took 50 minutes of CPU, and one ran past its 90-minute time-out on a
       slower machine.
     - high
     - ``.options klu`` and ``set xtrtol=7`` for every run; noise decks keep the default solver.
     - CPU time of each whole-circuit run and the CI wall time in the README.
   * - C5
     - swing1 is set by the kick at the start of phase 2 (0.33 to 0.364 V), not by the loop's
       gains: the DAC charge reached the summing node before OTA1 responded.
     - medium
     - Slower turn-on edges of the DAC drivers (weak L 1 devices), so OTA1 follows the
       transfer.
     - Locked rows ``swing1`` and ``swing2`` at every corner; ``settle`` prints ``kick_mv``,
       the move of v1 against a 0.8 V step (344 mV before, 138 mV after, tt).
   * - R11
     - A rotation step of one puts a fixed error on threshold 0, and a rotation clocked at the
       start of phase 1 leaves 12 ns before the strobe.
     - high
     - Random rotation; the matrix moves only while the strobe is high.
     - Project row ``quantizer_thresholds``: every threshold in every rotation state, rotation
       at speed, every corner.
   * - R12
     - A capture register for C1 would remove every path from decision to DAC drive.
     - high
     - No capture register; the logic stays combinational and C1 is fixed in the simulation.
     - Locked rows ``decision_to_dac`` and ``slack_slow`` from the flow (bench ``flow``); the
       d_cosim buffers carry the flow's slow-corner decision delay.
   * - R13
     - Dither and comparator offset leave no swing margin (v2 up to 0.313 V, behavioral).
     - medium
     - The swings are measured with dither on and mismatch. v2 reached 0.365 V in the model
       with c1 = 0.8, c2 = 2; the coefficients now take the headroom: c1 = 2/3, c2 = 1.5,
       a1 = 3, a2 = 1 (C_int1 twelve units, C_s2 three, summer 8 : 24 : 8 units, ladder ends
       set to the summer's new gain), which keep the NTF and scale the error that v2 carries
       by 0.625.
     - Project rows ``function_dither``, ``swing1_dither``, ``swing2_dither`` and
       ``dac_slips_dither`` (bench ``modulator_dither``, ss_hot, two fixed-seed samples);
       project rows ``swing1_model_dither`` and ``swing2_model_dither`` (model, every corner,
       8 samples each): 0.291 and 0.292 V at worst. ``swing1_dither`` is not met: 0.321 V, the
       phase-2 kick on a settled v1 of 0.25 V (``signoff/pending``).
   * - R14
     - No transistor figure shows that the rotation works: a matrix wired to fixed taps would
       pass every row.
     - medium
     - The quantizer bench measures each threshold in every rotation state on a mismatch
       sample; its error must follow comparator (j - r) mod 8.
     - Project row on ``rotation_error_mv``; planted fault ``rotation_fixed_taps``.
   * - R15
     - R3's covering test expected 0.8 V, which c1 = 0.8 does not give.
     - medium
     - The test expects c1 x 0.8: 0.64 V with c1 = 0.8, now 0.533 V with c1 = 2/3 (R13).
     - Project row ``settle_step`` (0.52 to 0.55 V).

Review of the circuit over corners
----------------------------------

The landed design was read block by block, and its figures were checked by runs outside the
project: a clean-clone CI run, the model against an ideal loop and held-out spectrum cases, the
logic benches with bugs planted by hand, the quantizer at the crossed corner, and a profile of one
whole-circuit run. The rows below are the findings on the figures and the model (V1 to V5) and on
the documents (V14). The circuit findings V6, V7 and V12 and the logic benches' V8 to V11 are not
built yet; their fixes come with the quantizer, strobe and bootstrap work and with the logic
benches. V13, the CI time, grew with V1 and V5: run ci3 took about 91 minutes on 8 cores, since the
block figures now read 38 quantizer cycles (about 3.5 CPU minutes a corner and sample, against
2.3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The worst comparator offset (7.34 mV), fast-mode SNDR (57.9 dB) and model dither swings
       came from the figures deck reading comparators while the ladder taps recovered from
       reset, and from a trip extrapolated 17 mV past a 0.46 mV secant.
     - high
     - Figures and quantizer decks start in reset and read only after six settled cycles; a trip
       is taken only between opposite decisions, with cycles added until they bracket; a secant
       extrapolated beyond twice its span fails.
     - ``analysis/tests/test_block_figures.py``: cycles that decide alike fail, on a synthetic
       pair and on the recorded ss_hot sample 6 cycles (``tests/cases/quantizer``); a bracket
       gives its known trip; an extrapolation past twice the span fails. Every model row rerun
       (run ci3).
   * - V2
     - SFDR cannot show DWA in the model: its units, MIM capacitances alone, spread about 0.06%
       with the kit's combined models, so its DAC harmonics sit near -85 dBc under thermometer
       selection.
     - medium
     - DWA is judged on H2 and H3 in dBc with DWA on and off, each power-averaged over four
       noise seeds on a tone at a tenth of the band, and on a sweep of unit sigma up to the
       older MIM model's 0.36%.
     - Model bench figures ``h2_fast_dbc``, ``h3_fast_dbc``, ``h2_thermometer_dbc``,
       ``h3_thermometer_dbc`` (run ci3); ``make records`` writes ``doc/sfdr_sigma.png``.
       ``analysis/tests/test_spectrum.py`` recovers known harmonics, folded ones too.
   * - V3
     - The locked agreement row cannot tell the model from an ideal loop: both read 0.195% on the
       tt record.
     - high
     - The modulator bench replays the circuit's own codes, inputs and states through the
       model's equations one cycle at a time (a replay input of ``model/shimra_model.sv``).
     - Project rows ``replay_v1``, ``replay_v2`` and ``replay_outside`` at every corner;
       ``analysis/tests/test_replay.py`` on the committed tt record: measured parameters pass,
       C_int1 one unit large, a1 20% low, a2 50% high and the ideal loop fail.
   * - V4
     - The model referred OTA noise with the noise gain (364 uV at x against the 147 uV that
       the integrator keeps at tt) and left out flicker noise.
     - medium
     - OTA noise is kept as stored charge; the in-band flicker excess from ``.noise`` enters as
       an unshaped input term.
     - ``analysis/tests/test_model.py``: the loop with noise alone against the kT/C-plus-OTA
       estimate, both modes; model rows rerun (run ci3).
   * - V5
     - The model attached every measured threshold error to a comparator, so errors that stay
       with a threshold were shaped by the rotation; coefficients came from capacitance ratios.
     - medium
     - Each threshold is read in two rotation states and the trips are split into a part that
       follows the comparator, a part that stays with the threshold and the tap scale; the
       rotation residual is measured at speed; c1 and c2 come from transfers of the integrators,
       the summer's weights from a transient fit.
     - ``analysis/tests/test_block_figures.py`` (parts of known errors, residual of a known
       move, summer fit of known weights); ``analysis/tests/test_loop_figures.py`` (known gains,
       a swapped sign fails); the replay rows of V3.
   * - V14
     - Documents gave the model's thermometer and overload figures as the circuit's, named one
       of three bootstrap devices above 1.8 V, and left out the start-up ramp and the invalid
       codes after reset.
     - medium
     - Withdrawn or narrowed.
     - Documents only.
