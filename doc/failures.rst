Design failures
===============

Each failure met while building the circuit, with its cause and fix. Figures are from the named
bench at the named corner, schematic level.

OTA and bias
------------

- **OTA1 drew the same current as OTA2 (341 uA each).** The kit's device cells have their own
  ``mult`` parameter, so ``m={mult}`` silently took theirs (1). The size parameter is now ``units``.
- **Output common mode 44 mV low (0.856 V, ota_op, tt).** Sinks mirrored from one 3.5 um diode
  carried 7% more than designed, and the switched-capacitor CMFB passes a gate offset straight to
  the output common mode. Matched devices are now fingers of their replica's width: 0.889 to
  0.894 V.
- **PMOS cascode margin 0.026 V at ss_hot with the output at 1.3 V.** The resistor-set load drop
  grows 14% with resistors high, and 0.41 V must hold two saturation voltages. Wider loads and
  cascodes, drop set to 0.2 V: 0.077 V.
- **DC gain 57.8 dB at ff_hot.** Fold-node resistance (input-pair gds, sinks near the saturation
  edge, cascodes at L 0.5). Cascodes at L 1, sinks longer and wider: 62.7 dB.
- **Sink flicker noise was 90% of the low-power in-band noise.** Sinks at L 2 with four times the
  area: 20.9 to 12.6 uV rms at tt.
- **vbn took about ten cycles to settle after the supply ramp.** The L 2 sinks put about 20 pF on
  vbn, charged by 10 uA. The vbn branch now runs 40 uA and settles within five cycles.
- **Mismatch gave 55 mV sigma on the output common mode and negative headroom.** Copies made
  with ``m`` share one draw, which the kit scales only by its own ``mult``. ``mult`` is now set
  equal to ``m``, and the replicas were widened: 8 mV sigma.
- **Whole-circuit benches started with both OTA outputs at the rail (settle, tt: a 0.052 V step
  and 251 ns).** The CMFB gate has no DC path, reset holds phase 2 so its capacitors are never
  refreshed, and the operating point left the gate near ground. In reset the CMFB gate is now
  tied to vbp and the integrator outputs to vcm, so every node starts at its balance: 0.639 V
  step, 8.9 ns.

Clocks and switches
-------------------

- **Phase gap 0.13 ns (phase_gaps, tt).** The non-overlap feedback sensed only p1d (p2d), so a
  complement that lags one inverter was still on. The feedback now waits for both p1d low and
  p1db high, then two L 0.6 um inverters: 0.51 ns at tt, 0.42 ns at ff_hot.
- **clk_out rose during the charge transfer.** It came from the divider, which runs ahead of the
  non-overlap chain by 1.2 ns, so the DWA pointer could move the reference switches in phase 2.
  clk_out now comes from the p1 driver chain and rises 0.61 to 1.00 ns after p2d is off.
- **Bootstrap devices above their rating (not fixed).** The off nfet xoff_high sees 2.03 to
  2.21 V drain to source while the gate is boosted; its gate-drain voltage stays under 1.4 V and
  it carries only leakage. xstart and xrelease are driven above 1.8 V too, at each rise of p1d:
  xground lets go of the boost capacitor's bottom plate before xinput conducts, while xconnect
  shares the top plate's charge with the switch gates, so the bottom plate is pulled below ground
  and forward-biases its junctions, and control follows it through xstart. The switches bench
  prints the stress of xoff_high, xconnect and the boost capacitor, not of xstart or xrelease.

Logic
-----

- **Dither stuck at zero in the first d_cosim run.** d_cosim gave the logic no reset edge at time
  zero, so the LFSR started at zero and stayed there. The LFSR now leaves the all-zero state by
  itself, and dwa_tb fails when the dither bits change in fewer than half the cycles.
- **Dither bits read as zero through the output vector.** The wrapper left two bits of its
  output vector undriven, and the dither moved to the wrong bits. The vector is now 16 bits with
  no gap.
- **Logic inputs and outputs scrambled.** d_cosim takes the first node of a vector as its top
  bit. The top level lists the nodes from the top bit down.

- **Decision path 7.0 ns against 5 ns (flow, slow corner, routed; 6.3 ns already after clock
  tree synthesis).** The count of the thermometer bits mapped to full and half adders of 0.9 to
  1.2 ns each, followed by a shifter driven by the count. The selection now comes from the
  decisions sorted by a 19-pair network of six AND-OR levels, rotated by the pointer; the count
  still feeds the pointer and code registers. Yosys proved the two designs equal, and dwa_tb
  passes: 4.70 ns, slack 0.30 ns. The d_cosim output buffers now carry 4.7 ns.
- **Slack -7.5 ns from the enables, and a six-minute flow run.** The first constraints gave
  dwa_en and dither_en a 25 ns input delay, after the 19.5 ns by which the selection must be
  ready, and repair_timing spent most of the run on that path. They are static pins, now
  budgeted at 5 ns as if from a register on clk.
- **The reset test cannot see a missing reset on a register that only ever loads a constant.**
  Without its reset, ``started`` is replaced by a constant in synthesis, so no unknown reaches the
  outputs and the function changes silently (the hold of four units after reset). Such registers
  are checked by reading the RTL; removing the reset of ``turn``, ``code`` or ``pointer`` gives
  408, 156 and 8 unknowns.
- **Planted faults went stale when the files that they patch changed.** ``dwa_no_wrap`` and
  ``cosim_delay_in_model`` no longer applied after the selection was rewritten, and
  ``unbootstrapped_switch`` patched the array's schematic, which no bench simulates once the array
  is drawn (its run stopped at the start, ci). Each is now rewritten with the change it tests and
  tried on a copy: 116,488 failures, 37 slips, and 56.8 kohm on the input switch with the
  bootstrap's lift device on vss.

Quantizer
---------

- **14 mV of hysteresis (comparator_offset, tt; figure from the block's first cut, not rerun).** An SR latch hung straight on the latch nodes
  loaded them unequally, by its held state. Each latch node now drives an equal inverter, and
  the SR latch sits behind them: 0.006 mV.
- **Reference taps 4 mV low after each strobe (first cut, not rerun).** With the tail left floating between strobes
  it crept up for tens of ns, the input devices never turned fully off, and the floating
  reference gates did not get their charge back. The tail is now pulled to vdd between strobes.
- **The comparator_offset bench stalled at the pulse corners.** The 0 V source that reads the
  input charge sat straight on the summing node. 10 ohm of wire in series fixed it.
- **Offset 3.38 mV sigma against a 1.67 mV budget (comparator_offset, tt, 16 samples; not
  fixed).** Traced to its devices with a DC source in series with each gate (or a 1% change of
  each capacitor), each sensitivity times the kit's matching sigma of that device: input pair
  1.62 mV, reference pair 0.98 mV, latch NMOS 2.53 mV, drain resets 1.16 mV, kickback capacitors
  on the reference gates 0.57 mV, the rest under 0.25 mV each; 3.43 mV in all. The input pair
  counts 1.64 times, because the summer's nodes float and the eight comparators' gates take
  charge at the strobe. Three attempts missed: latch NMOS 4/1 with drain resets at L 0.5
  (4.05 mV, the lvt latch PMOS joined in), the same with standard-Vth latch PMOS (2.57 mV
  estimated, but a 1 mV decision took 4.1 ns), and latch NMOS 8/0.5 with standard PMOS 4/0.5
  (2.34 mV estimated, five samples from -1.97 to 6.39 mV, and the quantizer's outputs toggled,
  thr_error 0.058 V). The input pair alone takes 1.62 of the 1.67 mV, so the row needs less
  attenuation on the summer at the strobe, or a preamplifier. The comparator stays at its first
  cut, and the row stands in ``signoff/pending``.
- **A matrix of 2 um switches left 8.4% of a t0-to-t7 move at the next strobe (ss_cold, gate
  deck).** The matrix and the comparator's own sampling switch are in series, and near 0.95 V
  only the sampling pfet conducts there (about 50 kohm). 6 um matrix switches leave 5%
  (10.3 mV at the latch, thr_error 0.104 V at ss_cold); 20 um left 7.5 mV. The rest is in the
  comparator's sampling switch.
- **The first comparator read 60 mV high with one warm-up cycle (quantizer, ss_cold).** It was
  still settling from reset. The bench now runs two warm-up cycles.
- **comparator_offset read an input capacitance of -11 fF.** The charge window was moved but
  its start voltage was still read at the old time. Both now use 63 ns: 84 fF.

DAC array layout
----------------

- **nsdm.1 between the top-plate switches.** Four devices had separate nsdm pieces 0.15 um
  apart against 0.38 um. One nsdm now covers all four.
- **step_v 0.668 V at tt on the extracted array, over 0.66 V.** The met4 top plate covered the
  whole capm, and its fringe onto the bottom plate's met3 rim added 5.55 fF between the plates
  of each unit (4.4% over the model). met4 and via3 now stay 2 um inside capm with a 0.5 um
  strap: 2.3 to 2.65 fF, step_v 0.651 V.
- **75 and 95 fF on gatep and gaten inside the array against 30 fF estimated for the whole
  line.** The tracks were 0.22 um apart and gaten ran beside the control tracks. Double pitch
  around both, each boosted line between static ones, and gate tracks ending above the last
  unit: 61.5 and 64.6 fF, of which 20.5 fF is between gatep and gaten, which switch together.

- **v1 0.10 to 0.17 mV off zero after reset on the first drawn array (reset_release, every
  corner, both modes alike; 0.0005 mV on the schematic).** A static offset from clock
  feedthrough: the top plates ran on different layers, and p2, the gate lines and the inputs
  coupled differently to the two sides (up to 4.4 fF apart). The p and n columns are now mirror
  images, every coupling to a top plate or summing node within 0.05 fF: 0.0002 to 0.0016 mV. The
  array grew from 12,909 to 16,179 um^2.
- **Thresholds 0.104 V off at ss_cold with rotation (quantizer).** Near 0.95 V only the
  comparator's 0.42 um reference sampling pfet conducted (about 50 kohm into 0.25 pF), so a gate
  was 10 mV at the latch short of a t0-to-t7 move at the next strobe. The pfet is now 1.68 um:
  0.024 V at ss_cold, 0.007 V at tt, and the same offsets on the same seeds.
- **Quantizer thresholds 9 to 20% outward at ss, -40 C, resistors and capacitors low (crossed
  corners; not fixed).** The outer two fall outside their search windows. Not the reference
  settling, which the wider sampling pfet fixed (attempt 1). Not the ladder: its span moves 1%
  between resistors low and high, and retuning its ends to the 40-unit summer left the
  thresholds at +-0.12, +-0.35, +-0.56 and +-0.76 V (attempt 2). The summer gain there is 0.123
  against 0.127 at tt, so 4% of it is the gain. The rest follows the reference gates' hold
  network: doubling its soft resistor (res_high_po, which goes low at this corner while the
  summer's switches are slow and cold) moved the inner thresholds 5 to 7% inward (attempt 3,
  schematic). A hold network that tracks the summer's switches would need a mid-supply node in
  the comparator; listed in ``signoff/pending``.
- **Thresholds 0.055 V off at ss_hot after the coefficient change (quantizer).** The summer grew
  from 33 to 40 units, so its gain fell from 0.143 to 0.127 and every latch-referred error grew
  by 13% at the summer's input. The ladder ends went from 36.72 to 42.45 um for the new gain,
  and the reference hold capacitors from 8.15 to 8.45 um, closer to the summer's larger share
  for one gate: worst errors 0.004, 0.032, 0.036 and 0.030 V at tt, ss_cold, ss_hot and ff_hot
  (0.007 to 0.036 V before). Hold capacitors of 8.15 and 8.8 um left ss_hot or ss_cold at
  0.050 V.

Model and its benches
---------------------

- **The model never left reset in Icarus, so its codes differed from Verilator's.** The runner
  started rst_n at 0 as an initial value; Icarus sees no falling edge there, and the registers
  stayed unknown. The runner now drives rst_n high, low and high, and both simulators give the
  same codes over 2^18 cycles.
- **The whole-circuit command bench read err_pct 149% with every code 0 (modulator, tt).** Its deck
  included the top level, whose d_cosim model names its library by ``$ROOT``; signoff fills that
  in only in the decks that it writes itself. ngspice printed that it could not load the library
  and went on without the logic. The bench now writes its deck with the includes in place and
  ``$ROOT`` filled in, and fails on a library that does not load.
- **Block figures rejected the planted fault c_int2_one_unit instead of passing it to the model.**
  Their range checks were windows around the design (C_int2 150 to 400 fF). They are now physical
  bounds, which catch a wrong sign or unit, and the model row takes the fault: 55.4 dB against
  56 dB at tt.
- **Block figures differed by up to 0.7 mV in comparator offset with and without
  ``ngbehavior=hsa``.** Their decks ran with ngspice's defaults, where signoff's deck runs use its
  own settings. The block-figure and whole-circuit command benches now write the same
  ``.spiceinit`` as signoff's deck runs.
- **Block figures stopped at ss_hot sample 3 and ss_cold sample 7 ("latch response not monotonic
  in the input").** For one comparator of each, the second cycle landed on the same side of the
  trip as the first, and almost at the same input (-2.54 against -2.48 mV), so the two gave no
  secant. Such a trip is now extrapolated from that cycle's response and the median slope of the
  other comparators, and it must still agree with that cycle's decision. On the comparators whose
  secant holds, the extrapolation differs from it by up to 1.55 mV, so the fallback is coarse; it
  served in 2 of 33 runs. The fallback is gone since trips are taken only between opposite
  decisions (below).
- **OTA decks of the block figures stopped at their first time point or hung.** A 1 F and 1 GH
  noise circuit in the transient deck, and linear E-sources in the level shifts, stopped the
  transient ("timestep too small"); operating points at reltol 1e-6 failed or took 10 minutes. The
  slew deck is now separate, only the output-range deck uses E-sources, and the range is a DC
  sweep at reltol 1e-4 (within 0.2% of the AC method). That sweep was later replaced (next entry
  but one).
- **Comparator offsets in place took two cycles either side of each tap at first, 8.6 mV apart at
  the latch.** The latch's response bends over that span and left about 0.5 mV of error. A second
  pass places each comparator within about 2 mV of its trip.
- **Comparator 1 of ss_hot sample 6 read -19.3 mV with the 40-unit summer (-5.2 mV before;
  design review V1).** The figures deck started with rst_n high and read comparators 0 to 2 while
  the ladder taps still recovered from reset, and both cycles of comparator 1 fell on the same
  side of the trip, so the figure was a secant extrapolated 17 mV past its 0.46 mV span. It set
  that sample's offset at 7.34 mV rms and its model SNDR at 57.9 dB. The deck now starts in reset,
  leaves six cycles unread, takes a trip only between two opposite decisions (adding cycles until
  they bracket) and fails on a secant extrapolated beyond twice its span: -3.79 mV, and 2.59 mV
  rms for the sample (schematic, block figures alone).
- **Moving v1 in the reading cycles moved the trip by 4.5 mV at the latch per 0.1 V (model, tt).**
  The summing node still follows its sources when the strobe's kickback arrives. The reading
  cycles keep v1 and v2 at zero, and the summer's weights come from a fit of the latch input just
  before the strobe over warm-up cycles that move v1, v2 and the dither. Referred to the
  decisions instead, the weights read about 3.35 and 1.10 against 3.00 and 1.00; the replay of the
  tt record gives 5.1% of codes outside the model's interval with either set (4.7 to 6.2% for
  weights between them), so the latch fit stays.
- **Six comparators were left without a bracket at ss_cold (model, first cut of the deck).** Each
  cycle was placed from one gain and intercept of the summer, but at x = -0.7 V the latch input
  lies 1.4 mV off the line through x = -0.3 V. Each cycle is now placed from the previous cycle of
  the same comparator.
- **``delete all`` before the first transient also dropped the save list, so every node was
  saved (634 MB).** The save is repeated after each ``delete all``.
- **The first warm-up cycles left the summer's fit singular.** v1, v2 and the dither moved
  together over three cycles. The warm-up moves them apart now, and the fit's test catches a
  singular set.
- **The quantizer bench read rotation_error 6.2 mV instead of 0.02 mV at tt with the gates read
  0.1 ns before the strobe.** The sampling switches are already turning off then, and the gates
  read 0.45% wide. The bench keeps reading them at 24.9 ns.
- **The slew deck stopped with OTA1 still moving (model, ss_cold).** Its runs had been cut to
  40 ns in fast mode and 70 ns in low power, enough at tt; at ss_cold OTA1 still moved 2.9 mV in
  the last 5 ns of 40 and 0.85 mV of 60. They now run 100 and 150 ns, and the deck fails where an
  output still moves by more than its settled share.

- **Two tt samples of the model bench stopped while writing figures.json (first try of run
  ci3).** A trip clamped to its bracket's end was counted as a numpy boolean, so the count of
  such trips became a numpy integer, which JSON does not take. The count is a plain integer now,
  and the bracket test writes it as JSON.
- **Eight model runs of run ci3 stopped on a rotation residual of -3.8e-6 (tt sample 2) and -4e-7
  (ff_hot samples).** The block figures read a settled rotation move a few ppm either side of
  zero, and the model took only residuals from zero up. It now takes them from -0.001, and a
  test runs the model on -3.8e-6. The eight runs' own block figures then gave 59.8 to 60.7 dB
  SNDR in fast mode (``model_bench.py --figures``); the runs were not repeated in a whole CI run.
- **Output range read 9 mV low, and its deck took 13 to 20 of the OTA decks' 25 CPU seconds
  (model, tt).** The secant gains over 0.1 V DC steps were placed at each step's middle on a
  steeply falling gain, and every DC point fell back to gmin stepping. The OTA deck now bisects
  the small-signal gain at 10 Hz in five steps: 0.902 V at tt, within 0.03 mV of a 5 mV grid.
  ``option noopiter`` skips the plain Newton attempt that always failed there (5049 to 3333
  iterations, same figures).
- **The first integrator-gain deck took 41 CPU seconds (model, tt).** ``tran 0.1n`` made 0.1 ns
  the largest step. A 2 ns step leaves truncation control to place the points (1145 of them), and
  c1 and c2 moved by under 5e-5.
- **An integrator-gain deck passed every check with c1 0.2% high (0.6790, model, tt).** It ran
  one revision's template with another revision's script, so the DAC selection moved 2.5 ns into
  phase 2. The deck now saves the selection, and the readings fail where it moves inside a
  phase 2 or x moves late in a phase 1.
- **ngspice's control language read ``$low{$k}`` as the variable ``low``.** The bisection keeps
  one set of variables for each OTA.
- **H2 and H3 read noise on the SFDR tone (model, tt sample 1).** At a fifth of the band H3 falls
  at 0.6 of it, where the shaped noise in its lobe is about -92 dBc over 2^18 points: DWA read
  -92 dBc and thermometer selection -91. The harmonics are now taken on a tone at a tenth of the
  band, where the floor is about -101 dBc.
- **The model's DWA pointer left reset at 4, the logic's at 0.** A replay of a circuit record
  would have started on the wrong units. The model now resets it to 0, and the replay takes the
  pointer.
- **The model runner spent half its time on text (model, tt).** Numbers went through text files
  both ways. Reals now pass as raw bits, the output is hex, and most runs write codes alone: the
  model bench's records take 12 to 13 CPU seconds against 17 to 18.
- **OTA noise was referred with the noise gain (design review V4).** The model added
  noise1 (1 + C_s/C_int1) to v1 each cycle, 364 uV at x at tt, where the integrator keeps the
  charge C_s v_n, 147 uV. Low-power SNDR read 71.7 dB where 74.1 dB is due. The model now keeps
  the noise as stored charge, and a test runs the loop with noise alone against the kT/C-plus-OTA
  estimate.

Benches
-------

- **ota_op gave no figure once the configuration used KLU.** KLU breaks .noise. The deck now
  sets ``.options sparse`` itself.
- **reset_release figures under 0.1 mV were refused as lacking a unit prefix.** The bench lists
  them in ``as_printed``.
- **comparator_offset took about 12 CPU minutes a sample, quantizer 8 to 10 a corner.** 21
  bisection steps resolved 7 uV at the latch, with transients at a 30 ps maximum step. Now 12
  steps (about 0.1 mV at the latch against the 1.67 mV row), a 0.49 ns maximum step and shorter
  transients: about 2.5 and 5 minutes.
- **Whole-circuit runs took about 50 CPU minutes (fast) and 68 (low power) with the rotation
  and the drawn array.** Those decks now set reltol 2e-3 (at tt: err_pct 0.227% against 0.263%,
  the same supply current, 22% less CPU) and take 32 warm-up cycles instead of 64, since reset
  now leaves both integrators at zero.
- **Device bypass and reltol 3e-3 moved the start-up figures (startup, tt).** Both were tried to
  cut CI time. ``.options bypass=1`` took 15% off a short fast-mode run but left the second
  OTA's output common mode drifting by 10 mV for twenty cycles: ready after 14 and 16 cycles
  against 5 and 12. reltol 3e-3 moved the final vcmi by 5 mV and read 26 cycles in low power, for
  no less CPU. Neither is used. What stayed: reltol 2e-3 in the start-up bench, as in the
  whole-circuit runs, and a largest step of a 25th of the clock period, which leaves fast mode at
  1 ns and gives low power 4 ns (ready after 5 and 13 cycles, 29% less CPU).

- **CI took 88 minutes against 85 once the block figures read trips after reset in two rotation
  states (run ci3; not fixed).** The quantizer deck reads 38 cycles of 50 ns at about 5 CPU
  seconds a cycle, nearly all at the clock edges, so a model run takes 3.2 to 4.9 minutes against
  2.2 to 3.0, and the 32 model runs that signoff starts first hold back every whole-circuit run.
  reltol 2e-3 in that deck took 29% off but moved trips by up to 0.14 mV at the latch, and a
  100 ps largest step in the switches bench halved it but moved the gaps by 2.5%; both are looser
  tolerances, and neither is used. reset_release now stops 1.3 clock periods after its reading
  (the same figures, 29% shorter).

Whole circuit
-------------

- **Swings over 0.3 V with dither on and two mismatch samples (modulator_dither, ss_hot; not
  fixed).** swing2 0.352 and 0.366 V and swing1 0.269 and 0.377 V on the final circuit (ci
  run). Earlier runs gave 0.340 and 0.364 V, and 0.268 and 0.369 V, before the flow's logic
  delay; before the last driver and comparator changes they gave 0.357 and 0.397 V, and 0.291
  and 0.309 V. The model shows the same on v2 with dither on: 0.365 V worst over 32 samples, and
  8 samples over 0.3 V. Those samples are the ones whose comparators have 4.5 to 5.7 mV rms offset
  in place. The rotated offsets and the dither add to the quantization error that both
  integrators carry, as design review R13 foresaw. Its fix is the coefficient set c1 = 0.7,
  c2 = 1.79, a1 = 2.86, a2 = 0.8. In the model that set brings the tt sample that reads 0.309 V
  to 0.239 V, and halving the dither brings it to 0.284 V. The set changes int_caps, the summer
  and the ladder, and is not built yet. Listed in ``signoff/pending``.

- **First whole run at tt stopped by its 45-minute time-out.** One fast-mode run takes 50
  minutes of CPU on the schematic (about 6 s a sampling cycle, 450 time points a cycle). The
  benches now allow 90 minutes (``modulator``, ``modulator_late``) and 180 (``modulator_lp``).
- **err_pct 2.77% in the first whole run (tt, an earlier comparator).** In about eight cycles
  the DAC took one level more or less than the registered code. With the present comparator the
  fast run reads 0.166%.
- **err_pct 3.11% in low power and 1.38% with rst_n one clock later (tt).** In 3 cycles of each
  run the DAC drove one level more or less than the code registered for that cycle. Comparators
  6, 5 and 4 fell 0.03 and 0.11 ns apart, and d_cosim, whose outputs carried the 4 ns logic delay,
  lost the fall of select0. Cause in d_cosim: its output() runs once for each input queued in one
  accepted time step and clears the changed flag of a bit that the earlier call set, so ngspice
  never schedules that change when the delay is longer than the step. d_cosim now runs at 1 ps and
  d_buffer models on its outputs carry the 4 ns. The logic-only bench ``cosim`` gives 0 slips in
  1000 cycles, against 37 with the delay back in d_cosim, and every whole-circuit bench counts
  ``dac_slips``: 0 in ``modulator`` and ``modulator_late`` at tt (err_pct 0.209% and 0.190%).
- **v1 16 mV off zero at reset release (reset_release, tt, fast mode).** Reset holds phase 2, and
  the logic drove the DAC by its stale thermometer there; the simulator's start also switches
  four units when the logic's outputs first settle, a 0.6 V kick on v1. The logic now drives four
  units (no differential charge) from reset until the first clk edge. The kick that remains at
  start-up decayed too slowly, because OTA1 drives its outputs against the reset switches and
  the summing-node time constant grows by 1 + gm R: with the summing-node switches at 2 um the
  residue was 0.0017 mV at tt but 5.6 mV at ss_cold. The OTA1 output reset switches are now four
  times wider: 0.001 mV at ss_cold.
- **swing1 0.364 V at ss_hot against 0.3 V (modulator, ss_hot).** The figure is the peak of the
  whole v1 waveform, and the peak is a kick 2.7 ns into phase 2, when the DAC charge meets OTA1
  before it responds; the settled v1 stays within 0.19 V. Attempt 1: the DAC drivers turn the
  reference switches on through weak L 1 devices, so the bottom plates move in about 2 ns and
  OTA1 follows. ``settle`` now prints the kick against a 0.8 V step: 344 mV before, 138 mV after
  at tt (122 to 142 mV over the corners, schematic array), with settling 9.95 ns at tt and
  14.1 ns at ss_hot (8.84 and 12.0 ns before). Weaker devices (L 2 and L 4) gave 113 and 11 mV
  but 13.0 and 20.6 ns at tt. The whole circuit then read swing1 0.238 V at tt and 0.226 V at
  ss_hot (schematic array).
- **v2 0.365 V with dither on against 0.3 V (model, ff_hot sample 8; swing1_dither and
  swing2_dither 0.377 and 0.366 V on transistors at ss_hot, attempt 1).** v2 carries
  -c1 c2 E[n-2], and the dither and the rotated comparator offsets add to E (design review R13).
  Attempt 2: the coefficients are now c1 = 2/3, c2 = 1.5, a1 = 3, a2 = 1 (C_int1 twelve units,
  C_s2 three, summer 8 : 24 : 8), which keep the NTF and scale v2 by 0.625. The model's worst
  swings with dither are now 0.291 and 0.292 V (ss_hot sample 6, 32 samples). On transistors
  (ss_hot, two samples, extracted array) swing2 reads 0.236 and 0.296 V and passes; swing1 reads
  0.304 and 0.321 V, where the peak is the phase-2 kick, 2 ns after p2d rises, on a settled v1
  of 0.22 and 0.25 V. Attempt 3: OTA1 and OTA2 at twice their units cut the kick of the settle
  bench from 133 to 73 mV at ss_hot and settling from 14.8 to 11.3 ns, but the dither run still
  read swing1 0.318 V, for 0.94 mA more (2.30 mA at tt) and 18% more simulation time; the OTAs
  stay as they were. swing1_dither stands in ``signoff/pending``.
- **err_pct shifted 0.057% with rst_n one clock later, against a 0.05% goal (modulator_late
  and modulator, tt, run ci; not fixed).** Both runs read within the 1% rows (0.129% and
  0.186%), with no DAC slip. One run's err_pct moves by up to 0.08% with the simulator's step
  alone (0.129% and 0.209% at tt with a 1 ns and a 4 ns largest step, the circuit before the
  coefficient change), so the goal sits inside the figure's repeatability; the last ci run
  read 0.0497%. Attempt 2, the model (``make reset-study``: tt block figures, 8 noise seeds x
  129 shifts of the sine by one clock period): err_pct is 0.129% mean with 0.026% sd from the
  quantization pattern alone, and two records one clock apart differ by a median 0.026% and by
  more than 0.05% in 18% of pairs, with every block figure the same. The goal guards against the
  0.69% that a wrong divider start gave (design review R8); its 0.05% bound lies inside the
  spread of the figure that it compares, so no change of the circuit holds it for every pair of
  records, and we made no third attempt. Listed in ``signoff/pending``.
- **Settling 19.2 ns at ss_hot on the drawn array with the L 1 drivers (settle_heavy 19.9 ns).**
  The array's wiring adds about 14 fF to each driver's line, which the weak devices charge
  slowly. The drivers now use L 0.5: settle 15.2 ns and kick 127 mV at ss_hot, 11.0 ns and
  136 mV at tt, 12.5 and 8.7 ns at ss_cold and ff_hot, all on the extracted array.
