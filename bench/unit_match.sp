* Shimra DAC array: capacitance of each unit from its bottom plate
* Every bottom plate and both top plates are held by sources, all switches off. Each run puts
* 1 V AC on one bottom plate; its source's current at 1 MHz gives the unit's total capacitance,
* MIM and wiring. match_pct is the largest deviation from the mean of the sixteen.

* SUPPLY, INPUTS AND REFERENCES
vsupply vdd 0 {vdd}
vinp inp 0 0.9
vinn inn 0 0.9
vrefp refp 0 1.3
vrefn refn 0 0.5
vvcmi vcmi 0 0.35
vsump sump 0 0.35
vsumn sumn 0 0.35
vgatep gatep 0 0
vgaten gaten 0 0
vp1 p1 0 0
vp2 p2 0 0

* SWITCH GATES, ALL OFF
* the refp switches are pfets, off with their gates at vdd
vhin hin 0 {vdd}
vlow low 0 0
xdac inp inn gatep gaten refp refn vcmi sump sumn p1 p2
+ hin hin hin hin hin hin hin hin low low low low low low low low
+ hin hin hin hin hin hin hin hin low low low low low low low low vdd 0 dac_array

* PLATES
* hierarchical node names: the sources sit on the array's own nets
vtopp xdac.topp 0 0.35
vtopn xdac.topn 0 0.35
vbp0 xdac.bottomp0 0 0.9 ac 0
vbp1 xdac.bottomp1 0 0.9 ac 0
vbp2 xdac.bottomp2 0 0.9 ac 0
vbp3 xdac.bottomp3 0 0.9 ac 0
vbp4 xdac.bottomp4 0 0.9 ac 0
vbp5 xdac.bottomp5 0 0.9 ac 0
vbp6 xdac.bottomp6 0 0.9 ac 0
vbp7 xdac.bottomp7 0 0.9 ac 0
vbn0 xdac.bottomn0 0 0.9 ac 0
vbn1 xdac.bottomn1 0 0.9 ac 0
vbn2 xdac.bottomn2 0 0.9 ac 0
vbn3 xdac.bottomn3 0 0.9 ac 0
vbn4 xdac.bottomn4 0 0.9 ac 0
vbn5 xdac.bottomn5 0 0.9 ac 0
vbn6 xdac.bottomn6 0 0.9 ac 0
vbn7 xdac.bottomn7 0 0.9 ac 0

.control
set num_threads=1
let cap = vector(16)
let index = 0
foreach source vbp0 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbn0 vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbn7
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  let cap[index] = abs(imag(i($source))) / (2 * pi * 1e6)
  alter $source acmag = 0
  destroy all
  let index = index + 1
end
let mean = mean(cap)
let deviation = abs(cap - mean) / mean * 100
let match_pct = vecmax(deviation)
let mean_ff = mean * 1e15
let low_ff = vecmin(cap) * 1e15
let high_ff = vecmax(cap) * 1e15
let units_ff = cap * 1e15
echo "units_ff = $&units_ff"
echo "match_pct = $&match_pct"
echo "mean_ff = $&mean_ff"
echo "low_ff = $&low_ff"
echo "high_ff = $&high_ff"
.endc
.end
