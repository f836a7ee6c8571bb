* sparam_dut: two-port between the ports of an S-parameter bench
* ----------------------------------------------------------------
* Same ports, source, run and columns as benches/sparam_{{ driven }}.sp,
* with a passive two-port in place of the circulator.
* ----------------------------------------------------------------

.param fc={{ f_c }} amp=0.1 z0=50 phase=0

* ----------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------

Xdut {{ driven }}p {{ driven }}n {{ loaded }}p {{ loaded }}n dut

.subckt dut ip in op on
{{ dut }}
.ends dut

* ----------------------------------------------------------------
* Ports, 50 ohm differential with the centre tap on ground
* ----------------------------------------------------------------

Vsp  sp 0 sin(0 {amp/2} {fc} 0 0 {phase})
Esn  sn 0 sp 0 -1
Rdrp sp {{ driven }}p {z0/2}
Rdrn sn {{ driven }}n {z0/2}
Rldp {{ loaded }}p 0 {z0/2}
Rldn {{ loaded }}n 0 {z0/2}

* The third port is a buffered tenth of the loaded one, so its path
* reads exactly 20 dB below the DUT and its leak figure is finite.
Ethd {{ third }}p {{ third }}n {{ loaded }}p {{ loaded }}n 0.1
Rthp {{ third }}p 0 {z0/2}
Rthn {{ third }}n 0 {z0/2}

* ----------------------------------------------------------------
* RF pins on the port nodes
* ----------------------------------------------------------------

Vp1p p1p {{ driven }}p 0
Vp1n p1n {{ driven }}n 0
Vl1p l1p {{ loaded }}p 0
Vl1n l1n {{ loaded }}n 0
Vl2p l2p {{ loaded }}p 0
Vl2n l2n {{ loaded }}n 0
Vp2p p2p {{ third }}p 0
Vp2n p2n {{ third }}n 0

* ----------------------------------------------------------------
* Two source phases
* ----------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

tran {{ step }} {{ stop }} 0 {{ step }}
wrdata sparam_phase0.txt {{ columns }}

alterparam phase=90
reset
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata sparam_phase90.txt {{ columns }}
.endc

.end
