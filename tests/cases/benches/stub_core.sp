* stub_core: ideal phases and switches on the pins of gyrator_core
* ----------------------------------------------------------------
* stub_core.sp: a stand-in core that needs no kit, for deck tests
* ----------------------------------------------------------------

.subckt gyrator_core ckp ckn p1p p1n l1p l1n l2p l2n p2p p2n vdd vss
Xclk ckp ckn ip qp in qn vdd vss stub_clock
Rload vdd vss 10k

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
.ends gyrator_core

* Phases one slot apart from the first CKP rise, and the divider's
* state nets that the benches set
.subckt stub_clock ckp ckn ip qp in qn vdd vss
Vip ip vss pulse(0 1 {tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vqp qp vss pulse(0 1 {tin-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vin in vss pulse(0 1 {3*tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vqn qn vss pulse(0 1 {2*tin-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
RM M vss 1k
RS S vss 1k
Rckp ckp vss 1k
Rckn ckn vss 1k
.ends stub_clock
