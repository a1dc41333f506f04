* DAC array switches: on-resistance over range with the real bootstrap, unit tracking in phase 1
.include ../spice/phase_gen.spice
.include ../spice/bootstrap.spice
.include ../spice/dac_driver.spice
.include ../spice/dac_array.spice

.param lowpower=0
.param tclk={25n*(1 + 3*lowpower)}
.param release={4.7*tclk}
.param first_edge={5.5*tclk + 100p}

* SUPPLIES
vsupply_phase vdd_phase 0 {vdd}
vsupply_bootstrap vdd_bootstrap 0 {vdd}
vsupply_drivers vdd_drivers 0 {vdd}
vsupply_array vdd_array 0 {vdd}

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2 - 200p} {tclk})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
rreset reset_source rst_n 50
vmode mode 0 {lowpower}

* REFERENCES
vrefp refp_source 0 1.3
rrefp refp_source refp 10
crefp refp 0 1n
vrefn refn_source 0 0.5
rrefn refn_source refn 10
crefn refn 0 1n
* vcmi comes from the bias block with its decoupling; 10 ohm and 1 nF stand in for it
vvcmi vcmi_source 0 0.35
rvcmi vcmi_source vcmi 10
cvcmi vcmi 0 1n
* OTA1 holds its summing nodes at its input common mode; sources stand in for the virtual ground
vsump sump_source 0 0.35
rsump sump_source sump 1
vsumn sumn_source 0 0.35
rsumn sumn_source sumn 1

* INPUT STAIRCASE
* Eleven levels from 0.4 to 1.4 V on inp (inn mirrored about 0.9 V), two sampling cycles each, so
* every unit tracks every level once from refp and once from refn. Levels move in phase 2.
vinp inp_source 0 pwl(0 0.4
+ {first_edge + 3.5*tclk} 0.4 {first_edge + 3.5*tclk + 200p} 0.5
+ {first_edge + 7.5*tclk} 0.5 {first_edge + 7.5*tclk + 200p} 0.6
+ {first_edge + 11.5*tclk} 0.6 {first_edge + 11.5*tclk + 200p} 0.7
+ {first_edge + 15.5*tclk} 0.7 {first_edge + 15.5*tclk + 200p} 0.8
+ {first_edge + 19.5*tclk} 0.8 {first_edge + 19.5*tclk + 200p} 0.9
+ {first_edge + 23.5*tclk} 0.9 {first_edge + 23.5*tclk + 200p} 1.0
+ {first_edge + 27.5*tclk} 1.0 {first_edge + 27.5*tclk + 200p} 1.1
+ {first_edge + 31.5*tclk} 1.1 {first_edge + 31.5*tclk + 200p} 1.2
+ {first_edge + 35.5*tclk} 1.2 {first_edge + 35.5*tclk + 200p} 1.3
+ {first_edge + 39.5*tclk} 1.3 {first_edge + 39.5*tclk + 200p} 1.4)
rinp inp_source inp 50
einn inn_source 0 vol='1.8 - v(inp_source)'
rinn inn_source inn 50

* SELECTION
* Units 0 to 3 alternate from refp to refn each cycle, units 4 to 7 the other way. The logic moves
* the selection early in phase 1; a 500 ohm source stands in for its output.
vselect select_a_source 0 pulse(0 {vdd} {first_edge + 3n} 200p 200p {2*tclk - 200p} {4*tclk})
rselect select_a_source select_a 500
vselect_bar select_b_source 0 pulse({vdd} 0 {first_edge + 3n} 200p 200p {2*tclk - 200p} {4*tclk})
rselect_bar select_b_source select_b 500

* BLOCKS
xphase clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd_phase 0 phase_gen
xbootp inp gatep p1d p1db vdd_bootstrap 0 bootstrap
xbootn inn gaten p1d p1db vdd_bootstrap 0 bootstrap
xdriver0 select_a p2d hi0 hin0 lo0 lon0 vdd_drivers 0 dac_driver
xdriver1 select_a p2d hi1 hin1 lo1 lon1 vdd_drivers 0 dac_driver
xdriver2 select_a p2d hi2 hin2 lo2 lon2 vdd_drivers 0 dac_driver
xdriver3 select_a p2d hi3 hin3 lo3 lon3 vdd_drivers 0 dac_driver
xdriver4 select_b p2d hi4 hin4 lo4 lon4 vdd_drivers 0 dac_driver
xdriver5 select_b p2d hi5 hin5 lo5 lon5 vdd_drivers 0 dac_driver
xdriver6 select_b p2d hi6 hin6 lo6 lon6 vdd_drivers 0 dac_driver
xdriver7 select_b p2d hi7 hin7 lo7 lon7 vdd_drivers 0 dac_driver
xdac inp inn gatep gaten refp refn vcmi sump sumn p1 p2
+ hin0 hin1 hin2 hin3 hin4 hin5 hin6 hin7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lon0 lon1 lon2 lon3 lon4 lon5 lon6 lon7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 vdd_array 0 dac_array

* LOADS
* Other blocks and wire on each phase line, about 0.4 pF besides what is here
cp1 p1 0 0.4p
cp1b p1b 0 0.4p
cp1d p1d 0 0.4p
cp1db p1db 0 0.4p
cp2 p2 0 0.4p
cp2b p2b 0 0.4p
cp2d p2d 0 0.4p
cp2db p2db 0 0.4p
cstrobe strobe 0 0.3p
cclk_out clk_out 0 0.1p
crst rst 0 0.2p
* summer x switch on each bootstrapped gate, 200 fF behind it, 30 fF of wire
xsummer_p inp gatep summer_xp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsummer_n inn gaten summer_xn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
csummer_p summer_xp 0 0.2p
csummer_n summer_xn 0 0.2p
cgatep gatep 0 30f
cgaten gaten 0 30f
* 15 fF of wire on each driver output
cwire_hi0 hi0 0 15f
cwire_hi1 hi1 0 15f
cwire_hi2 hi2 0 15f
cwire_hi3 hi3 0 15f
cwire_hi4 hi4 0 15f
cwire_hi5 hi5 0 15f
cwire_hi6 hi6 0 15f
cwire_hi7 hi7 0 15f
cwire_hin0 hin0 0 15f
cwire_hin1 hin1 0 15f
cwire_hin2 hin2 0 15f
cwire_hin3 hin3 0 15f
cwire_hin4 hin4 0 15f
cwire_hin5 hin5 0 15f
cwire_hin6 hin6 0 15f
cwire_hin7 hin7 0 15f
cwire_lo0 lo0 0 15f
cwire_lo1 lo1 0 15f
cwire_lo2 lo2 0 15f
cwire_lo3 lo3 0 15f
cwire_lo4 lo4 0 15f
cwire_lo5 lo5 0 15f
cwire_lo6 lo6 0 15f
cwire_lo7 lo7 0 15f
cwire_lon0 lon0 0 15f
cwire_lon1 lon1 0 15f
cwire_lon2 lon2 0 15f
cwire_lon3 lon3 0 15f
cwire_lon4 lon4 0 15f
cwire_lon5 lon5 0 15f
cwire_lon6 lon6 0 15f
cwire_lon7 lon7 0 15f

* PROBES
* Test currents into unit 0 of each side and into the p-side top plates. Units 1 to 7 and the n-side
* top plates carry none, so each resistance is a difference between two like nodes of the cell.
.param probe=20u
.param probe_top=100u
iprobe_p 0 xdac.bottomp0 {probe}
iprobe_n 0 xdac.bottomn0 {probe}
iprobe_top 0 xdac.topp {probe_top}
vprobe probe_level 0 {probe}
vprobe_top probe_top_level 0 {probe_top}

.tran 10p {first_edge + 44.2*tclk} 0 50p

.control
set num_threads=1
save vdd_phase mode probe_level probe_top_level inp inn gatep gaten sump sumn p1
+ hi0 hin0 lo0 lon0 xdac.topp xdac.topn
+ xdac.bottomp0 xdac.bottomp1 xdac.bottomp2 xdac.bottomp3 xdac.bottomp4 xdac.bottomp5 xdac.bottomp6 xdac.bottomp7
+ xdac.bottomn0 xdac.bottomn1 xdac.bottomn2 xdac.bottomn3 xdac.bottomn4 xdac.bottomn5 xdac.bottomn6 xdac.bottomn7
+ xbootp.off_mid xbootp.top xbootp.control xbootp.bottom
+ vsupply_phase#branch vsupply_bootstrap#branch vsupply_drivers#branch vsupply_array#branch
run
meas tran vsup find v(vdd_phase) at=2e-9 > /dev/null
let lowpower = v(mode)[0]
let probe = v(probe_level)[0]
let probe_top = v(probe_top_level)[0]
let tclk = 25e-9*(1 + 3*lowpower)
let first_edge = 5.5*tclk + 100e-12

* ON-RESISTANCE AND TRACKING
* Cycle c has phase 1 from first_edge + 2c tclk and phase 2 from first_edge + (2c + 1) tclk; each
* is read 100 ps before the clk edge that ends it. Cycles 2 to 19 hold inputs from 0.5 to 1.3 V.
let unit_p = v(xdac.bottomp0) - v(xdac.bottomp1)
let unit_n = v(xdac.bottomn0) - v(xdac.bottomn1)
let top_pair = v(xdac.topp) - v(xdac.topn)
let top_sum = v(xdac.topp) - v(sump) - v(xdac.topn) + v(sumn)
let boost_p = v(gatep) - v(inp)
let boost_n = v(gaten) - v(inn)
foreach unit 1 2 3 4 5 6 7
  let track_p{$unit} = v(xdac.bottomp{$unit}) - v(inp)
  let track_n{$unit} = v(xdac.bottomn{$unit}) - v(inn)
end
let ron_input = 0
let ron_refp = 0
let ron_refn = 0
let ron_top_p1 = 0
let ron_top_p2 = 0
let track = 0
let boost_min = 10
let boost_max = 0
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  let end_1 = first_edge + (2*$cycle + 1)*tclk - 100e-12
  let end_2 = first_edge + (2*$cycle + 2)*tclk - 100e-12
  meas tran input_p_{$cycle} find unit_p at=$&end_1 > /dev/null
  meas tran input_n_{$cycle} find unit_n at=$&end_1 > /dev/null
  meas tran top_1_{$cycle} find top_pair at=$&end_1 > /dev/null
  meas tran boost_p_{$cycle} find boost_p at=$&end_1 > /dev/null
  meas tran boost_n_{$cycle} find boost_n at=$&end_1 > /dev/null
  meas tran ref_p_{$cycle} find unit_p at=$&end_2 > /dev/null
  meas tran ref_n_{$cycle} find unit_n at=$&end_2 > /dev/null
  meas tran top_2_{$cycle} find top_sum at=$&end_2 > /dev/null
  let value = max(input_p_{$cycle}, input_n_{$cycle})/probe
  if value > ron_input
    let ron_input = value
  end
  let value = top_1_{$cycle}/probe_top
  if value > ron_top_p1
    let ron_top_p1 = value
  end
  let value = top_2_{$cycle}/probe_top
  if value > ron_top_p2
    let ron_top_p2 = value
  end
  let value = min(boost_p_{$cycle}, boost_n_{$cycle})
  if value < boost_min
    let boost_min = value
  end
  let value = max(boost_p_{$cycle}, boost_n_{$cycle})
  if value > boost_max
    let boost_max = value
  end
  * even cycles select refp on the p side and refn on the n side in units 0 to 3
  let even = 1 - 2*($cycle/2 - floor($cycle/2))
  let value_p = ref_p_{$cycle}/probe
  let value_n = ref_n_{$cycle}/probe
  if even > 0
    let refp_value = value_p
    let refn_value = value_n
  else
    let refp_value = value_n
    let refn_value = value_p
  end
  if refp_value > ron_refp
    let ron_refp = refp_value
  end
  if refn_value > ron_refn
    let ron_refn = refn_value
  end
  if $cycle >= 2
    if $cycle <= 19
      foreach unit 1 2 3 4 5 6 7
        meas tran track_p_{$cycle}_{$unit} find track_p{$unit} at=$&end_1 > /dev/null
        meas tran track_n_{$cycle}_{$unit} find track_n{$unit} at=$&end_1 > /dev/null
        let value = max(abs(track_p_{$cycle}_{$unit}), abs(track_n_{$cycle}_{$unit}))
        if value > track
          let track = value
        end
      end
    end
  end
end
echo "ron_input_ohm = $&ron_input"
echo "ron_refp_ohm = $&ron_refp"
echo "ron_refn_ohm = $&ron_refn"
echo "ron_top_ohm = $&ron_top_p2"
echo "ron_vcmi_ohm = $&ron_top_p1"
let track_error_mv = track*1000
echo "track_error_mv = $&track_error_mv"
echo "boost_min_v = $&boost_min"
echo "boost_max_v = $&boost_max"

* BOOTSTRAP STRESS
* The series off device holds the boosted gate; its drain-source voltage is the one a standard
* bootstrap leaves above 1.8 V.
let stress_from = first_edge + 2*tclk
let stress_to = first_edge + 44*tclk
let off_stress = v(gatep) - v(xbootp.off_mid)
let connect_stress = v(xbootp.top) - v(xbootp.control)
let capacitor_stress = v(xbootp.top) - v(xbootp.bottom)
meas tran off_vds max off_stress from=$&stress_from to=$&stress_to > /dev/null
meas tran connect_vsg max connect_stress from=$&stress_from to=$&stress_to > /dev/null
meas tran capacitor_v max capacitor_stress from=$&stress_from to=$&stress_to > /dev/null
echo "bootstrap_off_vds_max_v = $&off_vds"
echo "bootstrap_connect_vsg_max_v = $&connect_vsg"
echo "bootstrap_capacitor_max_v = $&capacitor_v"

* INPUT AGAINST REFERENCE SWITCHES
* The bootstrapped gate must be below 10% of vdd before a reference gate starts to turn on
* (hi, lo past 10%; hin, lon past 90%), and the reverse at the end of phase 2.
let low = 0.1*vsup
let high = 0.9*vsup
let gap_input_ref = 1000
foreach cycle 4 5
  let edge_a = first_edge + (2*$cycle + 1)*tclk - tclk/4
  let edge_b = first_edge + (2*$cycle + 2)*tclk - tclk/4
  if $cycle = 4
    set lines_low = ( hi0 )
    set lines_high = ( hin0 )
  else
    set lines_low = ( lo0 )
    set lines_high = ( lon0 )
  end
  foreach gate gatep gaten
    meas tran off_{$gate}_{$cycle} when v($gate)=$&low fall=1 td=$&edge_a > /dev/null
    meas tran on_{$gate}_{$cycle} when v($gate)=$&low rise=1 td=$&edge_b > /dev/null
  end
  foreach line $lines_low
    meas tran on_{$line}_{$cycle} when v($line)=$&low rise=1 td=$&edge_a > /dev/null
    meas tran off_{$line}_{$cycle} when v($line)=$&low fall=1 td=$&edge_b > /dev/null
  end
  foreach line $lines_high
    meas tran on_{$line}_{$cycle} when v($line)=$&high fall=1 td=$&edge_a > /dev/null
    meas tran off_{$line}_{$cycle} when v($line)=$&high rise=1 td=$&edge_b > /dev/null
  end
  foreach gate gatep gaten
    foreach line $lines_low $lines_high
      let value = (on_{$line}_{$cycle} - off_{$gate}_{$cycle})*1e9
      if value < gap_input_ref
        let gap_input_ref = value
      end
      let value = (on_{$gate}_{$cycle} - off_{$line}_{$cycle})*1e9
      if value < gap_input_ref
        let gap_input_ref = value
      end
    end
  end
end
echo "gap_input_ref_ns = $&gap_input_ref"

* BOTTOM-PLATE SAMPLING
* The top-plate switch must be off (p1 under 10% of vdd) while the input switches are still fully
* on (boosted gate more than 1 V above the input).
let sample_order = 1000
foreach cycle 4 5
  let edge_a = first_edge + (2*$cycle + 1)*tclk - tclk/4
  meas tran top_off_{$cycle} when v(p1)=$&low fall=1 td=$&edge_a > /dev/null
  * A gate that never has 1 V of drive reads as off at edge_a, before p1 falls, so the row fails;
  * these two measures are the bench's may_fail.
  let input_p_off_{$cycle} = edge_a
  let input_n_off_{$cycle} = edge_a
  meas tran input_p_off_{$cycle} when boost_p=1 fall=1 td=$&edge_a > /dev/null
  meas tran input_n_off_{$cycle} when boost_n=1 fall=1 td=$&edge_a > /dev/null
  let value = (min(input_p_off_{$cycle}, input_n_off_{$cycle}) - top_off_{$cycle})*1e9
  if value < sample_order
    let sample_order = value
  end
end
echo "sample_order_ns = $&sample_order"

* SUPPLY
let average_from = first_edge + 4*tclk
let average_to = first_edge + 12*tclk
meas tran current_phase avg vsupply_phase#branch from=$&average_from to=$&average_to > /dev/null
meas tran current_bootstrap avg vsupply_bootstrap#branch from=$&average_from to=$&average_to > /dev/null
meas tran current_drivers avg vsupply_drivers#branch from=$&average_from to=$&average_to > /dev/null
meas tran current_array avg vsupply_array#branch from=$&average_from to=$&average_to > /dev/null
let idd_phase_gen_ua = -current_phase*1e6
let idd_bootstrap_ua = -current_bootstrap*1e6
let idd_dac_driver_ua = -current_drivers*1e6
let idd_dac_array_ua = -current_array*1e6
let idd_clocking_ua = idd_phase_gen_ua + idd_bootstrap_ua + idd_dac_driver_ua + idd_dac_array_ua
echo "idd_phase_gen_ua = $&idd_phase_gen_ua"
echo "idd_bootstrap_ua = $&idd_bootstrap_ua"
echo "idd_dac_driver_ua = $&idd_dac_driver_ua"
echo "idd_dac_array_ua = $&idd_dac_array_ua"
echo "idd_clocking_ua = $&idd_clocking_ua"
.endc
.end
