.subckt phase_gen clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd vss

* GATES
.subckt inv a y vdd vss wn=0.42 wp=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends inv

.subckt nand2 a b y vdd vss wn=0.84 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nand2

.subckt nor2 a b y vdd vss wn=0.42 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nor2

* pass gate, on when en is high
.subckt pass a y en enb vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pass

* CLOCK AND RESET INPUTS
xclock_in clk clock_bar vdd vss inv wn=0.84 wp=2
xclock clock_bar clock vdd vss inv wn=0.84 wp=2
xreset_in rst_n reset vdd vss inv
xreset reset reset_bar vdd vss inv
xrst_drive reset rst_drive vdd vss inv
xrst rst_drive rst vdd vss inv wn=1 wp=2.5                 $ 0.2 pF of integrator reset gates

* DIVIDER
* Master NAND and slave NOR both take the reset, so in reset the slave copies a held 1 while clk is
* high and the state cannot rise on release, only on the next rising clk edge.
xmaster_in next master clock_bar clock vdd vss pass
xmaster_gate master reset_bar master_bar vdd vss nand2
xmaster_keep master_bar master_hold vdd vss inv
xmaster_loop master_hold master clock clock_bar vdd vss pass
xslave_in master_bar slave clock clock_bar vdd vss pass
xslave_gate slave reset state_raw vdd vss nor2
xslave_keep state_raw next vdd vss inv
xslave_loop next slave clock_bar clock vdd vss pass
xstate_bar state_raw state_bar vdd vss inv wn=0.84 wp=2
xstate state_bar state vdd vss inv wn=0.84 wp=2

* STROBE AND OUTPUT CLOCK
* clk_out follows p1, not the divider, so the DWA selection moves only after p2 and p2d have fallen.
xstrobe_gate state_bar clock strobe_set vdd vss nor2 wn=0.84 wp=3
xstrobe_drive strobe_set strobe_drive vdd vss inv wn=0.84 wp=2
xstrobe strobe_drive strobe vdd vss inv wn=3 wp=7.5          $ eight latch tails, about 0.3 pF
xclock_out_drive p1_drive_bar clock_out_drive vdd vss inv wn=0.84 wp=2
xclock_out clock_out_drive clk_out vdd vss inv wn=2 wp=5     $ 0.1 pF pad and logic

* NON-OVERLAP
* Each family starts only when the other family's last lines, p1d and p1db or p2d and p2db, are off
* at the loaded outputs, plus two slow stages, so the gap holds for any load and at both edges.
xp1_start state_bar family2_late p1_set vdd vss nor2 wn=0.84 wp=4
xp1_drive p1_set p1_drive vdd vss inv wn=2 wp=5
xp1_drive_bar p1_drive p1_drive_bar vdd vss inv wn=2 wp=5
xp1 p1_drive p1 vdd vss inv wn=8 wp=20                       $ 0.5 pF in under 0.4 ns at ss_cold
xp1b p1_drive_bar p1b vdd vss inv wn=8 wp=20
xp1_delay_1 p1_drive_bar p1_delay_1 vdd vss inv l=0.5        $ p1 to p1d about 0.55 ns at tt
xp1_delay_2 p1_delay_1 p1_delay_2 vdd vss inv l=0.5
xp1d_drive p1_delay_2 p1d_drive vdd vss inv wn=2 wp=5
xp1d_drive_bar p1d_drive p1d_drive_bar vdd vss inv wn=2 wp=5
xp1d p1d_drive p1d vdd vss inv wn=8 wp=20
xp1db p1d_drive_bar p1db vdd vss inv wn=8 wp=20
xp1d_sense p1d p1d_low vdd vss inv
xp1_on p1d_low p1db family1_on vdd vss nand2
xp1_late_1 family1_on family1_late_bar vdd vss inv l=0.6     $ gap over 0.4 ns at ff_hot
xp1_late_2 family1_late_bar family1_late vdd vss inv l=0.6

xp2_start state family1_late p2_set vdd vss nor2 wn=0.84 wp=4
xp2_drive p2_set p2_drive vdd vss inv wn=2 wp=5
xp2_drive_bar p2_drive p2_drive_bar vdd vss inv wn=2 wp=5
xp2 p2_drive p2 vdd vss inv wn=8 wp=20
xp2b p2_drive_bar p2b vdd vss inv wn=8 wp=20
xp2_delay_1 p2_drive_bar p2_delay_1 vdd vss inv l=0.5
xp2_delay_2 p2_delay_1 p2_delay_2 vdd vss inv l=0.5
xp2d_drive p2_delay_2 p2d_drive vdd vss inv wn=2 wp=5
xp2d_drive_bar p2d_drive p2d_drive_bar vdd vss inv wn=2 wp=5
xp2d p2d_drive p2d vdd vss inv wn=8 wp=20
xp2db p2d_drive_bar p2db vdd vss inv wn=8 wp=20
xp2d_sense p2d p2d_low vdd vss inv
xp2_on p2d_low p2db family2_on vdd vss nand2
xp2_late_1 family2_on family2_late_bar vdd vss inv l=0.6
xp2_late_2 family2_late_bar family2_late vdd vss inv l=0.6
.ends phase_gen
