* Phase-2 configurations of the loop bench (1: OTA1, 3: OTA2) as cells, for the figures decks.
* Their inputs take DC from the outputs through level shifts of 0.55 V; moving the two apart sets
* the differential output at DC. ctrl takes the CMFB's steady state.

.subckt gate a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends gate

* OTA1 IN PHASE 2: C_s (eight units) at the reference, C_int1 (twelve units) in feedback
.subckt phase2_ota1 ap an bp bn vdd vss lowpower high low plate_p plate_n
ibias vdd ibias 10u
xbias ibias lowpower vcmi vbp vbpc vbnc vbn vdd vss bias
vcmsource vcmsource 0 0.9
rcm vcmsource vcm 10
ccm vcm 0 1n
xcore inp inn ap an ctrl vbp vbpc vbnc vbn vdd vss ota_core units=2
xcmfb bp bn ctrl vcm vbp low high high low low vdd vss ota_cmfb units=2
esteady steady 0 vol='(v(ap)+v(an))/2-v(vcm)+v(vbp)'
lsteady steady ctrl 1e9
lfbp bp fbp 1e9
vshiftp fbp inn 0.55
lfbn bn fbn 1e9
vshiftn fbn inp 0.55
xcintp inn bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=12
xcintn inp bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=12
cwireoutp bp 0 0.1p
cwireoutn bn 0 0.1p
xnextp bp nextp high low vdd vss gate $ summer and C_s2 switches, off
xnextn bn nextn high low vdd vss gate
cnextp nextp 0 0.5p
cnextn nextn 0 0.5p
cwireinp inp 0 0.1p
cwireinn inn 0 0.1p
xtopp inn high sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtopn inp high sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xresetp sump low vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetn sumn low vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp sump platep sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xcsn sumn platen sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=8
xrefp platep high plate_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrefn platen high plate_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends phase2_ota1

* OTA2 IN PHASE 2: C_s2 (three units) from vcm into the summing node, C_int2 (two units) in feedback
.subckt phase2_ota2 ap an bp bn vdd vss lowpower high low plate_p plate_n
ibias vdd ibias 10u
xbias ibias lowpower vcmi vbp vbpc vbnc vbn vdd vss bias
vcmsource vcmsource 0 0.9
rcm vcmsource vcm 10
ccm vcm 0 1n
xcore inp inn ap an ctrl vbp vbpc vbnc vbn vdd vss ota_core units=1
xcmfb bp bn ctrl vcm vbp low high high low low vdd vss ota_cmfb units=1
esteady steady 0 vol='(v(ap)+v(an))/2-v(vcm)+v(vbp)'
lsteady steady ctrl 1e9
lfbp bp fbp 1e9
vshiftp fbp inn 0.55
lfbn bn fbn 1e9
vshiftn fbn inp 0.55
xcintp inn bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
xcintn inp bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=2
cwireoutp bp 0 0.1p
cwireoutn bn 0 0.1p
xnextp bp nextp high low vdd vss gate $ summer switch, off
xnextn bn nextn high low vdd vss gate
cnextp nextp 0 0.125p
cnextn nextn 0 0.125p
cwireinp inp 0 0.05p
cwireinn inn 0 0.05p
xtopp inn high bottomp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn inp high bottomn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xparkp bottomp low vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xparkn bottomn low vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2p topp bottomp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xcs2n topn bottomn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 m=3
xtovcmp topp plate_p high low vdd vss gate
xtovcmn topn plate_n high low vdd vss gate
.ends phase2_ota2
