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

* Minimum inverter for the switch drivers
.subckt cdac1_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends cdac1_inv

* Drivers of one unit pair (p unit j, n unit 6-j)
.subckt cdac1_drive UP DN TRK UP_B UP_D DN_B DN_D CM CM_B VDD VSS
XIU1 UP UP_B VDD VSS cdac1_inv
XIU2 UP_B UP_D VDD VSS cdac1_inv
XID1 DN DN_B VDD VSS cdac1_inv
XID2 DN_B DN_D VDD VSS cdac1_inv
* VCM only when neither tracking nor switched
XMN1 CM TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMN2 CM UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMN3 CM DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* three in series: 3x the inverter PMOS
XMP1 P1 TRK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 P2 UP P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 CM DN P2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICM CM CM_B VDD VSS cdac1_inv
.ends cdac1_drive

.subckt cdac1_array VDD VSS VINP VINN GBP GBN VREFP VREFN VCM TOPP TOPN OUTP OUTN TRK TOP AMP
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6

* unit pair drivers
XD0 UP0 DN0 TRK UB0 UD0 DB0 DD0 CM0 CMB0 VDD VSS cdac1_drive
XD1 UP1 DN1 TRK UB1 UD1 DB1 DD1 CM1 CMB1 VDD VSS cdac1_drive
XD2 UP2 DN2 TRK UB2 UD2 DB2 DD2 CM2 CMB2 VDD VSS cdac1_drive
XD3 UP3 DN3 TRK UB3 UD3 DB3 DD3 CM3 CMB3 VDD VSS cdac1_drive
XD4 UP4 DN4 TRK UB4 UD4 DB4 DD4 CM4 CMB4 VDD VSS cdac1_drive
XD5 UP5 DN5 TRK UB5 UD5 DB5 DD5 CM5 CMB5 VDD VSS cdac1_drive
XD6 UP6 DN6 TRK UB6 UD6 DB6 DD6 CM6 CMB6 VDD VSS cdac1_drive

* positive half: UP takes VREFP, DN takes VREFN
XP0 TOPP VINP GBP VREFP VREFN VCM UB0 DD0 CM0 CMB0 VDD VSS cdac1_unit
XP1 TOPP VINP GBP VREFP VREFN VCM UB1 DD1 CM1 CMB1 VDD VSS cdac1_unit
XP2 TOPP VINP GBP VREFP VREFN VCM UB2 DD2 CM2 CMB2 VDD VSS cdac1_unit
XP3 TOPP VINP GBP VREFP VREFN VCM UB3 DD3 CM3 CMB3 VDD VSS cdac1_unit
XP4 TOPP VINP GBP VREFP VREFN VCM UB4 DD4 CM4 CMB4 VDD VSS cdac1_unit
XP5 TOPP VINP GBP VREFP VREFN VCM UB5 DD5 CM5 CMB5 VDD VSS cdac1_unit
XP6 TOPP VINP GBP VREFP VREFN VCM UB6 DD6 CM6 CMB6 VDD VSS cdac1_unit

* negative half, mirrored: n unit 6-j follows pair j with the references swapped
XN6 TOPN VINN GBN VREFP VREFN VCM DB0 UD0 CM0 CMB0 VDD VSS cdac1_unit
XN5 TOPN VINN GBN VREFP VREFN VCM DB1 UD1 CM1 CMB1 VDD VSS cdac1_unit
XN4 TOPN VINN GBN VREFP VREFN VCM DB2 UD2 CM2 CMB2 VDD VSS cdac1_unit
XN3 TOPN VINN GBN VREFP VREFN VCM DB3 UD3 CM3 CMB3 VDD VSS cdac1_unit
XN2 TOPN VINN GBN VREFP VREFN VCM DB4 UD4 CM4 CMB4 VDD VSS cdac1_unit
XN1 TOPN VINN GBN VREFP VREFN VCM DB5 UD5 CM5 CMB5 VDD VSS cdac1_unit
XN0 TOPN VINN GBN VREFP VREFN VCM DB6 UD6 CM6 CMB6 VDD VSS cdac1_unit

* eighth unit: samples, then rests on VCM
XIT1 TRK TRK_B VDD VSS cdac1_inv
XIT2 TRK_B TRK_D VDD VSS cdac1_inv
XP7 TOPP VINP GBP VREFP VREFN VCM VDD VSS TRK_B TRK_D VDD VSS cdac1_unit
XN7 TOPN VINN GBN VREFP VREFN VCM VDD VSS TRK_B TRK_D VDD VSS cdac1_unit

* top-plate switches
XIS1 TOP TOP_B VDD VSS cdac1_inv
XIS2 TOP_B TOP_D VDD VSS cdac1_inv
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
XIA1 AMP AMP_B VDD VSS cdac1_inv
XIA2 AMP_B AMP_D VDD VSS cdac1_inv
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
