* ----------------------------------------------------------------
* switch_quad: double-balanced quad, two straight and two crossed
* ----------------------------------------------------------------
.subckt switch_quad PP PN LP LN S1 S2 X1 X2 VSS
* straight pairs
XS1 PP LP PN LN S1 VSS switch_pair
XS2 PP LP PN LN S2 VSS switch_pair
* crossed pairs
XX1 PP LN PN LP X1 VSS switch_pair
XX2 PP LN PN LP X2 VSS switch_pair
.ends switch_quad
