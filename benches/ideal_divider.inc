* ----------------------------------------------------------------
* ideal_divider.inc: ideal phases in place of the divider
* ----------------------------------------------------------------

* Bench part only, never a cell. The phases rise with CKP as the gated
* phases do, one slot apart, with the input clock's edges, and draw
* nothing from VDD. M and S stay nets, so the benches' .ic holds.
* tin and tedge are the deck's.
.subckt divider CKP CKN ip qp in qn M S VDD VSS
Vip ip VSS pulse(0 {vdd} {tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vqp qp VSS pulse(0 {vdd} {tin-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vin in VSS pulse(0 {vdd} {3*tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
Vqn qn VSS pulse(0 {vdd} {2*tin-tedge/2} {tedge} {tedge} {tin/2-tedge} {2*tin})
RM M VSS 1k
RS S VSS 1k
.ends divider
