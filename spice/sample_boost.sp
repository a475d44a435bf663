* Bootstrapped sampling gate

.subckt sample_boost VDD VSS VIN TRK GATE
* track clock inverse
XMIN1 TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP1 TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-plate release, delayed on the rising edge only
* B is held at VSS until GATE is high enough for XMIN to take it over; released
* together with TRK, the plate is dragged below VSS by the charge that GATE draws
XMDN1 TRKD TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 TRKD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN2 BDG TRK MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN3 MID TRKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 BDG TRK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP3 BDG TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, 16 x 16 um for about 0.5 pF, ten times the gate load
XCB T B sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* charge in hold: top plate to VDD, bottom plate to VSS
XMTC T GATE VDD T sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD B BDG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* track: capacitor between VIN and GATE
* the NMOS whose gate sits at VIN + VDD have their body on B (isolated p-well),
* so that no junction or oxide sees more than VDD
XMIN B GATE VIN B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS GATE P T T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device gate: to B while tracking, to VDD in hold
XMPU P TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPS1 P TRK B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPS2 P GATE B B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* gate discharge, split so that neither device sees VIN + VDD
* X is held at VDD while tracking, which bounds the cascode's drain to source voltage
XMGC GATE VDD X X sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGD X TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXU X TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sample_boost
