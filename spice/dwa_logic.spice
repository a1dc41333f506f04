.subckt dwa_logic strobe dither_en dwa_en rst_n clk_out level0 level1 level2 level3 level4 level5 level6 level7
+ select0 select1 select2 select3 select4 select5 select6 select7 code0 code1 code2 code3
+ ditherhi0 ditherhi1 ditherlo0 ditherlo1
+ rotation0 rotation1 rotation2 rotation3 rotation4 rotation5 rotation6 rotation7

* BRIDGES AND LOGIC
* d_cosim takes the first node of a vector as its top bit
alogicin [strobe dither_en dwa_en rst_n clk_out level7 level6 level5 level4 level3 level2 level1 level0]
+ [logic12 logic11 logic10 logic9 logic8 logic7 logic6 logic5 logic4 logic3 logic2 logic1 logic0] logic_in
alogic [logic12 logic11 logic10 logic9 logic8 logic7 logic6 logic5 logic4 logic3 logic2 logic1 logic0]
+ [early23 early22 early21 early20 early19 early18 early17 early16 early15 early14 early13 early12
+ early11 early10 early9 early8 early7 early6 early5 early4 early3 early2 early1 early0] dwa_cosim
adelay0 early0 out0 logic_delay
adelay1 early1 out1 logic_delay
adelay2 early2 out2 logic_delay
adelay3 early3 out3 logic_delay
adelay4 early4 out4 logic_delay
adelay5 early5 out5 logic_delay
adelay6 early6 out6 logic_delay
adelay7 early7 out7 logic_delay
adelay8 early8 out8 logic_delay
adelay9 early9 out9 logic_delay
adelay10 early10 out10 logic_delay
adelay11 early11 out11 logic_delay
adelay12 early12 out12 logic_delay
adelay13 early13 out13 logic_delay
adelay14 early14 out14 logic_delay
adelay15 early15 out15 logic_delay
adelay16 early16 out16 logic_delay
adelay17 early17 out17 logic_delay
adelay18 early18 out18 logic_delay
adelay19 early19 out19 logic_delay
adelay20 early20 out20 logic_delay
adelay21 early21 out21 logic_delay
adelay22 early22 out22 logic_delay
adelay23 early23 out23 logic_delay
alogicout [out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ out16 out17 out18 out19 out20 out21 out22 out23]
+ [select0 select1 select2 select3 select4 select5 select6 select7 code0 code1 code2 code3
+ ditherhi0 ditherhi1 ditherlo0 ditherlo1
+ rotation0 rotation1 rotation2 rotation3 rotation4 rotation5 rotation6 rotation7] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
* Keep d_cosim's own delay at 1 ps: with a longer one it drops an output change when two inputs
* change inside one time step. The buffers carry the logic's delay instead.
.model dwa_cosim d_cosim simulation="$ROOT/build/cosim/dwa_cosim.so" delay=1p
* the flow's slow-corner decision_ns, 4.70 ns routed, rounded up
.model logic_delay d_buffer(rise_delay=4.7n fall_delay=4.7n input_load=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.ends dwa_logic
