* ----------------------------------------------------------------
* inverter: buffer stage without feedback
* ----------------------------------------------------------------
{%- for stage in clock.buffer if not stage.feedback %}
.subckt inverter_{{ stage.number }} A Y VDD VSS
{{ mos("XMN", "Y A VSS VSS", kit.switch, stage.wn_um, stage.fingers) }}
{{ mos("XMP", "Y A VDD VDD", kit.pfet, stage.wp_um, stage.fingers) }}
.ends inverter_{{ stage.number }}
{%- endfor %}
