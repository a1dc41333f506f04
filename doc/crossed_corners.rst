Crossed corners
===============

We run the shortest bench of each block once at the corner crossings that the specification's
ranges allow and the named corners leave out, outside CI: ``make crossed`` runs
``crossed/run_crossed.py`` on ``crossed/shimra_crossed.toml`` (kind models, schematics with
estimated wire loads and the DAC array from its extracted layout, nominal devices: no mismatch
samples, fast mode). Pass or fail is signoff's status of each run; the worst figure over the
run's modes is shown. This file is written by the script.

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
settle                     at most 20                   ns     11.703     11.668      9.7671         8.8646       12.684       
settle_step                at least 0.52, at most 0.55  V      0.54114    0.54121     0.54368        0.54329      0.5409       
ota_headroom               at least 0.05                V      0.10386    0.11254     0.057906       0.068178     0.052582     
bias_headroom              at least 0.05                V      0.20265    0.28264     0.18947        0.19855      0.31269      
ota1_gain                  at least 60                  dB     67.339     66.823      65.153         61.999       64.706       
ota2_gain                  at least 60                  dB     67.339     66.823      65.153         61.999       64.706       
phase_gaps                 at least 0.3                 ns     0.5458     0.5434      0.6299         0.5135       0.4231       
phase_start                at least 1, at most 1        count  1          1           1              1            1            
phase_edges                at most 0.5                  ns     0.39008    0.30372     0.38735        0.29781      0.26716      
phase_delay_p1             at least 0.3                 ns     0.6032     0.5594      0.6581         0.5586       0.478        
phase_delay_p2             at least 0.3                 ns     0.5976     0.5531      0.6517         0.552        0.4721       
strobe_in_phase1           at least 0                   ns     0.2253     0.222       0.2807         0.1789       0.1572       
clk_out_after_transfer     at least 0.3                 ns     0.9293     0.8082      0.9968         0.7284       0.606        
quantizer_thresholds       at most 0.05                 V      -          -           1 FAIL         -            0.039645     
switch_on_resistance       at most 1000                 ohm    198.77     236.71      281.58         308.48       243.46       
switch_on_resistance_refp  at most 1000                 ohm    586.05     406.32      555.51         515.62       521.43       
switch_on_resistance_refn  at most 1000                 ohm    299.21     373.13      389.45         372.83       289.45       
switch_on_resistance_top   at most 150                  ohm    61.715     72.01       74.862         86.376       74.87        
switch_on_resistance_vcmi  at most 1000                 ohm    187.64     219.96      228.73         263.22       227.18       
unit_tracking              at most 0.8                  mV     0.0002396  0.00028762  0.00025362     0.00026807   0.00028638   
input_reference_gap        at least 0.3                 ns     1.2768     1.0569      1.3317         1.0027       0.8519       
bottom_plate_order         at least 0                   ns     0.7509     0.6684      0.7905         0.6049       0.5421       
=========================  ===========================  =====  =========  ==========  =============  ===========  =============

Failures:

- quantizer_thresholds at ss_cold_rclow: 1 V against at most 0.05 (missed on the schematic); signoff: 1 V (at most 0.05) at ss_cold_rclow

CPU minutes per bench, over its corners: ota_op 0.3, phase_gaps 2.3, switches 12.8, settle 6.4, quantizer 14.6.

CPU time of the runs: 36.3 minutes (user and system, signoff and ngspice).
