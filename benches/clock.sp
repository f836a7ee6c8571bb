* clock: four phases at the switch gates of gyrator_core
* ----------------------------------------------------------------
* clock.sp: phase duty, overlap and power of gyrator_core
* ----------------------------------------------------------------

* fin, steps, clock_periods and clock_window come from the kit's
* include, which its configuration names, and the runs behind the
* counts are given there.
.param tin={1/fin} tm={2*tin} tedge={tin/10}
.param z0=50

* Kit facts as the run used them, for the post script
.csparam bench_f_in_hz={fin}
.csparam bench_periods={clock_periods}
.csparam bench_window={clock_window}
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

* The post script reads the clock_window periods that end at
* clock_periods T_m. The divider starts in its state, so the periods
* before the window need only settle the chain. The run goes on a
* quarter of T_m past the window, so that an edge whose VDD/2 crossing
* lies at the window's end still reaches its far level, and the post
* requires the run to reach that tail.
.tran {tm/steps} {(clock_periods+0.25)*tm} 0 {tm/steps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

run
wrdata clock.txt v(ckp) v(ckn) v(xdut.ip) v(xdut.qp) v(xdut.in) v(xdut.qn) v(vdd) i(vvdd)
print bench_f_in_hz bench_periods bench_window bench_steps
.endc

.end
