====================================
gyrator_core on SKY130: block report
====================================

1. Design
=========

``gyrator_core`` is the active core of the gyrator. It holds the clock
generator ``clock_gen`` (a static divide-by-2 and four buffers of four
stages, ``doc/clock_gen_sky130.rst``) and the two switch quads
``switch_quads`` (``doc/switch_quads_sky130.rst``). The four phases ip,
qp, in and qn leave the buffers and drive the gates of four switches
each. The quarter-wave line and the ring of the circulator are ideal
lines in the testbenches and no part of the block.

The pins are listed below. All are labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - CKP, CKN
     - input
     - complementary clock at f_in = 1 GHz
   * - P1P, P1N
     - RF
     - gyrator port 1
   * - L1P, L1N
     - RF
     - line end at the left quad
   * - L2P, L2N
     - RF
     - line end at the right quad
   * - P2P, P2N
     - RF
     - gyrator port 2
   * - VDD, VSS
     - supply
     - clock generator supply, and ground of every body

The inner nets below are labelled in the top cell, so that a bench can
probe them and set them after extraction.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Net
     - Where
   * - ip, qp, in, qn
     - middle of each phase trunk, where the route from its buffer lands
   * - M, S
     - outputs of the master and the slave latch, set by ``.ic``

Each switch is one kit nfet of 10 fingers of 10 um at L = 0.15 um. The
kit generator contacts each finger's gate at one end only at this
length, so the switch layout adds a second row of poly pads and gives
every finger a contact at both ends. The finger's gate delay is then
about that of a 5 um finger contacted at one end, with half the finger
instances.

2. Layout
=========

The layout is written by ``megquad/layout/gyrator_core.py``. The clock
generator is placed upside down along the bottom, so that its four phase
plates face the quads. The switch quads sit above it. Each phase route
climbs on metal4 from its plate, jogs on metal3 in a channel between the
two cells and climbs again on metal4 to the middle of its phase trunk,
where it lands through via3 and via2.

The routes are matched in length and load by construction. The pair
columns of the quads sit at half the pitch of the buffers, so every
metal3 jog is exactly 1.5 pair pitches long, and every upper climb runs
on to the top trunk, so that all four routes hold the same metal4 length
whichever trunk they land on. Each route holds the same vias.

The right quad holds its columns in the reverse phase order of the left
quad, seen from each quad's port edge. The two columns of one phase then
lie exactly one quad pitch apart, every phase trunk has the same length,
and each trunk is fed at its middle, so neither quad's gates sit farther
along a trunk than the other's. The order is derived from the phase map
in ``megquad/kits.py``, so the fault ``iq_swap`` redraws it.

One metal1 tie joins the clock generator's ground rail to the quads'
substrate ring, so that the ground net holds no loop between the two
cells. Magic draws every device with the kits' generators. No kit cell
is copied.

An n-well moat of 3.8 um runs across the whole core in the channel,
between the clock generator's ground rail and the quads' ring. It is
tied to VDD at its right end, where a metal2 strap climbs from the end
of the supply rail to an n-tap of two contacts beside the clock
generator. The moat keeps the substrate currents of the clock chain away
from the switches, so that they reach them only through the ground
metal. It also splits the substrate that Magic extracts as one sheet of
resistors into one sheet under each cell, which the solver factors far
more cheaply (section 7). The phase routes cross the moat on metal3 and
metal4, and their load is the same for all four phases.

The block measures 4664.6 um2 in signoff's LVS. The clock generator is
92.0 um wide, because its buffers sit at twice the 6.925 um pair pitch.

3. Benches
==========

Every bench instantiates ``gyrator_core`` and feeds it a complementary
clock pair at f_in = 1 GHz from 50 ohm, with edges of 10% of the input
period and CKP starting low. Each sets M high and S low with ``.ic``, so
that ip rises first. No ideal phase source is left in a bench. The
counts of each bench are ``.param`` lines of its deck, which its post
script reads, and the time step is T_m/150 everywhere.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - Run
     - Figures
   * - clock
     - 6 T_m, duty and overlap read at the switch gates over the last
       4 T_m
     - duty, overlap, power, edges, phase order
   * - sparam_tx
     - two transients of 6 T_m, sine at 0 and 90 degrees to CKP, FFT over
       the last 2 T_m
     - il_tx_ant_db, iso_tx_rx_db, DC levels of the RF pins
   * - sparam_ant
     - the same with ANT driven
     - il_ant_rx_db, DC levels
   * - phase
     - 2.5 T_m to read the VDD/2 crossings at the gates, then two
       transients of 5.5 T_m with one pulse in each slot
     - pulse gains per slot, series resistance, model check

The phase bench takes each slot from the measured crossings at the
gates, so the chain's delay of 238 ps at tt, 318 ps at ss_hot and 181 ps
at ff_cold after CKP moves the launches with it.

The S-parameter transients were cut from 12 to 8 T_m and the step from
T_m/300 to T_m/150 after both were measured on extracted cores at tt.
Read over T_m 4 to 8 in place of 8 to 12 of one 12 T_m run of the core
with switches of 20 fingers of 5 um, the loss moved by 0.0005 dB and the
isolation by 0.004 dB. Halving the step from T_m/300 moved the loss and
the isolation of the core by 0.004 dB, and the duties of the extracted
clock_gen by 0.01 points. A step of T_m/100 moved the isolation by a
further 0.012 dB for a run only 1.2 times shorter and was not taken.

The transients were then cut from 8 to 6 T_m, with the window of T_m 4
to 6 in place of 4 to 8. Both windows were read from the same runs of
the moated core at all five corners (section 8). The loss moved by at
most 0.001 dB and the isolation by at most 0.007 dB (0.010 dB on the
leak path of sparam_ant), up at four corners and down at ff_cold. The
DC level of the RF pins still
decays over the run, so the shorter window reads it 0.7 to 1.1 mV
higher, which makes its row stricter. Earlier windows were not taken.
Over T_m 2 to 6 the isolation moved by up to 0.025 dB and over 3 to 5 by
up to 0.020 dB.

4. Results
==========

Every figure below is from the extracted gyrator_core ("rc"
parasitics), judged by ``signoff run signoff/megquad_sky130.toml``.
The clock rows at each corner are listed first, with the limits of the
specification in the last row. The margin of each duty row is its
distance to the nearer limit.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 14 14 18

   * - Corner
     - ip (%)
     - qp (%)
     - in (%)
     - qn (%)
     - Power (mW)
     - Worst edge (ps)
     - Phase order
   * - tt
     - 25.06
     - 24.78
     - 24.85
     - 24.97
     - 6.91
     - 162.1
     - 1
   * - ss_hot
     - 24.87
     - 24.34
     - 24.53
     - 24.70
     - 5.43
     - 192.2
     - 1
   * - ff_cold
     - 25.05
     - 24.90
     - 24.93
     - 24.98
     - 8.65
     - 139.6
     - 1
   * - sf
     - 24.57
     - 24.25
     - 24.34
     - 24.48
     - 6.89
     - 173.6
     - 1
   * - fs
     - 25.51
     - 25.26
     - 25.32
     - 25.43
     - 6.93
     - 153.2
     - 1
   * - limit
     - 22.5 to 27.5
     - 22.5 to 27.5
     - 22.5 to 27.5
     - 22.5 to 27.5
     - at most 10
     - below 200 at ss_hot
     - at least 1

The least duty margin is 1.75 points (qp at sf) and the power margin
1.35 mW at ff_cold. The edge rule of the megquad architecture, section
2.1, holds at ss_hot with 7.8 ps to spare. The overlap of adjacent
phases runs from -14.2 ps (a gap, at sf) to +8.4 ps (at fs). The chain
model of ``sizing/chain.toml`` reads 0.82 to 0.83 of the measured power
at every corner, because it holds no wiring and no gate resistance.

Over the 20 mismatch samples at tt the duties stay within the ranges
below, and the phase order reads 1 in every sample.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Least (%)
     - Greatest (%)
   * - duty_ip_mismatch
     - 24.70
     - 25.44
   * - duty_qp_mismatch
     - 24.35
     - 25.15
   * - duty_in_mismatch
     - 24.44
     - 25.16
   * - duty_qn_mismatch
     - 24.65
     - 25.26

``make mc KIT=sky130 SAMPLES=60 SEED=7`` ran the same rows over 60
other samples. Their worst samples are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 24 30

   * - Row
     - Worst
     - Sample
     - Margin
   * - duty_ip_mismatch
     - 24.59 %
     - 70052
     - 2.09 points
   * - duty_qp_mismatch
     - 24.41 %
     - 70056
     - 1.91 points
   * - duty_in_mismatch
     - 24.50 %
     - 70048
     - 2.00 points
   * - duty_qn_mismatch
     - 24.52 %
     - 70046
     - 2.02 points
   * - isolation_mismatch
     - 18.24 dB
     - 70048
     - 3.24 dB

The carrier rows are listed below, with the largest DC level of an RF
pin after start-up for each driven port.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - il_tx_ant (dB)
     - il_ant_rx (dB)
     - isolation (dB)
     - DC, TX (mV)
     - DC, ANT (mV)
     - model_r
   * - tt
     - 2.321
     - 2.316
     - 18.28
     - 5.67
     - 5.36
     - 0.905
   * - ss_hot
     - 2.675
     - 2.678
     - 17.54
     - 6.16
     - 6.45
     - 0.910
   * - ff_cold
     - 1.940
     - 1.930
     - 19.00
     - 4.62
     - 5.13
     - 0.880
   * - sf
     - 2.240
     - 2.236
     - 18.22
     - 5.62
     - 5.24
     - 0.908
   * - fs
     - 2.413
     - 2.408
     - 18.30
     - 5.54
     - 5.26
     - 0.911
   * - limit
     - at most 3.0
     - at most 3.0
     - at least 15
     - at most 10
     - at most 10
     - 0.7 to 1.3

The worst corner is ss_hot for both losses (0.322 dB of margin) and for
the isolation (2.54 dB of margin). Over the 20 mismatch samples at tt
the isolation lies between 18.24 and 18.33 dB. The chain's duty
mismatch now reaches the switches, so the isolation moves under
mismatch, where the quads with ideal phases had moved by 0.01 dB.

The pulse gains of the phase bench are listed below. Every forward gain
and every inverted reverse gain is positive and above the 0.5 limit, so
the forward and reverse tables of the Ku-band passive circulator paper,
section 2.1, hold in every slot.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Least forward
     - Greatest forward
     - Least reverse
     - Greatest reverse
   * - tt
     - 0.640
     - 0.648
     - 0.643
     - 0.644
   * - ss_hot
     - 0.577
     - 0.585
     - 0.580
     - 0.581
   * - ff_cold
     - 0.718
     - 0.731
     - 0.723
     - 0.726
   * - sf
     - 0.646
     - 0.656
     - 0.650
     - 0.652
   * - fs
     - 0.634
     - 0.642
     - 0.638
     - 0.638

The least gain is 0.577 at ss_hot (slot 3 forward), 0.077 above the
limit. The area is 4664.6 um2 against 20000 um2.

5. Switch path resistance
=========================

The series resistance of one switch path from P1P to L1P with ip on is
split below into its parts at tt, by ``python3 -m megquad.pathsplit``
on the extracted switch_quads of the same drawing. The channel comes
from DC runs with and without each on device shorted, and each wiring
part from Magic extractions with one class of layers after another set
to 1 mOhm, so the parts add up to the wiring. The model's parts are those
of ``megquad.model.layout_term``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Extracted (ohm)
     - Model (ohm)
     - Schematic (ohm)
   * - channel
     - 7.658
     - 7.614
     - 7.614
   * - diffusion contacts
     - 2.378
     - 2.424
     -
   * - diffusion
     - 0.396
     - 0.396
     -
   * - local interconnect
     - 0.066
     - not modelled
     -
   * - metal1, metal2, mcon, via1
     - 0.717
     - 0.721
     -
   * - metal3 and up, via2 and up
     - 0.604
     - not modelled
     -
   * - rest
     - 0.017
     -
     -
   * - path
     - 11.837
     - 11.156
     - 7.614

The diffusion contacts of 185 ohm each are the largest wiring part. A
strip of a 10 um finger holds 29 of them, and the model counts them from
the drawn finger. With this layout term the model's series resistance
reads 0.88 to 0.91 of the phase bench on the extracted core at every
corner, inside the 30% of the row ``model_r``.

The finger's gate delay (Elmore delay from the pads to the latest point
of the finger) is 7.06 ps at tt with both ends contacted, against 23.3 ps
with the generator's one end alone. Against the worst edge of the core
at each corner it is 4.4% at tt, 4.4% at ss_hot and 4.2% at ff_cold,
under the 5% limit of the fewer, longer fingers of the megquad
architecture, section 9.

6. Faults
=========

Each fault patches ``megquad/kits.py``, which both the netlist and the
layout read, so LVS stays clean and only the figure moves. The figures
below are from the fault runs of ``signoff run`` on gyrator_core.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Fault
     - Patch
     - Row
     - Result
   * - iq_swap
     - swaps I and Q at the right quad, whose column order and routes
       follow
     - isolation
     - caught, 2.95 dB at ff_cold
   * - half_fingers
     - 5 fingers of 10 um in place of 10
     - isolation
     - caught, 13.29 dB at ss_hot
   * - half_fingers_il
     - the same patch
     - il_tx_ant
     - missed, 2.934 dB at ss_hot, listed in ``signoff/pending``
   * - phase_swap
     - swaps the gating of qp and qn
     - phase_order
     - caught, the order reads 0 at every corner
   * - double_ron
     - doubles r_on in the switch-loss model
     - the model test on the extracted tt figure
     - caught, the model reads 1.52 of the bench

half_fingers_il misses because isolation, not loss, sets the switch
width (the megquad architecture, section 6.1). The design is not shrunk
to make it catch.

7. Run time
===========

The extracted gyrator_core holds 304 device instances (160 switch
fingers, 68 nfets and 68 pfets of the clock generator, and 8 feedback
resistors), 3990 resistors and 1141 capacitors. One run of each bench
at tt took the times below with ``ngspice -b`` on one core held by
``taskset``, while a clean-clone CI held two other cores and
``make mc`` four more, so the times carry about 20% of spread between
runs of the same length.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 20 20

   * - Bench
     - Simulated per run
     - Extracted (s)
     - Schematic (s)
     - Ratio
   * - sparam_tx
     - 2 x 8 T_m
     - 71.1
     - 4.53
     - 16
   * - sparam_ant
     - 2 x 8 T_m
     - 53.8
     - 4.01
     - 13
   * - phase
     - 13.5 T_m
     - 59.9
     - 5.41
     - 11
   * - clock
     - 6 T_m
     - 20.4
     - 1.80
     - 11

The budget of one sign-off run of SKY130 is counted below, at a step of
T_m/150.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Bench
     - Runs
     - T_m per run
     - T_m in all
   * - clock
     - 5 corners, 20 samples, 5 of phase_swap
     - 6
     - 180
   * - sparam_tx
     - 5 corners, 20 samples
     - 16
     - 400
   * - sparam_tx in faults
     - 5 corners each of iq_swap, half_fingers, half_fingers_il
     - 16
     - 240
   * - sparam_ant
     - 5 corners
     - 16
     - 80
   * - phase
     - 5 corners
     - 13.5
     - 67.5
   * - in all
     - 75 runs
     -
     - 967.5

At about 3.9 s per simulated T_m on one core, these take about 3800 s,
and each fault build adds a layout, a netlist and an extraction. The
sign-off run of SKY130 within ``.ci/run`` on a clean clone of commit
a4ea281, held to two cores with nothing else running, took 2091 s (35
minutes): 36 s for drc, lvs and pex, 1522 s for the 60 runs of spec and
533 s for the faults. This is more than the 25 minutes that the megquad
architecture, section 9, allows each kit, so that budget is not met yet.
The whole CI took 2227 s.

The levers below were applied, each without weakening the design.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Lever
     - Effect measured
   * - 10 fingers of 10 um in place of 20 of 5 um, with a second row of
       gate pads so every finger is contacted at both ends
     - one sparam_tx run at tt from 143 s to 94 s at the same load, 304
       in place of 464 device instances; isolation 0.2 dB better, loss
       0.04 dB lower, gate delay 7.1 ps against 6.5 ps before
   * - sparam transients of 8 T_m in place of 12
     - loss within 0.0005 dB and isolation within 0.004 dB, the DC
       level read 1.4 mV higher
   * - step of T_m/150 in place of T_m/300, every bench
     - 2070 in place of 3893 time points for 12 T_m; loss and isolation
       within 0.004 dB, duties within 0.01 points
   * - clock bench in its short form, 6 T_m
     - 40% fewer simulated periods than the 10 T_m of the block alone

Collapsing the resistors of the VDD and VSS nets in one extracted
transient of sparam_tx cut its time from 23.7 s to 8.3 s, and collapsing
only those of 5 ohm and more, which join the bodies of neighbouring
devices through Magic's substrate and well model, cut it to 9.8 s. The
supply and body networks of the 304 devices therefore hold about two
thirds of the run time. Redrawing the substrate taps of the channel row
and the clock generator as islands at their contacts, in place of
continuous strips, did not help (26.6 s), because the body resistors join
device to device. The next attempt is fewer device instances in the
clock generator, whose buffer fingers are still of 5 um (nfet) and
10 um (pfet) with one contact each, by the same second row of gate pads.

8. Runs
=======

The figures of this report come from the runs below, ngspice 45 and
sky130A.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Figures
     - Run
   * - sections 4 and 6, every row, corner, sample and fault
     - ``bash .ci/run`` on clean clones of commits 3dc277c and a4ea281
       with an empty HOME and ``taskset -c 0,1``, whose ``signoff run
       signoff/megquad_sky130.toml`` ended SIGNOFF OPEN with only
       ``half_fingers_il`` open
   * - section 4, the 60 samples
     - ``make mc KIT=sky130 SAMPLES=60 SEED=7 JOBS=4`` (24.7 minutes on
       four cores)
   * - section 5, the split
     - ``python3 -m megquad.pathsplit`` on ``signoff extract`` of
       switch_quads, run ``gate`` of ``doc/equations.rst``, section 8
   * - section 5, gate delay and edges
     - ``megquad.model.finger_gate`` at each corner, and the worst edges
       of section 4
   * - section 3, chain delays of 238, 318 and 181 ps after CKP
     - ``signoff sim signoff/megquad_sky130.toml phase --schematic`` at
       tt, ss_hot and ff_cold, the crossings of its first transient
   * - section 3, counts against figures
     - ``signoff sim ... sparam_tx --at steps=...`` and the 12 T_m run of
       the core with 20 fingers of 5 um read over other windows by
       ``megquad.sparam``
   * - section 7, one run of each bench
     - ``ngspice -b run.sp`` in the tt run folders of ``signoff sim
       signoff/megquad_sky130.toml BENCH --corner tt --samples 0 -j 1``
       and of the same with ``--schematic``, each held to one core
   * - section 7, collapsed supply nets
     - ``ngspice -b`` of the tt sparam_tx deck at 8 T_m with the
       resistors of VDD and VSS merged in a copy of the extracted netlist
