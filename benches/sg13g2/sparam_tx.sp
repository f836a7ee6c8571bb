* sparam_tx: circulator driven at TX around gyrator_core, SG13G2
* ----------------------------------------------------------------
* sparam_tx.sp: carrier S-parameters with TX driven
* ----------------------------------------------------------------

.param fin=4e9 tin={1/fin} tm={2*tin} tedge={tin/10}
.param fc=6e9 amp=0.1 z0=50 rdc=10k phase=0
.param periods=18 window=1 steps=150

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

* The sine's phase is in degrees against CKP, taken at t = 0.
Vsp  sp 0 sin(0 {amp/2} {fc} 0 0 {phase})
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
* runs, over the last window periods. The RF pins settle through their
* 10 kohm returns with a time constant of about 2.7 T_m at the 45 um
* switch of the SG13G2 study, and a short run reads the loss high and
* the isolation low. In one 24 T_m run at ss_hot the window of T_m 17
* to 18 gave the loss within 0.001 dB and the isolation within
* 0.005 dB of T_m 23 to 24, and the DC level 0.34 mV higher.
.tran {tm/steps} {periods*tm} 0 {tm/steps}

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
.endc

.end
