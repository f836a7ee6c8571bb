* ----------------------------------------------------------------
* fb_inverter: buffer stage with a poly resistor from Y to A
* ----------------------------------------------------------------
{%- for stage in clock.buffer if stage.feedback %}
.subckt fb_inverter_{{ stage.number }} A Y VDD VSS
{{ mos("XMN", "Y A VSS VSS", kit.switch, stage.wn_um, stage.fingers) }}
{{ mos("XMP", "Y A VDD VDD", kit.pfet, stage.wp_um, stage.fingers) }}
{{ resistor("XRF", "Y A VSS", clock.feedback) }}
.ends fb_inverter_{{ stage.number }}
{%- endfor %}
