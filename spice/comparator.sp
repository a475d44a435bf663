* StrongARM comparator

* Two-input NOR for the output latch
.subckt comparator_nor A B Y VDD VSS
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends comparator_nor

.subckt comparator VDD VSS INP INN CLK OUTP OUTN
* tail
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, long for matching
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* regenerative latch
XM3 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
XM7 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers keep the latch nodes' load the same every cycle
XBPN XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XBPP XPB XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNN XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XBNP XNB XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, set by XP falling
XLP XNB OUTN OUTP VDD VSS comparator_nor
XLN XPB OUTP OUTN VDD VSS comparator_nor
.ends comparator
