* ----------------------------------------------------------------
* nor2: gate of one phase, B takes the input clock
* ----------------------------------------------------------------
{%- set gate = clock.nor %}
.subckt nor2 A B Y VDD VSS
{{ mos("XMNA", "Y A VSS VSS", kit.switch, gate.wn_um, 1) }}
{{ mos("XMNB", "Y B VSS VSS", kit.switch, gate.wn_um, 1) }}
* clock pfet next to the output
{{ mos("XMPA", "mid A VDD VDD", kit.pfet, gate.wp_um, 1) }}
{{ mos("XMPB", "Y B mid VDD", kit.pfet, gate.wp_um, 1) }}
.ends nor2
