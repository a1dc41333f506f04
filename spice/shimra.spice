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
xcomparator0 sump sumn t0 t7 strobe level0 levelb0 vdd vss comparator
xcomparator1 sump sumn t1 t6 strobe level1 levelb1 vdd vss comparator
xcomparator2 sump sumn t2 t5 strobe level2 levelb2 vdd vss comparator
xcomparator3 sump sumn t3 t4 strobe level3 levelb3 vdd vss comparator
xcomparator4 sump sumn t4 t3 strobe level4 levelb4 vdd vss comparator
xcomparator5 sump sumn t5 t2 strobe level5 levelb5 vdd vss comparator
xcomparator6 sump sumn t6 t1 strobe level6 levelb6 vdd vss comparator
xcomparator7 sump sumn t7 t0 strobe level7 levelb7 vdd vss comparator

* DWA LOGIC
xlogic dither_en dwa_en rst_n clk_out level0 level1 level2 level3 level4 level5 level6 level7
+ select0 select1 select2 select3 select4 select5 select6 select7 code0 code1 code2 code3
+ ditherhi0 ditherhi1 ditherlo0 ditherlo1 dwa_logic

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
