* mikshape analog core

* The blocks with their estimated wire loads and the reference decoupling. The top level and
* the benches that need the whole analog chain instantiate it, so every array control is a port.
.subckt mikshape_core VDD VSS VINP VINN VREFP VREFN VCM
+ TRK1 TOP1 AMP UP1_0 UP1_1 UP1_2 UP1_3 UP1_4 UP1_5 UP1_6 DN1_0 DN1_1 DN1_2 DN1_3 DN1_4 DN1_5 DN1_6
+ CLKC1 C1P C1N
+ TRK2 TOP2 UP2_0 UP2_1 UP2_2 UP2_3 UP2_4 UP2_5 UP2_6 DN2_0 DN2_1 DN2_2 DN2_3 DN2_4 DN2_5 DN2_6
+ CLKC2 C2P C2N

* bootstrapped sampling gates
XSBP VDD VSS VINP TRK1 GBP sample_boost
XSBN VDD VSS VINN TRK1 GBN sample_boost
* gate runs from sample_boost to the array's edge; the array's own wiring is extracted
CWGBP GBP VSS 10f
CWGBN GBN VSS 10f

* first stage
XD1 VDD VSS TRK1 TOP1 AMP UP1_0 UP1_1 UP1_2 UP1_3 UP1_4 UP1_5 UP1_6 DN1_0 DN1_1 DN1_2 DN1_3 DN1_4 DN1_5 DN1_6
+ TRK1_B TRK1_D TOP1_B TOP1_D AMP_B AMP_D
+ UB0 UB1 UB2 UB3 UB4 UB5 UB6 UD0 UD1 UD2 UD3 UD4 UD5 UD6
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DD0 DD1 DD2 DD3 DD4 DD5 DD6
+ CM0 CM1 CM2 CM3 CM4 CM5 CM6 CMB0 CMB1 CMB2 CMB3 CMB4 CMB5 CMB6 cdac1_drivers
XA1 VDD VSS VINP VINN GBP GBN VREFP VREFN VCM TOPP TOPN OUTP OUTN
+ TRK1_B TRK1_D TOP1_B TOP1_D AMP_B AMP_D
+ UB0 UB1 UB2 UB3 UB4 UB5 UB6 UD0 UD1 UD2 UD3 UD4 UD5 UD6
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DD0 DD1 DD2 DD3 DD4 DD5 DD6
+ CM0 CM1 CM2 CM3 CM4 CM5 CM6 CMB0 CMB1 CMB2 CMB3 CMB4 CMB5 CMB6 cdac1_array
XC1 VDD VSS TOPP TOPN CLKC1 C1P C1N comparator
CWC1P C1P VSS 10f
CWC1N C1N VSS 10f

* residue amplifier, crossed at its input so that Cf on TOPP closes the loop from OUTP
XAMP VDD VSS TOPN TOPP OUTP OUTN VCM VBP VBPC VBNC VBN AMP CMFB residue_amp
XBIAS VDD VSS VBP VBPC VBNC VBN bias_gen
CWOUTP OUTP VSS 60f
CWOUTN OUTN VSS 60f

* second stage
XA2 VDD VSS OUTP OUTN VREFP VREFN VCM TOP2P TOP2N TRK2 TOP2
+ UP2_0 UP2_1 UP2_2 UP2_3 UP2_4 UP2_5 UP2_6 DN2_0 DN2_1 DN2_2 DN2_3 DN2_4 DN2_5 DN2_6 cdac2_array
XC2 VDD VSS TOP2P TOP2N CLKC2 C2P C2N comparator
CWTOP2P TOP2P VSS 20f
CWTOP2N TOP2N VSS 20f
CWC2P C2P VSS 10f
CWC2N C2N VSS 10f

* reference decoupling, damped against the bond wires
* Each capacitor sits behind about sqrt(2 nH / 11.5 pF) = 13 ohm, so a reference returns from an
* array step within 1 ns instead of ringing at 1 GHz with a Q of 11 against its bond wire.
XRDREFP VREFP DREFP sky130_fd_pr__res_generic_po w=4 l=1 $ 12 ohm
XDREFP DREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6 $ 11.5 pF, 6 x 30 x 30 um
XRDREFN VREFN DREFN sky130_fd_pr__res_generic_po w=4 l=1 $ 12 ohm
XDREFN DREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6 $ 11.5 pF
XRDVCM VCM DVCM sky130_fd_pr__res_generic_po w=4 l=1 $ 12 ohm
XDVCM DVCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6 $ 11.5 pF

* supply decoupling, gate oxide under the reference capacitors
XRDVDD VDD DVDD sky130_fd_pr__res_generic_po w=8 l=1 $ 6 ohm, near sqrt(2 nH / 40 pF) = 7 ohm
XDVDD VSS DVDD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 m=48 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 pF in 4800 um2, short channels for a low series resistance
.ends mikshape_core
