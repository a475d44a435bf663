* mikshape package and board

* Bond wire from the board to a pad
* The 100 ohm across the inductance is the wire's skin-effect loss, lumped. It leaves the wire
* its 2 nH and 0.2 ohm up to about 1 GHz (1.6 ohm more at 1 GHz) and damps the resonances of
* the die against the pads' and gates' few hundred femtofarads near 10 GHz, which would
* otherwise ring with a Q of several hundred.
.subckt bond_wire BOARD PAD
LBOND BOARD WIRE 2n
RLOSS BOARD WIRE 100
RBOND WIRE PAD 0.2
.ends bond_wire

* Supplies and references of the converter, from the board's plane and drivers to the pads
* Each pad other than a ground carries its capacitance to the die's ground. The ground pads
* sit on the die's substrate, so theirs is shorted.
.subckt package VDD_BOARD VDDD_BOARD VREFP_BOARD VREFN_BOARD VCM_BOARD
+ VDD VSS VDDD VSSD VREFP VREFN VCM
XBVSS 0 VSS bond_wire
XBVSSD 0 VSSD bond_wire
XBVDD VDD_BOARD VDD bond_wire
XBVDDD VDDD_BOARD VDDD bond_wire
CPVDD VDD VSS 0.5p
CPVDDD VDDD VSSD 0.5p

* reference drivers on the board
RDREFP VREFP_BOARD REFP_OUT 1
RDREFN VREFN_BOARD REFN_OUT 1
RDVCM VCM_BOARD CM_OUT 1
XBREFP REFP_OUT VREFP bond_wire
XBREFN REFN_OUT VREFN bond_wire
XBVCM CM_OUT VCM bond_wire
CPREFP VREFP VSS 0.5p
CPREFN VREFN VSS 0.5p
CPVCM VCM VSS 0.5p
.ends package
