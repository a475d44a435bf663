* First-stage switch drivers

* Minimum inverter
.subckt cdac1_inv A Y VDD VSS wn=0.65 wp=1.3
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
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

.subckt cdac1_drivers VDD VSS TRK TOP AMP UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6
+ TRK_B TRK_D TOP_B TOP_D AMP_B AMP_D
+ UB0 UB1 UB2 UB3 UB4 UB5 UB6 UD0 UD1 UD2 UD3 UD4 UD5 UD6
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DD0 DD1 DD2 DD3 DD4 DD5 DD6
+ CM0 CM1 CM2 CM3 CM4 CM5 CM6 CMB0 CMB1 CMB2 CMB3 CMB4 CMB5 CMB6

* unit pairs
XD0 UP0 DN0 TRK UB0 UD0 DB0 DD0 CM0 CMB0 VDD VSS cdac1_drive
XD1 UP1 DN1 TRK UB1 UD1 DB1 DD1 CM1 CMB1 VDD VSS cdac1_drive
XD2 UP2 DN2 TRK UB2 UD2 DB2 DD2 CM2 CMB2 VDD VSS cdac1_drive
XD3 UP3 DN3 TRK UB3 UD3 DB3 DD3 CM3 CMB3 VDD VSS cdac1_drive
XD4 UP4 DN4 TRK UB4 UD4 DB4 DD4 CM4 CMB4 VDD VSS cdac1_drive
XD5 UP5 DN5 TRK UB5 UD5 DB5 DD5 CM5 CMB5 VDD VSS cdac1_drive
XD6 UP6 DN6 TRK UB6 UD6 DB6 DD6 CM6 CMB6 VDD VSS cdac1_drive

* eighth unit
XIT1 TRK TRK_B VDD VSS cdac1_inv
XIT2 TRK_B TRK_D VDD VSS cdac1_inv

* top-plate switches
* The switches open once TOP_D falls to VCM plus a threshold, ahead of its 50 % point, so
* sharp edges keep the sampling instant close to that point (aperture delay).
XIS1 TOP TOP_B VDD VSS cdac1_inv wn=2 wp=4
XIS2 TOP_B TOP_D VDD VSS cdac1_inv wn=4 wp=8

* Cf switches
XIA1 AMP AMP_B VDD VSS cdac1_inv
XIA2 AMP_B AMP_D VDD VSS cdac1_inv
.ends cdac1_drivers
