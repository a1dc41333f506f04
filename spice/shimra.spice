* The DWA logic holds only XSPICE devices and is no signoff cell: an included file gets $ROOT,
* which its d_cosim model needs.
.include spice/dwa_logic.spice

.subckt shimra vdd vss inp inn refp refn vcm ibias clk lowpower dwa_en dither_en rst_n code0 code1 code2 code3 clk_out

* CLOCKS
xphase clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd vss phase_gen

* BIAS
xbias ibias lowpower vcmi vbp vbpc vbnc vbn vdd vss bias

* FIRST INTEGRATOR
* the p-side units charge s1n, whose feedback capacitor goes to o1p: v1 rises with x - y
xbootp inp gatep p1d p1db vdd vss bootstrap
xbootn inn gaten p1d p1db vdd vss bootstrap
xdac inp inn gatep gaten refp refn vcmi s1n s1p p1 p2
+ hin0 hin1 hin2 hin3 hin4 hin5 hin6 hin7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lon0 lon1 lon2 lon3 lon4 lon5 lon6 lon7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 vdd vss dac_array
xdriver0 select0 p2d hi0 hin0 lo0 lon0 vdd vss dac_driver
xdriver1 select1 p2d hi1 hin1 lo1 lon1 vdd vss dac_driver
xdriver2 select2 p2d hi2 hin2 lo2 lon2 vdd vss dac_driver
xdriver3 select3 p2d hi3 hin3 lo3 lon3 vdd vss dac_driver
xdriver4 select4 p2d hi4 hin4 lo4 lon4 vdd vss dac_driver
xdriver5 select5 p2d hi5 hin5 lo5 lon5 vdd vss dac_driver
xdriver6 select6 p2d hi6 hin6 lo6 lon6 vdd vss dac_driver
xdriver7 select7 p2d hi7 hin7 lo7 lon7 vdd vss dac_driver
xota1 s1p s1n o1p o1n vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss ota units=2

* SECOND INTEGRATOR
xcaps o1p o1n s1p s1n o2p o2n s2p s2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst vdd vss int_caps
xota2 s2p s2n o2p o2n vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss ota units=1

* QUANTIZER
xsummer inp inn gatep gaten o1p o1n o2p o2n vcm refp refn sump sumn p1d p1db p2 p2b p2d p2db
+ ditherhi0 ditherhi1 ditherlo0 ditherlo1 vdd vss summer
xladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 vss ladder
* comparator k on threshold (k + r) mod 8 while rotation line r is high
xrotation t0 t1 t2 t3 t4 t5 t6 t7 rotation0 rotation1 rotation2 rotation3 rotation4 rotation5
+ rotation6 rotation7 thresholdp0 thresholdp1 thresholdp2 thresholdp3 thresholdp4 thresholdp5
+ thresholdp6 thresholdp7 thresholdn0 thresholdn1 thresholdn2 thresholdn3 thresholdn4 thresholdn5
+ thresholdn6 thresholdn7 vdd vss rotation
xcomparator0 sump sumn thresholdp0 thresholdn0 strobe level0 levelb0 vdd vss comparator
xcomparator1 sump sumn thresholdp1 thresholdn1 strobe level1 levelb1 vdd vss comparator
xcomparator2 sump sumn thresholdp2 thresholdn2 strobe level2 levelb2 vdd vss comparator
xcomparator3 sump sumn thresholdp3 thresholdn3 strobe level3 levelb3 vdd vss comparator
xcomparator4 sump sumn thresholdp4 thresholdn4 strobe level4 levelb4 vdd vss comparator
xcomparator5 sump sumn thresholdp5 thresholdn5 strobe level5 levelb5 vdd vss comparator
xcomparator6 sump sumn thresholdp6 thresholdn6 strobe level6 levelb6 vdd vss comparator
xcomparator7 sump sumn thresholdp7 thresholdn7 strobe level7 levelb7 vdd vss comparator

* DWA LOGIC
xlogic strobe dither_en dwa_en rst_n clk_out level0 level1 level2 level3 level4 level5 level6 level7
+ select0 select1 select2 select3 select4 select5 select6 select7 code0 code1 code2 code3
+ ditherhi0 ditherhi1 ditherlo0 ditherlo1
+ rotation0 rotation1 rotation2 rotation3 rotation4 rotation5 rotation6 rotation7 dwa_logic

* WIRE LOADS
* phase_gen: phase lines across the core
cwire_p1 p1 vss 100f
cwire_p1b p1b vss 100f
cwire_p1d p1d vss 100f
cwire_p1db p1db vss 100f
cwire_p2 p2 vss 100f
cwire_p2b p2b vss 100f
cwire_p2d p2d vss 100f
cwire_p2db p2db vss 100f
cwire_strobe strobe vss 60f
* bootstrap: gate lines to the array's edge and the summer's switch
* split from the 30f to nine switches: the lines inside dac_array are in its extracted netlist
cwire_gatep gatep vss 10f
cwire_gaten gaten vss 10f
* int_caps: summing nodes from the array's edge to int_caps and ota, and the second integrator's
* s1p and s1n split from 15f: the array's part is in its extracted netlist
cwire_s1p s1p vss 10f
cwire_s1n s1n vss 10f
cwire_s2p s2p vss 10f
cwire_s2n s2n vss 10f
* ota: outputs to int_caps and summer
cwire_o1p o1p vss 50f
cwire_o1n o1n vss 50f
cwire_o2p o2p vss 40f
cwire_o2n o2n vss 40f
* summer to the eight comparators
cwire_sump sump vss 20f
cwire_sumn sumn vss 20f
* rotation: each one-hot line runs past 16 switches, each tap to 16 switches, and each output to
* its comparator's sampling switch
cwire_rotation0 rotation0 vss 20f
cwire_rotation1 rotation1 vss 20f
cwire_rotation2 rotation2 vss 20f
cwire_rotation3 rotation3 vss 20f
cwire_rotation4 rotation4 vss 20f
cwire_rotation5 rotation5 vss 20f
cwire_rotation6 rotation6 vss 20f
cwire_rotation7 rotation7 vss 20f
cwire_t0 t0 vss 20f
cwire_t1 t1 vss 20f
cwire_t2 t2 vss 20f
cwire_t3 t3 vss 20f
cwire_t4 t4 vss 20f
cwire_t5 t5 vss 20f
cwire_t6 t6 vss 20f
cwire_t7 t7 vss 20f
cwire_thresholdp0 thresholdp0 vss 10f
cwire_thresholdp1 thresholdp1 vss 10f
cwire_thresholdp2 thresholdp2 vss 10f
cwire_thresholdp3 thresholdp3 vss 10f
cwire_thresholdp4 thresholdp4 vss 10f
cwire_thresholdp5 thresholdp5 vss 10f
cwire_thresholdp6 thresholdp6 vss 10f
cwire_thresholdp7 thresholdp7 vss 10f
cwire_thresholdn0 thresholdn0 vss 10f
cwire_thresholdn1 thresholdn1 vss 10f
cwire_thresholdn2 thresholdn2 vss 10f
cwire_thresholdn3 thresholdn3 vss 10f
cwire_thresholdn4 thresholdn4 vss 10f
cwire_thresholdn5 thresholdn5 vss 10f
cwire_thresholdn6 thresholdn6 vss 10f
cwire_thresholdn7 thresholdn7 vss 10f
* dac_driver: one switch gate each
cwire_drive0 hi0 vss 5f
cwire_driven0 lo0 vss 5f
cwire_drive1 hi1 vss 5f
cwire_driven1 lo1 vss 5f
cwire_drive2 hi2 vss 5f
cwire_driven2 lo2 vss 5f
cwire_drive3 hi3 vss 5f
cwire_driven3 lo3 vss 5f
cwire_drive4 hi4 vss 5f
cwire_driven4 lo4 vss 5f
cwire_drive5 hi5 vss 5f
cwire_driven5 lo5 vss 5f
cwire_drive6 hi6 vss 5f
cwire_driven6 lo6 vss 5f
cwire_drive7 hi7 vss 5f
cwire_driven7 lo7 vss 5f
.ends shimra
