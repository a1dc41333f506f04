* Sizes are per unit: OTA1 is units=2, OTA2 units=1. Each device is m fingers with junctions shared in
* pairs, and a matched device keeps the finger of its replica in bias. The parameter is not called mult
* because the kit's device cells have one of that name, and m={mult} silently takes theirs (1). Their
* mult is set equal to m as well: it alone scales the mismatch of the one draw that m copies share.

.subckt ota inp inn outp outn vcm p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss units=1
xcore inp inn outp outn ctrl vbp vbpc vbnc vbn vdd vss ota_core units={units}
xcmfb outp outn ctrl vcm vbp p1 p1b p2 p2b rst vdd vss ota_cmfb units={units}
.ends ota

* Core and CMFB are separate cells so that a bench can open the loop between them.
.subckt ota_core inp inn outp outn ctrl vbp vbpc vbnc vbn vdd vss units=1

* TAIL AND INPUT PAIR
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m={64*units} mult={64*units} ad=0.522 as=0.522 pd=3.89 ps=3.89 $ 160 uA at the density of vbp
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m={20*units} mult={20*units} ad=0.725 as=0.725 pd=5.29 ps=5.29 $ gm/ID 12, L 0.5 for gain, body on tail
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m={20*units} mult={20*units} ad=0.725 as=0.725 pd=5.29 ps=5.29

* FOLDING SINKS AND NMOS CASCODES
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 m={32*units} mult={32*units} ad=1.02 as=1.02 pd=7.29 ps=7.29 $ 160 uA, L 2 for flicker noise
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 m={32*units} mult={32*units} ad=1.02 as=1.02 pd=7.29 ps=7.29
xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=6.8 l=1 m={8*units} mult={8*units} ad=0.986 as=0.986 pd=7.09 ps=7.09 $ 80 uA, L 1 for gain
xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=6.8 l=1 m={8*units} mult={8*units} ad=0.986 as=0.986 pd=7.09 ps=7.09

* PMOS CASCODES
xcaspp outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.5 m={32*units} mult={32*units} ad=1 as=1 pd=7.19 ps=7.19 $ 80 uA, wide for headroom at 1.3 V out and 1.71 V
xcaspn outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.5 m={32*units} mult={32*units} ad=1 as=1 pd=7.19 ps=7.19

* LOAD SOURCES
* Half of each load takes the CMFB gate, so the loop gain stays moderate.
xloadp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m={16*units} mult={16*units} ad=0.522 as=0.522 pd=3.89 ps=3.89 $ 40 uA
xloadn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m={16*units} mult={16*units} ad=0.522 as=0.522 pd=3.89 ps=3.89
xctrlp topp ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m={16*units} mult={16*units} ad=0.522 as=0.522 pd=3.89 ps=3.89 $ 40 uA at balance
xctrln topn ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 m={16*units} mult={16*units} ad=0.522 as=0.522 pd=3.89 ps=3.89
.ends ota_core

* Cc senses the outputs always. Cs is charged to vcm - vbp in phase 1 and joins Cc in phase 2,
* so ctrl settles at vbp when the output common mode equals vcm.
.subckt ota_cmfb outp outn ctrl vcm vbp p1 p1b p2 p2b rst vdd vss units=1

* SENSE
xccp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m={units} mult={units} $ 50 fF, divides about 0.3 onto the ctrl gates
xccn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m={units} mult={units}

* REFRESH
xcsp bp ap sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m={units} mult={units} $ 25 fF, the level error falls to two thirds each cycle
xcsn bn an sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m={units} mult={units}

* PHASE 1: CS TO VCM AND VBP
xs1ap ap p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1app ap p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1an an p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1anp an p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1bp bp p1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1bn bn p1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 2: CS ACROSS OUTPUT AND CTRL
xs2ap ap p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2app ap p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2an an p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2anp an p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bp bp p2 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bn bn p2 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* Tie ctrl to vbp while rst is high: ctrl has no DC path of its own, and reset holds phase 2, so
* without this the operating point leaves it near ground and both outputs at the rail.
xrstinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrstctrl ctrl rstb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp near 1.1 V at ss_cold
.ends ota_cmfb
