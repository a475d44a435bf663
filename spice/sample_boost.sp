* Bootstrapped sampling gate

* Every device stays within the 1.95 V that the kit gives for its 1.8 V devices (SkyWater
* SKY130 PDK documentation, Device Details, 1.8V NMOS FET and 1.8V PMOS FET, operating
* voltages where the SPICE models are valid), so the weak nodes carry caps against kicks.
.subckt sample_boost VDD VSS VIN TRK GATE
* track clock inverse
XMIN1 TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP1 TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-plate hold, delayed on both edges
* B is held at VSS until GATE is high enough for XMIN to take it over, and in hold it is
* grounded only once GATE has fallen, so that XMIN's gate never sits VIN + VDD above it.
XMDN1 TRKD TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, waits for GATE
XMDP1 TRKD TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise, waits for GATE
XCD TRKD VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 45 fF, holds TRKD inside the rails against gate kicks
XMDN2 BDG TRKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 BDG TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, 16 x 16 um for about 0.5 pF, ten times the gate load
XCB T B sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* charge in hold: top plate to VDD, bottom plate to VSS
XMTC T GATE VDD T sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD B BDG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, B dips under VSS when GATE draws its charge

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
* X is held at VDD while tracking. In hold a weak XMGD lets X fall no faster than the
* cascode pulls GATE down, so the cascode's drain stays within the limit of X.
XMGC GATE VDD X X sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low Vt keeps X high while GATE falls
XMGD X TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose
XMXU X TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 10 fF, slows X against the kick of XMXU's gate
.ends sample_boost
