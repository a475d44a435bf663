* mikshape residue amplifier

.subckt residue_amp VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VBN AMP CMFB

* input pair and tail
XMTAIL tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=55 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 55 bias units, about 125 uA for the ss loop bandwidth
XMTRIM tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, balances CMFB at VBN
XMINP foldn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for gm, short for input capacitance
XMINN foldp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMINP

* PMOS sources
XMPSN foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=38 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 38 bias units, long so that the current holds at low Vsd
XMPSP foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=38 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMPSN

* PMOS cascodes
XMPCN OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for swing, long for gain
XMPCP OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMPCN

* NMOS cascodes
XMNCN OUTN VBNC srcn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for swing, long for gain
XMNCP OUTP VBNC srcp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMNCN

* NMOS sources under common-mode control
XMNSN srcn CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 bias units, enough gm to hold the common mode over corners
XMNSP srcp CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMNSN

* phase generation
XMI1N ampb AMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P ampb AMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N ampt ampb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P ampt ampb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* non-overlap latch, amplify side
XMA1N phia ampb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA2N phia resetd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA1P amid ampb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMA2P phia resetd amid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMA3N amplb phia VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA3P amplb phia VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA4N ampld amplb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA4P ampld amplb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* non-overlap latch, reset side
XMR1N phir ampt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2N phir ampld VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR1P rmid ampt VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMR2P phir ampld rmid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMR3N resetb phir VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3P resetb phir VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR4N resetd resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4P resetd resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output reset to VCM
XMSON OUTP resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, the standard pair is off at VCM at ss and -40 C
XMSOP OUTP resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, minimum length of the kind
XMSNN OUTN resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMSON
XMSNP OUTN resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMSOP

* common-mode sense caps
XCCP OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, set against the source gate load on CMFB
XCCN OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ matches XCCP

* sampling caps, refreshed in reset
XCSP topp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XCSN topn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCSP

* refresh to VCM and VBN
XMS1N topp resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS1P topp resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS2N topn resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS2P topn resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS3N botp resetd VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4N botn resetd VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset CMFB to VBN so that every amplify starts from the balanced bias
XMS9N CMFB resetd VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* share with the sense caps in amplify
XMS5N topp ampld OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS5P topp amplb OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS6N topn ampld OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS6P topn amplb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS7N botp ampld CMFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS8N botn ampld CMFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends residue_amp
