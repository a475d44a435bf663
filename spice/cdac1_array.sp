* First-stage capacitor array

* Unit capacitor with its four bottom-plate switches
.subckt cdac1_unit TOP VIN GB VREFP VREFN VCM RP_B RN CM CM_B VDD VSS
* 3 x 3 um: 19.9 fF, sigma 0.15 %
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* input switch, Vgs held at VDD by sample_boost; 25 ps into 20 fF
XMIN BOT GB VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VREFP at 1.4 V needs a PMOS
XMRP BOT RP_B VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN BOT RN VREFN VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* VCM transmission gate, low-Vt because a mid-rail standard-Vt gate is nearly off at ss and -40 C
XMCN BOT CM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMCP BOT CM_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cdac1_unit

* The switch drivers are the separate leaf cdac1_drivers. Pair j drives positive unit j and
* negative unit 6-j with the references swapped.
.subckt cdac1_array VDD VSS VINP VINN GBP GBN VREFP VREFN VCM TOPP TOPN OUTP OUTN
+ TRK_B TRK_D TOP_B TOP_D AMP_B AMP_D
+ UB0 UB1 UB2 UB3 UB4 UB5 UB6 UD0 UD1 UD2 UD3 UD4 UD5 UD6
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DD0 DD1 DD2 DD3 DD4 DD5 DD6
+ CM0 CM1 CM2 CM3 CM4 CM5 CM6 CMB0 CMB1 CMB2 CMB3 CMB4 CMB5 CMB6

* positive half: UP takes VREFP, DN takes VREFN
XP0 TOPP VINP GBP VREFP VREFN VCM UB0 DD0 CM0 CMB0 VDD VSS cdac1_unit
XP1 TOPP VINP GBP VREFP VREFN VCM UB1 DD1 CM1 CMB1 VDD VSS cdac1_unit
XP2 TOPP VINP GBP VREFP VREFN VCM UB2 DD2 CM2 CMB2 VDD VSS cdac1_unit
XP3 TOPP VINP GBP VREFP VREFN VCM UB3 DD3 CM3 CMB3 VDD VSS cdac1_unit
XP4 TOPP VINP GBP VREFP VREFN VCM UB4 DD4 CM4 CMB4 VDD VSS cdac1_unit
XP5 TOPP VINP GBP VREFP VREFN VCM UB5 DD5 CM5 CMB5 VDD VSS cdac1_unit
XP6 TOPP VINP GBP VREFP VREFN VCM UB6 DD6 CM6 CMB6 VDD VSS cdac1_unit

* negative half, mirrored
XN6 TOPN VINN GBN VREFP VREFN VCM DB0 UD0 CM0 CMB0 VDD VSS cdac1_unit
XN5 TOPN VINN GBN VREFP VREFN VCM DB1 UD1 CM1 CMB1 VDD VSS cdac1_unit
XN4 TOPN VINN GBN VREFP VREFN VCM DB2 UD2 CM2 CMB2 VDD VSS cdac1_unit
XN3 TOPN VINN GBN VREFP VREFN VCM DB3 UD3 CM3 CMB3 VDD VSS cdac1_unit
XN2 TOPN VINN GBN VREFP VREFN VCM DB4 UD4 CM4 CMB4 VDD VSS cdac1_unit
XN1 TOPN VINN GBN VREFP VREFN VCM DB5 UD5 CM5 CMB5 VDD VSS cdac1_unit
XN0 TOPN VINN GBN VREFP VREFN VCM DB6 UD6 CM6 CMB6 VDD VSS cdac1_unit

* eighth unit: samples, then rests on VCM
XP7 TOPP VINP GBP VREFP VREFN VCM VDD VSS TRK_B TRK_D VDD VSS cdac1_unit
XN7 TOPN VINN GBN VREFP VREFN VCM VDD VSS TRK_B TRK_D VDD VSS cdac1_unit

* top-plate switches
* low-Vt and wide: with VCM at mid-rail a standard-Vt gate left 13 kohm, and the top
* plate then lagged the input by 2 ns while tracking
XMTPN TOPP TOP_D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTPP TOPP TOP_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTNN TOPN TOP_D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTNP TOPN TOP_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* feedback capacitors, two units a side
XCFP1 TOPP CFP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCFP2 TOPP CFP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCFN1 TOPN CFN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCFN2 TOPN CFN sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Cf switches: VCM in reset, residue output in amplify
* in the feedback path, low-Vt to stay near 300 ohm at mid-rail at every corner
XMOPN CFP AMP_D OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOPP CFP AMP_B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMONN CFN AMP_D OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONP CFN AMP_B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPN CFP AMP_B VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPP CFP AMP_D VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNN CFN AMP_B VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP CFN AMP_D VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cdac1_array
