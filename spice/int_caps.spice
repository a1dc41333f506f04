.subckt int_caps o1p o1n s1p s1n o2p o2n s2p s2n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst vdd vss

* C_INT1
* twelve 125 fF units a side: c1 = 2/3 against the eight-unit array
xci1p0 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p1 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p2 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p3 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p4 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p5 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p6 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p7 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p8 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p9 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p10 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1p11 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n0 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n1 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n2 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n3 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n4 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n5 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n6 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n7 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n8 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n9 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n10 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci1n11 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* C_INT2
* two units a side
xci2p0 s2n o2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci2p1 s2n o2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci2n0 s2p o2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xci2n1 s2p o2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* C_S2
* three units a side: c2 = 1.5
xcs2p0 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2p1 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2p2 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2n0 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2n1 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcs2n2 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* C_S2 SWITCHES
* v1 sits at 0.9 V, in the dead band of standard devices at ss_cold: lvt gates
xmsnp o1p p1d bottomp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.5 kohm worst at ss_cold, 0.375 pF
xmspp o1p p1db bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcnp vcm p2d bottomp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ in the phase-2 loop of OTA2
xmcpp vcm p2db bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtip topp p1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.35 V: plain nfet conducts well
xmtsp topp p2 s2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small junction on the summing node
xmsnn o1n p1d bottomn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmspn o1n p1db bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcnn vcm p2d bottomn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcpn vcm p2db bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtin topn p1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtsn topn p2 s2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* hold both outputs at vcm and the summing nodes at vcmi while rst is high, so that every node
* of the integrators and their CMFB has a DC level and v1 = v2 = 0 at release
xmri rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ rst inverter
xmrip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* OTA1 drives its outputs against these switches while reset clears a kick from s1, and the
* kick decays by 1 + gm R times slower: at 1 um and 2 um, 5.6 mV of v1 was left after four fast
* clocks at ss_cold.
xmro1pn o1p rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro1pp o1p rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmro1nn o1n rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro1np o1n rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The summing-node switch sets how fast reset clears a kick that the DAC gives OTA1 at power-up:
* at 0.42 um, 16 mV of v1 was left after four fast clocks at tt.
xmrs1p s1p rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrs1n s1n rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmro2pn o2p rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmro2pp o2p rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmro2nn o2n rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmro2np o2n rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrs2p s2p rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrs2n s2n rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends int_caps
