* ----------------------------------------------------------------
* switch_quads: left and right quads of the gyrator
* ----------------------------------------------------------------
{%- set left = phase_map.left %}
{%- set right = phase_map.right %}
.subckt switch_quads P1P P1N L1P L1N L2P L2N P2P P2N ip qp in qn VSS
XL P1P P1N L1P L1N {{ left.straight[0] }} {{ left.straight[1] }} {{ left.crossed[0] }} {{ left.crossed[1] }} VSS switch_quad
XR P2P P2N L2P L2N {{ right.straight[0] }} {{ right.straight[1] }} {{ right.crossed[0] }} {{ right.crossed[1] }} VSS switch_quad
.ends switch_quads
