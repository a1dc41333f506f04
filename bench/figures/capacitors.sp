Capacitors for the model: the array's sixteen units in phase 2, C_int1, C_s2, C_int2 and the summer's
* Template of analysis/block_figures.py, which puts the run's header and cells in place of the
* two markers.
.include @HEADER@
.include @NETLIST@
.csparam supply={vdd}

* ARRAY IN PHASE 2
* Top-plate p2 switches on, the summing nodes held at vcmi by sources whose current is read.
* Every unit goes to refn except unit k of each side, which goes to refp; 1 V AC on refp then
* sends into each summing node the current of unit k and of whatever couples refp to that side
* directly, which a run with no unit on refp removes. The units are linear MIMs on linear wiring,
* so the AC current gives the capacitance of the phase-2 transfer.
vsupply vdd 0 {vdd}
vinp inp 0 0.9
vinn inn 0 0.9
vrefp refp 0 1.3 ac 0
vrefn refn 0 0.5
vvcmi vcmi 0 0.35
vsump sump 0 0.35
vsumn sumn 0 0.35
vgatep gatep 0 0
vgaten gaten 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
* p side: hin low takes the unit to refp, lo high to refn; n side: lon low to refp, hi high to refn
vhin0 hin0 0 {vdd}
vhin1 hin1 0 {vdd}
vhin2 hin2 0 {vdd}
vhin3 hin3 0 {vdd}
vhin4 hin4 0 {vdd}
vhin5 hin5 0 {vdd}
vhin6 hin6 0 {vdd}
vhin7 hin7 0 {vdd}
vlo0 lo0 0 {vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 {vdd}
vlo3 lo3 0 {vdd}
vlo4 lo4 0 {vdd}
vlo5 lo5 0 {vdd}
vlo6 lo6 0 {vdd}
vlo7 lo7 0 {vdd}
vlon0 lon0 0 {vdd}
vlon1 lon1 0 {vdd}
vlon2 lon2 0 {vdd}
vlon3 lon3 0 {vdd}
vlon4 lon4 0 {vdd}
vlon5 lon5 0 {vdd}
vlon6 lon6 0 {vdd}
vlon7 lon7 0 {vdd}
vhi0 hi0 0 {vdd}
vhi1 hi1 0 {vdd}
vhi2 hi2 0 {vdd}
vhi3 hi3 0 {vdd}
vhi4 hi4 0 {vdd}
vhi5 hi5 0 {vdd}
vhi6 hi6 0 {vdd}
vhi7 hi7 0 {vdd}
xdac inp inn gatep gaten refp refn vcmi sump sumn p1 p2
+ hin0 hin1 hin2 hin3 hin4 hin5 hin6 hin7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lon0 lon1 lon2 lon3 lon4 lon5 lon6 lon7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 vdd 0 dac_array

* INTEGRATOR CAPACITORS
* All switches off and every plate held by a source: 1 V AC on one plate of a capacitor, the
* current of the source on its other plate. C_s2's plates are inner nets of the cell.
vo1p o1p 0 0.9 ac 0
vo1n o1n 0 0.9 ac 0
vs1p s1p 0 0.35
vs1n s1n 0 0.35
vo2p o2p 0 0.9 ac 0
vo2n o2n 0 0.9 ac 0
vs2p s2p 0 0.35
vs2n s2n 0 0.35
vvcm vcm 0 0.9
vlow low 0 0
vhigh high 0 {vdd}
xcaps o1p o1n s1p s1n o2p o2n s2p s2n vcm vcmi low high low high low high low high low vdd 0 int_caps
vtopp xcaps.topp 0 0.35
vtopn xcaps.topn 0 0.35
vbottomp xcaps.bottomp 0 0.9 ac 0
vbottomn xcaps.bottomn 0 0.9 ac 0

* SUMMER
* Switches off, summing nodes held at vcm, every plate held by a source (inner nets of the cell).
vsummingp summingp 0 0.9
vsummingn summingn 0 0.9
xsummer inp inn low low o1p o1n o2p o2n vcm refp refn summingp summingn low high low high low high
+ low low low low vdd 0 summer
vplatex xsummer.xplatep 0 0.9 ac 0
vplatev1 xsummer.v1platep 0 0.9 ac 0
vplatev2 xsummer.v2platep 0 0.9 ac 0
vplated0 xsummer.dither0p 0 0.9 ac 0
vplated1 xsummer.dither1p 0 0.9 ac 0

.control
set num_threads=1
* ARRAY
alter vrefp acmag=1
ac lin 1 1meg 1meg
let direct_p = imag(i(vsump))
let direct_n = imag(i(vsumn))
echo "direct $&direct_p $&direct_n"
destroy all
foreach k 0 1 2 3 4 5 6 7
  alter vhin{$k} dc=0
  alter vlo{$k} dc=0
  alter vlon{$k} dc=0
  alter vhi{$k} dc=0
  ac lin 1 1meg 1meg
  let unit_p = imag(i(vsump))
  let unit_n = imag(i(vsumn))
  echo "unit {$k} $&unit_p $&unit_n"
  destroy all
  alter vhin{$k} dc=$&supply
  alter vlo{$k} dc=$&supply
  alter vlon{$k} dc=$&supply
  alter vhi{$k} dc=$&supply
end
alter vrefp acmag=0

* INTEGRATOR CAPACITORS
* C_int1 from o1p to s1n and o1n to s1p, C_int2 from o2p to s2n and o2n to s2p, C_s2 bottom to top
alter vo1p acmag=1
alter vo1n acmag=1
alter vo2p acmag=1
alter vo2n acmag=1
alter vbottomp acmag=1
alter vbottomn acmag=1
ac lin 1 1meg 1meg
let cint1_p = imag(i(vs1n))
let cint1_n = imag(i(vs1p))
let cint2_p = imag(i(vs2n))
let cint2_n = imag(i(vs2p))
let cs2_p = imag(i(vtopp))
let cs2_n = imag(i(vtopn))
echo "c_int1 $&cint1_p $&cint1_n"
echo "c_int2 $&cint2_p $&cint2_n"
echo "c_s2 $&cs2_p $&cs2_n"
destroy all
alter vo1p acmag=0
alter vo1n acmag=0
alter vo2p acmag=0
alter vo2n acmag=0
alter vbottomp acmag=0
alter vbottomn acmag=0

* SUMMER, P SIDE
foreach plate vplatex vplatev1 vplatev2 vplated0 vplated1
  alter $plate acmag=1
  ac lin 1 1meg 1meg
  let summed = imag(i(vsummingp))
  echo "summer $plate $&summed"
  destroy all
  alter $plate acmag=0
end
.endc
.end
