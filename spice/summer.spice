.subckt summer xp xn gatep gaten v1p v1n v2p v2n vcm refp refn sump sumn p1d p1db p2 p2b p2d p2db
+ ditherhi0 ditherhi1 ditherlo0 ditherlo1 vdd vss

* CAPACITORS
* Unit 32 fF; Cx = 8 units (256 fF), a1 Cx = 24 units, a2 Cx = 8 units, so the weights hold at
* every capacitor corner. Top plates on the summing nodes.
xcxp sump xplatep sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=8
xcv1p sump v1platep sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=24
xcv2p sump v2platep sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=8
xcxn sumn xplaten sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=8
xcv1n sumn v1platen sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=24
xcv2n sumn v2platen sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=8

* Dither 1 is Cx/48, dither 0 is Cx/96. The smallest legal MIM (1 x 1 um, 2.645 fF) is 0.8%
* under Cx/96; dither 1 is two of them.
xcd1p sump dither1p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xcd0p sump dither0p sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcd1n sumn dither1n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xcd0n sumn dither0n sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* SUMMING NODE RESET
* Opens first, on p2, so the plates are released into a floating node.
xsumresetpn sump p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=14.32 ps=20.32
xsumresetpp sump p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=14.32 ps=20.32
xsumresetnn sumn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=14.32 ps=20.32
xsumresetnp sumn p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=14.32 ps=20.32

* INPUT SWITCHES
* x through the bootstrapped gate; v1 and v2 near mid-supply through lvt transmission gates,
* which conduct at ss_cold where standard-threshold ones leave a dead band.
xxswitchp xplatep gatep xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxswitchn xplaten gaten xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv1switchpn v1platep p1d v1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=14.32
xv1switchpp v1platep p1db v1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=10.32 ps=14.32
xv1switchnn v1platen p1d v1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=14.32
xv1switchnp v1platen p1db v1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=10.32 ps=14.32
xv2switchpn v2platep p1d v2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2switchpp v2platep p1db v2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xv2switchnn v2platen p1d v2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2switchnp v2platen p1db v2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16

* PLATE RESET
xxresetpn xplatep p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxresetpp xplatep p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xxresetnn xplaten p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxresetnp xplaten p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xv1resetpn v1platep p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xv1resetpp v1platep p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=5.16 ps=9.16
xv1resetnn v1platen p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xv1resetnp v1platen p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=5.16 ps=9.16
xv2resetpn v2platep p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv2resetpp v2platep p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2resetnn v2platen p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv2resetnp v2platen p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DITHER GATING
* hi<k> = p1d and ditherhi<k>, lo<k> = p1d and ditherlo<k>; idle<k> holds the plates at vcm
* whenever neither is high, phase 2 included.
xhi0 hib0 hi0 p1d ditherhi0 vdd vss summer_gates
xlo0 lob0 lo0 p1d ditherlo0 vdd vss summer_gates
xidle0 driven0 idle0 hib0 lob0 vdd vss summer_gates
xhi1 hib1 hi1 p1d ditherhi1 vdd vss summer_gates
xlo1 lob1 lo1 p1d ditherlo1 vdd vss summer_gates
xidle1 driven1 idle1 hib1 lob1 vdd vss summer_gates

* DITHER SWITCHES
* p side: hi to refp, lo to refn; n side the opposite.
xd0prefp dither0p hib0 refp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0prefn dither0p lo0 refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0pvcmn dither0p idle0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0pvcmp dither0p driven0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0nrefp dither0n lob0 refp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0nrefn dither0n hi0 refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0nvcmn dither0n idle0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0nvcmp dither0n driven0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1prefp dither1p hib1 refp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1prefn dither1p lo1 refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1pvcmn dither1p idle1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1pvcmp dither1p driven1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1nrefp dither1n lob1 refp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1nrefn dither1n hi1 refn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1nvcmn dither1n idle1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1nvcmp dither1n driven1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends summer

* NAND2 with its inverted output: nand = not (a and b), and = a and b
.subckt summer_gates nand and a b vdd vss
xpa nand a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb nand b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna nand a stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn and nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp and nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends summer_gates
