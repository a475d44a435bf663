* mikshape bias generator

.subckt bias_gen VDD VSS VBP VBPC VBNC VBN

* constant-gm core
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the amplifier NMOS sources
XMN2 VBP VBN degen VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the amplifier PMOS sources
XMP2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror of XMP1
XRDEG degen VSS VSS sky130_fd_pr__res_high_po w=1 l=34 $ gm of XMN1 near 1/R

* NMOS cascode gate
XMP3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit current
XMN3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, a cascode Vgs plus 0.25 V on the amplifier NMOS sources for their output resistance

* PMOS cascode gate
* The diode is 1.6 um wide because a narrower one gains overdrive faster with temperature than
* the cascodes, and at 85 C and 1.71 V it pushed the output cascodes into triode above 1.2 V out.
XMN4 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit current
XMP5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ weak diode, a cascode Vsg plus 0.23 V on the amplifier PMOS sources at tt and 0.28 V at 85 C and 1.71 V

* start-up
XMP6 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under a microampere
XMN5 kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears kick once the core runs
XMN6 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls VBP down from the zero-current state
.ends bias_gen
