* mikshape top level

.subckt mikshape VDD VSS VDDD VSSD VINP VINN VREFP VREFN VCM CLK RST_N DWA_EN DWA_MODE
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
* The logic's outputs leave 200 ps after the event that makes them, longer than the largest
* analog step of the benches (100 ps). d_cosim can then place every output exactly without
* cutting back a step that Icarus has already run past, which it cannot undo.
.model ctl d_cosim simulation="ivlng" sim_args=["mikshape_ctrl.vvp"] delay=200p

* interface bounds
* Each group of outputs reaches the analog core as late as flow/constraint.sdc lets the
* routed logic drive it at its slow corner, so the arrays settle in the window that the
* chip leaves them. The array controls take the later of their two bounds (2.30 ns after
* a falling edge, 2.45 ns for the stage-2 release after a rising edge). The output buffers
* below take their own delay at ss_cold with their loads (conversions bench, ss_cold), so
* each bridge delay is the bound less that delay.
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
.model late_array d_buffer rise_delay=2.11n fall_delay=2.11n input_load=0 $ 2.45 ns less 0.2 ns of d_cosim and 0.14 ns of buffer
.model late_clock d_buffer rise_delay=0.67n fall_delay=0.67n input_load=0 $ 1.05 ns less 0.2 ns of d_cosim and 0.18 ns of buffer
.model late_phase d_buffer rise_delay=2.02n fall_delay=2.02n input_load=0 $ 2.45 ns less 0.2 ns of d_cosim and 0.23 ns of buffer
.model late_code d_buffer rise_delay=2.25n fall_delay=2.25n input_load=0 $ 2.45 ns less 0.2 ns of d_cosim

ACTLOUT [e_top1 e_trk1 e_up1_6 e_up1_5 e_up1_4 e_up1_3 e_up1_2 e_up1_1 e_up1_0 e_dn1_6 e_dn1_5
+ e_dn1_4 e_dn1_3 e_dn1_2 e_dn1_1 e_dn1_0 e_clkc1 e_amp e_top2 e_trk2 e_up2_6 e_up2_5 e_up2_4
+ e_up2_3 e_up2_2 e_up2_1 e_up2_0 e_dn2_6 e_dn2_5 e_dn2_4 e_dn2_3 e_dn2_2 e_dn2_1 e_dn2_0
+ e_clkc2 e_dout9 e_dout8 e_dout7 e_dout6 e_dout5 e_dout4 e_dout3 e_dout2 e_dout1 e_dout0
+ e_dvalid]
+ [b_top1 b_trk1 b_up1_6 b_up1_5 b_up1_4 b_up1_3 b_up1_2 b_up1_1 b_up1_0 b_dn1_6 b_dn1_5
+ b_dn1_4 b_dn1_3 b_dn1_2 b_dn1_1 b_dn1_0 b_clkc1 b_amp b_top2 b_trk2 b_up2_6 b_up2_5 b_up2_4
+ b_up2_3 b_up2_2 b_up2_1 b_up2_0 b_dn2_6 b_dn2_5 b_dn2_4 b_dn2_3 b_dn2_2 b_dn2_1 b_dn2_0
+ b_clkc2 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DVALID] ctl_out
* Logic levels follow VDDD, as the standard cells of the routed logic do
.model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* output buffers on the logic supply, the cell that the flow puts at each port
* DOUT and DVALID leave the macro as logic levels and load no analog block, so they take none.
XBTOP1 b_top1 VSSD VSSD VDDD VDDD TOP1 sky130_fd_sc_hd__buf_2
XBTRK1 b_trk1 VSSD VSSD VDDD VDDD TRK1 sky130_fd_sc_hd__buf_2
XBUP1_6 b_up1_6 VSSD VSSD VDDD VDDD UP1_6 sky130_fd_sc_hd__buf_2
XBUP1_5 b_up1_5 VSSD VSSD VDDD VDDD UP1_5 sky130_fd_sc_hd__buf_2
XBUP1_4 b_up1_4 VSSD VSSD VDDD VDDD UP1_4 sky130_fd_sc_hd__buf_2
XBUP1_3 b_up1_3 VSSD VSSD VDDD VDDD UP1_3 sky130_fd_sc_hd__buf_2
XBUP1_2 b_up1_2 VSSD VSSD VDDD VDDD UP1_2 sky130_fd_sc_hd__buf_2
XBUP1_1 b_up1_1 VSSD VSSD VDDD VDDD UP1_1 sky130_fd_sc_hd__buf_2
XBUP1_0 b_up1_0 VSSD VSSD VDDD VDDD UP1_0 sky130_fd_sc_hd__buf_2
XBDN1_6 b_dn1_6 VSSD VSSD VDDD VDDD DN1_6 sky130_fd_sc_hd__buf_2
XBDN1_5 b_dn1_5 VSSD VSSD VDDD VDDD DN1_5 sky130_fd_sc_hd__buf_2
XBDN1_4 b_dn1_4 VSSD VSSD VDDD VDDD DN1_4 sky130_fd_sc_hd__buf_2
XBDN1_3 b_dn1_3 VSSD VSSD VDDD VDDD DN1_3 sky130_fd_sc_hd__buf_2
XBDN1_2 b_dn1_2 VSSD VSSD VDDD VDDD DN1_2 sky130_fd_sc_hd__buf_2
XBDN1_1 b_dn1_1 VSSD VSSD VDDD VDDD DN1_1 sky130_fd_sc_hd__buf_2
XBDN1_0 b_dn1_0 VSSD VSSD VDDD VDDD DN1_0 sky130_fd_sc_hd__buf_2
XBCLKC1 b_clkc1 VSSD VSSD VDDD VDDD CLKC1 sky130_fd_sc_hd__buf_2
XBAMP b_amp VSSD VSSD VDDD VDDD AMP sky130_fd_sc_hd__buf_2
XBTOP2 b_top2 VSSD VSSD VDDD VDDD TOP2 sky130_fd_sc_hd__buf_2
XBTRK2 b_trk2 VSSD VSSD VDDD VDDD TRK2 sky130_fd_sc_hd__buf_2
XBUP2_6 b_up2_6 VSSD VSSD VDDD VDDD UP2_6 sky130_fd_sc_hd__buf_2
XBUP2_5 b_up2_5 VSSD VSSD VDDD VDDD UP2_5 sky130_fd_sc_hd__buf_2
XBUP2_4 b_up2_4 VSSD VSSD VDDD VDDD UP2_4 sky130_fd_sc_hd__buf_2
XBUP2_3 b_up2_3 VSSD VSSD VDDD VDDD UP2_3 sky130_fd_sc_hd__buf_2
XBUP2_2 b_up2_2 VSSD VSSD VDDD VDDD UP2_2 sky130_fd_sc_hd__buf_2
XBUP2_1 b_up2_1 VSSD VSSD VDDD VDDD UP2_1 sky130_fd_sc_hd__buf_2
XBUP2_0 b_up2_0 VSSD VSSD VDDD VDDD UP2_0 sky130_fd_sc_hd__buf_2
XBDN2_6 b_dn2_6 VSSD VSSD VDDD VDDD DN2_6 sky130_fd_sc_hd__buf_2
XBDN2_5 b_dn2_5 VSSD VSSD VDDD VDDD DN2_5 sky130_fd_sc_hd__buf_2
XBDN2_4 b_dn2_4 VSSD VSSD VDDD VDDD DN2_4 sky130_fd_sc_hd__buf_2
XBDN2_3 b_dn2_3 VSSD VSSD VDDD VDDD DN2_3 sky130_fd_sc_hd__buf_2
XBDN2_2 b_dn2_2 VSSD VSSD VDDD VDDD DN2_2 sky130_fd_sc_hd__buf_2
XBDN2_1 b_dn2_1 VSSD VSSD VDDD VDDD DN2_1 sky130_fd_sc_hd__buf_2
XBDN2_0 b_dn2_0 VSSD VSSD VDDD VDDD DN2_0 sky130_fd_sc_hd__buf_2
XBCLKC2 b_clkc2 VSSD VSSD VDDD VDDD CLKC2 sky130_fd_sc_hd__buf_2

* logic supply decoupling, damped against the bond wire
XRDVDDD VDDD DVDDD sky130_fd_pr__res_generic_po w=12 l=1 $ 4 ohm, near sqrt(2 nH / 100 pF) = 4.5 ohm
XDVDDD VSSD DVDDD VSSD VSSD sky130_fd_pr__nfet_01v8 w=20 l=5 m=120 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 pF in 12000 um2, so the logic's 4.8 pC a cycle droops it by about 50 mV
.ends mikshape
