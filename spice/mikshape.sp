* mikshape top level

.subckt mikshape VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N DWA_EN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID

* bootstrapped sampling gates
XSBP VDD VSS VINP TRK1 GBP sample_boost
XSBN VDD VSS VINN TRK1 GBN sample_boost
CWGBP GBP VSS 10f
CWGBN GBN VSS 10f

* first stage
XA1 VDD VSS VINP VINN GBP GBN VREFP VREFN VCM TOPP TOPN OUTP OUTN TRK1 TOP1 AMP
+ UP1_0 UP1_1 UP1_2 UP1_3 UP1_4 UP1_5 UP1_6 DN1_0 DN1_1 DN1_2 DN1_3 DN1_4 DN1_5 DN1_6 cdac1_array
XC1 VDD VSS TOPP TOPN CLKC1 C1P C1N comparator
CWTOPP TOPP VSS 10f
CWTOPN TOPN VSS 10f
CWC1P C1P VSS 10f
CWC1N C1N VSS 10f

* residue amplifier, crossed at its input so that Cf on TOPP closes the loop from OUTP
XAMP VDD VSS TOPN TOPP OUTP OUTN VCM VBP VBPC VBNC VBN AMP CMFB residue_amp
XBIAS VDD VSS VBP VBPC VBNC VBN bias_gen
CWOUTP OUTP VSS 60f
CWOUTN OUTN VSS 60f

* second stage
XA2 VDD VSS OUTP OUTN VREFP VREFN VCM TOP2P TOP2N TRK2 TOP2
+ UP2_0 UP2_1 UP2_2 UP2_3 UP2_4 UP2_5 UP2_6 DN2_0 DN2_1 DN2_2 DN2_3 DN2_4 DN2_5 DN2_6 cdac2_array
XC2 VDD VSS TOP2P TOP2N CLKC2 C2P C2N comparator
CWTOP2P TOP2P VSS 20f
CWTOP2N TOP2N VSS 20f
CWC2P C2P VSS 10f
CWC2N C2N VSS 10f

* reference decoupling, 11 pF each
XDREFP VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
XDREFN VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
XDVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6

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
