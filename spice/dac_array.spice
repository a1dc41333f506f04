.subckt dac_array inp inn gatep gaten refp refn vcmi sump sumn p1 p2
+ hin0 hin1 hin2 hin3 hin4 hin5 hin6 hin7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lon0 lon1 lon2 lon3 lon4 lon5 lon6 lon7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 vdd vss

* TOP PLATES
* The p2 switch carries the transfer, 0.11 kohm at ss_hot against 1 pF. With the p1 switch it puts
* about 33 fF on sump, which lowers OTA1's feedback factor, so it is no wider.
xtop_p1_p topp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop_p1_n topn p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop_p2_p topp p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtop_p2_n topn p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* UNITS, P SIDE
* input 4 um: 0.33 kohm at ss_hot on the boosted gate, 8 fF of the bootstrap load
* refp 12 um at the least L of pfet_01v8_lvt: 0.62 kohm at ss_hot, 80 ps with a unit
* refn 4 um: 0.5 kohm at ss_hot
xcap_p0 topp bottomp0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p0 bottomp0 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p0 bottomp0 hin0 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p0 bottomp0 lo0 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_p1 topp bottomp1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p1 bottomp1 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p1 bottomp1 hin1 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p1 bottomp1 lo1 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_p2 topp bottomp2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p2 bottomp2 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p2 bottomp2 hin2 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p2 bottomp2 lo2 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_p3 topp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p3 bottomp3 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p3 bottomp3 hin3 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p3 bottomp3 lo3 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_p4 topp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p4 bottomp4 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p4 bottomp4 hin4 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p4 bottomp4 lo4 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_p5 topp bottomp5 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p5 bottomp5 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p5 bottomp5 hin5 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p5 bottomp5 lo5 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_p6 topp bottomp6 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p6 bottomp6 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p6 bottomp6 hin6 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p6 bottomp6 lo6 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_p7 topp bottomp7 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_p7 bottomp7 gatep inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_p7 bottomp7 hin7 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_p7 bottomp7 lo7 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UNITS, N SIDE
xcap_n0 topn bottomn0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n0 bottomn0 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n0 bottomn0 lon0 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n0 bottomn0 hi0 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_n1 topn bottomn1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n1 bottomn1 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n1 bottomn1 lon1 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n1 bottomn1 hi1 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_n2 topn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n2 bottomn2 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n2 bottomn2 lon2 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n2 bottomn2 hi2 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_n3 topn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n3 bottomn3 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n3 bottomn3 lon3 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n3 bottomn3 hi3 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_n4 topn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n4 bottomn4 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n4 bottomn4 lon4 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n4 bottomn4 hi4 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_n5 topn bottomn5 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n5 bottomn5 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n5 bottomn5 lon5 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n5 bottomn5 hi5 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_n6 topn bottomn6 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n6 bottomn6 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n6 bottomn6 lon6 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n6 bottomn6 hi6 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_n7 topn bottomn7 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xinput_n7 bottomn7 gaten inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp_n7 bottomn7 lon7 refp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefn_n7 bottomn7 hi7 refn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_array
