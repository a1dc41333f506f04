OTA figures for the model: gain, loop crossover, output range and noise, both modes; ladder noise
* Template of analysis/block_figures.py, which puts the run's header and cells in place of the
* markers.
.include @HEADER@
.include @NETLIST@
* KLU breaks .noise: this deck keeps the default solver
.options sparse
.csparam supply={vdd}

* The phase-2 configurations are those of the loop bench (1: OTA1, 3: OTA2), opened at the
* output by a series source for the loop gain; noise comes from the OTA operating-point bench's
* open loop. Slew has its own deck: the 1 F and 1 GH of the noise circuit stop a transient at its
* first point. The loop cells are the script's copies with a split source in each level shift,
* which sets the differential output at DC for the output range.

.include @RANGECELLS@

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vss vss 0 0
vlowpower lowpower 0 0
vhigh high 0 {vdd}
vlow low 0 0
vrefn refn_source 0 0.5
rrefn refn_source refn 10
crefn refn 0 1n
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
cvcm vcm 0 1n

* LOOP GAIN AND DC GAIN
* series sources between each OTA (a) and its load (b)
vsplit1 split1 0 0
vsplit3 split3 0 0
xloop1 a1p a1n b1p b1n vdd vss lowpower high low refn refn split1 range_ota1
vinj1p b1p a1p dc 0 ac 0
vinj1n b1n a1n dc 0 ac 0
iinj1p 0 b1p dc 0 ac 0
iinj1n 0 b1n dc 0 ac 0
xloop3 a3p a3n b3p b3n vdd vss lowpower high low vcm vcm split3 range_ota2
vinj3p b3p a3p dc 0 ac 0
vinj3n b3n a3n dc 0 ac 0
iinj3p 0 b3p dc 0 ac 0
iinj3n 0 b3n dc 0 ac 0

* NOISE
* open loop as in the OTA operating-point bench: outputs feed the inputs at DC through inductors,
* the inputs follow vinputp through 1 F, so vinputp moves the differential input one for one
ibiasn vdd ibiasn 10u
xbiasn ibiasn lowpower vcmin vbpn vbpcn vbncn vbnn vdd vss bias
x1core in1p in1n o1p o1n ctrl1 vbpn vbpcn vbncn vbnn vdd vss ota_core units=2
x1cmfb o1p o1n ctrl1 vcm vbpn low high high low low vdd vss ota_cmfb units=2
esteady1 steady1 0 vol='(v(o1p)+v(o1n))/2-v(vcm)+v(vbpn)'
lsteady1 steady1 ctrl1 1e9
lfeed1p o1p feed1p 1e9
vlevel1p feed1p in1n 0.55
lfeed1n o1n feed1n 1e9
vlevel1n feed1n in1p 0.55
cinput1p in1p inputp 1
cinput1n in1n inputn 1
cload1p o1p 0 0.7p
cload1n o1n 0 0.7p
x2core in2p in2n o2p o2n ctrl2 vbpn vbpcn vbncn vbnn vdd vss ota_core units=1
x2cmfb o2p o2n ctrl2 vcm vbpn low high high low low vdd vss ota_cmfb units=1
esteady2 steady2 0 vol='(v(o2p)+v(o2n))/2-v(vcm)+v(vbpn)'
lsteady2 steady2 ctrl2 1e9
lfeed2p o2p feed2p 1e9
vlevel2p feed2p in2n 0.55
lfeed2n o2n feed2n 1e9
vlevel2n feed2n in2p 0.55
cinput2p in2p inputp 1
cinput2n in2n inputn 1
cload2p o2p 0 0.27p
cload2n o2n 0 0.27p
vinputp inputp 0 dc 0 ac 0.5
vinputn inputn 0 dc 0 ac -0.5

* LADDER
* as in the quantizer bench: references through 10 ohm and 1 nF
vrefpl refpl_source 0 1.3 ac 1
rrefpl refpl_source refpl 10
crefpl refpl 0 1n
vrefnl refnl_source 0 0.5
rrefnl refnl_source refnl 10
crefnl refnl 0 1n
xladder refpl refnl t0 t1 t2 t3 t4 t5 t6 t7 vss ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Every operating point of this deck needs gmin stepping: skip the plain Newton attempt before it.
option noopiter

* INPUT NOISE
* From 10 Hz: the record is 2^18 cycles, so its lowest bin is fs / 2^18, 19 Hz in low power.
foreach mode 0 1
  if $mode eq 0
    set name = fast
    alter vlowpower dc=0
  else
    set name = lowpower
    alter vlowpower dc=$&supply
  end
  noise v(o1p,o1n) vinputp dec 20 10 10meg
  setplot previous
  wrdata noise1_{$name}.txt inoise_spectrum
  destroy all
  noise v(o2p,o2n) vinputp dec 20 10 10meg
  setplot previous
  wrdata noise3_{$name}.txt inoise_spectrum
  destroy all
end

* LADDER NOISE
* output noise of tap t4 at 1 MHz, resistors alone (the reference sources are noiseless), and the
* resistance that it comes from
noise v(t4) vrefpl dec 10 100k 10meg
setplot previous
let density = onoise_spectrum[10]^2
echo "ladder_noise_v2_per_hz = $&density"
destroy all
op
let current = -i(vrefpl)
let above = (v(refpl) - v(t4))/current
let below = (v(t4) - v(refnl))/current
let thevenin = above*below/(above + below)
echo "ladder_thevenin_ohm = $&thevenin"
destroy all

* The small-signal analyses below keep their operating point as the plot before theirs.
option keepopinfo
foreach mode 0 1
  if $mode eq 0
    set name = fast
    alter vlowpower dc=0
  else
    set name = lowpower
    alter vlowpower dc=$&supply
  end

  * LOOP GAIN
  * differential voltage then current injection; T = (Tv Ti - 1)/(Tv + Ti + 2)
  foreach k 1 3
    alter @vinj{$k}p[acmag]=0.5
    alter @vinj{$k}n[acmag]=-0.5
  end
  ac dec 40 10 3g
  set voltageplot = $curplot
  foreach k 1 3
    alter @vinj{$k}p[acmag]=0
    alter @vinj{$k}n[acmag]=0
    alter @iinj{$k}p[acmag]=0.5
    alter @iinj{$k}n[acmag]=-0.5
  end
  ac dec 40 10 3g
  foreach k 1 3
    alter @iinj{$k}p[acmag]=0
    alter @iinj{$k}n[acmag]=0
    let tv = -({$voltageplot}.v(a{$k}p) - {$voltageplot}.v(a{$k}n))/({$voltageplot}.v(b{$k}p) - {$voltageplot}.v(b{$k}n))
    let ia = i(vinj{$k}p) - i(vinj{$k}n)
    let ib = 1 - ia
    let ti = ia/ib
    let loop = mag((tv*ti - 1)/(tv + ti + 2))
    meas ac crossing when loop=1 fall=1
    * open-loop gain at the OTA's own pins at 10 Hz
    let pins = mag(({$voltageplot}.v(a{$k}p) - {$voltageplot}.v(a{$k}n))/({$voltageplot}.v(xloop{$k}.inp) - {$voltageplot}.v(xloop{$k}.inn)))
    let gain = pins[0]
    echo "ota{$k}_{$name}_dc_gain = $&gain"
    echo "ota{$k}_{$name}_loop_ugb_hz = $&crossing"
    let half = gain/2
    set half{$k} = "$&half"
  end
  destroy all

  * OUTPUT RANGE
  * Bisection of each OTA's differential output for the pin gain of half that at zero output,
  * both OTAs in the same runs. The gain is the small-signal one at 10 Hz, read at the pins as
  * the DC gain is.
  foreach k 1 3
    alter @vinj{$k}p[acmag]=0.5
    alter @vinj{$k}n[acmag]=-0.5
  end
  set low1 = @FROM@
  set high1 = @TOP@
  set low3 = @FROM@
  set high3 = @TOP@
  foreach step @STEPS@
    let middle = ($low1 + $high1)/2
    alter vsplit1 dc=$&middle
    set middle1 = "$&middle"
    let middle = ($low3 + $high3)/2
    alter vsplit3 dc=$&middle
    set middle3 = "$&middle"
    ac lin 1 10 10
    let pins = mag((v(a1p) - v(a1n))/(v(xloop1.inp) - v(xloop1.inn)))
    set gain1 = "$&pins"
    let pins = mag((v(a3p) - v(a3n))/(v(xloop3.inp) - v(xloop3.inn)))
    set gain3 = "$&pins"
    setplot previous
    let out = v(a1p) - v(a1n)
    echo "range ota1 {$name} $&out $gain1"
    let out = v(a3p) - v(a3n)
    echo "range ota3 {$name} $&out $gain3"
    if $gain1 > $half1
      set low1 = $middle1
    else
      set high1 = $middle1
    end
    if $gain3 > $half3
      set low3 = $middle3
    else
      set high3 = $middle3
    end
    destroy all
  end
  foreach k 1 3
    alter @vinj{$k}p[acmag]=0
    alter @vinj{$k}n[acmag]=0
    alter vsplit{$k} dc=0
  end
end
.endc
.end
