* phase: pulse gains of the gyrator per slot
* ----------------------------------------------------------------
* phase.sp: pulse gain of each slot, both ways
* ----------------------------------------------------------------

* fin, steps and phase_launch_period come from the kit's include,
* which its configuration names, and the runs behind the counts are
* given there.
.param tin={1/fin} tm={2*tin} tedge={tin/10}
.param z0=50
.param amp=0.02 fwd=1
.param launch0={1.125*tm} launch1={2.375*tm} launch2={3.625*tm} launch3={4.875*tm}

* Counts and levels for the control block
.csparam tm={tm}
.csparam mid={vdd/2}
.csparam steps={steps}
.csparam launch_period={phase_launch_period}
.csparam fin_hz={fin}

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
* Gyrator line
* ----------------------------------------------------------------

* Two uncoupled lines of z0/2 from each conductor to ground carry the
* common mode of the line pins to the ports through the switches, so
* the pins need no DC return.
Tgyrp l1p 0 l2p 0 z0={z0/2} td={tm/4} rel=10 abs=10
Tgyrn l1n 0 l2n 0 z0={z0/2} td={tm/4} rel=10 abs=10

* ----------------------------------------------------------------
* Pulse source, one pulse per launch time
* ----------------------------------------------------------------

* Open-circuit amplitude amp, 50% width T_m/20, edges T_m/100
Vpl0 sp  s0 pulse(0 {amp} {launch0-tm/40-tm/200} {tm/100} {tm/100} {tm/20-tm/100} {100*tm})
Vpl1 s0  s1 pulse(0 {amp} {launch1-tm/40-tm/200} {tm/100} {tm/100} {tm/20-tm/100} {100*tm})
Vpl2 s1  s2 pulse(0 {amp} {launch2-tm/40-tm/200} {tm/100} {tm/100} {tm/20-tm/100} {100*tm})
Vpl3 s2  0  pulse(0 {amp} {launch3-tm/40-tm/200} {tm/100} {tm/100} {tm/20-tm/100} {100*tm})

* ----------------------------------------------------------------
* Ports, 50 ohm differential, driven one at a time
* ----------------------------------------------------------------

* fwd=1 drives port 1 and fwd=0 drives port 2. The port not driven
* sits on its 50 ohm with its source at 0 V.
E1p d1p 0 sp 0 {fwd/2}
E1n d1n 0 sp 0 {-fwd/2}
E2p d2p 0 sp 0 {(1-fwd)/2}
E2n d2n 0 sp 0 {(fwd-1)/2}
R1p d1p p1p {z0/2}
R1n d1n p1n {z0/2}
R2p d2p p2p {z0/2}
R2n d2n p2n {z0/2}

* ----------------------------------------------------------------
* Divider state
* ----------------------------------------------------------------

* Both latch outputs are set, because a static latch pair rests at
* its metastable point in a noiseless transient. M high and S low
* with CKP low puts ip first.
.ic v(xdut.xclk.M)={vdd} v(xdut.xclk.S)=0

* ----------------------------------------------------------------
* Slots from the phase crossings, then one transient each way
* ----------------------------------------------------------------

* The first transient has no pulse and reads the VDD/2 crossings at
* the switch gates from period phase_launch_period on, after the chain
* has settled, so the slots carry the chain's delay from CKP, whatever
* it is. Slot k runs from the handover between phases k-1 and k to the
* handover between k and k+1, each handover midway between the fall
* of the earlier phase and the nearest rise of the later one. A pulse
* of width T_m/20 is launched in the middle of each slot, one slot a
* period from that period on, and the area read one slot later at the
* far port, over the incident area, is the gain of that slot. The
* crossing run ends 1.5 T_m and the pulse runs 4.5 T_m after the start
* of that period.

.control
set num_threads=1
option numdgt=15

* step and run lengths
let step = tm/steps
let first = launch_period*tm
let cross_stop = (launch_period + 1.5)*tm
let pulse_stop = (launch_period + 4.5)*tm
set tm = "$&tm"
set first = "$&first"
set mid = "$&mid"
set step = "$&step"
set cross_stop = "$&cross_stop"
set pulse_stop = "$&pulse_stop"

* crossing run, no pulse
alterparam amp=0
reset
tran $step $cross_stop 0 $step
meas tran rise0 when v(xdut.ip)=$mid rise=1 td=$first
meas tran rise1 when v(xdut.qp)=$mid rise=1 td=$first
meas tran rise2 when v(xdut.in)=$mid rise=1 td=$first
meas tran rise3 when v(xdut.qn)=$mid rise=1 td=$first
meas tran fall0 when v(xdut.ip)=$mid fall=1 td=$&rise0
meas tran fall1 when v(xdut.qp)=$mid fall=1 td=$&rise1
meas tran fall2 when v(xdut.in)=$mid fall=1 td=$&rise2
meas tran fall3 when v(xdut.qn)=$mid fall=1 td=$&rise3

* fall of the phase before each rise, and rise of the phase after each fall
let from = rise0 - tm/2
meas tran before0 when v(xdut.qn)=$mid fall=1 td=$&from
let from = rise1 - tm/2
meas tran before1 when v(xdut.ip)=$mid fall=1 td=$&from
let from = rise2 - tm/2
meas tran before2 when v(xdut.qp)=$mid fall=1 td=$&from
let from = rise3 - tm/2
meas tran before3 when v(xdut.in)=$mid fall=1 td=$&from
let from = fall0 - tm/2
meas tran after0 when v(xdut.qp)=$mid rise=1 td=$&from
let from = fall1 - tm/2
meas tran after1 when v(xdut.in)=$mid rise=1 td=$&from
let from = fall2 - tm/2
meas tran after2 when v(xdut.qn)=$mid rise=1 td=$&from
let from = fall3 - tm/2
meas tran after3 when v(xdut.ip)=$mid rise=1 td=$&from

* slot widths, and one launch per period from period launch_period
* on, with the pulse-free output areas of this run in the same windows
* whole periods earlier as the baseline
set crossplot = $curplot
let out_fwd = v(p2p) - v(p2n)
let out_rev = v(p1p) - v(p1n)
foreach slot 0 1 2 3
  let start = (before$slot + rise$slot)/2
  let stop = (fall$slot + after$slot)/2
  let slot_width_s{$slot}_ps = 1e12*(stop - start)
  let centre = (start + stop)/2
  let offset = centre - tm*floor(centre/tm) + first
  let launch$slot = offset + $slot*tm
  let from = offset + tm/8
  let to = offset + 3*tm/8
  meas tran base_fwd$slot integ out_fwd from=$&from to=$&to
  meas tran base_rev$slot integ out_rev from=$&from to=$&to
end
print slot_width_s0_ps slot_width_s1_ps slot_width_s2_ps slot_width_s3_ps

alterparam amp=0.02
alterparam launch0=$&launch0
alterparam launch1=$&launch1
alterparam launch2=$&launch2
alterparam launch3=$&launch3

* port 1 to port 2
alterparam fwd=1
reset
tran $step $pulse_stop 0 $step
set fwdplot = $curplot
let out_fwd = v(p2p) - v(p2n)
foreach slot 0 1 2 3
  let launch = {$crossplot}.launch$slot
  let from = launch - tm/8
  let to = launch + tm/8
  meas tran incident$slot integ v(sp) from=$&from to=$&to
  let from = launch + tm/8
  let to = launch + 3*tm/8
  meas tran out$slot integ out_fwd from=$&from to=$&to
  let fwd_gain_s$slot = (out$slot - {$crossplot}.base_fwd$slot)/(incident$slot/2)
end
print fwd_gain_s0 fwd_gain_s1 fwd_gain_s2 fwd_gain_s3

* port 2 to port 1, sign inverted
alterparam fwd=0
reset
tran $step $pulse_stop 0 $step
let out_rev = v(p1p) - v(p1n)
foreach slot 0 1 2 3
  let launch = {$crossplot}.launch$slot
  let from = launch - tm/8
  let to = launch + tm/8
  meas tran incident$slot integ v(sp) from=$&from to=$&to
  let from = launch + tm/8
  let to = launch + 3*tm/8
  meas tran out$slot integ out_rev from=$&from to=$&to
  let rev_inv_s$slot = -(out$slot - {$crossplot}.base_rev$slot)/(incident$slot/2)
end
print rev_inv_s0 rev_inv_s1 rev_inv_s2 rev_inv_s3

* series resistance of one quad from the mean first-pass gain
let forward = {$fwdplot}.fwd_gain_s0 + {$fwdplot}.fwd_gain_s1 + {$fwdplot}.fwd_gain_s2 + {$fwdplot}.fwd_gain_s3
let reverse = rev_inv_s0 + rev_inv_s1 + rev_inv_s2 + rev_inv_s3
let gain = (forward + reverse)/8
let r_series_ohm = 100/sqrt(gain) - 100
print r_series_ohm
let bench_f_in_hz = fin_hz
let bench_launch_period = launch_period
let bench_steps = steps
print bench_f_in_hz bench_launch_period bench_steps
.endc

.end
