* Second-stage capacitor array

* Bottom-plate switches of one group
.subckt cdac2_switch BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
* switch widths follow the group so every group settles with the same time constant;
* the mid-rail tracking and VCM gates are low-Vt, which stay on at ss and -40 C
XMTN BOT TRK_D AIN VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMTP BOT TRK_B AIN VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMRP BOT RP_B VREFP VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMRN BOT RN VREFN VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMCN BOT CM VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMCP BOT CM_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cdac2_switch

* Binary groups of 1.5 x 1.5 um units on their switches
* Every unit is written out as its own instance, because copies made with m share one mismatch
* draw. The internal bottom-plate net keeps the name BOT, which the noise bench reads. The model
* bench takes the unit size from cdac2_group, so keep a single unit size on TOP there.

.subckt cdac2_group TOP AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
XS BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS cdac2_switch wn={wn} wp={wp}
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5.4 fF, sigma 0.29 %
.ends cdac2_group

.subckt cdac2_group2 TOP AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
XS BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS cdac2_switch wn={wn} wp={wp}
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends cdac2_group2

.subckt cdac2_group4 TOP AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
XS BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS cdac2_switch wn={wn} wp={wp}
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends cdac2_group4

.subckt cdac2_group8 TOP AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
XS BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS cdac2_switch wn={wn} wp={wp}
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends cdac2_group8

.subckt cdac2_group16 TOP AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
XS BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS cdac2_switch wn={wn} wp={wp}
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends cdac2_group16

.subckt cdac2_group32 TOP AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
XS BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS cdac2_switch wn={wn} wp={wp}
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC16 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC17 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC18 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC19 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC20 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC21 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC22 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC23 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC24 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC25 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC26 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC27 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC28 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC29 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC30 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC31 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends cdac2_group32

.subckt cdac2_group64 TOP AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS wn=0.42 wp=0.42
XS BOT AIN VREFP VREFN VCM TRK_D TRK_B RP_B RN CM CM_B VDD VSS cdac2_switch wn={wn} wp={wp}
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC16 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC17 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC18 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC19 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC20 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC21 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC22 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC23 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC24 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC25 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC26 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC27 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC28 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC29 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC30 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC31 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC32 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC33 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC34 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC35 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC36 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC37 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC38 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC39 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC40 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC41 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC42 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC43 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC44 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC45 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC46 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC47 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC48 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC49 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC50 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC51 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC52 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC53 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC54 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC55 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC56 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC57 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC58 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC59 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC60 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC61 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC62 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC63 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends cdac2_group64

* Inverter for the switch drivers
.subckt cdac2_inv A Y VDD VSS wn=0.65 wp=1.3
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cdac2_inv

* Drivers of one group pair
.subckt cdac2_drive UP DN TRK UP_B UP_D DN_B DN_D CM CM_B VDD VSS wn=0.65 wp=1.3
XIU1 UP UP_B VDD VSS cdac2_inv wn={wn} wp={wp}
XIU2 UP_B UP_D VDD VSS cdac2_inv wn={wn} wp={wp}
XID1 DN DN_B VDD VSS cdac2_inv wn={wn} wp={wp}
XID2 DN_B DN_D VDD VSS cdac2_inv wn={wn} wp={wp}
* VCM only when neither tracking nor switched
XMN1 CM TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMN2 CM UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMN3 CM DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMP1 P1 TRK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 P2 UP P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 CM DN P2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICM CM CM_B VDD VSS cdac2_inv wn={wn} wp={wp}
.ends cdac2_drive

.subckt cdac2_array VDD VSS AINP AINN VREFP VREFN VCM TOPP TOPN TRK TOP
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6

* tracking drivers, shared by all groups
XIT1 TRK TRK_B VDD VSS cdac2_inv wn=2 wp=4
XIT2 TRK_B TRK_D VDD VSS cdac2_inv wn=4 wp=8

* group drivers, the two largest doubled for their switch gates
XD0 UP0 DN0 TRK UB0 UD0 DB0 DD0 CM0 CMB0 VDD VSS cdac2_drive wn=1.3 wp=2.6
XD1 UP1 DN1 TRK UB1 UD1 DB1 DD1 CM1 CMB1 VDD VSS cdac2_drive wn=1.3 wp=2.6
XD2 UP2 DN2 TRK UB2 UD2 DB2 DD2 CM2 CMB2 VDD VSS cdac2_drive
XD3 UP3 DN3 TRK UB3 UD3 DB3 DD3 CM3 CMB3 VDD VSS cdac2_drive
XD4 UP4 DN4 TRK UB4 UD4 DB4 DD4 CM4 CMB4 VDD VSS cdac2_drive
XD5 UP5 DN5 TRK UB5 UD5 DB5 DD5 CM5 CMB5 VDD VSS cdac2_drive
XD6 UP6 DN6 TRK UB6 UD6 DB6 DD6 CM6 CMB6 VDD VSS cdac2_drive

* positive side: UP takes VREFP
XP0 TOPP AINP VREFP VREFN VCM TRK_D TRK_B UB0 DD0 CM0 CMB0 VDD VSS cdac2_group64 wn=4 wp=8
XP1 TOPP AINP VREFP VREFN VCM TRK_D TRK_B UB1 DD1 CM1 CMB1 VDD VSS cdac2_group32 wn=2 wp=4
XP2 TOPP AINP VREFP VREFN VCM TRK_D TRK_B UB2 DD2 CM2 CMB2 VDD VSS cdac2_group16 wn=1 wp=2
XP3 TOPP AINP VREFP VREFN VCM TRK_D TRK_B UB3 DD3 CM3 CMB3 VDD VSS cdac2_group8 wn=0.5 wp=1
XP4 TOPP AINP VREFP VREFN VCM TRK_D TRK_B UB4 DD4 CM4 CMB4 VDD VSS cdac2_group4 wn=0.42 wp=0.5
XP5 TOPP AINP VREFP VREFN VCM TRK_D TRK_B UB5 DD5 CM5 CMB5 VDD VSS cdac2_group2 wn=0.42 wp=0.42
XP6 TOPP AINP VREFP VREFN VCM TRK_D TRK_B UB6 DD6 CM6 CMB6 VDD VSS cdac2_group wn=0.42 wp=0.42

* negative side: UP takes VREFN
XN0 TOPN AINN VREFP VREFN VCM TRK_D TRK_B DB0 UD0 CM0 CMB0 VDD VSS cdac2_group64 wn=4 wp=8
XN1 TOPN AINN VREFP VREFN VCM TRK_D TRK_B DB1 UD1 CM1 CMB1 VDD VSS cdac2_group32 wn=2 wp=4
XN2 TOPN AINN VREFP VREFN VCM TRK_D TRK_B DB2 UD2 CM2 CMB2 VDD VSS cdac2_group16 wn=1 wp=2
XN3 TOPN AINN VREFP VREFN VCM TRK_D TRK_B DB3 UD3 CM3 CMB3 VDD VSS cdac2_group8 wn=0.5 wp=1
XN4 TOPN AINN VREFP VREFN VCM TRK_D TRK_B DB4 UD4 CM4 CMB4 VDD VSS cdac2_group4 wn=0.42 wp=0.5
XN5 TOPN AINN VREFP VREFN VCM TRK_D TRK_B DB5 UD5 CM5 CMB5 VDD VSS cdac2_group2 wn=0.42 wp=0.42
XN6 TOPN AINN VREFP VREFN VCM TRK_D TRK_B DB6 UD6 CM6 CMB6 VDD VSS cdac2_group wn=0.42 wp=0.42

* last unit: samples, then rests on VCM
XP7 TOPP AINP VREFP VREFN VCM TRK_D TRK_B VDD VSS TRK_B TRK_D VDD VSS cdac2_group wn=0.42 wp=0.42
XN7 TOPN AINN VREFP VREFN VCM TRK_D TRK_B VDD VSS TRK_B TRK_D VDD VSS cdac2_group wn=0.42 wp=0.42

* top-plate switches, low-Vt for 150 ohm at mid-rail into 0.75 pF
XIS1 TOP TOP_B VDD VSS cdac2_inv
XIS2 TOP_B TOP_D VDD VSS cdac2_inv
XMTPN TOPP TOP_D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTPP TOPP TOP_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTNN TOPN TOP_D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTNP TOPN TOP_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cdac2_array
