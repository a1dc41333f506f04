Differential and common-mode loop gain of both OTAs in both phases

.include ../spice/ota.spice
.include ../spice/bias.spice

* The loop is opened at each OTA output by Middlebrook's double injection: a series voltage source
* between the OTA (a) and everything it drives (b), then a shunt current into b, each run once with
* the two sides in antiphase (differential) and once in phase (common mode). T = (Tv Ti - 1)/(Tv + Ti + 2)
* keeps the operating point and the loading on both sides. The CMFB sense cell sits on the b side, so
* the common-mode loop through the CMFB is opened at the same place.
*
* The SC CMFB is taken as its continuous equivalent: Cc always, and Cs across output and ctrl in
* phase 2 or parked between vcm and vbp in phase 1, with the switches held on or off. Its DC level is
* the SC steady state, ctrl = output common mode - vcm + vbp, fed through an inductor that is open in
* AC. The OTA inputs get their DC the same way, from the outputs through a 0.55 V level shift. Switches
* of the other blocks are kit devices of estimated size, held on or off.
*
* Configurations: 1 OTA1 phase 2, 2 OTA1 phase 1, 3 OTA2 phase 2, 4 OTA2 phase 1.

.subckt gate a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends gate

* SUPPLY AND PHASES
vdd vdd 0 {vdd}
vss vss 0 0
vlowpower lowpower 0 {lowpower*vdd}
vhigh high 0 {vdd}
vlow low 0 0
vrefn refnsource 0 0.5
rrefn refnsource refn 10
crefn refn 0 1n

* CONFIGURATION 1: OTA1, PHASE 2
* C_s (eight units) from refn to the summing node, C_int1 (twelve units) in feedback.
ibias1 vdd ibias1 10u
xbias1 ibias1 lowpower vcmi1 vbp1 vbpc1 vbnc1 vbn1 vdd vss bias
vcmsource1 vcmsource1 0 0.9
rcm1 vcmsource1 vcm1 10
ccm1 vcm1 0 1n
xcore1 in1p in1n a1p a1n ctrl1 vbp1 vbpc1 vbnc1 vbn1 vdd vss ota_core units=2
xcmfb1 b1p b1n ctrl1 vcm1 vbp1 low high high low low vdd vss ota_cmfb units=2
esteady1 steady1 0 vol='(v(a1p)+v(a1n))/2-v(vcm1)+v(vbp1)'
lsteady1 steady1 ctrl1 1e9
vinj1p b1p a1p dc 0 ac 0
vinj1n b1n a1n dc 0 ac 0
iinj1p 0 b1p dc 0 ac 0
iinj1n 0 b1n dc 0 ac 0
lfb1p b1p fb1p 1e9
vshift1p fb1p in1n 0.55
lfb1n b1n fb1n 1e9
vshift1n fb1n in1p 0.55
xcint1p in1n b1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=12
xcint1n in1p b1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=12
cwireout1p b1p 0 0.1p
cwireout1n b1n 0 0.1p
xnext1p b1p next1p high low vdd vss gate $ summer and C_s2 switches, off
xnext1n b1n next1n high low vdd vss gate
cnext1p next1p 0 0.5p
cnext1n next1n 0 0.5p
cwirein1p in1p 0 0.1p
cwirein1n in1n 0 0.1p
xtop1p in1n high sum1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtop1n in1p high sum1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xreset1p sum1p low vcmi1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset1n sum1n low vcmi1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs1p sum1p plate1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xcs1n sum1n plate1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xref1p plate1p high refn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref1n plate1n high refn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* CONFIGURATION 2: OTA1, PHASE 1
* Array parked on vcmi; output drives C_s2 (three units, far plate on vcmi) and the summer's 3 Cx,
* whose far plate is the summing node with Cx, Cx and eight comparator inputs on it. The
* summing nodes take their DC through inductors.
ibias2 vdd ibias2 10u
xbias2 ibias2 lowpower vcmi2 vbp2 vbpc2 vbnc2 vbn2 vdd vss bias
vcmsource2 vcmsource2 0 0.9
rcm2 vcmsource2 vcm2 10
ccm2 vcm2 0 1n
xcore2 in2p in2n a2p a2n ctrl2 vbp2 vbpc2 vbnc2 vbn2 vdd vss ota_core units=2
xcmfb2 b2p b2n ctrl2 vcm2 vbp2 high low low high low vdd vss ota_cmfb units=2
esteady2 steady2 0 vol='(v(a2p)+v(a2n))/2-v(vcm2)+v(vbp2)'
lsteady2 steady2 ctrl2 1e9
vinj2p b2p a2p dc 0 ac 0
vinj2n b2n a2n dc 0 ac 0
iinj2p 0 b2p dc 0 ac 0
iinj2n 0 b2n dc 0 ac 0
lfb2p b2p fb2p 1e9
vshift2p fb2p in2n 0.55
lfb2n b2n fb2n 1e9
vshift2n fb2n in2p 0.55
xcint2p in2n b2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=12
xcint2n in2p b2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=12
cwireout2p b2p 0 0.1p
cwireout2n b2n 0 0.1p
xsample2p b2p cs2top2p high low vdd vss gate
xsample2n b2n cs2top2n high low vdd vss gate
xcs2p cs2top2p cs2bottom2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xcs2n cs2top2n cs2bottom2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xpark2p cs2bottom2p high vcmi2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark2n cs2bottom2n high vcmi2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsummer2p b2p v1plate2p high low vdd vss gate
xsummer2n b2n v1plate2n high low vdd vss gate
xcv12p v1plate2p summing2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=6
xcv12n v1plate2n summing2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=6
csumming2p summing2p 0 0.57p
csumming2n summing2n 0 0.57p
lsumming2p summing2p vcm2 1e9
lsumming2n summing2n vcm2 1e9
cwirein2p in2p 0 0.05p
cwirein2n in2n 0 0.05p
xtop2p in2n low sum2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtop2n in2p low sum2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xreset2p sum2p high vcmi2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset2n sum2n high vcmi2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2arrayp sum2p 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xcs2arrayn sum2n 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8

* CONFIGURATION 3: OTA2, PHASE 2
* C_s2 from vcm into the summing node, C_int2 (two units) in feedback.
ibias3 vdd ibias3 10u
xbias3 ibias3 lowpower vcmi3 vbp3 vbpc3 vbnc3 vbn3 vdd vss bias
vcmsource3 vcmsource3 0 0.9
rcm3 vcmsource3 vcm3 10
ccm3 vcm3 0 1n
xcore3 in3p in3n a3p a3n ctrl3 vbp3 vbpc3 vbnc3 vbn3 vdd vss ota_core units=1
xcmfb3 b3p b3n ctrl3 vcm3 vbp3 low high high low low vdd vss ota_cmfb units=1
esteady3 steady3 0 vol='(v(a3p)+v(a3n))/2-v(vcm3)+v(vbp3)'
lsteady3 steady3 ctrl3 1e9
vinj3p b3p a3p dc 0 ac 0
vinj3n b3n a3n dc 0 ac 0
iinj3p 0 b3p dc 0 ac 0
iinj3n 0 b3n dc 0 ac 0
lfb3p b3p fb3p 1e9
vshift3p fb3p in3n 0.55
lfb3n b3n fb3n 1e9
vshift3n fb3n in3p 0.55
xcint3p in3n b3p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
xcint3n in3p b3n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
cwireout3p b3p 0 0.1p
cwireout3n b3n 0 0.1p
xnext3p b3p next3p high low vdd vss gate $ summer switch, off
xnext3n b3n next3n high low vdd vss gate
cnext3p next3p 0 0.125p
cnext3n next3n 0 0.125p
cwirein3p in3p 0 0.05p
cwirein3n in3n 0 0.05p
xtop3p in3n high cs2bottom3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop3n in3p high cs2bottom3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark3p cs2bottom3p low vcmi3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark3n cs2bottom3n low vcmi3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs23p cs2top3p cs2bottom3p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xcs23n cs2top3n cs2bottom3n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xtovcm3p cs2top3p vcm3 high low vdd vss gate
xtovcm3n cs2top3n vcm3 high low vdd vss gate

* CONFIGURATION 4: OTA2, PHASE 1
* C_s2 parked; output drives the summer's Cx, whose summing node holds Cx, 3 Cx and the
* comparator inputs.
ibias4 vdd ibias4 10u
xbias4 ibias4 lowpower vcmi4 vbp4 vbpc4 vbnc4 vbn4 vdd vss bias
vcmsource4 vcmsource4 0 0.9
rcm4 vcmsource4 vcm4 10
ccm4 vcm4 0 1n
xcore4 in4p in4n a4p a4n ctrl4 vbp4 vbpc4 vbnc4 vbn4 vdd vss ota_core units=1
xcmfb4 b4p b4n ctrl4 vcm4 vbp4 high low low high low vdd vss ota_cmfb units=1
esteady4 steady4 0 vol='(v(a4p)+v(a4n))/2-v(vcm4)+v(vbp4)'
lsteady4 steady4 ctrl4 1e9
vinj4p b4p a4p dc 0 ac 0
vinj4n b4n a4n dc 0 ac 0
iinj4p 0 b4p dc 0 ac 0
iinj4n 0 b4n dc 0 ac 0
lfb4p b4p fb4p 1e9
vshift4p fb4p in4n 0.55
lfb4n b4n fb4n 1e9
vshift4n fb4n in4p 0.55
xcint4p in4n b4p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
xcint4n in4p b4n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
cwireout4p b4p 0 0.1p
cwireout4n b4n 0 0.1p
xsummer4p b4p v2plate4p high low vdd vss gate
xsummer4n b4n v2plate4n high low vdd vss gate
xcv24p v2plate4p summing4p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
xcv24n v2plate4n summing4n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
csumming4p summing4p 0 1.08p
csumming4n summing4n 0 1.08p
lsumming4p summing4p vcm4 1e9
lsumming4n summing4n vcm4 1e9
cwirein4p in4p 0 0.05p
cwirein4n in4n 0 0.05p
xtop4p in4n low cs2bottom4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop4n in4p low cs2bottom4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark4p cs2bottom4p high vcmi4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark4n cs2bottom4n high vcmi4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs24p cs2top4p cs2bottom4p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xcs24n cs2top4n cs2bottom4n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xtovcm4p cs2top4p vcm4 high low vdd vss gate
xtovcm4n cs2top4n vcm4 high low vdd vss gate

.control
set num_threads=1

* VOLTAGE AND CURRENT INJECTION, DIFFERENTIAL THEN COMMON MODE
foreach sign -1 1
  if $sign lt 0
    set mode = dm
  else
    set mode = cm
  end
  let sign = $sign
  let half = sign*0.5
  foreach k 1 2 3 4
    alter @vinj{$k}p[acmag]=0.5
    alter @vinj{$k}n[acmag]=$&half
  end
  ac dec 40 1k 10g
  set voltageplot = $curplot
  foreach k 1 2 3 4
    alter @vinj{$k}p[acmag]=0
    alter @vinj{$k}n[acmag]=0
    alter @iinj{$k}p[acmag]=0.5
    alter @iinj{$k}n[acmag]=$&half
  end
  ac dec 40 1k 10g
  foreach k 1 2 3 4
    alter @iinj{$k}p[acmag]=0
    alter @iinj{$k}n[acmag]=0
    let tv = -({$voltageplot}.v(a{$k}p) + sign*{$voltageplot}.v(a{$k}n))/({$voltageplot}.v(b{$k}p) + sign*{$voltageplot}.v(b{$k}n))
    let ia = i(vinj{$k}p) + sign*i(vinj{$k}n)
    let ib = 1 - ia
    let ti = ia/ib
    let t{$mode}{$k} = (tv*ti - 1)/(tv + ti + 2)
    let mag{$mode}{$k} = mag(t{$mode}{$k})
    let phase{$mode}{$k} = 180 + cph(t{$mode}{$k})*180/pi
    meas ac fc{$mode}{$k} when mag{$mode}{$k}=1 fall=1
    let crossing = fc{$mode}{$k}
    meas ac pm{$mode}{$k} find phase{$mode}{$k} at=$&crossing
    let lowgain{$mode}{$k} = db(mag{$mode}{$k}[0])
  end
  set {$mode}plot = $curplot
end

* WORSE OF BOTH PHASES
* (a + b - |a - b|)/2 is the lesser of a and b.
foreach k 1 2 3 4
  let now = {$dmplot}.pmdm{$k}
  echo "pm_config{$k}_deg = $&now"
  let now = {$cmplot}.pmcm{$k}
  echo "cmpm_config{$k}_deg = $&now"
  let now = {$dmplot}.fcdm{$k}/1e6
  echo "crossover_config{$k}_mhz = $&now"
  let now = {$cmplot}.fccm{$k}/1e6
  echo "cmcrossover_config{$k}_mhz = $&now"
  let now = {$dmplot}.lowgaindm{$k}
  echo "loopgain_config{$k}_db = $&now"
end
let first = {$dmplot}.pmdm1
let second = {$dmplot}.pmdm2
let pm1 = (first + second - abs(first - second))/2
let first = {$dmplot}.pmdm3
let second = {$dmplot}.pmdm4
let pm2 = (first + second - abs(first - second))/2
let first = {$cmplot}.pmcm1
let second = {$cmplot}.pmcm2
let cmpm1 = (first + second - abs(first - second))/2
let first = {$cmplot}.pmcm3
let second = {$cmplot}.pmcm4
let cmpm2 = (first + second - abs(first - second))/2
echo "pm1_deg = $&pm1"
echo "pm2_deg = $&pm2"
echo "cmpm1_deg = $&cmpm1"
echo "cmpm2_deg = $&cmpm2"
.endc
.end
