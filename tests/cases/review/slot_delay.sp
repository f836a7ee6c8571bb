* slot_delay: phase bench pulse against a delayed phase clock, SKY130
* ----------------------------------------------------------------
* A pulse of width T_m/20 is launched into port 1 at the centre of
* the ideal slot 0 while the four phases run late by a swept delay.
* The pulse area at port 2 one slot later, over the incident area,
* is printed for each delay. The test fills in MODELS and NETLIST.
* ----------------------------------------------------------------

.lib MODELS tt
.include NETLIST

.param vdd=1.8 fm=0.5e9 tm={1/fm} tedge={tm/12} z0=50 rdc=10k
.param delay=0 launch={3*tm+tm/8}

Xdut p1p p1n l1p l1n l2p l2n p2p p2n ip qp in qn 0 switch_quads

* late phase clock
Vip ip 0 pulse(0 {vdd} {delay+0*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})
Vqp qp 0 pulse(0 {vdd} {delay+1*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})
Vin in 0 pulse(0 {vdd} {delay+2*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})
Vqn qn 0 pulse(0 {vdd} {delay+3*tm/4} {tedge} {tedge} {tm/4-tedge} {tm})

* DC returns
Rdc1 p1p 0 {rdc}
Rdc2 p1n 0 {rdc}
Rdc3 l1p 0 {rdc}
Rdc4 l1n 0 {rdc}
Rdc5 l2p 0 {rdc}
Rdc6 l2n 0 {rdc}
Rdc7 p2p 0 {rdc}
Rdc8 p2n 0 {rdc}

Tgyr l1p l1n l2p l2n z0={z0} td={tm/4} rel=10 abs=10

* 20 mV differential pulse, 50% points at launch +- tm/40
Vsp sp 0 pulse(0 0.01 {launch-tm/40-tm/200} {tm/100} {tm/100} {tm/20-tm/100} {100*tm})
Esn sn 0 sp 0 -1
Rs1 sp p1p {z0/2}
Rs2 sn p1n {z0/2}
Rl1 p2p 0 {z0/2}
Rl2 p2n 0 {z0/2}

.control
set num_threads=1
foreach late 0 175p
alterparam delay=$late
reset
tran 2p 8n 0 2p
let vout = v(p2p)-v(p2n)
let vsrc = v(sp)-v(sn)
meas tran area_in integ vsrc from=6.0n to=6.5n
meas tran area_out integ vout from=6.5n to=7.0n
let gain = area_out/(area_in/2)
echo "gain_late_$late = $&gain"
end
.endc

.end
