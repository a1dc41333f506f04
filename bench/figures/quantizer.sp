Comparator offsets in place, summer gain and weights, for the model
* Template of analysis/block_figures.py, which puts the run's header and cells in place of the
* two markers and writes the control section, which drives the sources.
.include @HEADER@
.include @NETLIST@

* The circuit is the quantizer bench's (summer, ladder, rotation matrix in state 0, eight
* comparators, phase generator, bootstraps and their loads), with v1, v2, the dither and the
* rotation lines driven too. Phase 1 of cycle m starts at 12.5 + 50m ns; the strobe is high from
* 25 + 50m to 37.5 + 50m ns.

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vsupplycomparators vddcomparators 0 {vdd}
vrefp refp_source 0 1.3
rrefp refp_source refp 10
crefp refp 0 1n
vrefn refn_source 0 0.5
rrefn refn_source refn 10
crefn refn 0 1n
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
cvcm vcm 0 1n

* CLOCK AND RESET
* 40 MHz, rising at 12.5 + 25i ns; rst_n low from 0 to 5 ns, so the operating point is the reset
* state and phase 1 starts at 12.5 ns.
vclock clock_source 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 5n 0 5.2n {vdd})
rreset reset_source rst_n 50

* PHASES AND BOOTSTRAP
xphase clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd 0 phase_gen
xbootp xp gatep p1d p1db vdd 0 bootstrap
xbootn xn gaten p1d p1db vdd 0 bootstrap

* SIGNAL SOURCES
* x, v1 and v2 (differential volts) from PWL sources that the control section writes, each holding
* for cycle m from 50m + 1 to 50(m + 1) ns; x through 50 ohm and the DAC array's 1 pF, v1 and v2
* through 200 ohm with the integrators' load, as in the quantizer bench.
vx x 0 pwl(0 0)
vv1 v1 0 pwl(0 0)
vv2 v2 0 pwl(0 0)
bxp xp_source 0 v = 0.9 + v(x) / 2
bxn xn_source 0 v = 0.9 - v(x) / 2
rxp xp_source xp 50
rxn xn_source xn 50
cdacp xp 0 1p
cdacn xn 0 1p
bv1p v1p_source 0 v = 0.9 + v(v1) / 2
bv1n v1n_source 0 v = 0.9 - v(v1) / 2
bv2p v2p_source 0 v = 0.9 + v(v2) / 2
bv2n v2n_source 0 v = 0.9 - v(v2) / 2
rv1p v1p_source v1p 200
rv1n v1n_source v1n 200
rv2p v2p_source v2p 200
rv2n v2n_source v2n 200
cota1p v1p 0 1p
cota1n v1n 0 1p
cota2p v2p 0 0.5p
cota2n v2n 0 0.5p
* dither lines as the logic drives them: both bits high, both low, or neither (plates at vcm)
vditherhi0 ditherhi0 0 pwl(0 0)
vditherhi1 ditherhi1 0 pwl(0 0)
vditherlo0 ditherlo0 0 pwl(0 0)
vditherlo1 ditherlo1 0 pwl(0 0)

* QUANTIZER
xsummer xp xn gatep gaten v1p v1n v2p v2n vcm refp refn sump sumn p1d p1db p2 p2b p2d p2db
+ ditherhi0 ditherhi1 ditherlo0 ditherlo1 vdd 0 summer
xladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 0 ladder
xrotation t0 t1 t2 t3 t4 t5 t6 t7 rotation0 rotation1 rotation2 rotation3 rotation4 rotation5
+ rotation6 rotation7 thresholdp0 thresholdp1 thresholdp2 thresholdp3 thresholdp4 thresholdp5
+ thresholdp6 thresholdp7 thresholdn0 thresholdn1 thresholdn2 thresholdn3 thresholdn4 thresholdn5
+ thresholdn6 thresholdn7 vdd 0 rotation
xcomparator0 sump sumn thresholdp0 thresholdn0 strobe out0 outb0 vddcomparators 0 comparator
xcomparator1 sump sumn thresholdp1 thresholdn1 strobe out1 outb1 vddcomparators 0 comparator
xcomparator2 sump sumn thresholdp2 thresholdn2 strobe out2 outb2 vddcomparators 0 comparator
xcomparator3 sump sumn thresholdp3 thresholdn3 strobe out3 outb3 vddcomparators 0 comparator
* inp of comparator 4 through a 0 V source that reads its charge and 10 ohm of wire; without the
* resistor the source's current stalled the time step at pulse corners
vcurrent sump sense 0
rsense sense inp4 10
xcomparator4 inp4 sumn thresholdp4 thresholdn4 strobe out4 outb4 vddcomparators 0 comparator
xcomparator5 sump sumn thresholdp5 thresholdn5 strobe out5 outb5 vddcomparators 0 comparator
xcomparator6 sump sumn thresholdp6 thresholdn6 strobe out6 outb6 vddcomparators 0 comparator
xcomparator7 sump sumn thresholdp7 thresholdn7 strobe out7 outb7 vddcomparators 0 comparator

* ROTATION LINES
* Driven by the control section as the logic drives them: one-hot, moving 4 ns after the strobe
* rises (the logic's delay in the top level) with 200 ps edges.
vrotation0 rotation0 0 dc {vdd} pwl(0 {vdd})
vrotation1 rotation1 0 pwl(0 0)
vrotation2 rotation2 0 pwl(0 0)
vrotation3 rotation3 0 pwl(0 0)
vrotation4 rotation4 0 pwl(0 0)
vrotation5 rotation5 0 pwl(0 0)
vrotation6 rotation6 0 pwl(0 0)
vrotation7 rotation7 0 pwl(0 0)

* LOADS
* The phase lines drive the other blocks' switches as in the phase_gaps bench; the bootstrapped gates
* also drive the eight input switches of the DAC array on their side.
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1d p1d 0 0.5p
cp1db p1db 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2d p2d 0 0.5p
cp2db p2db 0 0.5p
cclk_out clk_out 0 0.1p
crst rst 0 0.2p
cdacgatep gatep 0 50f
cdacgaten gaten 0 50f

* WIRE LOADS
* as in the top level
cwire_strobe strobe 0 60f
cwire_gatep gatep 0 30f
cwire_gaten gaten 0 30f
cwire_sump sump 0 20f
cwire_sumn sumn 0 20f
cwire_rotation0 rotation0 0 20f
cwire_rotation1 rotation1 0 20f
cwire_rotation2 rotation2 0 20f
cwire_rotation3 rotation3 0 20f
cwire_rotation4 rotation4 0 20f
cwire_rotation5 rotation5 0 20f
cwire_rotation6 rotation6 0 20f
cwire_rotation7 rotation7 0 20f
cwire_thresholdp0 thresholdp0 0 10f
cwire_thresholdp1 thresholdp1 0 10f
cwire_thresholdp2 thresholdp2 0 10f
cwire_thresholdp3 thresholdp3 0 10f
cwire_thresholdp4 thresholdp4 0 10f
cwire_thresholdp5 thresholdp5 0 10f
cwire_thresholdp6 thresholdp6 0 10f
cwire_thresholdp7 thresholdp7 0 10f
cwire_thresholdn0 thresholdn0 0 10f
cwire_thresholdn1 thresholdn1 0 10f
cwire_thresholdn2 thresholdn2 0 10f
cwire_thresholdn3 thresholdn3 0 10f
cwire_thresholdn4 thresholdn4 0 10f
cwire_thresholdn5 thresholdn5 0 10f
cwire_thresholdn6 thresholdn6 0 10f
cwire_thresholdn7 thresholdn7 0 10f
cwire_t0 t0 0 20f
cwire_t1 t1 0 20f
cwire_t2 t2 0 20f
cwire_t3 t3 0 20f
cwire_t4 t4 0 20f
cwire_t5 t5 0 20f
cwire_t6 t6 0 20f
cwire_t7 t7 0 20f

* LOGIC LOAD
* Each comparator output drives two logic inputs, about 5 fF, and 10 fF of wire; nothing reads
* the complement in the top level.
cload0 out0 0 15f
cload1 out1 0 15f
cload2 out2 0 15f
cload3 out3 0 15f
cload4 out4 0 15f
cload5 out5 0 15f
cload6 out6 0 15f
cload7 out7 0 15f
cloadb0 outb0 0 10f
cloadb1 outb1 0 10f
cloadb2 outb2 0 10f
cloadb3 outb3 0 10f
cloadb4 outb4 0 10f
cloadb5 outb5 0 10f
cloadb6 outb6 0 10f
cloadb7 outb7 0 10f

@CONTROL@
.end
