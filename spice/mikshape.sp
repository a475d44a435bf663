* mikshape top level

.subckt mikshape VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N DWA_EN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID

* analog core
XCORE VDD VSS VINP VINN VREFP VREFN VCM
+ TRK1 TOP1 AMP UP1_0 UP1_1 UP1_2 UP1_3 UP1_4 UP1_5 UP1_6 DN1_0 DN1_1 DN1_2 DN1_3 DN1_4 DN1_5 DN1_6
+ CLKC1 C1P C1N
+ TRK2 TOP2 UP2_0 UP2_1 UP2_2 UP2_3 UP2_4 UP2_5 UP2_6 DN2_0 DN2_1 DN2_2 DN2_3 DN2_4 DN2_5 DN2_6
+ CLKC2 C2P C2N mikshape_core

* control logic, co-simulated in Icarus
* The model's delay is the logic's clock-to-output budget at the slow corner, so the
* array sees its settling window as the routed logic will leave it.
ACTLIN [CLK RST_N DWA_EN C1P C2P] [d_clk d_rst_n d_dwa_en d_c1 d_c2] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ACTL [d_clk d_rst_n d_dwa_en d_c1 d_c2]
+ [d_top1 d_trk1 d_up1_6 d_up1_5 d_up1_4 d_up1_3 d_up1_2 d_up1_1 d_up1_0 d_dn1_6 d_dn1_5 d_dn1_4 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0 d_clkc1 d_amp d_top2 d_trk2 d_up2_6 d_up2_5 d_up2_4 d_up2_3 d_up2_2 d_up2_1 d_up2_0 d_dn2_6 d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_dn2_0 d_clkc2 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["mikshape_ctrl.vvp"] delay=1.5n
ACTLOUT [d_top1 d_trk1 d_up1_6 d_up1_5 d_up1_4 d_up1_3 d_up1_2 d_up1_1 d_up1_0 d_dn1_6 d_dn1_5 d_dn1_4 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0 d_clkc1 d_amp d_top2 d_trk2 d_up2_6 d_up2_5 d_up2_4 d_up2_3 d_up2_2 d_up2_1 d_up2_0 d_dn2_6 d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_dn2_0 d_clkc2 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [TOP1 TRK1 UP1_6 UP1_5 UP1_4 UP1_3 UP1_2 UP1_1 UP1_0 DN1_6 DN1_5 DN1_4 DN1_3 DN1_2 DN1_1 DN1_0 CLKC1 AMP TOP2 TRK2 UP2_6 UP2_5 UP2_4 UP2_3 UP2_2 UP2_1 UP2_0 DN2_6 DN2_5 DN2_4 DN2_3 DN2_2 DN2_1 DN2_0 CLKC2 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID] ctl_out
* Logic levels follow VDD, as the standard cells of the routed logic will
.model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.ends mikshape
