.subckt comparator inp inn refp refn strobe out outb vdd vss

* STROBE
* The reference gates are cut from the ladder one inverter before the tail turns on.
xstrobeinvn strobeb strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstrobeinvp strobeb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=9.16
xclockn clock strobeb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=9.16
xclockp clock strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=10.32 ps=13.74

* REFERENCE SAMPLING
* While the latch decides, each reference gate floats on a capacitor equal to the summing node's
* share for one gate, so that the kickback drops and attenuates both pairs alike. Between strobes
* the gate follows its ladder tap.
* Near 0.95 V at ss_cold only the pfet conducts: at 0.42 um (about 50 kohm into 0.25 pF) a gate
* was still 10 mV at the latch short of a t0-to-t7 move at the next strobe, so the pfet is 1.68 um.
xsamplepn refp strobeb refgatep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsamplepp refp strobe refgatep vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.24 as=0.49 pd=2.84 ps=4.52
xsamplenn refn strobeb refgaten vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsamplenp refn strobe refgaten vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.24 as=0.49 pd=2.84 ps=4.52
* 8.45 um: worst threshold error 0.036 V over the four corners; 8.15 and 8.8 (ladder ends 42.7 um)
* left ss_hot or ss_cold at 0.05 V once the summer grew to 40 units
xholdp refgatep holdp sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45
xholdn refgaten holdn sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45
xsoftp holdp vss vss sky130_fd_pr__res_high_po w=0.69 l=4.19
xsoftn holdn vss vss sky130_fd_pr__res_high_po w=0.69 l=4.19

* KICKBACK COMPENSATION
* The clock edge puts back on each gate about the charge that its channel takes when the tail
* turns on, so both pairs stay in strong inversion at ss_cold.
xkickinp inp clock sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xkickinn inn clock sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xkickrefp refgatep clock sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xkickrefn refgaten clock sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* INPUT PAIRS
* Side a holds inp and refn, so latcha falls when inp - inn exceeds refp - refn. Both pairs are
* equal, so their large-signal currents balance exactly at the threshold at every corner.
* 24 um2 each for the offset budget (nfet_01v8 matches better than lvt); L = 1 keeps the overlap low.
xinp draina inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=26.32 ps=38.32
xinn drainb inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=26.32 ps=38.32
xrefn draina refgaten tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=26.32 ps=38.32
xrefp drainb refgatep tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=26.32 ps=38.32
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=14.32
* Pull the tail to vdd between strobes. The input devices then turn fully off as the strobe
* ends and hand back all the gate charge they took, so the floating reference gates return to
* their taps; a floating tail crept up for tens of ns and left the taps 4 mV low.
xtailreset tail clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH
xlatchna latcha latchb draina vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchnb latchb latcha drainb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpa latcha latchb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpb latchb latcha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
xresetla latcha clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetlb latchb clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetda draina clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdb drainb clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFERS
* Equal loads on both latch nodes whatever the held state; an SR latch straight on the latch
* nodes loaded them by its state and gave 14 mV of hysteresis.
xbufferan seta latcha vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbufferap seta latcha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufferbn setb latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbufferbp setb latchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* NOR pair; seta high sets out.
xnorap norb seta vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorbp outb out norb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoran outb seta vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnorbn outb out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnorcp nora setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnordp out outb nora vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorcn out setb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnordn out outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends comparator
