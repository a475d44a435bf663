* Bootstrapped sampling gate

* Every device stays within the 1.95 V that the kit gives for its 1.8 V devices (SkyWater
* SKY130 PDK documentation, Device Details, 1.8V NMOS FET and 1.8V PMOS FET, operating
* voltages where the SPICE models are valid). A margin of 50 mV to that limit leaves a node
* about 10 mV to ring past a rail at 1.89 V. A rising input kicks the high node of a gate
* through the PMOS that holds it, by about that PMOS's own RC times the input slew,
* whatever its width. Such nodes get a low-Vt pull-down that takes over early in the edge,
* a keeper gated by a later node, or a slower edge where the release does not wait for it.
.subckt sample_boost VDD VSS VIN TRK GATE
* track clock inverse
XMIN1 TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, so TRK's edge couples little into TRKB
XMIP1 TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTB TRKB VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 66 fF against the kick of TRK

* bottom-plate hold, slow to release and fast to ground
* B is held at VSS until GATE is high enough for XMIN to take it over. In hold it is
* grounded while XMPS still ties GATE to T, so GATE falls with B and stays within the
* boost voltage of it.
XMDN1 TRKD TRKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast fall, grounds B early in hold
XMDP1 TRKD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, a long PMOS couples TRKB's rise into TRKD
XCD TRKD VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 105 fF, slow rise that waits for GATE
XMDN2 BDG TRKD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP2 BDG TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, holds BDG against PD and NI at the start of tracking
XCBD BDG VSS sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ 180 fF, B falls over about 1 ns so that GATE can follow it through XMPS

* pass device control, high from the start of tracking until B is grounded
* NAND of TRKB and BDG. TRKB is at the bottom of the stack so that the inner node is
* never left floating at VSS.
XMNA1 PD BDG NI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 NI TRKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA1 PD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise, which kicks BDG, P and GD
XMPA2 PD BDG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP PD GD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper against the kick of BDG
XCPD PD VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 28 fF against the kick of B through XMPS1

* discharge control, the inverse of PD
XMGN GD PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP GD PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGD GD VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 66 fF, slow edges keep X inside the rails

* boost capacitor and gate ballast
* The ballast from GATE to B shares the boost charge, so the switches see about 0.95 of
* what the boost capacitor alone would give, independent of VIN.
XCB T B sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, ten times the gate load
XCG GATE B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 36 fF ballast

* charge in hold: top plate to VDD, bottom plate to VSS
XMTC T GATE VDD T sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD B BDG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, B dips under VSS when GATE draws its charge

* track: capacitor between VIN and GATE
* the NMOS whose gate sits at VIN + VDD have their body on B (isolated p-well),
* so that no junction or oxide sees more than VDD
XMIN B GATE VIN B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS GATE P T T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device gate: to B while tracking, to VDD once B is grounded
XMPU P PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, lifts P against XMPS2 while GATE falls
XMPS1 P PD B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPS2 P GATE B B sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, yields to XMPU in hold
XCP P B sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 45 fF, holds P to B against the kicks of PD and GATE

* gate discharge, split so that neither device sees VIN + VDD
* X is held at VDD while tracking and pulled down only once B is grounded, when GATE
* is no more than the boost voltage above VSS.
XMGC GATE VDD X X sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps X high while GATE falls
XMGD X GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ low Vt takes X over early in GD's rise
XMXU X GD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, holds X at VDD when B lifts GATE
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 91 fF against the kicks of GATE and GD
.ends sample_boost
