* no_device_noise: transient of a resistor with no source
* ----------------------------------------------------------------
* A 50 ohm resistor has 0.91 nV/rtHz of thermal noise at 300 K, which
* a .noise analysis reports. A transient adds none of it. A trnoise
* source of the same density (0.2 mV rms sampled every 10 ps, so
* over 50 GHz) shows up at once.
* ----------------------------------------------------------------

R1 out 0 50
C1 out 0 1p
Vn src 0 0 trnoise(0.203m 10p 0 0)
R2 src out2 50
C2 out2 0 1p

.control
set num_threads=1
tran 10p 10n 0 10p
meas tran rms_resistor rms v(out) from=1n to=10n
meas tran rms_trnoise rms v(out2) from=1n to=10n
.endc

.end
