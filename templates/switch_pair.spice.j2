* ----------------------------------------------------------------
* switch_pair: two nfet switches on one gate phase
* ----------------------------------------------------------------
.subckt switch_pair A1 B1 A2 B2 G VSS
{{ mos("XM1", "A1 G B1 VSS", kit.switch, size.width_um, size.fingers) }}
{{ mos("XM2", "A2 G B2 VSS", kit.switch, size.width_um, size.fingers) }}
.ends switch_pair
