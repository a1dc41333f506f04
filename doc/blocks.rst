Blocks and their ports
======================

Every analog block is one subcircuit in ``spice/``, and ``spice/shimra.spice`` joins them with
the estimated wire loads. This page gives the ports and the levels that the blocks agree on.

Loop
----

The loop takes the coefficients c1 = 2/3, c2 = 1.5, a1 = 3, a2 = 1, so a1 c1 = 2 and
a2 c1 c2 = 1 and the NTF stays (1 - z^-1)^2. With c1 = 0.8 and c2 = 2 the dither and the
comparators' offsets carried v2 to 0.365 V (design review R13); c1 c2 = 1 in place of 1.6 scales
the quantization error that v2 carries by 0.625, and the weights stay whole numbers of units
(see ``design_review.rst``).

============================  =========================  ======================================
Element                       Value per side             Why
============================  =========================  ======================================
DAC unit (cap_mim_m3_1)       7.75 x 7.75 um, 125 fF     eight units form C_s = 1 pF
C_int1                        twelve units, 1.5 pF       c1 = 2/3
C_s2, C_int2                  three units, two units     c2 = 1.5
Summer                        Cx : 3 Cx : Cx             x, v1, v2
Dither                        Cx/48 and Cx/96            +-LSB/8 at most, four levels
============================  =========================  ======================================

Levels
------

=========  ========  ====================================================
Net        Volts     Use
=========  ========  ====================================================
vcm        0.9       input and output common mode, summer reset, CMFB
refp       1.3       DAC high reference, top of the ladder
refn       0.5       DAC low reference, bottom of the ladder
vcmi       0.35      OTA input common mode, from bias, decoupled
=========  ========  ====================================================

Phases
------

The bench clock ``clk`` runs at twice the sampling rate. ``phase_gen`` divides it by two. While
``rst_n`` is low the divider holds phase 2 (p2 and p2d high, p1 and p1d low), and phase 1 starts
on the first rising edge of ``clk`` after ``rst_n`` rises.

==========  ====================================================================
Signal      Meaning
==========  ====================================================================
p1, p1b     phase 1 and its complement; opens first at the end of phase 1
p1d, p1db   phase 1 delayed; falls after p1
p2, p2b     phase 2; opens first at the end of phase 2
p2d, p2db   phase 2 delayed; falls after p2
strobe      high from the falling edge of clk in phase 1 until phase 1 ends
clk_out     sampling-rate clock, rising with phase 1; clocks the DWA logic
rst         buffered, active-high copy of not rst_n (integrator reset)
==========  ====================================================================

No signal of the p1 family overlaps one of the p2 family, at either edge.

Ports
-----

=============  =========================================================================
Cell           Ports, in order
=============  =========================================================================
bias           ibias lowpower vcmi vbp vbpc vbnc vbn vdd vss
ota            inp inn outp outn vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss
bootstrap      in gate p1d p1db vdd vss
dac_array      inp inn gatep gaten refp refn vcmi sump sumn p1 p2
               hin0..hin7 lo0..lo7 lon0..lon7 hi0..hi7 vdd vss
dac_driver     sel p2d hi hin lo lon vdd vss
int_caps       o1p o1n s1p s1n o2p o2n s2p s2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
               rst vdd vss
summer         xp xn gatep gaten v1p v1n v2p v2n vcm refp refn sump sumn
               p1d p1db p2 p2b p2d p2db ditherhi0 ditherhi1 ditherlo0 ditherlo1 vdd vss
ladder         refp refn t0 t1 t2 t3 t4 t5 t6 t7 vss
rotation       t0..t7 rotation0..rotation7 thresholdp0..thresholdp7 thresholdn0..thresholdn7
               vdd vss
comparator     inp inn refp refn strobe out outb vdd vss
phase_gen      clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd vss
dwa_logic      strobe dither_en dwa_en rst_n clk_out level0..level7 select0..select7
               code0..code3 ditherhi0 ditherhi1 ditherlo0 ditherlo1 rotation0..rotation7
=============  =========================================================================

- ``dac_array``: unit k on the p side goes to refp when ``hi<k>`` is high (its pfet is driven
  by ``hin<k>``) and to refn when ``lo<k>`` is high; the n side takes the opposite reference.
  ``sump`` collects the p-side top plates in phase 2 and joins OTA1's inverting input, so that
  ``v1 = o1p - o1n`` rises by c1 (x - y).
- ``dac_driver``: hi = p2d and sel, lo = p2d and not sel, with both polarities.
- ``summer``: ``ditherhi<k>`` drives dither capacitor k of the p side to refp (n side to refn)
  during p1d, ``ditherlo<k>`` the other way; with neither, the plate stays at vcm.
- ``comparator``: ``out`` is high when inp - inn exceeds refp - refn at the strobe, and holds
  until the next strobe.
- ``rotation``: while line ``rotation<r>`` is high, comparator k takes ladder taps t<j> and
  t<7-j> on ``thresholdp<k>`` and ``thresholdn<k>``, with j = (k + r) mod 8, for a threshold of
  (2j - 7) x 0.1 V referred to the summer's differential input. The logic moves r, taken from
  its LFSR, only while the strobe is high.
- ``dwa_logic`` (``spice/dwa_logic.spice``, XSPICE only, included by the top level): the
  bridges, d_cosim at 1 ps and the output buffers that carry the flow's slow-corner decision
  delay, 4.7 ns. It counts the ``out`` bits for the pointer and the code, and selects the units
  from the sorted bits, so neither a bubble nor the rotation needs unscrambling. From reset until
  the first rising ``clk_out`` it drives four units from unit 0 and registers code 4.
