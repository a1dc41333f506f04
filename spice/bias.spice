* Each cascode and vcmi level is a replica diode on a resistor. The resistor is switched to four
* times its value in low-power mode, so that the drop stays constant while the current falls to a quarter.

.subckt bias ibias lowpower vcmi vbp vbpc vbnc vbn vdd vss

* LOW-POWER SELECT
xinvp lowpowerb lowpower vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn lowpowerb lowpower vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=4 mult=4 ad=0.508 as=0.508 pd=3.79 ps=3.79 $ 10 uA in, four fingers for matching
xcopy vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=4 mult=4 ad=0.508 as=0.508 pd=3.79 ps=3.79 $ 10 uA always
xcopyfast fast ibias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=12 mult=12 ad=0.508 as=0.508 pd=3.79 ps=3.79 $ 30 uA more in fast mode
xswfast vbp lowpowerb fast vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=16 mult=16 ad=0.522 as=0.522 pd=3.89 ps=3.89 $ finger and density of the OTA loads

* SINK GATE
xmirbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=16 mult=16 ad=0.522 as=0.522 pd=3.89 ps=3.89 $ 40 uA, to charge the sink gates quickly
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 m=8 mult=8 ad=1.02 as=1.02 pd=7.29 ps=7.29 $ finger and density of the OTA sinks

* NMOS CASCODE GATE
* Fold nodes sit at the drop across rnc, about 0.24 V.
xmirnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=8 mult=8 ad=0.522 as=0.522 pd=3.89 ps=3.89 $ 20 uA
xreplnc vbnc vbnc nc vss sky130_fd_pr__nfet_01v8 w=6.8 l=1 m=2 mult=2 ad=0.986 as=0.986 pd=7.09 ps=7.09 $ finger and density of the NMOS cascodes
xrnc nc ncl vss sky130_fd_pr__res_high_po w=0.5 l=16.5 $ 0.24 V at 20 uA
xrncl ncl vss vss sky130_fd_pr__res_high_po w=0.5 l=51.6 $ three times xrnc, shorted in fast mode
xswnc ncl lowpowerb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=8.58 ps=8.58
* PMOS CASCODE GATE
* Load drains sit about 0.2 V below vdd.
xsinkpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 m=2 mult=2 ad=1.02 as=1.02 pd=7.29 ps=7.29 $ 10 uA
xreplpc vbpc vbpc pc vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.5 m=4 mult=4 ad=1 as=1 pd=7.19 ps=7.19 $ finger and density of the PMOS cascodes
xrpc pch pc vss sky130_fd_pr__res_high_po w=0.5 l=28.2 $ 0.2 V at 10 uA
xrpch vdd pch vss sky130_fd_pr__res_high_po w=0.5 l=86.6 $ three times xrpc, shorted in fast mode
xswpc pch lowpower vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=8.58 ps=8.58

* INPUT COMMON MODE
xmircm gcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m=4 mult=4 ad=0.522 as=0.522 pd=3.89 ps=3.89 $ 10 uA
xreplcm gcm gcm cm vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.493 as=0.493 pd=3.69 ps=3.69 $ replica of the follower
xrcm cm cml vss sky130_fd_pr__res_high_po w=0.5 l=53 $ 0.35 V at 10 uA
xrcml cml vss vss sky130_fd_pr__res_high_po w=0.5 l=160 $ three times xrcm, shorted in fast mode
xswcm cml lowpowerb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=8.58 ps=8.58
xfollow vdd gcm vcmi vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 m=2 mult=2 ad=0.493 as=0.493 pd=3.69 ps=3.69 $ replica density at 20 uA
xsinkcm vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 m=4 mult=4 ad=1.02 as=1.02 pd=7.29 ps=7.29 $ 20 uA
xdecap vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 mult=4 $ 5 pF, top-plate charge moves vcmi by 12 to 21 mV
.ends bias
