Integrator gains for the model: v1 and v2 over three transfers, fast mode
* Template of analysis/loop_figures.py, which puts the run's header, cells and stimuli in place of
* the markers.
.include @HEADER@
.include @NETLIST@
.csparam supply={vdd}

* SUPPLY AND REFERENCES
* as the settle bench: each reference through 10 ohm with 1 nF outside
vsupply vdd 0 {vdd}
vref_high ref_high 0 1.3
vref_low ref_low 0 0.5
vref_mid ref_mid 0 0.9
rrefp ref_high refp 10
rrefn ref_low refn 10
rvcm ref_mid vcm 10
crefp refp 0 1n
crefn refn 0 1n
cvcm vcm 0 1n
ibias vdd ibias 10u
vmode lowpower 0 0

* INPUT
* x moves in phase 2, before the phase 1 that samples it
vinp sourcep 0 pwl(@INPUTP@)
vinn sourcen 0 pwl(@INPUTN@)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* reset released before the first rising edge, which starts the first phase 1 at 12.5 ns
vclock clock 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
rclock clock clk 50
vreset reset 0 pwl(@RESET@)
rreset reset rst_n 1k

* SELECTION
* the unit selection of each transfer, in the logic's rotating order, changes after the strobe
vselect0 select0 0 pwl(@SELECT0@)
vselect1 select1 0 pwl(@SELECT1@)
vselect2 select2 0 pwl(@SELECT2@)
vselect3 select3 0 pwl(@SELECT3@)
vselect4 select4 0 pwl(@SELECT4@)
vselect5 select5 0 pwl(@SELECT5@)
vselect6 select6 0 pwl(@SELECT6@)
vselect7 select7 0 pwl(@SELECT7@)

* INTEGRATORS
* The summer is left out: it loads v1 and v2 in phase 1 only, where the OTAs restore the charge of
* their feedback capacitors before the reading.
xphase clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd 0 phase_gen
xbias ibias lowpower vcmi vbp vbpc vbnc vbn vdd 0 bias
xbootp inp gatep p1d p1db vdd 0 bootstrap
xbootn inn gaten p1d p1db vdd 0 bootstrap
xdac inp inn gatep gaten refp refn vcmi s1n s1p p1 p2
+ hin0 hin1 hin2 hin3 hin4 hin5 hin6 hin7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lon0 lon1 lon2 lon3 lon4 lon5 lon6 lon7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 vdd 0 dac_array
xdriver0 select0 p2d hi0 hin0 lo0 lon0 vdd 0 dac_driver
xdriver1 select1 p2d hi1 hin1 lo1 lon1 vdd 0 dac_driver
xdriver2 select2 p2d hi2 hin2 lo2 lon2 vdd 0 dac_driver
xdriver3 select3 p2d hi3 hin3 lo3 lon3 vdd 0 dac_driver
xdriver4 select4 p2d hi4 hin4 lo4 lon4 vdd 0 dac_driver
xdriver5 select5 p2d hi5 hin5 lo5 lon5 vdd 0 dac_driver
xdriver6 select6 p2d hi6 hin6 lo6 lon6 vdd 0 dac_driver
xdriver7 select7 p2d hi7 hin7 lo7 lon7 vdd 0 dac_driver
xota1 s1p s1n o1p o1n vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd 0 ota units=2
xcaps o1p o1n s1p s1n o2p o2n s2p s2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 int_caps
xota2 s2p s2n o2p o2n vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd 0 ota units=1

* WIRE LOADS
* the top level's estimates for these blocks
cwire_p1 p1 0 100f
cwire_p1b p1b 0 100f
cwire_p1d p1d 0 100f
cwire_p1db p1db 0 100f
cwire_p2 p2 0 100f
cwire_p2b p2b 0 100f
cwire_p2d p2d 0 100f
cwire_p2db p2db 0 100f
cwire_gatep gatep 0 10f
cwire_gaten gaten 0 10f
cwire_s1p s1p 0 10f
cwire_s1n s1n 0 10f
cwire_s2p s2p 0 10f
cwire_s2n s2n 0 10f
cwire_o1p o1p 0 50f
cwire_o1n o1n 0 50f
cwire_o2p o2p 0 40f
cwire_o2n o2n 0 40f
cwire_drive0 hi0 0 5f
cwire_driven0 lo0 0 5f
cwire_drive1 hi1 0 5f
cwire_driven1 lo1 0 5f
cwire_drive2 hi2 0 5f
cwire_driven2 lo2 0 5f
cwire_drive3 hi3 0 5f
cwire_driven3 lo3 0 5f
cwire_drive4 hi4 0 5f
cwire_driven4 lo4 0 5f
cwire_drive5 hi5 0 5f
cwire_driven5 lo5 0 5f
cwire_drive6 hi6 0 5f
cwire_driven6 lo6 0 5f
cwire_drive7 hi7 0 5f
cwire_driven7 lo7 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) v(o2p) v(o2n) v(inp) v(inn) v(p1) v(p2) v(hin0) v(hin1) v(hin2) v(hin3) v(hin4) v(hin5) v(hin6) v(hin7) v(select0) v(select1) v(select2) v(select3) v(select4) v(select5) v(select6) v(select7)
tran 2n @STOP@
wrdata integrators.txt v(o1p) v(o1n) v(o2p) v(o2n) v(inp) v(inn) v(p1) v(p2) v(hin0) v(hin1) v(hin2) v(hin3) v(hin4) v(hin5) v(hin6) v(hin7) v(select0) v(select1) v(select2) v(select3) v(select4) v(select5) v(select6) v(select7)
.endc
.end
