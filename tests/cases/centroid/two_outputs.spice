* two outputs of four pmos_finger in series, for the centroid check's netlist case
.subckt two_outputs out1 out2 pf vdd
xoutput1_1 output1_1_1 pf vdd vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
xoutput1_2 output1_1_2 pf output1_1_1 vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
xoutput1_3 output1_1_3 pf output1_1_2 vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
xoutput1_4 out1 pf output1_1_3 vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
xoutput2_1 output2_1_1 pf vdd vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
xoutput2_2 output2_1_2 pf output2_1_1 vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
xoutput2_3 output2_1_3 pf output2_1_2 vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
xoutput2_4 out2 pf output2_1_3 vdd sg13_lv_pmos w=1.0u l=10.0u ng=1
.ends
