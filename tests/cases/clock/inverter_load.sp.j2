* inverter_load: kit inverter switching a known capacitor
* ----------------------------------------------------------------
* inverter_load.sp.j2: supply power of a 1 pF load
* ----------------------------------------------------------------

.lib {{ models }} tt
.temp 27
.param vdd={{ vdd }} freq={{ frequency }} per={1/freq} tedge={per/100}

* ----------------------------------------------------------------
* Inverter and load
* ----------------------------------------------------------------

* 100 MHz lets a small inverter settle its output fully, so its own
* drain capacitance stays a few percent of the load.
Vvdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} {per/4} {tedge} {tedge} {per/2-tedge} {per})
XMN out in 0 0 {{ nfet }} L={{ length }} W=4 nf=1
XMP out in vdd vdd {{ pfet }} L={{ length }} W=8 nf=1
Cload out 0 {{ load }}

* ----------------------------------------------------------------
* Run of the bench's length and step
* ----------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

tran {{ step }} {{ stop }} 0 {{ step }}
wrdata inverter.txt v(in) v(out) v(vdd) i(vvdd)
.endc

.end
