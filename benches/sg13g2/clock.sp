* clock: four phases at the switch gates of gyrator_core, SG13G2
* ----------------------------------------------------------------
* clock.sp: phase duty, overlap and power of gyrator_core
* ----------------------------------------------------------------

.param fin=4e9 tin={1/fin} tm={2*tin} tedge={tin/10}
.param z0=50
.param periods=2 window=1 steps=150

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
* RF pins, 50 ohm differential with the centre tap on ground
* ----------------------------------------------------------------

Rp1p p1p 0 {z0/2}
Rp1n p1n 0 {z0/2}
Rl1p l1p 0 {z0/2}
Rl1n l1n 0 {z0/2}
Rl2p l2p 0 {z0/2}
Rl2n l2n 0 {z0/2}
Rp2p p2p 0 {z0/2}
Rp2n p2n 0 {z0/2}

* ----------------------------------------------------------------
* Divider state
* ----------------------------------------------------------------

* A static latch pair rests at its metastable point in a noiseless
* transient, and an .ic on the transparent latch alone is overwritten
* (megquad design review, finding 10), so both latch outputs are set.
* With CKP low, M high and S low is the held state, and ip rises first.
.ic v(xdut.xclk.M)={vdd} v(xdut.xclk.S)=0

* ----------------------------------------------------------------
* Run, settling and then the measured window
* ----------------------------------------------------------------

* The post script reads the window periods that end at periods*T_m,
* from this deck's .param line. The divider starts in its state, so
* the periods before the window need only settle the chain. The run
* goes on a quarter of T_m past the window, so that an edge whose VDD/2
* crossing lies at the window's end still reaches its far level; the
* post requires the run to reach that tail. With the chain driven by
* ideal phases, T_m 1 to 2 gave every duty within 0.001 points and the
* power within 0.0001 mW of T_m 23 to 24 at tt and ss_hot.
.tran {tm/steps} {(periods+0.25)*tm} 0 {tm/steps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

run
wrdata clock.txt v(ckp) v(ckn) v(xdut.ip) v(xdut.qp) v(xdut.in) v(xdut.qn) v(vdd) i(vvdd)
.endc

.end
