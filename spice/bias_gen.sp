* mikshape bias generator

.subckt bias_gen VDD VSS VBP VBPC VBNC VBN

* constant-gm core
* The mirrors use fingers (nf) of the 4 um NMOS and 10 um PMOS units instead of m. Copies made with
* m share one mismatch draw at a single unit's sigma, while the kit scales the draw of an nf device
* with its whole area.
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two fingers, unit of the amplifier NMOS sources
XMN2 VBP VBN degen VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ eight fingers for K = 4, one instance because bias_startup reads its current
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ two fingers, unit of the amplifier PMOS sources
XMP2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ mirror of XMP1
XRDEG degen VSS VSS sky130_fd_pr__res_high_po w=1 l=34 $ gm of XMN1 near 1/R

* NMOS cascode gate
XMP3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ mirror of XMP1, unit current
XMN3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, a cascode Vgs plus 0.25 V on the amplifier NMOS sources for their output resistance

* PMOS cascode gate
* The diode is wide because a narrower one gains overdrive faster with temperature than the
* cascodes. At 1.6 um it left the output cascodes at the edge of triode at 1.25 V out at 85 C and 1.71 V.
XMN4 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ mirror of XMN1, unit current
XMP5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode, a cascode Vsg plus 0.24 V on the amplifier PMOS sources at ff, 85 C and 1.71 V

* start-up
XMP6 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under a microampere
XMN5 kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears kick once the core runs
XMN6 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls VBP down from the zero-current state
.ends bias_gen
