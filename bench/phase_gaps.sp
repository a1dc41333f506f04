* phase generator: non-overlap gaps at both edges, delayed phases, strobe, start after reset
.include ../spice/phase_gen.spice

.param lowpower=0
.param tclk={25n*(1 + 3*lowpower)}
.param release={4.7*tclk}

* SOURCES
* Clock rises at (k + 1/2) tclk. Reset is released while clk is high, so a divider that starts on
* release instead of on the next rising edge shows up as first_phase1_edge = 0.
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2 - 200p} {tclk})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
rreset reset_source rst_n 50
vmode mode 0 {lowpower}
.tran 10p {13.7*tclk} 0 20p

xphase clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out rst vdd 0 phase_gen

* LOADS
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1d p1d 0 0.5p
cp1db p1db 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2d p2d 0 0.5p
cp2db p2db 0 0.5p
cstrobe strobe 0 0.3p
cclk_out clk_out 0 0.1p
crst rst 0 0.2p

.control
set num_threads=1
save vdd clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_out mode vsupply#branch
run
meas tran vsup find v(vdd) at=2e-9 > /dev/null
let lowpower = v(mode)[0]
let tclk = 25e-9*(1 + 3*lowpower)
let release = 4.7*tclk
let first_edge = 5.5*tclk + 100e-12
let low = 0.1*vsup
let high = 0.9*vsup
let half = 0.5*vsup

* RESET HOLDS PHASE 2, PHASE 1 ON THE FIRST RISING EDGE
let hold_from = 2*tclk
meas tran p1_reset_max max v(p1) from=$&hold_from to=$&release > /dev/null
meas tran p2_reset_min min v(p2) from=$&hold_from to=$&release > /dev/null
meas tran p1_first when v(p1)=$&half rise=1 > /dev/null
let first_phase1_edge = 1 + floor((p1_first - first_edge)/tclk)
echo "first_phase1_edge = $&first_phase1_edge"
let start_delay_ns = (p1_first - first_edge)*1e9
echo "phase1_start_delay_ns = $&start_delay_ns"
echo "p1_reset_max_v = $&p1_reset_max"
echo "p2_reset_min_v = $&p2_reset_min"

* GAPS
* A line is off below 10% of vdd (true phases) or above 90% (complements) and on past the same
* level, so a gap is the time during which both switches are certainly open.
let gap_min = 1000
let clk_out_after_p2d = 1000
foreach first p1 p1b p1d p1db
  foreach second p2 p2b p2d p2db
    let gap_{$first}_{$second} = 1000
  end
end
foreach cycle 1 2 3
  let edge_a = first_edge + (2*$cycle + 1)*tclk - tclk/4
  let edge_b = first_edge + (2*$cycle + 2)*tclk - tclk/4
  foreach line p1 p1d
    meas tran a_off_{$line}_{$cycle} when v($line)=$&low fall=1 td=$&edge_a > /dev/null
    meas tran b_on_{$line}_{$cycle} when v($line)=$&low rise=1 td=$&edge_b > /dev/null
  end
  foreach line p2 p2d
    meas tran a_on_{$line}_{$cycle} when v($line)=$&low rise=1 td=$&edge_a > /dev/null
    meas tran b_off_{$line}_{$cycle} when v($line)=$&low fall=1 td=$&edge_b > /dev/null
  end
  foreach line p1b p1db
    meas tran a_off_{$line}_{$cycle} when v($line)=$&high rise=1 td=$&edge_a > /dev/null
    meas tran b_on_{$line}_{$cycle} when v($line)=$&high fall=1 td=$&edge_b > /dev/null
  end
  foreach line p2b p2db
    meas tran a_on_{$line}_{$cycle} when v($line)=$&high fall=1 td=$&edge_a > /dev/null
    meas tran b_off_{$line}_{$cycle} when v($line)=$&high rise=1 td=$&edge_b > /dev/null
  end
  meas tran clock_out_on_{$cycle} when v(clk_out)=$&low rise=1 td=$&edge_b > /dev/null
  let value = (clock_out_on_{$cycle} - b_off_p2d_{$cycle})*1e9
  if value < clk_out_after_p2d
    let clk_out_after_p2d = value
  end
  foreach first p1 p1b p1d p1db
    foreach second p2 p2b p2d p2db
      let least = gap_{$first}_{$second}
      let gap = (a_on_{$second}_{$cycle} - a_off_{$first}_{$cycle})*1e9
      if gap < least
        let least = gap
      end
      let gap = (b_on_{$first}_{$cycle} - b_off_{$second}_{$cycle})*1e9
      if gap < least
        let least = gap
      end
      let gap_{$first}_{$second} = least
    end
  end
end
foreach first p1 p1b p1d p1db
  foreach second p2 p2b p2d p2db
    let gap = gap_{$first}_{$second}
    echo "gap_{$first}_{$second}_ns = $&gap"
    if gap < gap_min
      let gap_min = gap
    end
  end
end
echo "gap_min_ns = $&gap_min"
echo "clk_out_after_p2d_ns = $&clk_out_after_p2d"

* DELAYED PHASES AND EDGES
let edge_a = first_edge + 3*tclk - tclk/4
let edge_b = first_edge + 4*tclk - tclk/4
meas tran p1_fall when v(p1)=$&half fall=1 td=$&edge_a > /dev/null
meas tran p1d_fall when v(p1d)=$&half fall=1 td=$&edge_a > /dev/null
meas tran p2_fall when v(p2)=$&half fall=1 td=$&edge_b > /dev/null
meas tran p2d_fall when v(p2d)=$&half fall=1 td=$&edge_b > /dev/null
let delay_p1_p1d = (p1d_fall - p1_fall)*1e9
let delay_p2_p2d = (p2d_fall - p2_fall)*1e9
echo "delay_p1_p1d_ns = $&delay_p1_p1d"
echo "delay_p2_p2d_ns = $&delay_p2_p2d"
let edge_max = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran rise_{$line} trig v($line) val=$&low rise=1 td=$&edge_a targ v($line) val=$&high rise=1 td=$&edge_a > /dev/null
  meas tran fall_{$line} trig v($line) val=$&high fall=1 td=$&edge_a targ v($line) val=$&low fall=1 td=$&edge_a > /dev/null
  let edge = rise_{$line}
  if edge > edge_max
    let edge_max = edge
  end
  let edge = fall_{$line}
  if edge > edge_max
    let edge_max = edge
  end
end
let edge_max_ns = edge_max*1e9
echo "edge_max_ns = $&edge_max_ns"

* STROBE AND OUTPUT CLOCK
let phase1_start = first_edge + 2*tclk - tclk/4
let clock_fall_at = first_edge + 2.5*tclk
meas tran strobe_rise when v(strobe)=$&half rise=1 td=$&phase1_start > /dev/null
meas tran strobe_fall when v(strobe)=$&half fall=1 td=$&phase1_start > /dev/null
meas tran p1_end when v(p1)=$&half fall=1 td=$&phase1_start > /dev/null
meas tran p1_begin when v(p1)=$&half rise=1 td=$&phase1_start > /dev/null
meas tran clk_out_rise when v(clk_out)=$&half rise=1 td=$&phase1_start > /dev/null
let phase2_from = first_edge + 3.5*tclk
let phase2_to = first_edge + 4*tclk
meas tran strobe_phase2_max max v(strobe) from=$&phase2_from to=$&phase2_to > /dev/null
let strobe_delay_ns = (strobe_rise - clock_fall_at)*1e9
let strobe_advance_ns = (p1_end - strobe_fall)*1e9
let clk_out_advance_ns = (p1_begin - clk_out_rise)*1e9
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_advance_ns = $&strobe_advance_ns"
echo "strobe_phase2_max_v = $&strobe_phase2_max"
echo "clk_out_advance_ns = $&clk_out_advance_ns"

* SUPPLY
let average_from = first_edge + 2*tclk
let average_to = first_edge + 6*tclk
meas tran supply_current avg vsupply#branch from=$&average_from to=$&average_to > /dev/null
let idd_phase_gen_ua = -supply_current*1e6
echo "idd_phase_gen_ua = $&idd_phase_gen_ua"
.endc
.end
