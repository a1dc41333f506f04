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

@@PERFORMANCE@@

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
Reset                rst_n low for at least four clk periods after the supply settles
===================  ======================================================

The signed-off corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and
ff_hot (1.89 V, 85 C). The crossed corners (sf, fs, and passives against transistors) were run once
outside CI (``doc/crossed_corners.rst``).

Results at every corner
-----------------------

The table holds every row of the specification and of the project, with the worst value at each
corner over both modes, every mismatch sample and every bench parameter. Model rows take eight
fixed-seed mismatch samples at each corner. A stretch row gates nothing.

.. include:: results.rst

Supply current
--------------

@@CURRENT@@

Area
----

The DAC array is drawn and its area is the bounding box of its GDS. Every other block is an
estimate from its devices' drawn areas with their margins, doubled for wiring inside the block
(``analysis/area.py``); the DWA logic's area is the flow's core area. Nothing but the array is
drawn.

@@AREA@@

Model
-----

``model/shimra_model.sv`` is a real-number model of the loop, one sampling cycle per clock. At each
corner and mismatch sample the model bench first simulates the blocks (``analysis/block_figures.py``)
and takes from them:

- each OTA's DC gain, loop-gain unity frequency in its phase-2 configuration with its real load,
  slew rate and output range, in both modes;
- each comparator's offset in place, with the summer, the ladder and the rotation matrix;
- the summer's gain and weights and the dither step;
- the sixteen unit capacitances of the extracted array with the sample's mismatch, and C_int1,
  C_s2 and C_int2;
- kT/C noise of the sampling network, and each OTA's input-referred noise from ``.noise``.

ngspice has no periodic noise analysis and its devices are silent in transient, so both noise
figures are estimates: kT/C from the capacitors, 4kT/C_s at x, and OTA noise as the white density
times the loop's noise bandwidth.

The model then runs 2^18 cycles in Verilator (about 1.2 s; Icarus took 31 s for the same record
and gives the same codes) and ``analysis/spectrum.py`` takes SNDR and SFDR with a Blackman-Harris
window on a coherent tone. The ideal loop, with every error off, is printed beside it.

Block figures at tt, nominal devices (run @@RUN_MODEL@@):

@@FIGURES@@

Agreement with the transistors
------------------------------

The ``modulator`` bench runs the whole circuit, then the model at the same corner on the same input
samples (the input at each recorded clk_out edge). The sinc-squared, decimate-by-16 outputs of
both, aligned for the output register, differ by at most @@AGREE@@ over the 256 measured cycles.

Long records
------------

``make records`` runs the model bench at tt and then ``analysis/model_records.py`` on its block
figures. These records are longer than CI allows, and their results are recorded here as they
came, whether good or bad.

.. include:: model_records.rst

.. image:: spectrum_fast.png
.. image:: spectrum_lowpower.png
.. image:: sndr_level.png
.. image:: sfdr_dwa.png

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

@@NOTMET@@

Runs
----

@@RUNS@@
