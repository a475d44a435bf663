* mikshape top level

.subckt mikshape VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N DWA_EN DWA_MODE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID

* analog core
XCORE VDD VSS VINP VINN VREFP VREFN VCM
+ TRK1 TOP1 AMP UP1_0 UP1_1 UP1_2 UP1_3 UP1_4 UP1_5 UP1_6 DN1_0 DN1_1 DN1_2 DN1_3 DN1_4 DN1_5 DN1_6
+ CLKC1 C1P C1N
+ TRK2 TOP2 UP2_0 UP2_1 UP2_2 UP2_3 UP2_4 UP2_5 UP2_6 DN2_0 DN2_1 DN2_2 DN2_3 DN2_4 DN2_5 DN2_6
+ CLKC2 C2P C2N mikshape_core

* control logic, co-simulated in Icarus
ACTLIN [CLK RST_N DWA_EN DWA_MODE C1P C2P] [d_clk d_rst_n d_dwa_en d_dwa_mode d_c1 d_c2] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ACTL [d_clk d_rst_n d_dwa_en d_dwa_mode d_c1 d_c2]
+ [d_top1 d_trk1 d_up1_6 d_up1_5 d_up1_4 d_up1_3 d_up1_2 d_up1_1 d_up1_0 d_dn1_6 d_dn1_5 d_dn1_4
+ d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0 d_clkc1 d_amp d_top2 d_trk2 d_up2_6 d_up2_5 d_up2_4 d_up2_3
+ d_up2_2 d_up2_1 d_up2_0 d_dn2_6 d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_dn2_0 d_clkc2 d_dout9
+ d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["mikshape_ctrl.vvp"] delay=1p

* interface bounds
* Each group of outputs reaches the analog core as late as flow/constraint.sdc lets the
* routed logic drive it at its slow corner, so the arrays settle in the window that the
* chip leaves them. The array controls take the later of their two bounds (2.30 ns after
* a falling edge, 2.45 ns for the stage-2 release after a rising edge).
* array
ALUP1_6 d_up1_6 e_up1_6 late_array
ALUP1_5 d_up1_5 e_up1_5 late_array
ALUP1_4 d_up1_4 e_up1_4 late_array
ALUP1_3 d_up1_3 e_up1_3 late_array
ALUP1_2 d_up1_2 e_up1_2 late_array
ALUP1_1 d_up1_1 e_up1_1 late_array
ALUP1_0 d_up1_0 e_up1_0 late_array
ALDN1_6 d_dn1_6 e_dn1_6 late_array
ALDN1_5 d_dn1_5 e_dn1_5 late_array
ALDN1_4 d_dn1_4 e_dn1_4 late_array
ALDN1_3 d_dn1_3 e_dn1_3 late_array
ALDN1_2 d_dn1_2 e_dn1_2 late_array
ALDN1_1 d_dn1_1 e_dn1_1 late_array
ALDN1_0 d_dn1_0 e_dn1_0 late_array
ALUP2_6 d_up2_6 e_up2_6 late_array
ALUP2_5 d_up2_5 e_up2_5 late_array
ALUP2_4 d_up2_4 e_up2_4 late_array
ALUP2_3 d_up2_3 e_up2_3 late_array
ALUP2_2 d_up2_2 e_up2_2 late_array
ALUP2_1 d_up2_1 e_up2_1 late_array
ALUP2_0 d_up2_0 e_up2_0 late_array
ALDN2_6 d_dn2_6 e_dn2_6 late_array
ALDN2_5 d_dn2_5 e_dn2_5 late_array
ALDN2_4 d_dn2_4 e_dn2_4 late_array
ALDN2_3 d_dn2_3 e_dn2_3 late_array
ALDN2_2 d_dn2_2 e_dn2_2 late_array
ALDN2_1 d_dn2_1 e_dn2_1 late_array
ALDN2_0 d_dn2_0 e_dn2_0 late_array
* clock
ALCLKC1 d_clkc1 e_clkc1 late_clock
ALCLKC2 d_clkc2 e_clkc2 late_clock
* phase
ALTOP1 d_top1 e_top1 late_phase
ALTRK1 d_trk1 e_trk1 late_phase
ALAMP d_amp e_amp late_phase
ALTOP2 d_top2 e_top2 late_phase
ALTRK2 d_trk2 e_trk2 late_phase
* code
ALDOUT9 d_dout9 e_dout9 late_code
ALDOUT8 d_dout8 e_dout8 late_code
ALDOUT7 d_dout7 e_dout7 late_code
ALDOUT6 d_dout6 e_dout6 late_code
ALDOUT5 d_dout5 e_dout5 late_code
ALDOUT4 d_dout4 e_dout4 late_code
ALDOUT3 d_dout3 e_dout3 late_code
ALDOUT2 d_dout2 e_dout2 late_code
ALDOUT1 d_dout1 e_dout1 late_code
ALDOUT0 d_dout0 e_dout0 late_code
ALDVALID d_dvalid e_dvalid late_code
.model late_array d_buffer rise_delay=2.45n fall_delay=2.45n input_load=0
.model late_clock d_buffer rise_delay=1.05n fall_delay=1.05n input_load=0
.model late_phase d_buffer rise_delay=2.45n fall_delay=2.45n input_load=0
.model late_code d_buffer rise_delay=2.45n fall_delay=2.45n input_load=0

ACTLOUT [e_top1 e_trk1 e_up1_6 e_up1_5 e_up1_4 e_up1_3 e_up1_2 e_up1_1 e_up1_0 e_dn1_6 e_dn1_5 e_dn1_4
+ e_dn1_3 e_dn1_2 e_dn1_1 e_dn1_0 e_clkc1 e_amp e_top2 e_trk2 e_up2_6 e_up2_5 e_up2_4 e_up2_3
+ e_up2_2 e_up2_1 e_up2_0 e_dn2_6 e_dn2_5 e_dn2_4 e_dn2_3 e_dn2_2 e_dn2_1 e_dn2_0 e_clkc2 e_dout9
+ e_dout8 e_dout7 e_dout6 e_dout5 e_dout4 e_dout3 e_dout2 e_dout1 e_dout0 e_dvalid]
+ [TOP1 TRK1 UP1_6 UP1_5 UP1_4 UP1_3 UP1_2 UP1_1 UP1_0 DN1_6 DN1_5 DN1_4
+ DN1_3 DN1_2 DN1_1 DN1_0 CLKC1 AMP TOP2 TRK2 UP2_6 UP2_5 UP2_4 UP2_3
+ UP2_2 UP2_1 UP2_0 DN2_6 DN2_5 DN2_4 DN2_3 DN2_2 DN2_1 DN2_0 CLKC2 DOUT9
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID] ctl_out
* Logic levels follow VDD, as the standard cells of the routed logic will
.model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.ends mikshape
