OTA slew for the model, phase-2 configurations, both modes
* Template of analysis/block_figures.py, which puts the run's header and cells in place of the
* markers.
.include @HEADER@
.include @NETLIST@
.include @PHASE2@
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vlowpower lowpower 0 0
vhigh high 0 {vdd}
vlow low 0 0

* SLEW
* Plates step in 0.1 ns: 1 V differential on C_s, a full-scale input against the opposite
* reference, and 0.3 V on C_s2; each output moves about 0.8 V and 0.6 V differential. C_s's
* plates stay at or under 0.9 V, which its nfet switches pass.
vstep1p step1p 0 pwl(0 0.9 5n 0.9 5.1n 0.4)
vstep1n step1n 0 pwl(0 0.4 5n 0.4 5.1n 0.9)
xslew1 s1p s1n s1p s1n vdd vss lowpower high low step1p step1n phase2_ota1
vstep3p step3p 0 pwl(0 0.9 5n 0.9 5.1n 1.05)
vstep3n step3n 0 pwl(0 0.9 5n 0.9 5.1n 0.75)
xslew3 s3p s3n s3p s3n vdd vss lowpower high low step3p step3n phase2_ota2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  if $mode eq 0
    set name = fast
    set stop = 100
    alter vlowpower dc=0
  else
    set name = lowpower
    set stop = 150
    alter vlowpower dc=$&supply
  end
  * SLEW
  * 20% to 70% of the differential output's move, which the OTA covers slewing. Each mode runs
  * until its output has settled at ss_cold, where OTA1 in fast mode still moved 2.9 mV in the
  * last 5 ns of 40 and 0.85 mV of 60 (0.07 mV of 100); 25 ns fast and 55 ns low power suffice at tt.
  tran 100p {$stop}n 0 100p
  foreach k 1 3
    let moved = v(s{$k}p) - v(s{$k}n)
    meas tran start find moved at=4.9n
    let last = ($stop - 0.1)*1e-9
    meas tran final find moved at=$&last
    let earlier = ($stop - 5.1)*1e-9
    meas tran before find moved at=$&earlier
    let span = final - start
    let drift = abs(final - before)
    let at20 = start + 0.2*span
    let at70 = start + 0.7*span
    meas tran t20 when moved=$&at20 td=5n cross=1
    meas tran t70 when moved=$&at70 td=5n cross=1
    let slew = abs(0.5*span/(t70 - t20))
    echo "ota{$k}_{$name}_slew_v_per_s = $&slew"
    echo "ota{$k}_{$name}_step_v = $&span"
    echo "ota{$k}_{$name}_drift_v = $&drift"
  end
  destroy all
end
.endc
.end
