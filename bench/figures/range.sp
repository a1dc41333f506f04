OTA output range for the model: open-loop gain against differential output, both modes
* Template of analysis/block_figures.py, which puts the run's header and cells in place of the
* markers.
.include @HEADER@
.include @NETLIST@
.include @RANGECELLS@
.csparam supply={vdd}

* The phase-2 configurations with their C_s plates at rest, in copies that the script writes with
* a linear source in each level shift: it adds split/2 to one and takes it from the other, so one
* DC sweep sets the differential output. The gain at each step is the change of output over the
* change of input at the OTA's pins, which moves by microvolts, so the sweep runs at a tight
* vntol. The script finds where the gain halves. Under signoff's HSPICE compatibility each DC
* point costs about 0.8 s, so the sweep takes 0.1 V steps and skips the flat part. The transient
* decks keep plain shifts: with these sources a transient stopped at its first point.
vdd vdd 0 {vdd}
vss vss 0 0
vlowpower lowpower 0 0
vhigh high 0 {vdd}
vlow low 0 0
vplate plate 0 0.65
vsplit split 0 0
xrange1 o1p o1n o1p o1n vdd vss lowpower high low plate plate split range_ota1
xrange3 o3p o3n o3p o3n vdd vss lowpower high low plate plate split range_ota2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option reltol=1e-4 vntol=1e-9
foreach mode 0 1
  if $mode eq 0
    set name = fast
    alter vlowpower dc=0
  else
    set name = lowpower
    alter vlowpower dc=$&supply
  end
  dc vsplit 0 0.05 0.05
  let out1 = v(o1p) - v(o1n)
  let in1 = v(xrange1.inp) - v(xrange1.inn)
  let out3 = v(o3p) - v(o3n)
  let in3 = v(xrange3.inp) - v(xrange3.inn)
  wrdata zero_{$name}.txt out1 in1 out3 in3
  destroy all
  dc vsplit @FROM@ @TOP@ 0.1
  let out1 = v(o1p) - v(o1n)
  let in1 = v(xrange1.inp) - v(xrange1.inn)
  let out3 = v(o3p) - v(o3n)
  let in3 = v(xrange3.inp) - v(xrange3.inn)
  wrdata range_{$name}.txt out1 in1 out3 in3
  destroy all
end
.endc
.end
