* sparam_ant: circulator driven at ANT around switch_quads, SKY130
* ----------------------------------------------------------------
* Ideal 25% phase sources stand in for the clock chain until it is
* built. Two transients run with the source sine at 0 and at 90
* degrees to the phase clock. benches/sparam.py solves for the
* direct and image terms and prints the figures.
* ----------------------------------------------------------------

.param fm=0.5e9 fc=1.5e9 tm={1/fm} tedge={tm/12}
.param amp=0.1 z0=50 rdc=10k phase=0

* ----------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------

Xdut p1p p1n l1p l1n l2p l2n p2p p2n ip qp in qn 0 switch_quads

* ----------------------------------------------------------------
* Ideal phase clock, one slot apart
* ----------------------------------------------------------------

Vip ip 0 pulse(0 {vdd} {0*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})
Vqp qp 0 pulse(0 {vdd} {1*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})
Vin in 0 pulse(0 {vdd} {2*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})
Vqn qn 0 pulse(0 {vdd} {3*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})

* ----------------------------------------------------------------
* DC returns of the RF pins
* ----------------------------------------------------------------

* The T elements carry only the differential mode, so each RF pin
* needs its own path to ground or its common mode drifts.
Rdc1 p1p 0 {rdc}
Rdc2 p1n 0 {rdc}
Rdc3 l1p 0 {rdc}
Rdc4 l1n 0 {rdc}
Rdc5 l2p 0 {rdc}
Rdc6 l2n 0 {rdc}
Rdc7 p2p 0 {rdc}
Rdc8 p2n 0 {rdc}

* ----------------------------------------------------------------
* Gyrator line and ring
* ----------------------------------------------------------------

* rel and abs relax the line breakpoints, without which the extreme
* corners stop on a time step too small.
Tgyr  l1p l1n l2p l2n z0={z0} td={tm/4}     rel=10 abs=10
Ttxa  txp txn antp antn z0={z0} td={0.25/fc}  rel=10 abs=10
Tarx  antp antn rxp rxn z0={z0} td={0.25/fc}  rel=10 abs=10
Trxg  rxp rxn p2p p2n z0={z0} td={0.125/fc}   rel=10 abs=10
Tgtx  p1p p1n txp txn z0={z0} td={0.125/fc}   rel=10 abs=10

* ----------------------------------------------------------------
* Ports, 50 ohm differential with the centre tap on ground
* ----------------------------------------------------------------

Vsp  sp 0 sin(0 {amp/2} {fc} 0 0 {phase})
Esn  sn 0 sp 0 -1
Rantp sp antp {z0/2}
Rantn sn antn {z0/2}
Rtxp txp 0 {z0/2}
Rtxn txn 0 {z0/2}
Rrxp rxp 0 {z0/2}
Rrxn rxn 0 {z0/2}

* ----------------------------------------------------------------
* Two source phases, 12 T_m each, step T_m/300
* ----------------------------------------------------------------

* A step of T_m/600 moved the extracted figures at tt by at most
* 0.002 dB against T_m/300, at 1.7 times the run time.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 6.666667p 24n 0 6.666667p
wrdata sparam_phase0.txt v(sp)-v(sn) v(txp)-v(txn) v(antp)-v(antn) v(rxp)-v(rxn) v(p1p) v(p1n) v(l1p) v(l1n) v(l2p) v(l2n) v(p2p) v(p2n)

alterparam phase=90
reset
tran 6.666667p 24n 0 6.666667p
wrdata sparam_phase90.txt v(sp)-v(sn) v(txp)-v(txn) v(antp)-v(antn) v(rxp)-v(rxn) v(p1p) v(p1n) v(l1p) v(l1n) v(l2p) v(l2n) v(p2p) v(p2n)
.endc

.end
