* ----------------------------------------------------------------
* latch: static latch, transparent while CK is high
* ----------------------------------------------------------------
{%- set gate = clock.latch %}
.subckt latch D CK CKB Q QB VDD VSS
* input gate
{{ mos("XMNI", "D CK X VSS", kit.switch, gate.wn_um, 1) }}
{{ mos("XMPI", "D CKB X VDD", kit.pfet, gate.wp_um, 1) }}
* storage inverters
{{ mos("XMN1", "QB X VSS VSS", kit.switch, gate.wn_um, 1) }}
{{ mos("XMP1", "QB X VDD VDD", kit.pfet, gate.wp_um, 1) }}
{{ mos("XMN2", "Q QB VSS VSS", kit.switch, gate.wn_um, 1) }}
{{ mos("XMP2", "Q QB VDD VDD", kit.pfet, gate.wp_um, 1) }}
* feedback gate
{{ mos("XMNF", "Q CKB X VSS", kit.switch, gate.wn_um, 1) }}
{{ mos("XMPF", "Q CK X VDD", kit.pfet, gate.wp_um, 1) }}
.ends latch
