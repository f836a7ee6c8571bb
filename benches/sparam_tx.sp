* sparam_tx: circulator driven at TX around gyrator_core
* ----------------------------------------------------------------
* sparam_tx.sp: carrier S-parameters with TX driven
* ----------------------------------------------------------------

* fin, fc, carrier_amp, steps, sparam_periods and sparam_window come
* from the kit's include, which its configuration names, and the runs
* behind the counts are given there.
.param tin={1/fin} tm={2*tin} tedge={tin/10}
.param z0=50 phase=0

* Kit facts as the run used them, for the post script
.csparam bench_f_in_hz={fin}
.csparam bench_f_c_hz={fc}
.csparam bench_periods={sparam_periods}
.csparam bench_window={sparam_window}
.csparam bench_steps={steps}

* ----------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------

Xdut ckp ckn p1p p1n l1p l1n l2p l2n p2p p2n vdd 0 gyrator_core

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------
* Input clock, complementary, 50 ohm each side
* ----------------------------------------------------------------

* CKP starts low and crosses VDD/2 first at half an input period.
Vckp sckp 0 pulse(0 {vdd} {tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {tin})
Vckn sckn 0 pulse({vdd} 0 {tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {tin})
Rckp sckp ckp {z0}
Rckn sckn ckn {z0}

* ----------------------------------------------------------------
* Gyrator line and ring
* ----------------------------------------------------------------

* Each differential line is two uncoupled lines of z0/2 from each
* conductor to ground, so the common mode of the RF pins reaches the
* centre-tapped ports and needs no DC return. rel and abs relax the
* line breakpoints, without which the extreme corners stop on a time
* step too small.
Tgyrp l1p 0 l2p 0 z0={z0/2} td={tm/4}     rel=10 abs=10
Tgyrn l1n 0 l2n 0 z0={z0/2} td={tm/4}     rel=10 abs=10
Ttxap txp 0 antp 0 z0={z0/2} td={0.25/fc}  rel=10 abs=10
Ttxan txn 0 antn 0 z0={z0/2} td={0.25/fc}  rel=10 abs=10
Tarxp antp 0 rxp 0 z0={z0/2} td={0.25/fc}  rel=10 abs=10
Tarxn antn 0 rxn 0 z0={z0/2} td={0.25/fc}  rel=10 abs=10
Trxgp rxp 0 p2p 0 z0={z0/2} td={0.125/fc}  rel=10 abs=10
Trxgn rxn 0 p2n 0 z0={z0/2} td={0.125/fc}  rel=10 abs=10
Tgtxp p1p 0 txp 0 z0={z0/2} td={0.125/fc}  rel=10 abs=10
Tgtxn p1n 0 txn 0 z0={z0/2} td={0.125/fc}  rel=10 abs=10

* ----------------------------------------------------------------
* Ports, 50 ohm differential with the centre tap on ground
* ----------------------------------------------------------------

* The sine's phase is in degrees against CKP, taken at t = 0.
Vsp  sp 0 sin(0 {carrier_amp/2} {fc} 0 0 {phase})
Esn  sn 0 sp 0 -1
Rtxp sp txp {z0/2}
Rtxn sn txn {z0/2}
Rantp antp 0 {z0/2}
Rantn antn 0 {z0/2}
Rrxp rxp 0 {z0/2}
Rrxn rxn 0 {z0/2}

* ----------------------------------------------------------------
* Divider state
* ----------------------------------------------------------------

* Both latch outputs are set, because a static latch pair rests at
* its metastable point in a noiseless transient. M high and S low
* with CKP low puts ip first.
.ic v(xdut.xclk.M)={vdd} v(xdut.xclk.S)=0

* ----------------------------------------------------------------
* Two transients, the sine at 0 and at 90 degrees
* ----------------------------------------------------------------

* benches/sparam.py solves the direct and image terms from the two
* runs, over the last sparam_window periods.
.tran {tm/steps} {sparam_periods*tm} 0 {tm/steps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

run
wrdata sparam_phase0.txt v(sp)-v(sn) v(txp)-v(txn) v(antp)-v(antn) v(rxp)-v(rxn) v(p1p) v(p1n) v(l1p) v(l1n) v(l2p) v(l2n) v(p2p) v(p2n)

alterparam phase=90
reset
run
wrdata sparam_phase90.txt v(sp)-v(sn) v(txp)-v(txn) v(antp)-v(antn) v(rxp)-v(rxn) v(p1p) v(p1n) v(l1p) v(l1n) v(l2p) v(l2n) v(p2p) v(p2n)

print bench_f_in_hz bench_f_c_hz bench_periods bench_window bench_steps
.endc

.end
