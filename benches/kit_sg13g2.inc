* ----------------------------------------------------------------
* kit_sg13g2.inc: bench frequencies and counts, SG13G2
* ----------------------------------------------------------------

* Input clock, carrier and carrier source amplitude
.param fin=4e9 fc=6e9 carrier_amp=0.1

* Time step as T_m over steps, run lengths in T_m
.param steps=150
.param sparam_periods=4 sparam_window=1
.param clock_periods=2 clock_window=1
.param phase_launch_period=1

* The counts are the shortest that settle on the schematic of the
* study's 45 um point, its chain driven by ideal phases in place of the
* divider, at tt, ss_hot and ff_cold, from `python3 -m megquad settle
* --kit ihp-sg13g2` (sizing/settle_sg13g2.toml), by the tolerances of
* the SKY130 include. They are fixed again on the extracted SG13G2 core.
