Crossed corners
===============

We run the shortest bench of each block once at the corner crossings that the specification's
ranges allow and the named corners leave out, outside CI: ``make crossed`` runs
``crossed/run_crossed.py`` on ``crossed/shimra_crossed.toml`` (kind models, schematics with
estimated wire loads, nominal devices: no mismatch samples, fast mode). Pass or fail is signoff's status of
each run; the worst figure over the run's modes is shown. This file is written by the script.

Corners:

- sf_cold: sf, 1.71 V, -40 C, resistors high, capacitors high
- fs_cold: fs, 1.71 V, -40 C, resistors high, capacitors high
- ss_cold_rclow: ss, 1.71 V, -40 C, resistors low, capacitors low
- ff_hot_1v71: ff, 1.71 V, 85 C, resistors low, capacitors low
- ff_hot_rchigh: ff, 1.89 V, 85 C, resistors high, capacitors high

Runs: ota_op (sf_cold, fs_cold, ss_cold_rclow, ff_hot_1v71, ff_hot_rchigh), phase_gaps (sf_cold, fs_cold, ss_cold_rclow, ff_hot_1v71, ff_hot_rchigh), switches (sf_cold, fs_cold, ss_cold_rclow, ff_hot_1v71, ff_hot_rchigh), settle (sf_cold, fs_cold, ss_cold_rclow, ff_hot_1v71, ff_hot_rchigh), quantizer (ss_cold_rclow, ff_hot_rchigh).

=========================  ===========================  =====  =========  ==========  =============  ===========  =============
Row                        Limit                        Unit   sf_cold    fs_cold     ss_cold_rclow  ff_hot_1v71  ff_hot_rchigh
=========================  ===========================  =====  =========  ==========  =============  ===========  =============
settle                     at most 20                   ns     10.048     9.9503      7.8126         7.1154       11.462       
settle_step                at least 0.62, at most 0.66  V      0.63909    0.63923     0.63892        0.63849      0.63881      
ota_headroom               at least 0.05                V      none FAIL  none FAIL   none FAIL      none FAIL    none FAIL    
bias_headroom              at least 0.05                V      none FAIL  none FAIL   none FAIL      none FAIL    none FAIL    
ota1_gain                  at least 60                  dB     none FAIL  none FAIL   none FAIL      none FAIL    none FAIL    
ota2_gain                  at least 60                  dB     none FAIL  none FAIL   none FAIL      none FAIL    none FAIL    
phase_gaps                 at least 0.3                 ns     0.5458     0.5434      0.6299         0.5135       0.4231       
phase_start                at least 1, at most 1        count  1          1           1              1            1            
phase_edges                at most 0.5                  ns     0.39008    0.30372     0.38735        0.29781      0.26716      
phase_delay_p1             at least 0.3                 ns     0.6032     0.5594      0.6581         0.5586       0.478        
phase_delay_p2             at least 0.3                 ns     0.5976     0.5531      0.6517         0.552        0.4721       
strobe_in_phase1           at least 0                   ns     0.2253     0.222       0.2807         0.1789       0.1572       
clk_out_after_transfer     at least 0.3                 ns     0.9293     0.8082      0.9968         0.7284       0.606        
quantizer_thresholds       at most 0.05                 V      -          -           none FAIL      -            0.034        
switch_on_resistance       at most 1000                 ohm    174.99     202.21      223.01         257.84       221.85       
switch_on_resistance_refp  at most 1000                 ohm    559.02     387.76      526.04         494.89       500.2        
switch_on_resistance_refn  at most 1000                 ohm    299.17     373.07      389.38         372.8        289.44       
switch_on_resistance_top   at most 150                  ohm    60.357     68.988      71.607         91.149       78.434       
switch_on_resistance_vcmi  at most 1000                 ohm    187.64     219.96      228.73         263.22       227.18       
unit_tracking              at most 0.8                  mV     0.00021    0.00024542  0.00020161     0.00022159   0.00025754   
input_reference_gap        at least 0.3                 ns     1.3672     1.1782      1.4547         1.1098       0.9376       
bottom_plate_order         at least 0                   ns     0.7404     0.6577      0.7885         0.6036       0.5252       
=========================  ===========================  =====  =========  ==========  =============  ===========  =============

Failures:

- ota_headroom at sf_cold: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at sf_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_sf_cold/spec/ota_op/sf_cold_lowpower_0/run.log
- ota_headroom at fs_cold: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at fs_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_fs_cold/spec/ota_op/fs_cold_lowpower_0/run.log
- ota_headroom at ss_cold_rclow: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at ss_cold_rclow lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ss_cold_rclow/spec/ota_op/ss_cold_rclow_lowpower_0/run.log
- ota_headroom at ff_hot_1v71: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_1v71 lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_1v71/spec/ota_op/ff_hot_1v71_lowpower_0/run.log
- ota_headroom at ff_hot_rchigh: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_rchigh lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_rchigh/spec/ota_op/ff_hot_rchigh_lowpower_0/run.log
- bias_headroom at sf_cold: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at sf_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_sf_cold/spec/ota_op/sf_cold_lowpower_0/run.log
- bias_headroom at fs_cold: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at fs_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_fs_cold/spec/ota_op/fs_cold_lowpower_0/run.log
- bias_headroom at ss_cold_rclow: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at ss_cold_rclow lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ss_cold_rclow/spec/ota_op/ss_cold_rclow_lowpower_0/run.log
- bias_headroom at ff_hot_1v71: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_1v71 lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_1v71/spec/ota_op/ff_hot_1v71_lowpower_0/run.log
- bias_headroom at ff_hot_rchigh: no figure V against at least 0.05 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_rchigh lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_rchigh/spec/ota_op/ff_hot_rchigh_lowpower_0/run.log
- ota1_gain at sf_cold: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at sf_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_sf_cold/spec/ota_op/sf_cold_lowpower_0/run.log
- ota1_gain at fs_cold: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at fs_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_fs_cold/spec/ota_op/fs_cold_lowpower_0/run.log
- ota1_gain at ss_cold_rclow: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at ss_cold_rclow lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ss_cold_rclow/spec/ota_op/ss_cold_rclow_lowpower_0/run.log
- ota1_gain at ff_hot_1v71: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_1v71 lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_1v71/spec/ota_op/ff_hot_1v71_lowpower_0/run.log
- ota1_gain at ff_hot_rchigh: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_rchigh lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_rchigh/spec/ota_op/ff_hot_rchigh_lowpower_0/run.log
- ota2_gain at sf_cold: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at sf_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_sf_cold/spec/ota_op/sf_cold_lowpower_0/run.log
- ota2_gain at fs_cold: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at fs_cold lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_fs_cold/spec/ota_op/fs_cold_lowpower_0/run.log
- ota2_gain at ss_cold_rclow: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at ss_cold_rclow lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ss_cold_rclow/spec/ota_op/ss_cold_rclow_lowpower_0/run.log
- ota2_gain at ff_hot_1v71: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_1v71 lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_1v71/spec/ota_op/ff_hot_1v71_lowpower_0/run.log
- ota2_gain at ff_hot_rchigh: no figure dB against at least 60 (not measured); signoff: 1 of 1 runs gave no value: at ff_hot_rchigh lowpower=0, ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'., noise simulation(s) aborted and 3 more; see build/crossed/ota_op_ff_hot_rchigh/spec/ota_op/ff_hot_rchigh_lowpower_0/run.log
- quantizer_thresholds at ss_cold_rclow: no figure V against at most 0.05 (not measured); signoff: 1 of 1 runs gave no value: at ss_cold_rclow, ngspice: Error: RHS "first_0" invalid, Error: RHS "last_0" invalid and 6 more; see build/crossed/quantizer_ss_cold_rclow/spec/quantizer/ss_cold_rclow/run.log

CPU minutes per bench, over its corners: ota_op 0.2, phase_gaps 2.4, switches 14.0, settle 6.0, quantizer 15.3.

CPU time of the runs: 37.9 minutes (user and system, signoff and ngspice).
