.subckt bootstrap in gate p1d p1db vdd vss

* BOOST CAPACITOR
* 0.8 pF against nine switch gates and wire leaves 0.87 vdd from gate to input (1.49 V at ss_hot)
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* RECHARGE IN PHASE 2
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xground bottom p1db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE OFF
* xoff_high keeps the boosted gate off xoff_low. Its own drain-source reaches about 2.2 V in phase 1
* at ss (gate-drain stays under 1.4 V, and it carries only leakage).
xoff_high gate vdd off_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoff_low off_mid p1db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* GATE ON
* control follows the input through bottom, so xconnect sees vdd from gate to source, not in + vdd.
* xfollow is weak so that xrelease can turn xconnect off at once when p1d falls.
* Hazard, not fixed: at each rise of p1d xground lets go of bottom before xinput conducts, while
* xconnect shares top's charge with the gates. bottom falls below ground until its junctions clamp
* it, control follows through xstart, and xstart and xrelease see more than 1.8 V.
xconnect gate control top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput in gate bottom vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart control p1d bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrelease control p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bootstrap
