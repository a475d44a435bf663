* mikshape residue amplifier

.subckt residue_amp VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VBN AMP CMFB

* Matched devices are single instances with nf fingers of the unit size: copies made with m
* share one mismatch draw, which would misstate the offset and the replica's tracking.

* input pair and tail
XMTAIL tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=1 nf=56 ad=64.96 as=64.96 pd=480.48 ps=480.48 $ 56 bias units, about 125 uA for the ss loop bandwidth
XMINP foldn ginp tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 16 um2 of standard Vt for 1.2 mV offset sigma; low Vt needs 2.6 times the area
XMINN foldp ginn tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches XMINP

* input isolation
* The pair's gates are held at VCM in reset and joined to the summing nodes only in
* amplify. Otherwise the pair's capacitance loads the summing nodes during the stage-1
* decisions, and its fold and tail nodes, moved by each DAC step, settle back through it
* for tens of nanoseconds, so the comparator sees the summing nodes off by up to 36 mV.
XMJPN ginp ampld INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 kohm at mid-rail into the pair's 80 fF
XMJPP ginp amplb INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cancels the NMOS channel charge in part
XMJNN ginn ampld INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMJPN
XMJNP ginn amplb INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMJPP
XMKPN ginp resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMKPP ginp resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKNN ginn resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMKNP ginn resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS sources
XMPSN foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=380 l=2 nf=38 ad=110.2 as=110.2 pd=782.04 ps=782.04 $ 38 bias units, long so that the current holds at low Vsd
XMPSP foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=380 l=2 nf=38 ad=110.2 as=110.2 pd=782.04 ps=782.04 $ matches XMPSN

* PMOS cascodes
XMPCN OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 w=80 l=1.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ low Vsg to leave the sources their headroom under the high VBPC, 1.5 um for gain with little load on the fold node
XMPCP OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 w=80 l=1.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ matches XMPCN

* PMOS cascode gate decoupling
* The fold nodes swing far whenever the inputs carry a residue, in reset too, and kick VBPC
* through the cascodes' gate capacitance by up to 80 mV. The kick recovered within amplify and
* moved the output common mode by 5 mV at full swing.
XDBPC VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* NMOS cascodes
XMNCN OUTN VBNC srcn VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ wide for swing, long for gain
XMNCP OUTP VBNC srcp VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches XMNCN

* NMOS sources under common-mode control
XMNSN srcn CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 12 bias units, enough gm to hold the common mode over corners
XMNSP srcp CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ matches XMNSN

* common-mode reference, a half-scale replica of one output branch
* Its NMOS source is diode-connected through its cascode, so cmref is the gate voltage at
* which the NMOS sources carry the folded current with both inputs at VCM. CMFB is reset to
* cmref rather than VBN because the mirror ratios drift over corners, and the reset
* multiplies any imbalance by about 2.2 at the outputs.
XMRT rtail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
XMRI rfold VCM rtail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMRPS rfold VBP VDD VDD sky130_fd_pr__pfet_01v8 w=190 l=2 nf=19 ad=55.1 as=55.1 pd=391.02 ps=391.02
XMRPC cmref VBPC rfold VDD sky130_fd_pr__pfet_01v8 w=40 l=1.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMRNC cmref VBNC rsrc VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMRNS rsrc cmref VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48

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

* refresh to VCM and cmref
XMS1N topp resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS1P topp resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS2N topn resetd VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS2P topn resetb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS3N botp resetd cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4N botn resetd cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset CMFB to cmref so that every amplify starts from the balanced bias
XMS9N CMFB resetd cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* share with the sense caps in amplify
XMS5N topp ampld OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS5P topp amplb OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS6N topn ampld OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low Vt for VCM at ss and -40 C
XMS6P topn amplb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for VCM at ss and -40 C
XMS7N botp ampld CMFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS8N botn ampld CMFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends residue_amp
