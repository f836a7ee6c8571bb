* stub_quads: ideal switches and phases as switch_quads and clock_gen
* ----------------------------------------------------------------
* stub_quads.sp: the quads and clock of stub_core.sp, apart
* ----------------------------------------------------------------

* The same switches and phases as stub_core.sp, split into the two
* subcircuits that a core deck run on the quads instantiates, so both
* forms of a bench must read the same figures.
.subckt switch_quads p1p p1n l1p l1n l2p l2n p2p p2n ip qp in qn vss

* left quad, port 1
Sl1 p1p l1p ip vss switch
Sl2 p1n l1n ip vss switch
Sl3 p1p l1p qp vss switch
Sl4 p1n l1n qp vss switch
Sl5 p1p l1n in vss switch
Sl6 p1n l1p in vss switch
Sl7 p1p l1n qn vss switch
Sl8 p1n l1p qn vss switch

* right quad, port 2, one slot later
Sr1 p2p l2p qp vss switch
Sr2 p2n l2n qp vss switch
Sr3 p2p l2p in vss switch
Sr4 p2n l2n in vss switch
Sr5 p2p l2n qn vss switch
Sr6 p2n l2p qn vss switch
Sr7 p2p l2n ip vss switch
Sr8 p2n l2p ip vss switch
.model switch sw vt=0.5 vh=0 ron=5 roff=1meg
.ends switch_quads

* Phases one slot apart from the first CKP rise, the divider's state
* nets that the benches set, and the core's load on the supply
.subckt clock_gen ckp ckn ip qp in qn vdd vss
Vip ip vss pulse(0 1 {tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vqp qp vss pulse(0 1 {tin-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vin in vss pulse(0 1 {3*tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vqn qn vss pulse(0 1 {2*tin-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
RM M vss 1k
RS S vss 1k
Rckp ckp vss 1k
Rckn ckn vss 1k
Rload vdd vss 10k
.ends clock_gen
