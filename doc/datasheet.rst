Shimra datasheet
================

Shimra is a second-order, nine-level switched-capacitor delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller. A static pin selects one of two modes:

- fast mode, 20 MHz sampling, OSR 16, 625 kHz band;
- low-power mode, 5 MHz sampling, OSR 32, 78 kHz band, with the OTA bias at a quarter.

Full scale is 0.8 V differential peak. The feedback DAC is eight MIM units a side, chosen by data
weighted averaging (DWA), so that unit mismatch is shaped out of band. The eight comparators are
rotated at random over the quantizer's thresholds every cycle, so that their offsets become shaped
noise. The output is a 4-bit code from 0 to 8 at the sampling rate, for a decimator outside the
IP.

Every figure here names the run that made it and says whether it comes from the model, from
transistors with the DAC array extracted from its layout, or from transistors on the schematic.
Runs are listed under `Runs`_.

Performance
-----------

At -6 dBFS with a tone near a fifth of the band, untrimmed:

=============================  =============  ===========  ==========  ===============
Figure                         Fast mode      Low power    Limit       From
=============================  =============  ===========  ==========  ===============
Sampling rate                  20 MHz         5 MHz
OSR, band                      16, 625 kHz    32, 78 kHz
SNDR, worst corner and sample  59.2 dB        72.9 dB      56 / 68 dB  model
SFDR, DWA on, worst            80.0 dB        91.6 dB      74 dB       model
SNDR, ideal loop               61.2 dB        76.2 dB                  model
Peak SNDR, tt, -1.5 dBFS       65.6 dB        78.8 dB                  model
Decimated error against input  0.17 to 0.21%  0.154% (tt)  1%          transistors
Supply current, tt             1.357 mA       0.355 mA     3.2 / 1 mA  transistors
Settling of v1 to 0.1%, worst  14.8 ns                     20 ns       extracted array
=============================  =============  ===========  ==========  ===============

The decimated error is the sinc-squared, decimate-by-16 output of the whole circuit against the
same filter on its input, over 256 cycles of a slow -6 dBFS sine, in % of full scale.

Pins
----

============  =========  ==================================================================
Pin           Direction  Function
============  =========  ==================================================================
vdd, vss      supply     1.71 to 1.89 V
inp, inn      in         differential input, common mode 0.9 V, 0.8 V differential peak
refp, refn    in         references 1.3 V and 0.5 V, each decoupled by 1 nF outside
vcm           in         0.9 V common mode, decoupled by 1 nF outside
ibias         in         10 uA into the bias
clk           in         twice the sampling rate: 40 MHz fast, 10 MHz low power
lowpower      in         static; high selects low-power mode
dwa_en        in         static; high selects DWA, low plain thermometer selection
dither_en     in         static; high adds a four-level dither of at most +-LSB/8
rst_n         in         low resets the divider, the logic and both integrators
code[3:0]     out        0 to 8, the decision of the previous cycle, registered on clk_out
clk_out       out        sampling-rate clock, rising at the start of phase 1
============  =========  ==================================================================

The output code n stands for the level (n - 4) x 0.2 V of the input. The code read in cycle
k + 1 is the decision on the input sampled at the end of phase 1 of cycle k.

Operating conditions
--------------------

===================  ======================================================
Supply               1.71 to 1.89 V
Temperature          -40 to 85 C
Process corners      tt, ss and ff, resistors and capacitors high at ss and low at ff
References           refp 1.3 V, refn 0.5 V, vcm 0.9 V, through 10 ohm each
Input source         50 ohm a side in the benches
Bias                 10 uA
Supply ramp          0 to vdd in 1 us; references, vcm and bias present
Reset                rst_n low through the ramp, at least four clk periods
===================  ======================================================

Start-up: the ``startup`` row counts sampling cycles from the end of the supply ramp above, with
rst_n released as it ends, until the bias and both OTAs' output common modes settle: 10 to 14
cycles over the corners (run ci3), at most 32. The codes of the first 32 sampling cycles after
rst_n rises are not valid; discard them, and start the decimator's fill after them. A 10 ns
supply ramp, with the references and bias following it, was seen to take longer (one run at tt
outside the project's benches); no bench covers a ramp faster than 1 us.

The signed-off corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and
ff_hot (1.89 V, 85 C). The crossed corners (sf, fs, and passives against transistors) were run once
outside CI (``doc/crossed_corners.rst``).

Results at every corner
-----------------------

The table holds every row of the specification and of the project, with the worst value at each
corner over both modes, every mismatch sample and every bench parameter. Model rows take eight
fixed-seed mismatch samples at each corner. A stretch row gates nothing.

In run ci3 the model rows (``sndr_fast``, ``sndr_lowpower``, ``sfdr_fast``, the model's dither
swings and ``comparator_offset``) read "not measured", because eight of their 32 runs stopped
(see `Runs`_). Their worst figures over all 32 samples, with those eight taken from their own
block figures through the mended model, are in the performance table above and in the README.

.. include:: results.rst

Supply current
--------------

Supply current from vdd, averaged over the 256 measured cycles of the whole-circuit runs with a
-6 dBFS input (transistors, extracted array, run ci). References, vcm and the bias current come
from the bench and are not counted.

==========  ==========  ==========  ==========  ==========  ==========
Mode        tt          ss_cold     ss_hot      ff_hot      Limit (tt)
==========  ==========  ==========  ==========  ==========  ==========
fast        1.357 mA    1.272 mA    1.367 mA    1.438 mA    3.2 mA
low power   0.355 mA    not run     not run     not run     1.0 mA
==========  ==========  ==========  ==========  ==========  ==========

The specification sets supply current at tt only, and low-power mode runs whole at tt only,
because its run is four times longer.

Area
----

The DAC array is drawn and its area is the bounding box of its GDS. Every other block is an
estimate from its devices' drawn areas with their margins, doubled for wiring inside the block
(``analysis/area.py``). The DWA logic's area is the die of the flow's routed block (run ci),
whose cells take 2,369 um^2. Only the array and the logic are laid out.

===========  =========  =====================================================
Block        um^2       Basis
===========  =========  =====================================================
dac_array    16,179     drawn, 184.9 x 87.5 um (GDS bounding box)
ota          19,794     estimate, two OTAs
comparator   8,320      estimate, eight comparators
bias         7,588      estimate
int_caps     4,908      estimate
summer       3,466      estimate
rotation     2,052      estimate
bootstrap    1,777      estimate, two
ladder       1,128      estimate
phase_gen    885        estimate
dac_driver   369        estimate, eight
dwa logic    6,790      die area of the stock flow at 30% utilization (routed)
total        73,256     about 0.073 mm^2, mostly estimated
===========  =========  =====================================================

The estimates count no wiring between blocks, no guard rings and no supply decoupling.

Model
-----

``model/shimra_model.sv`` is a real-number model of the loop, one sampling cycle per clock. At
each corner and mismatch sample the model bench first simulates the blocks
(``analysis/block_figures.py``, ``analysis/loop_figures.py``) and takes from them:

- each OTA's DC gain, loop-gain unity frequency in its phase-2 configuration with its load,
  slew rate and output range, in both modes (the load is the schematic's kit capacitors and
  switches, as in the ``loop`` bench, not the extracted array);
- c1 and c2 from three transfers of both integrators with the extracted array, the DAC drivers
  and the phase generator, so that finite gain, parasitics and settling are in them;
- the summer's gain, weights and dither step from a fit of the latch input before the strobe;
- each comparator's trip in place, with the summer, the ladder and the rotation matrix, read
  after reset and six settled cycles and only between two opposite decisions, in two rotation
  states. The sixteen trips are split into a part that follows the comparator (which the model
  rotates), a part that stays with the threshold and the tap scale (which it holds), and the
  rotation move's settling residual, measured at speed;
- the MIM capacitances of the sixteen extracted units (their bottom-plate couplings are left
  out) with the sample's mismatch, and C_int1, C_s2 and C_int2;
- kT/C noise of the sampling network, each OTA's white input-referred noise from ``.noise`` and
  its in-band flicker excess, integrated from the ``.noise`` spectrum up to each mode's band edge.

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure is an estimate. kT/C comes from the capacitors (4kT/C_s at x). OTA noise is kept as the
charge that the integrator stores, v_n C_s/C_int a cycle, and the flicker excess enters at x as
an unshaped input term.

The model then runs 2^18 cycles in Verilator (0.6 to 0.8 s) and ``analysis/spectrum.py`` takes
SNDR and SFDR with a Blackman-Harris window on a coherent tone. The ideal loop, with every error
off, is printed beside it. DWA is judged on H2 and H3 in dBc with DWA on and off, each
power-averaged over four noise seeds on a -6 dBFS tone at a tenth of the band: at a fifth of the
band H3 falls at 0.6 of it, where the shaped noise in its lobe is about -92 dBc. The figures
with DWA off do not hold for the drawn array (see the stretch rows under `Not met`_).

Block figures at tt with nominal devices (run records, below; the same as the committed
``tests/cases/replay_tt.json``):

=========================================  ===========  ===========  ===========  ===========
Figure                                     OTA1 fast    OTA1 low     OTA2 fast    OTA2 low
                                                        power                     power
=========================================  ===========  ===========  ===========  ===========
DC gain (dB)                               65.4         66.6         65.4         66.6
loop-gain unity frequency, phase 2 (MHz)   82.7         28.8         66.4         23.6
slew rate (V/us)                           141          41           102          35
output range, gain halved (V, diff.)       0.90         0.99         0.90         0.99
input noise, white (nV/rtHz)               13.0         18.9         18.4         26.7
input noise in the loop bandwidth (uV)     148          127          187          162
in-band flicker excess (uV rms)            13           12           18           18
=========================================  ===========  ===========  ===========  ===========

- c1 0.6777 and c2 1.4971 from the integrators' transfers, against 0.6809 and 1.5000 from the
  capacitance ratios.
- Summer gain from x to the latch 0.1274, weights 1 : 3.001 : 1.000, dither at most 24.8 mV
  referred to x.
- Tap scale 1.0095, threshold errors -0.52 to 0.66 mV referred to x, rotation residual 1.3e-5.
- DAC units' MIM capacitances 127.48 to 127.49 fF as extracted, C_int1 1498 fF, C_s2 374 fF,
  C_int2 250 fF.
- Comparator offsets in place at nominal, -0.08 to 0.33 mV at the latch (comparator 4, whose
  input reads the charge through a 10 ohm probe, the largest).
- kT/C noise 127.5 uV rms at x per sample; the ladder makes 9.7 nV/rtHz at a tap, 1.00 times
  4kT R, so its poly resistors make noise in ``.noise``.
- The block figures took 260 CPU seconds at tt on a loaded machine, 228 of them in the
  quantizer deck: 38 cycles of 50 ns (six after reset, sixteen readings of two cycles each) at
  about 5 s a cycle, against the two minutes aimed at.

Agreement with the transistors
------------------------------

The ``modulator`` bench runs the whole circuit, then the model at the same corner on the same
input samples (the input at each recorded clk_out edge). The sinc-squared, decimate-by-16 outputs of
both are aligned for the output register and compared over the 256 measured cycles. They differ
by 0.195% of full scale at tt and ss_hot and 0.293% at ss_cold and ff_hot (run ci3, limit 0.5%),
two and three steps of the decimated output, whose levels lie 0.098% apart.

The ideal loop, with every error off, meets that row too: on the tt record it reads the same
0.195%. The codes of model and circuit agree only for the first few cycles, so the decimated
difference measures noise, not the model. What ties the model to the transistors is the replay.
The model's own equations (a replay input of ``model/shimra_model.sv``) take the circuit's
codes, sampled inputs and integrator states one cycle at a time, and predict v1 and v2 one cycle
later. The bench prints the rms residuals against the circuit and the share of the circuit's
codes that fall outside the model's decision interval (project rows ``replay_v1``, ``replay_v2``
and ``replay_outside`` at every corner):

==========  ==============  ==============  ==============
Corner      v1 residual     v2 residual     codes outside
==========  ==============  ==============  ==============
tt          0.51 mV         2.04 mV         5.1%
ss_cold     0.46 mV         4.85 mV         5.1%
ss_hot      0.48 mV         2.41 mV         10.1%
ff_hot      0.66 mV         0.71 mV         0%
bound       1.5 mV          8 mV            12.5%
==========  ==============  ==============  ==============

The figures come from run ci3 (transistors with the extracted array against the model at each
corner, nominal devices). The share outside is the row with the least margin. At ss_hot 26 of
the 257 measured codes lie outside, by 0.3 to 31 mV referred to x (the interval is 197 mV wide).
That is the size of the difference between the summer's weights referred to the latch, which the
model takes (3.00 and 1.00), and those referred to the decisions (about 3.35 and 1.10, block
figures at tt), times v1 and v2: the summing node still follows its sources when the strobe's
kickback arrives (``doc/failures.rst``).

On the committed tt record (``tests/cases/replay_tt.txt``, ``make replay-record``) the ideal loop
reads 1.73 mV on v1 against the 1.5 mV bound, C_int1 one unit large 8.1 mV, C_s2 one unit small
31 mV on v2, and a1 20% low and a2 50% high put 16% and 18% of the codes outside
(``analysis/tests/test_replay.py``).

Long records
------------

``make records`` runs the model bench at tt and then ``analysis/model_records.py`` on its block
figures. These records are longer than CI allows, and their results are recorded here as they
came, whether good or bad. Every figure in them is the model's.

.. include:: model_records.rst

- The rows with plain thermometer selection do not hold for the drawn array (see the stretch
  rows under `Not met`_).
- The overload rows do not hold for the circuit. The model's OTA clips at its output range
  (0.90 V, where its gain has halved) and the circuit's OTAs do not: on transistors both
  integrators go to the rails and take longer to recover (one whole-circuit run at tt outside
  the project's benches).

.. image:: spectrum_fast.png
.. image:: spectrum_lowpower.png
.. image:: sndr_level.png
.. image:: sfdr_dwa.png
.. image:: sfdr_sigma.png

SFDR and H3 in fast mode at -6 dBFS against the unit capacitors' sigma (model, tt block figures,
four seeded draws of both sides' units a point, ``make records``). The kit's combined models give
the 7.75 um unit about 0.06%, its older MIM model about 0.36%; which of them silicon follows is
not stated in the kit. With DWA, H3 stays at the shaped-noise floor over the whole range. With
plain thermometer selection it rises with sigma, and so SFDR falls (figures in the long records'
table). The sweep draws random unit mismatch alone.

Transistor plots
----------------

.. image:: modulator_tt.png

The whole modulator at tt in fast mode, DAC array extracted: decimated output against the input,
and both integrators (``analysis/plot_modulator.py``, ``make plot``).

.. image:: settle_tt.png

The first integrator after a 0.8 V transfer on the extracted array, with the 0.1% band
(``analysis/plot_settle.py``, ``make settle-plot``).

.. image:: dac_array.png

The DAC array as drawn (``layout/dac_array.py``).

Not met
-------

These rows stand in ``signoff/pending`` with their reasons.

- **Comparator offset** (project row, at most 1.67 mV): 1.19 to 5.13 mV rms over the eight
  comparators in place, 32 samples, read after reset between opposite decisions (run ci3). Three
  attempts are recorded in ``doc/failures.rst``. The rotation turns the offsets into shaped
  noise, and the model's SNDR and SFDR rows hold with them.
- **Swing of v1 with dither on, transistors** (ss_hot, two samples, at most 0.3 V): 0.304 and
  0.321 V. The peak is the kick 2 ns into phase 2 on a settled v1 of 0.22 and 0.25 V. With
  c1 = 2/3 and c2 = 1.5 (design review R13) v2 with dither reads 0.236 and 0.296 V and the
  model's swings 0.292 V at worst; three attempts on v1 are recorded in ``doc/failures.rst``.
- **Shift of err_pct with rst_n one clock later** (project goal, at most 0.05%): 0.057%
  (0.129% against 0.186% at tt, both within the 1% rows, runs ci and ci3). One run's err_pct moves by up to
  0.08% with the simulator's step alone, so the goal sits inside the figure's repeatability.
- **Stretch rows**, which gate nothing. The DWA gain over plain thermometer selection (at least
  10 dB) has no figure that holds for the drawn array. The drawn array's bottom plates couple
  unequally to the top plates, so units 0, 2, 5, 7 and units 1, 3, 4, 6 differ in weight; the
  model leaves this out, and thermometer selection on the drawn array was seen to be far less
  linear than the model's figures (a check outside the project's benches). The low-power stretch
  row (72 dB) is met in run ci3: 72.9 dB worst.
- **Quantizer thresholds at the crossed corner** ss, 1.71 V, -40 C with resistors and capacitors
  low sit 12 to 20% outward (``doc/crossed_corners.rst``). The reference gates' hold network does
  not track the summer's switches there; three attempts are recorded in ``doc/failures.rst``.

Runs
----

- **ci**: ``.ci/run`` on a clean clone of main (4e6e229, 2026-12-21) with an empty HOME, which
  runs ``signoff run`` on ``signoff/dac_array.toml`` and ``signoff/shimra.toml`` at every corner.
  The model's corner figures, the agreement, the supply current and the two transistor plots
  (from its ``modulator`` and ``settle`` records at tt) come from it.
- **ci2**: ``.ci/run`` on a clean clone of main (f7f2ca7, 2026-12-21) with an empty HOME, after
  the low-power and start-up runs took a largest step of a 25th of the clock period. It gave
  every figure of run ci again to the five digits of the results table, except the low-power run
  (err_pct 0.154% against 0.111%, supply current 0.355 mA both) and the start-up cycles (within
  one of run ci's). The results table comes from it.
- **ci3**: ``.ci/run`` on a clean clone of main (d4cc778, 2026-12-21) with an empty HOME, after
  the block figures were rebuilt (trips after reset between opposite decisions, errors apart,
  integrator gains and flicker from their own decks) and the model with them, and the replay
  added. It failed: eight of its 32 model runs (tt samples 2 and 3, six ff_hot samples) stopped
  on a rotation residual read a few ppm under zero, which the model then refused (1bba874 mends
  it). Those eight runs' model figures here come from their own block figures of run ci3, run
  again through the mended model; the whole run was not repeated. The model rows, the
  comparator offset, the replay, the agreement and the quantizer bench's figures (now read after
  reset between opposite decisions) come from it; every other transistor figure of ci3 equals
  run ci2's, whose circuit it is.
- **records**: ``make records`` on the sources of 1bba874: the model bench at tt with nominal devices,
  then ``analysis/model_records.py``. It made the block-figure table, the long records and the
  model plots.
- **work**: ``signoff sim`` runs on the same circuit while it was built (``model`` at every
  corner, ``modulator_dither`` at ss_hot, ``quantizer`` at the four corners); the figures in
  ``doc/failures.rst`` and ``signoff/pending`` that name it.
