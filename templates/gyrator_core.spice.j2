* ----------------------------------------------------------------
* gyrator_core: clock generator and switch quads
* ----------------------------------------------------------------
* The phases ip, qp, in and qn are nets of this cell, at the switch
* gates.
.subckt gyrator_core CKP CKN P1P P1N L1P L1N L2P L2N P2P P2N VDD VSS
XCLK CKP CKN ip qp in qn VDD VSS clock_gen
XSW P1P P1N L1P L1N L2P L2N P2P P2N ip qp in qn VSS switch_quads
.ends gyrator_core
