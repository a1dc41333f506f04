OTA operating point: headroom with the outputs at 0.9 V +- 0.4 V, gain, noise and current
* KLU breaks .noise: this deck keeps the default solver
.options sparse

.include ../spice/ota.spice
.include ../spice/bias.spice

* SUPPLY, BIAS AND LEVELS
* Each block has its own supply source so that its current can be read.
vdd vdd 0 {vdd}
vss vss 0 0
vdd1 vdd vdd1 0
vdd2 vdd vdd2 0
vddbias vdd vddbias 0
ibias vdd ibias 10u
vlowpower lowpower 0 {lowpower*vdd}
vcmsource vcmsource 0 0.9
rcm vcmsource vcm 10
ccm vcm 0 1n
xbias ibias lowpower vcmi vbp vbpc vbnc vbn vddbias vss bias

* CMFB IN PHASE 2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* OTAS IN DC FEEDBACK
* Each output drives the opposite input through an inductor and a level shift, so that at DC the
* outputs split by shiftp - shiftn about their common mode while the inputs sit at vcmi. The split is
* 0.82 V, so that both 0.5 V and 1.3 V are reached with the CMFB's few millivolts of offset. In AC the
* inductors open and the inputs follow vinput through 1 F, which gives the open-loop gain. The CMFB is
* core plus sense cell with the SC steady state written out: ctrl = output common mode - vcm + vbp,
* also through an inductor.
.param shiftp=0.96 shiftn=0.14
x1core in1p in1n o1p o1n ctrl1 vbp vbpc vbnc vbn vdd1 vss ota_core units=2
x1cmfb o1p o1n ctrl1 vcm vbp p1 p1b p2 p2b 0 vdd vss ota_cmfb units=2
esteady1 steady1 0 vol='(v(o1p)+v(o1n))/2-v(vcm)+v(vbp)'
lsteady1 steady1 ctrl1 1e9
lfeed1p o1p feed1p 1e9
vshift1p feed1p level1p {shiftp}
evcmi1p level1p in1n vol='0.35-v(vcmi)'
lfeed1n o1n feed1n 1e9
vshift1n feed1n level1n {shiftn}
evcmi1n level1n in1p vol='0.35-v(vcmi)'
cinput1p in1p inputp 1
cinput1n in1n inputn 1
cload1p o1p 0 0.7p $ phase 2: wire and C_int1 in series with C_s and its parasitic
cload1n o1n 0 0.7p

x2core in2p in2n o2p o2n ctrl2 vbp vbpc vbnc vbn vdd2 vss ota_core units=1
x2cmfb o2p o2n ctrl2 vcm vbp p1 p1b p2 p2b 0 vdd vss ota_cmfb units=1
esteady2 steady2 0 vol='(v(o2p)+v(o2n))/2-v(vcm)+v(vbp)'
lsteady2 steady2 ctrl2 1e9
lfeed2p o2p feed2p 1e9
vshift2p feed2p level2p {shiftp}
evcmi2p level2p in2n vol='0.35-v(vcmi)'
lfeed2n o2n feed2n 1e9
vshift2n feed2n level2n {shiftn}
evcmi2n level2n in2p vol='0.35-v(vcmi)'
cinput2p in2p inputp 1
cinput2n in2n inputn 1
cload2p o2p 0 0.27p $ phase 2: wire and C_int2 in series with C_s2
cload2n o2n 0 0.27p

vinputp inputp 0 dc 0 ac 0.5
vinputn inputn 0 dc 0 ac -0.5

.control
set num_threads=1

* HEADROOM
* Vds - Vdsat of every device in each OTA stack, outp high then outp low; (a + b - |a - b|)/2 is the
* lesser of a and b. A bias device switched off in low-power mode is left out. Results are made before
* the first analysis, in the constant plot, so that they outlive the plots of later analyses.
let tail = 10
let input = 10
let sink = 10
let ncascode = 10
let pcascode = 10
let load = 10
let biasm = 10
let outhigh = 0
let outlow = 0
let current1 = 0
let current2 = 0
let currentbias = 0
let vcmivalue = 0
let dc1 = 0
let dc2 = 0
let unity1 = 0
let unity2 = 0
let noise1 = 0
let noise2 = 0
foreach way 1 2
  if $way = 2
    alter vshift1p dc=0.14
    alter vshift1n dc=0.96
    alter vshift2p dc=0.14
    alter vshift2n dc=0.96
  end
  op
  if $way = 1
    let outhigh = v(o1p)
  else
    let outlow = v(o1p)
  end
  foreach ota x1core x2core
    let m = abs(@m.{$ota}.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$ota}.xtail.msky130_fd_pr__pfet_01v8[vdsat])
    let tail = (tail + m - abs(tail - m))/2
    foreach dev xinp xinn
      let m = abs(@m.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let input = (input + m - abs(input - m))/2
    end
    foreach dev xsinkp xsinkn
      let m = abs(@m.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
      let sink = (sink + m - abs(sink - m))/2
    end
    foreach dev xcasnp xcasnn
      let m = abs(@m.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
      let ncascode = (ncascode + m - abs(ncascode - m))/2
    end
    foreach dev xcaspp xcaspn
      let m = abs(@m.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      let pcascode = (pcascode + m - abs(pcascode - m))/2
    end
    foreach dev xloadp xloadn xctrlp xctrln
      let m = abs(@m.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      let load = (load + m - abs(load - m))/2
    end
  end
  foreach dev xcopy xcopyfast xsinkpc xsinkcm xfollow
    let m = abs(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let m = m + 10 * (abs(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[id]) lt 1u)
    let biasm = (biasm + m - abs(biasm - m))/2
  end
  foreach dev xmirbn xmirnc xmircm
    let m = abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let biasm = (biasm + m - abs(biasm - m))/2
  end
end

* OPEN LOOP AT 0.9 V
alter vshift1p dc=0.55
alter vshift1n dc=0.55
alter vshift2p dc=0.55
alter vshift2n dc=0.55
op
let current1 = i(vdd1)*1e3
let current2 = i(vdd2)*1e3
let currentbias = i(vddbias)*1e3
let vcmivalue = v(vcmi)
ac dec 20 10 10g
let gain1 = mag((v(o1p) - v(o1n))/(v(inputp) - v(inputn)))
let gain2 = mag((v(o2p) - v(o2n))/(v(inputp) - v(inputn)))
let dc1 = db(gain1[0])
let dc2 = db(gain2[0])
meas ac crossing1 when gain1=1 fall=1
meas ac crossing2 when gain2=1 fall=1
let unity1 = crossing1/1e6
let unity2 = crossing2/1e6

* INPUT NOISE AT 1 MHZ
* Referred to vinputp, which moves the differential input one for one; point 30 of the sweep is 1 MHz.
noise v(o1p,o1n) vinputp dec 10 1k 10meg
setplot previous
let noise1 = inoise_spectrum[30]*1e9
noise v(o2p,o2n) vinputp dec 10 1k 10meg
setplot previous
let noise2 = inoise_spectrum[30]*1e9

let least = tail
foreach stack input sink ncascode pcascode load
  let least = (least + {$stack} - abs(least - {$stack}))/2
end
echo "outp_high_v = $&outhigh"
echo "outp_low_v = $&outlow"
echo "margin_tail_v = $&tail"
echo "margin_input_v = $&input"
echo "margin_sink_v = $&sink"
echo "margin_ncascode_v = $&ncascode"
echo "margin_pcascode_v = $&pcascode"
echo "margin_load_v = $&load"
echo "vds_margin_v = $&least"
echo "bias_margin_v = $&biasm"
echo "idd_ota1_ma = $&current1"
echo "idd_ota2_ma = $&current2"
echo "idd_bias_ma = $&currentbias"
echo "vcmi_v = $&vcmivalue"
echo "gain1_db = $&dc1"
echo "gain2_db = $&dc2"
echo "unity1_mhz = $&unity1"
echo "unity2_mhz = $&unity2"
echo "noise1_nv = $&noise1"
echo "noise2_nv = $&noise2"
.endc
.end
