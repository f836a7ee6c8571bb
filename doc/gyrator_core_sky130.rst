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
66.7 um wide, with its buffers at twice the 6.925 um pair pitch.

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
     - 3 T_m, duty and overlap read at the switch gates over the last
       2 T_m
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
DC level of the RF pins still decays over the run, so the shorter
window reads it 0.7 to 1.1 mV higher, which makes its row stricter.
Earlier windows were not taken.
Over T_m 2 to 6 the isolation moved by up to 0.025 dB and over 3 to 5 by
up to 0.020 dB.

The clock bench was cut from 6 to 3 T_m, read over T_m 1 to 3 in place
of 2 to 6. The chain settles within the first period, because the
divider starts in its state. Over the five corners and the 20 samples
the duties moved by at most 0.003 points, the power by 0.001 mW and the
overlaps by 0.06 ps.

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
     - 24.96
     - 24.88
     - 24.90
     - 24.81
     - 6.92
     - 162.8
     - 1
   * - ss_hot
     - 24.68
     - 24.56
     - 24.67
     - 24.46
     - 5.44
     - 193.1
     - 1
   * - ff_cold
     - 25.00
     - 24.93
     - 24.93
     - 24.86
     - 8.66
     - 140.2
     - 1
   * - sf
     - 24.49
     - 24.32
     - 24.37
     - 24.30
     - 6.90
     - 174.5
     - 1
   * - fs
     - 25.40
     - 25.39
     - 25.40
     - 25.27
     - 6.94
     - 153.8
     - 1
   * - limit
     - 22.5 to 27.5
     - 22.5 to 27.5
     - 22.5 to 27.5
     - 22.5 to 27.5
     - at most 10
     - below 200 at ss_hot
     - at least 1

The least duty margin is 1.80 points (qn at sf) and the power margin
1.34 mW at ff_cold. The edge rule of the megquad architecture, section
2.1, holds at ss_hot with 6.9 ps to spare. The overlap of adjacent
phases runs from -15.1 ps (a gap, at sf) to +11.0 ps (at fs). The chain
model of ``sizing/chain.toml`` reads 0.815 to 0.833 of the measured
power at every corner, because it holds no wiring and no gate
resistance.

Over the 20 mismatch samples at tt the duties stay within the ranges
below, and the phase order reads 1 in every sample.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Least (%)
     - Greatest (%)
   * - duty_ip_mismatch
     - 24.60
     - 25.35
   * - duty_qp_mismatch
     - 24.46
     - 25.26
   * - duty_in_mismatch
     - 24.49
     - 25.22
   * - duty_qn_mismatch
     - 24.49
     - 25.09

``make mc KIT=sky130 SAMPLES=60 SEED=7`` ran the same rows over 60
other samples on the core before the moat. Their worst samples are
listed below. With SEED=11 on the core with the well islands, sample
110045 stalled ngspice in its first period, which is why the islands
were taken out (section 7). Its other 59 clock samples and all 60
S-parameter samples met every row, the least isolation being 18.24 dB
(sample 110055).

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
     - 2.322
     - 2.316
     - 18.28
     - 6.59
     - 6.28
     - 0.907
   * - ss_hot
     - 2.677
     - 2.681
     - 17.53
     - 7.29
     - 7.59
     - 0.912
   * - ff_cold
     - 1.939
     - 1.928
     - 19.00
     - 5.39
     - 5.91
     - 0.876
   * - sf
     - 2.241
     - 2.235
     - 18.22
     - 6.65
     - 6.29
     - 0.903
   * - fs
     - 2.415
     - 2.409
     - 18.30
     - 6.30
     - 6.02
     - 0.910
   * - limit
     - at most 3.0
     - at most 3.0
     - at least 15
     - at most 10
     - at most 10
     - 0.7 to 1.3

The worst corner is ss_hot for both losses (0.319 dB of margin), for
the isolation (2.53 dB of margin) and for the DC level (2.41 mV of
margin). Over the 20 mismatch samples at tt the isolation lies between
18.24 and 18.33 dB. The chain's duty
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
     - 0.644
     - 0.644
   * - ss_hot
     - 0.578
     - 0.585
     - 0.581
     - 0.582
   * - ff_cold
     - 0.718
     - 0.730
     - 0.721
     - 0.725
   * - sf
     - 0.645
     - 0.654
     - 0.649
     - 0.650
   * - fs
     - 0.634
     - 0.642
     - 0.637
     - 0.639

The least gain is 0.578 at ss_hot (slot 3 forward), 0.078 above the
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
at each corner it is 4.3% at tt, 4.4% at ss_hot and 4.1% at ff_cold,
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
     - caught, 13.28 dB at ss_hot
   * - half_fingers_il
     - the same patch
     - il_tx_ant
     - missed, 2.936 dB at ss_hot, listed in ``signoff/pending``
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
resistors), 4014 resistors and 1149 capacitors. Of the resistors, 753
lie on VSS and 496 on VDD, against 746 and 479 before the moat. One run
of each bench at tt took the times below with ``ngspice -b`` on one
core held by ``taskset``, with the other runs of the table on other
cores of an otherwise idle machine. These runs were made on the core
with the well islands of the attempts below, which were then taken
out.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 20 20

   * - Bench
     - Simulated per run
     - Extracted (s)
     - Schematic (s)
     - Ratio
   * - sparam_tx
     - 2 x 6 T_m
     - 52.0
     - 6.0
     - 8.7
   * - sparam_ant
     - 2 x 6 T_m
     - 49.1
     - 6.4
     - 7.7
   * - phase
     - 13.5 T_m
     - 65.0
     - 8.8
     - 7.4
   * - clock
     - 3 T_m
     - 15.5
     - 2.1
     - 7.3

The extracted runs took 11 to 16 times as long as the schematic before
the moat and the well islands. The machine's speed drifts during the day
(the same unit tests took 147 s and 232 s in two CI runs of the same
afternoon), so absolute times here carry that spread, and the levers
below are judged by runs made side by side.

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
     - 3
     - 90
   * - sparam_tx
     - 5 corners, 20 samples
     - 2 x 6
     - 300
   * - sparam_tx in faults
     - 5 corners each of iq_swap, half_fingers, half_fingers_il
     - 2 x 6
     - 180
   * - sparam_ant
     - 5 corners
     - 2 x 6
     - 60
   * - phase
     - 5 corners
     - 13.5
     - 67.5
   * - in all
     - 75 runs
     -
     - 697.5

At the last core's rate of about 3.9 s of one core per simulated T_m
the old counts took about 3800 s, and the moat and the well islands
alone made each run 1.24 to 1.40 times faster. The SKY130 sign-off run
within ``.ci/run`` on a clean clone, held to two cores with
``taskset -c 0,1`` and nothing else running, took the times below, as
printed by ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Commit
     - Difference
     - spec (s)
     - faults (s)
     - Sign-off (s)
   * - a4ea281
     - the first core
     - 1522
     - 533
     - 2055
   * - df89706
     - moat, well islands, sparam of 6 T_m
     - 1119
     - 420
     - 1539
   * - 5baf7d4
     - and the clock bench of 3 T_m
     - 1015
     - 459
     - 1474
   * - da77845
     - and one Magic run per block
     - 1152
     - 382
     - 1534

The spec step is timed from the start of the run, with drc, lvs and pex
inside it, so the sign-off time is the sum of the last two columns. The
last three commits hold the well islands, which were taken out after
them, so the core as committed now runs each extracted transient about
8% slower than in those runs, and its sign-off on two cores was not
timed again. The last two commits run the same simulations, and the unit tests took 147 s
in the first of them and 232 s in the second, so the machine was slower
during the second. The SKY130 sign-off therefore took 24.6 minutes in
one run and 25.6 minutes in the other with the well islands, and the
core without them is slower still. The 25 minutes that the megquad
architecture, section 9, allows each kit are therefore not met.

The levers below were applied, each without weakening the design. The
first four come from the first core, the rest from this one.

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
   * - n-well moat between the clock generator and the quads, tied to
       VDD (section 2)
     - one run of each bench at tt against the core before it, eight
       runs side by side on eight cores: sparam_tx 66.6 s against
       88.1 s, sparam_ant 62.4 s against 87.2 s, phase 70.6 s against
       98.2 s, clock 25.7 s against 33.5 s; every figure at tt within
       0.01 dB, 0.01 points and 0.01 mW
   * - the clock generator's n-well as nine islands between the resistor
       gaps, one contact each, tried and taken out
     - one transient of sparam_tx at tt, two pairs on idle cores: 18.9
       and 20.1 s against 20.8 and 22.6 s, the matrix factor time 7.8
       and 8.1 s against 8.8 and 9.6 s; but mismatch sample 110045 of
       ``make mc ... SEED=11`` stalled ngspice in its first period with
       the islands and ran through without them
   * - sparam transients of 6 T_m in place of 8, read over T_m 4 to 6
     - loss within 0.001 dB and isolation within 0.007 dB at every
       corner, the DC level read 0.7 to 1.1 mV higher (section 3)
   * - clock bench of 3 T_m in place of 6, read over T_m 1 to 3
     - duties within 0.003 points, power within 0.001 mW and overlaps
       within 0.06 ps of T_m 2 to 6, at every corner and in all 20
       samples
   * - every cell of the block drawn in one Magic run
     - the layout of gyrator_core in 2.5 s in place of 30 s, which each
       of the four fault builds repeats

The moat came from a study of the matrix that the solver factors. In
one extracted transient of sparam_tx the matrix factor took 16.4 s of
28.4 s, against 8.8 s for the device models. Collapsing the resistors
of 5 ohm and more on VDD and VSS, which join the device bodies through
Magic's substrate and well model, cut the factor to 3.5 s, so the
supply and body networks set most of it. Magic extracts the substrate
as one sheet under the whole core, and 196 of its resistors joined the
bodies under the quads to those under the clock generator, which ties
the two cells into one block of the matrix. Opening only those 196 in a
copy of the netlist cut the operation count of an LU factor of the
matrix from 1.47 to 0.68 million, and the drawn moat, which no
substrate resistor crosses, to 0.66 million. The taps redrawn as
islands at their contacts (26.6 s against 23.7 s) and a substrate
contact every 8 um of the clock generator's rail in place of every
24 um (7% slower) did not help, because they leave the sheet whole.

The attempts on the 25 minutes are listed below with the sign-off time
that each reached on two cores.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - No.
     - Attempt
     - Sign-off time
   * - 1
     - substrate taps of the switch quads redrawn with single cuts every
       5 um, on the quads alone
     - runs 1.42 to 1.57 times faster
   * - 2
     - 10 fingers of 10 um per switch, S-parameter transients of 8 T_m,
       a step of T_m/150, the clock bench of 6 T_m
     - 2055 s, 34.3 min (a4ea281)
   * - 3
     - n-well moat, well islands, S-parameter transients of 6 T_m
     - 1539 s, 25.7 min (df89706)
   * - 4
     - clock bench of 3 T_m and one Magic run per block
     - 1474 s and 1534 s, 24.6 and 25.6 min (5baf7d4, da77845)
   * - 5
     - the well islands taken out, because one mismatch sample stalled
       ngspice with them
     - not timed on two cores, about 8% slower per run than attempt 4

The next lever is the gate networks. Each phase net holds 278 resistors
among 77 nodes, most of them in the gate frames and poly fingers of its
four switches, and the stage-3 output of each buffer, which drives the
eight fingers of stage 4, holds 115. Collapsing the phase nets in a copy
of the extracted netlist cut the operation count of an LU factor of the
matrix by 37%, and collapsing the buffers' inner nets by 42%. Fewer,
longer fingers in the buffers would need gate contacts at both ends, as
in the switches, to keep the gate delay of a finger within 5% of the
edge.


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
     - ``bash .ci/run`` on a clean clone of commit da77845 with an empty
       HOME and ``taskset -c 0,1``, whose ``signoff run
       signoff/megquad_sky130.toml`` ended SIGNOFF OPEN with only
       ``half_fingers_il`` open; that core still held the well islands
       of section 7, which were taken out after it
   * - section 4, the 60 samples
     - ``make mc KIT=sky130 SAMPLES=60 SEED=7 JOBS=4`` on the core before
       the moat (24.7 minutes on four cores)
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
       ``megquad.sparam``; for the windows of 6 T_m, the 8 T_m runs of
       ``signoff run`` on the tree of commit df89706 with the decks at
       8 T_m, read over T_m 4 to 6, 2 to 6 and 3 to 5 by
       ``megquad.sparam``, and the clock runs of 6 T_m of the CI run of
       commit df89706 read over T_m 1 to 3 by ``megquad.clock``
   * - section 7, one run of each bench
     - ``ngspice -b run.sp`` in the tt run folders of ``signoff sim
       signoff/megquad_sky130.toml BENCH --corner tt --samples 0 -j 1``
       and of the same with ``--schematic``, on commit da77845, each
       held to one core, four at a time
   * - section 7, sign-off times
     - ``bash .ci/run`` on clean clones of commits a4ea281, df89706,
       5baf7d4 and da77845 with an empty HOME and ``taskset -c 0,1``,
       the times printed by ``signoff``
   * - section 7, moat and well islands
     - ``ngspice -b run.sp`` in tt run folders of ``signoff sim`` on the
       trial layouts, the core before the moat beside each, and the
       first transient of sparam_tx alone with ``rusage all`` for the
       factor times
   * - section 7, collapsed nets and operation counts
     - ``ngspice -b`` of the tt sparam_tx deck with the resistors of a
       net class merged or opened in a copy of the extracted netlist, and
       an LU factor of its matrix pattern in SciPy's SuperLU with a
       minimum-degree order
