* pulses: ideal phase sources in the clock bench's columns
* ----------------------------------------------------------------
* pulses.sp.j2: ideal 25% phases and a resistive supply load
* ----------------------------------------------------------------

.param vdd={{ vdd }} tm={{ t_m }} tedge={tm/20}

* ----------------------------------------------------------------
* Supply, drawing VDD/R
* ----------------------------------------------------------------

Vvdd vdd 0 {vdd}
Rvdd vdd 0 {{ load_ohm }}

* ----------------------------------------------------------------
* Input clock and phases
* ----------------------------------------------------------------

Vckp ckp 0 pulse(0 {vdd} {tm/4-tedge/2} {tedge} {tedge} {tm/4-tedge} {tm/2})
Vckn ckn 0 pulse({vdd} 0 {tm/4-tedge/2} {tedge} {tedge} {tm/4-tedge} {tm/2})

* The phases are nets inside Xdut, where the bench reads them.
.subckt ideal_gates VSS
{%- for phase in phases %}
V{{ phase.name }} {{ phase.name }} VSS pulse(0 {vdd} {{ phase.delay }} {{ phase.rise }} {{ phase.fall }} {{ phase.width }} {tm})
{%- endfor %}
.ends ideal_gates

Xdut 0 ideal_gates

* ----------------------------------------------------------------
* Run of the bench's length and step
* ----------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

tran {{ step }} {{ stop }} 0 {{ step }}
wrdata {{ columns }}
.endc

.end
