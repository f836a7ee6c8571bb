* ----------------------------------------------------------------
* kit_sky130.inc: bench frequencies and counts, SKY130
* ----------------------------------------------------------------

* Input clock, carrier and carrier source amplitude
.param fin=1e9 fc=1.5e9 carrier_amp=0.1

* Time step as T_m over steps, run lengths in T_m
.param steps=150
.param sparam_periods=4 sparam_window=1
.param clock_periods=2 clock_window=1
.param phase_launch_period=1

* The counts are the shortest that settle on the extracted gyrator_core
* at tt, ss_hot and ff_cold, from `python3 -m megquad settle --kit
* sky130` (sizing/settle_sky130.toml): the window of T_m 3 to 4 gives
* the loss within 0.001 dB and the isolation within 0.005 dB of T_m 23
* to 24, T_m 1 to 2 gives every duty within 0.01 points and the power
* within 0.005 mW of T_m 23 to 24, and pulses launched from period 1
* give every slot gain within 0.002 of pulses launched from period 20.
