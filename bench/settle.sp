* Shimra first integrator settling after a full DAC step
* x = +0.4 V is sampled in phase 1 and two units go to refp in phase 2 (y = -0.4 V), so the 0.8 V
* transfer moves v1 from 0 to c1 x 0.8 = 0.533 V. The clock stops in that phase 2 so that its final
* value is known.
.param load_scale=1
.param clock_period=25n

* SUPPLY AND REFERENCES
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
vinp sourcep 0 1.1
vinn sourcen 0 0.7
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* six clocks, reset released in the fourth; the sixth rising edge starts the measured phase 2
vclock clock 0 pwl(0 0 0.2n {vdd} 12.5n {vdd} 12.7n 0 25n 0 25.2n {vdd} 37.5n {vdd} 37.7n 0
+ 50n 0 50.2n {vdd} 62.5n {vdd} 62.7n 0 75n 0 75.2n {vdd} 87.5n {vdd} 87.7n 0
+ 100n 0 100.2n {vdd} 112.5n {vdd} 112.7n 0 125n 0 125.2n {vdd} 137.5n {vdd} 137.7n 0)
rclock clock clk 50
vreset reset 0 pwl(0 0 82n 0 82.2n {vdd})
rreset reset rst_n 1k

* SELECTION
* units 0 and 1 high from the logic's output bridge
vhigh high 0 {vdd}
vlow low 0 0

* FIRST INTEGRATOR
xphase clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd 0 phase_gen
xbias ibias lowpower vcmi vbp vbpc vbnc vbn vdd 0 bias
xbootp inp gatep p1d p1db vdd 0 bootstrap
xbootn inn gaten p1d p1db vdd 0 bootstrap
xdac inp inn gatep gaten refp refn vcmi s1n s1p p1 p2
+ hin0 hin1 hin2 hin3 hin4 hin5 hin6 hin7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lon0 lon1 lon2 lon3 lon4 lon5 lon6 lon7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 vdd 0 dac_array
xdriver0 high p2d hi0 hin0 lo0 lon0 vdd 0 dac_driver
xdriver1 high p2d hi1 hin1 lo1 lon1 vdd 0 dac_driver
xdriver2 low p2d hi2 hin2 lo2 lon2 vdd 0 dac_driver
xdriver3 low p2d hi3 hin3 lo3 lon3 vdd 0 dac_driver
xdriver4 low p2d hi4 hin4 lo4 lon4 vdd 0 dac_driver
xdriver5 low p2d hi5 hin5 lo5 lon5 vdd 0 dac_driver
xdriver6 low p2d hi6 hin6 lo6 lon6 vdd 0 dac_driver
xdriver7 low p2d hi7 hin7 lo7 lon7 vdd 0 dac_driver
xota1 s1p s1n o1p o1n vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd 0 ota units=2
xcaps o1p o1n s1p s1n o2p o2n s2p s2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 int_caps
xota2 s2p s2n o2p o2n vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd 0 ota units=1

* NEXT STAGE AND WIRES
* the summer loads v1 in phase 1 only; load_scale adds to the phase-2 load
* 0.9 pF: estimated phase-2 load of OTA1, C_int1 (1.5 pF) in series with C_s and the summing
* node (about 0.63 pF) plus the output's junctions and wiring; 0.85 pF with C_int1 at 1.25 pF
xsummer inp inn gatep gaten o1p o1n o2p o2n vcm refp refn sump sumn p1d p1db p2 p2b p2d p2db
+ low low low low vdd 0 summer
xladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 0 ladder
xcomparator0 sump sumn t0 t7 strobe level0 levelb0 vdd 0 comparator
xcomparator1 sump sumn t1 t6 strobe level1 levelb1 vdd 0 comparator
xcomparator2 sump sumn t2 t5 strobe level2 levelb2 vdd 0 comparator
xcomparator3 sump sumn t3 t4 strobe level3 levelb3 vdd 0 comparator
xcomparator4 sump sumn t4 t3 strobe level4 levelb4 vdd 0 comparator
xcomparator5 sump sumn t5 t2 strobe level5 levelb5 vdd 0 comparator
xcomparator6 sump sumn t6 t1 strobe level6 levelb6 vdd 0 comparator
xcomparator7 sump sumn t7 t0 strobe level7 levelb7 vdd 0 comparator
cwirep o1p 0 {50f + (load_scale - 1) * 0.9p}
cwiren o1n 0 {50f + (load_scale - 1) * 0.9p}
cwire_s1p s1p 0 15f
cwire_s1n s1n 0 15f

.control
set num_threads=1
save v(o1p) v(o1n) v(p2)
tran 0.1n 300n
let v1 = v(o1p) - v(o1n)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v1 v(p2)
meas tran phase2_start when v(p2)=0.9 rise=last
let final = v1[length(v1) - 1]
let band = 0.001 * abs(final)
let index = length(v1) - 1
while index > 0
  if abs(v1[index] - final) > band
    break
  end
  let index = index - 1
end
let settle_ns = (time[index] - phase2_start) * 1e9
let step_v = final
* kick: how far v1 first moves against the step, as the DAC charge reaches the summing node
meas tran v1_start find v1 at=$&phase2_start
let kick_end = phase2_start + 5n
meas tran v1_low min v1 from=$&phase2_start to=$&kick_end
let kick_mv = 1000 * (v1_start - v1_low)
echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
echo "kick_mv = $&kick_mv"
.endc
.end
