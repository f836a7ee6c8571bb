====================================
gyrator_core on SKY130: block report
====================================

1. Design
=========

``gyrator_core`` is the active core of the gyrator. It holds the clock
generator ``clock_gen`` (a static divide-by-2 and four buffers of four
stages, clock_gen on SKY130: block report) and the two switch quads
``switch_quads`` (switch_quads on SKY130: block report). The four
phases ip, qp, in and qn leave the buffers and drive the gates of four
switches each. The quarter-wave line and the ring of the circulator are
ideal lines in the testbenches and no part of the block.

The pins are listed below. All are labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - CKP, CKN
     - input
     - complementary rail-to-rail square clock at f_in = 1 GHz with 50%
       duty and edges of 100 ps (10% of the input period), each pin
       driven from 50 ohm, as in every bench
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

The duty rows are met with this clock, and a sine clock, edges of
300 ps or a 48% duty fail them at sf.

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

The sizes are those of the design point that the least-area search
chose (``sizing/point_sky130.toml``, Least-area search on SKY130: report). Each
switch is one kit nfet of 10 fingers of 8.27 um at L = 0.15 um, 82.7 um
in all. Each buffer has four stages of taper 3.28 from a unit inverter
of 0.97/1.94 um, and its feedback resistors are 4.0 um long. The kit
generator contacts each finger's gate at one end only at this length,
so the switch layout adds a second row of poly pads and gives every
finger a contact at both ends. The finger's gate delay is then about
that of a finger of half the length contacted at one end, with half the
finger instances.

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

The block measures 71.14 by 60.265 um, 4287.3 um2 in signoff's LVS
(section 8), against 4664.6 um2 for the hand-sized core before the
search.

3. Benches
==========

Every bench instantiates ``gyrator_core`` and feeds it the input clock
of the pin table of section 1, with CKP starting low. Each sets M high
and S low with ``.ic``, so that ip rises first. No ideal phase source is
left in a bench. One deck of each bench serves both kits. The kit's
facts (f_in, f_c, the carrier source amplitude, the step count and the
run counts) are ``.param`` lines of ``benches/kit_sky130.inc``, which
``[spice] include`` of the configuration places ahead of the deck. Each
deck prints the frequencies and counts that ngspice used, and its post
script reads its window from them and fails when the frequencies are not
the kit's. The time step is T_m/150 in every bench.

Each differential line (the gyrator line and the four lines of the
ring) is drawn as two uncoupled T elements of 25 ohm from each conductor
to ground, each with ``rel=10 abs=10``. The pair has the differential
impedance and delay of the line and carries the common mode to the
centre-tapped ports, so no RF pin needs a DC return and the benches
hold none.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - Run
     - Figures
   * - clock
     - 2.25 T_m, duty and overlap read at the switch gates over T_m 1
       to 2, the last quarter left for the edges at the window's end
     - duty, overlap, power, edges, phase order
   * - sparam_tx
     - two transients of 4 T_m, sine at 0 and 90 degrees to CKP, FFT over
       the last 1 T_m
     - il_tx_ant_db, iso_tx_rx_db, common-mode and differential DC of
       each RF pin pair
   * - sparam_ant
     - the same with ANT driven
     - il_ant_rx_db, DC levels
   * - phase
     - 2.5 T_m to read the VDD/2 crossings at the gates from period 1,
       then two transients of 5.5 T_m with one pulse in each slot from
       period 1 on
     - pulse gains per slot, series resistance, model check

The phase bench takes each slot from the measured crossings at the
gates, so the chain's delay of 238 ps at tt, 318 ps at ss_hot and 181 ps
at ff_cold after CKP moves the launches with it.

3.1 Counts
----------

The counts are the shortest runs that settle at tt, ss_hot and ff_cold
on the extracted core, from ``python3 -m megquad settle --kit sky130``
(``sizing/settle_sky130.toml``). One 24 T_m run of each S-parameter
bench and of the clock bench is read over windows of one T_m, and each
window is compared with the window of T_m 23 to 24. The phase bench is
run with its first pulse in period 1, 2, 5 and 20. The greatest distance
over the three corners is listed below for each window.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Window
     - il_tx_ant (dB)
     - isolation (dB)
     - il_ant_rx (dB)
     - CM DC, TX (mV)
     - duty (points)
     - power (mW)
   * - T_m 1 to 2
     - 0.1138
     - 0.1135
     - 0.1066
     - 0.1002
     - 0.0095
     - 0.0007
   * - T_m 2 to 3
     - 0.0055
     - 0.0119
     - 0.0022
     - 0.0076
     - 0.0000
     - 0.0000
   * - T_m 3 to 4
     - 0.0004
     - 0.0004
     - 0.0001
     - 0.0012
     - 0.0000
     - 0.0000
   * - T_m 4 to 5
     - 0.0001
     - 0.0003
     - 0.0001
     - 0.0012
     - 0.0000
     - 0.0000
   * - tolerance
     - 0.001
     - 0.005
     - 0.001
     - 0.5
     - 0.01
     - 0.005

The S-parameter benches therefore run 4 T_m, read over T_m 3 to 4, and
the clock bench keeps its window of T_m 1 to 2. Against the pulses
launched from period 20, the slot gains launched from period 1 lie
within 0.0005 at tt, 0.0004 at ss_hot and 0.0019 at ff_cold, and those
launched from period 2 within 0.0048 at ff_cold, so the spread has no
trend with the launch and is the bench's own resolution at T_m/150. The
tolerance of the phase bench is 0.005 on a gain (1% of the 0.5 limit)
and 0.5 ohm on the series resistance, and its first launch stays in
period 1, the earliest that its crossing run allows. Its 13.5 T_m are
therefore set by its structure, not by settling.

3.2 Change from the four-terminal lines
---------------------------------------

The benches of commit 968994a drew each line as one four-terminal T
element, which carries the differential mode alone, and returned each
RF pin to ground through 10 kohm. One 24 T_m run of sparam_tx of each
form on the extracted core at tt, read over T_m 23 to 24, gives the
figures below, with three variants that tell the parts apart.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Bench
     - il_tx_ant (dB)
     - isolation (dB)
     - CM at f_c (mV)
   * - four-terminal lines and 10 kohm returns (the old bench)
     - 2.3212
     - 18.2735
     - 1.90
   * - pairs of lines, no returns (the new bench)
     - 2.2880
     - 18.0235
     - 0.15
   * - pairs of lines and the 10 kohm returns
     - 2.3130
     - 18.2428
     - not read
   * - the ring four-terminal, the gyrator line a pair, returns on the
       port pins
     - 2.3091
     - 18.1678
     - not read
   * - the gyrator line four-terminal, the ring in pairs, no returns
     - 2.2883
     - 18.0252
     - not read

The new bench reads the loss 0.033 dB and the isolation 0.250 dB lower
than the old one, outside the 0.03 dB and 0.1 dB expected of a change
that measures the same differential figures. Most of the difference is
the 10 kohm returns themselves, which were the old bench's only
common-mode path. Each pair of returns is a 20 kohm shunt across its
pin pair, four of them on the signal's path. With the returns put back
beside the pairs of lines, the new form reads 0.008 dB and 0.031 dB from
the old one, within both bounds. The isolation is a small residue of two
paths that cancel at RX, so the 0.25% load of the returns moves it by
0.22 dB. On the SKY130 schematic the whole change moved the loss by
-0.038 dB and the isolation by -0.281 dB.

The common-mode paths of the lines count for the rest. A common-mode
spur at f_c, the clock's third harmonic coupled through the switches,
stood at 1.90 mV on the pins of the old bench, where only the returns
held the common mode, and falls to 0.15 mV on the pairs of lines. The
spur is the same at both source phases and in a run with the source
off, and the differential spur at the ports is the same in both forms
(0.085 mV at TX, 0.071 mV at ANT and 0.048 mV at RX with the source
off), so the spur does not reach the differential figures. The new bench
is the one without the returns' load, which the block does not see
between 50 ohm ports.

The DC-level rows read the common mode of each RF pin pair. With the
lines carrying the common mode, the mean of one line pin holds the
carrier mixed down to DC by the clock's third harmonic (7.9 mV across
the L pairs at tt), which is no settling error and is printed apart as
the differential DC. ``tests/test_benches.py`` applies
``tests/faults/four_terminal_lines.patch`` to a copy of sparam_tx, which
draws its lines again as four-terminal T elements with no return, and
the common mode of the pins of the SKY130 schematic then drifts to
20.6 mV in 4 T_m at tt, past the 10 mV of the row.

3.3 Earlier counts
------------------

The counts of the benches with four-terminal lines were cut in the
steps below, each measured on the extracted core of its commit.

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

The S-parameter transients were then cut once more, to 5 T_m read over
T_m 4 to 5. The window still starts where it did, so the settling is
the same, and a window of one T_m holds whole periods of f_c and of
every product of the modulation, since f_c is 3 f_m. Both windows were
read from the same runs, those of the sign-off of commit d9e5b72, at
the five corners and in the 20 samples. The loss moved by at most
0.0006 dB and the isolation by at most 0.0052 dB. The isolation reads
higher in the shorter window, by 0.0052 dB at ss_hot, against 2.5 dB of
margin, because it still falls by about 0.01 dB per T_m at ss_hot. The
DC level reads 0.5 to 0.8 mV higher, which makes its row stricter.

The clock bench was cut to 1 T_m of settling and a window of 1 T_m,
T_m 1 to 2, in two steps:

- A run of 2 T_m, ending with the window, failed at sf in the CI run of
  commit 4c50a19. The rise of in came 105 ps before the end of the run
  and its 90% level after it, so the post left the cut edge out, and
  with no other rise of in in the window it failed the run as too few
  crossings. It did not pass.
- The run now goes on a quarter of T_m past the window (2.25 T_m), so an
  edge that crosses VDD/2 at the window's end completes, and the post
  requires the run to reach that tail.

Read from the 3 T_m runs of commit d9e5b72, which went on past the new
window, T_m 1 to 2 gave every duty within 0.003 points, every overlap
within 0.06 ps, every edge within 0.02 ps and the power within
0.001 mW of T_m 1 to 3, at the five corners and in the 20 samples. The
runs of 2.25 T_m at the five corners read every duty within 0.005
points and the power within 0.0004 mW of runs of 3 T_m of the same core.

4. Results
==========

Every figure below is from the extracted gyrator_core ("rc"
parasitics) at the searched point, judged by ``signoff run
signoff/megquad_sky130.toml`` with the benches of section 3 (section 8
names the runs). The clock rows at each corner are listed first, with
the limits of the specification in the last row. The margin of each
duty row is its distance to the nearer limit.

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
     - 23.76
     - 23.70
     - 23.72
     - 23.69
     - 6.41
     - 167.0
     - 1
   * - ss_hot
     - 23.43
     - 23.38
     - 23.49
     - 23.33
     - 4.98
     - 197.8
     - 1
   * - ff_cold
     - 23.76
     - 23.71
     - 23.71
     - 23.70
     - 8.11
     - 144.8
     - 1
   * - sf
     - 23.19
     - 23.07
     - 23.10
     - 23.09
     - 6.38
     - 179.2
     - 1
   * - fs
     - 24.27
     - 24.27
     - 24.29
     - 24.23
     - 6.43
     - 158.3
     - 1
   * - limit
     - 22.5 to 27.5
     - 22.5 to 27.5
     - 22.5 to 27.5
     - 22.5 to 27.5
     - at most 10
     - below 200 at ss_hot
     - at least 1

The least duty margin is 0.57 points (qp at sf) and the power margin
1.89 mW at ff_cold. The weaker chain of the searched point narrows the
phases at sf, where the hand-sized core read 24.33% at least. The edge
rule of the megquad architecture, section 2.1, holds at ss_hot with
2.2 ps to spare. The chain model of ``sizing/chain.toml`` holds no
wiring and no gate resistance, so it reads 0.81 to 0.84 of the measured
power (``python3 -m megquad model --kit sky130``), and the search
carries it by the measured ratio (Least-area search on SKY130: report,
section 3).

Over the 20 mismatch samples at tt the duties stay within the ranges
below, and the phase order reads 1 in every sample.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Least (%)
     - Greatest (%)
   * - duty_ip_mismatch
     - 23.28
     - 24.02
   * - duty_qp_mismatch
     - 23.47
     - 24.00
   * - duty_in_mismatch
     - 23.61
     - 23.98
   * - duty_qn_mismatch
     - 23.39
     - 23.96

The carrier rows are listed below, with the largest common-mode DC
level of an RF pin pair after start-up for each driven port.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - il_tx_ant (dB)
     - il_ant_rx (dB)
     - isolation (dB)
     - CM DC, TX (mV)
     - CM DC, ANT (mV)
     - model_r
   * - tt
     - 2.392
     - 2.384
     - 16.49
     - 0.68
     - 0.68
     - 0.860
   * - ss_hot
     - 2.800
     - 2.812
     - 15.37
     - 1.29
     - 1.30
     - 0.867
   * - ff_cold
     - 1.922
     - 1.904
     - 17.92
     - 0.36
     - 0.36
     - 0.822
   * - sf
     - 2.336
     - 2.327
     - 16.19
     - 0.96
     - 0.97
     - 0.849
   * - fs
     - 2.459
     - 2.452
     - 16.74
     - 0.48
     - 0.48
     - 0.859
   * - limit
     - at most 3.0
     - at most 3.0
     - at least 15
     - at most 10
     - at most 10
     - 0.7 to 1.3

The worst corner is ss_hot for both losses (0.200 and 0.188 dB of
margin), for the isolation (0.37 dB of margin) and for the common-mode
DC level (8.7 mV of margin). Over the 20 mismatch samples at tt the
isolation lies between 16.42 and 16.57 dB.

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
     - 0.580
     - 0.588
     - 0.584
     - 0.586
   * - ss_hot
     - 0.514
     - 0.519
     - 0.517
     - 0.519
   * - ff_cold
     - 0.663
     - 0.677
     - 0.671
     - 0.674
   * - sf
     - 0.584
     - 0.592
     - 0.589
     - 0.591
   * - fs
     - 0.572
     - 0.580
     - 0.577
     - 0.577

The least gain is 0.514 at ss_hot (slot 3 forward), 0.014 above the
limit, and it is the row that sets the switch width (Least-area search on SKY130: report,
section 5). The model's series resistance reads 0.82 to 0.87 of the
phase bench's, inside the 30% of the row ``model_r``, where the
hand-sized core read 0.89 to 0.92. The area is 4287.3 um2 against
20000 um2.

The hand-sized core of 10 fingers of 10 um, a taper of 3.4, a unit
inverter of 1.0/2.0 um and resistors of 8.7 um, signed off before the
search, read 4664.6 um2, a least duty of 24.33% at sf, 2.645 and
2.651 dB of loss, 17.29 dB of isolation and a least gain of 0.582, all
at ss_hot, and 8.67 mW at ff_cold (``signoff run`` on a clean clone of
commit 95b87fb).

5. Switch path resistance
=========================

The split of this section was made on the hand-sized core, whose
switches held 10 fingers of 10 um, and was not repeated at the searched
point. At the searched point the extracted path grew faster than 1/W
(Least-area search on SKY130: report, section 4), which a new split would place.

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
reads 0.89 to 0.92 of the phase bench on the extracted core at every
corner, inside the 30% of the row ``model_r`` (0.88 to 0.91 with the
benches of four-terminal lines and 10 kohm returns).

The finger's gate delay (Elmore delay from the pads to the latest point
of the finger) is 7.06 ps at tt with both ends contacted, against 23.3 ps
with the generator's one end alone. Against the worst edge of the core
at each corner it is 4.3% at tt, 4.4% at ss_hot and 4.1% at ff_cold,
under the 5% limit of the fewer, longer fingers of the megquad
architecture, section 9.

6. Faults
=========

Each fault patches a source that both the netlist and the layout read
(``megquad/kits.py``, or the design point for half_fingers), so LVS
stays clean and only the figure moves. The fault builds never re-run
the search, so the patched point stays patched. The figures below are
from the fault runs of ``signoff run`` on gyrator_core at the searched
point (section 8).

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
     - caught, 3.55 dB at ff_cold
   * - half_fingers
     - 5 fingers of 8.27 um in place of 10
     - isolation
     - caught, 11.57 dB at ss_hot
   * - half_fingers_il
     - the same patch
     - il_tx_ant
     - caught, 3.192 dB at ss_hot
   * - phase_swap
     - swaps the gating of qp and qn
     - phase_order
     - caught, the order reads 0 at every corner
   * - double_ron
     - doubles r_on in the switch-loss model
     - the model test on the extracted tt figure
     - caught, the model reads 1.46 of the bench

half_fingers_il catches at the searched point, where the phase rows set
the switch width, and the halved switch of 41.35 um loses 3.192 dB at
ss_hot. On the hand-sized core of 100 um it missed at 2.904 dB, because
isolation set that width with margin to spare (the megquad
architecture, section 6.1). The switch was not shrunk below the
searched point to make it catch.

7. Run time
===========

The extracted gyrator_core holds 304 device instances (160 switch
fingers, 68 nfets and 68 pfets of the clock generator, and 8 feedback
resistors), 4014 resistors and 1149 capacitors. Of the resistors, 753
lie on VSS and 496 on VDD, against 746 and 479 before the moat. One run
of each bench at tt, extracted against schematic, took the times below:
``ngspice -b run.sp`` in the tt run folders of ``signoff sim``, five
counted runs of each pair in turn after one warm-up, each pair pinned
to one core, the four pairs on four cores of an otherwise idle machine.
The medians are given, with those of the benches of commit 77371e4,
timed three times each in the same way, beside them.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 16 12 22

   * - Bench
     - Simulated per run
     - Extracted (s)
     - Schematic (s)
     - Ratio
     - Commit 77371e4, extracted
   * - sparam_tx
     - 2 x 4 T_m
     - 36.6
     - 3.79
     - 9.95
     - 32.3 s, 2 x 5 T_m
   * - sparam_ant
     - 2 x 4 T_m
     - 38.1
     - 3.91
     - 10.07
     - 35.6 s, 2 x 5 T_m
   * - phase
     - 2.5 + 2 x 5.5 T_m
     - 67.8
     - 7.25
     - 9.50
     - 44.4 s
   * - clock
     - 2.25 T_m
     - 12.6
     - 1.58
     - 7.82
     - 9.3 s

The clock bench is unchanged and took 1.35 times as long as in the
runs of commit 77371e4, so the machine ran slower than on that day. At
the same 2 x 4 T_m, sparam_tx with its lines drawn as pairs of T
elements took 1.12 times as long as with the four-terminal lines (36.6 s
against 33.0 s, five pairs on one core).

The budget of one sign-off run of SKY130 is counted below, at a step of
T_m/150. Section 2.2 of megquad design review: project table
multiplies it by the cost of each bench, beside the estimate for SG13G2.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Bench
     - Runs
     - T_m per run
     - T_m in all
   * - clock
     - 5 corners, 20 samples, 5 of phase_swap
     - 2.25
     - 67.5
   * - sparam_tx
     - 5 corners, 20 samples
     - 2 x 4
     - 200
   * - sparam_tx in faults
     - 5 corners each of iq_swap, half_fingers, half_fingers_il
     - 2 x 4
     - 120
   * - sparam_ant
     - 5 corners
     - 2 x 4
     - 40
   * - phase
     - 5 corners
     - 13.5
     - 67.5
   * - in all
     - 75 runs
     - 
     - 495

The SKY130 sign-off run within ``.ci/run`` on a clean clone, held to
two cores with ``taskset -c 0,1``, took the times below, as printed by
``signoff``. The spec step is timed from the start of the run, with
drc, lvs and pex inside it, so the sign-off time is the sum of the last
two columns.

.. list-table::
   :header-rows: 1
   :widths: 14 38 16 16 16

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
   * - d9e5b72
     - the well islands taken out; other runs on the six other cores
     - 1154
     - 425
     - 1579
   * - 4c50a19
     - sparam of 5 T_m, clock bench of 2 T_m; failed at sf
     - 950
     - 400
     - 1350, failed
   * - 77371e4
     - clock bench of 2.25 T_m
     - 976
     - 361
     - 1337
   * - bd9942a
     - lines as pairs of T elements, no returns, sparam of 4 T_m; the
       machine 1.35 times slower (see above)
     - 924
     - 325
     - 1249
   * - 3548c2e
     - the searched point; the machine quiet
     - 454
     - 137
     - 591

The SKY130 sign-off of the searched core (commit 3548c2e) took 591 s,
9.9 minutes, and ended SIGNOFF PASS, and the whole CI run took 1048 s.
One extracted sparam_tx run at tt of the searched core took 0.97 of the
hand-sized core's, pair by pair on one core (17.2 s against 20.2 s),
so the shorter sign-off comes mostly from a quieter machine (the
megquad design review: project table, section 2).

The SKY130 sign-off of commit bd9942a took 1249 s, 20.8 minutes,
within the 25 minutes that the megquad architecture, section 9, allows
each kit, and the whole CI run 1398 s with the unit tests in 130.7 s.
That of commit 77371e4 took 1337 s, 22.3 minutes, and its CI run 1534 s
with the unit tests in 180 s. The
machine's speed drifts during the day (the same unit tests took 147 s
and 232 s in two CI runs of one afternoon), so the margin of 2.7
minutes is about the size of that drift. The run of commit d9e5b72
shared the machine with a mismatch run on six other cores for part of
its time.

The levers below were applied, or tried, each judged on whether it
weakens the design or moves a figure.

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
     - loss within 0.0005 dB and isolation within 0.004 dB, the DC level
       read 1.4 mV higher
   * - step of T_m/150 in place of T_m/300, every bench
     - 2070 in place of 3893 time points for 12 T_m; loss and isolation
       within 0.004 dB, duties within 0.01 points
   * - clock bench in its short form, 6 T_m
     - 40% fewer simulated periods than the 10 T_m of the block alone
   * - n-well moat between the clock generator and the quads, tied to
       VDD (section 2)
     - one run of each bench at tt against the core before it, eight
       runs side by side on eight cores: sparam_tx 66.6 s against 88.1
       s, sparam_ant 62.4 s against 87.2 s, phase 70.6 s against 98.2 s,
       clock 25.7 s against 33.5 s; every figure at tt within 0.01 dB,
       0.01 points and 0.01 mW
   * - the clock generator's n-well as nine islands between the resistor
       gaps, one contact each, tried and taken out
     - one transient of sparam_tx at tt, two pairs on idle cores: 18.9
       and 20.1 s against 20.8 and 22.6 s; but mismatch sample 110045 of
       ``make mc ... SEED=11`` stalled ngspice in its first period with
       the islands and ran through without them
   * - sparam transients of 6 T_m in place of 8, read over T_m 4 to 6
     - loss within 0.001 dB and isolation within 0.007 dB at every
       corner, the DC level read 0.7 to 1.1 mV higher (section 3)
   * - clock bench of 3 T_m in place of 6, read over T_m 1 to 3
     - duties within 0.003 points, power within 0.001 mW and overlaps
       within 0.06 ps of T_m 2 to 6
   * - every cell of the block drawn in one Magic run
     - the layout of gyrator_core in 2.5 s in place of 30 s, which each
       of the four fault builds repeats
   * - sparam transients of 5 T_m in place of 6, read over T_m 4 to 5
     - loss within 0.0006 dB, isolation within 0.0052 dB (higher), the
       DC level read 0.5 to 0.8 mV higher (section 3); 90 of 697.5 T_m
   * - clock bench of 2.25 T_m in place of 3, read over T_m 1 to 2
     - duties within 0.005 points and power within 0.0004 mW of the 3
       T_m runs at five corners (section 3); 22.5 T_m
   * - device bypass in ngspice (``bypass=1``), tried and not taken
     - the four benches at five corners in 8% to 11% less time, but the
       DC level at ss_hot read 1.0 mV (TX) and 1.3 mV (ANT) higher, 9.6
       mV against the 10 mV limit, so it moves a figure
   * - lines of the benches as pairs of T elements, with no 10 kohm
       returns, sparam transients of 4 T_m in place of 5, read over T_m
       3 to 4
     - loss within 0.0004 dB and isolation within 0.0004 dB of T_m 23
       to 24 at tt, ss_hot and ff_cold (section 3.1); 90 of 585 T_m;
       the pair of lines costs 1.12 times the four-terminal line per T_m

The moat came from a study of the matrix that the solver factors. In
one extracted transient of sparam_tx the matrix factor took 16.4 s of
28.4 s, against 8.8 s for the device models. Magic extracts the
substrate as one sheet under the whole core, and 196 of its resistors
joined the bodies under the quads to those under the clock generator,
which tied the two cells into one block of the matrix. Opening only
those 196 in a copy of the netlist cut the operation count of an LU
factor of the matrix from 1.47 to 0.68 million, and the drawn moat,
which no substrate resistor crosses, to 0.66 million. The taps redrawn
as islands at their contacts (26.6 s against 23.7 s) and a substrate
contact every 8 um of the clock generator's rail in place of every
24 um (7% slower) did not help, because they leave the sheet whole.

The cost that is left was measured on the core of commit d9e5b72. The
first transient of sparam_tx at tt, cut to 3 T_m, was run with
``rusage all`` on copies of the extracted netlist in which the
resistors of one class of nets were merged into one node per net, each
run on one core, six or four at a time beside a sign-off run on two
other cores. The analysis times and the fill-in entries of the factor
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Nets merged
     - Resistors removed
     - Analysis (s)
     - Fill-in entries
   * - none
     - 0
     - 13.1 and 13.4
     - 42844
   * - VSS
     - 753
     - 10.7
     - 23165
   * - the eight RF pins
     - 844
     - 11.2
     - 30544
   * - ip, qp, in, qn
     - 1112
     - 11.5
     - 29734
   * - VDD
     - 496
     - 12.7
     - 31895
   * - stage-3 outputs of the four buffers
     - 460
     - 12.6
     - 37458
   * - VSS, the RF pins and the phases
     - 2709
     - 7.9
     - 11433
   * - every net
     - 4014
     - 6.1
     - 1430
   * - none, the 445 resistors over 1 Mohm opened
     - 0
     - 13.2
     - 42412

With every net merged the run still took 6.1 s, of which the device
models' load was 4.5 s; the resistors and the factor make the other
half of an extracted run. No class alone holds most of it: the
substrate sheet (VSS), the RF pins and the phase nets each cost 13% to
19%, and together 41%, more than any one of them. Each of the 160
switch fingers joins a gate, a drain, a source and a body node, so the
three classes meet at every finger. Opening the resistors of over 1 Mohm changed nothing,
as they lie beside paths of far lower resistance. Fewer switch fingers
would shrink the grid, but the 10 um finger already holds a gate delay
of 4.3% of the edge at tt against the 5% limit (section 5).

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
     - 1579 s, 26.3 min (d9e5b72), with other runs on the other cores
   * - 6
     - S-parameter transients of 5 T_m and the clock bench of 2 T_m
     - failed: the clock run at sf cut an edge (4c50a19, section 3)
   * - 7
     - the clock bench of 2.25 T_m
     - 1337 s, 22.3 min (77371e4), met
   * - 8
     - every line of the benches drawn as two T elements that carry the
       common mode, no 10 kohm returns, S-parameter transients of 4 T_m
       from ``megquad settle``
     - 1249 s, 20.8 min (bd9942a), met

8. Runs
=======

The figures of this report come from the runs below, ngspice 45 and
sky130A.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Figures
     - Run
   * - sections 2, 4 and 6, every row, corner, sample and fault at the
       searched point
     - ``signoff run signoff/megquad_sky130.toml`` on the tree of the
       search, held to six cores, with every spec item met and every
       fault caught, and the same figures in the CI run of section 7
   * - section 4, the chain model's share of the power
     - ``python3 -m megquad model --kit sky130`` at the searched point,
       against the powers of the first row
   * - section 4, the hand-sized core
     - ``signoff run signoff/megquad_sky130.toml`` on a clean clone of
       commit 95b87fb, held to four cores, which ended SIGNOFF OPEN with
       only ``half_fingers_il`` open
   * - sections 3, 5 and the levers of section 7
     - runs on the hand-sized core of 10 fingers of 10 um, as each row
       below names, not repeated at the searched point
   * - section 3.1, settling and counts
     - ``python3 -m megquad settle --kit sky130``
       (``sizing/settle_sky130.toml``), its ``signoff sim`` runs made in
       parts beside other runs on eight cores and summarised with
       ``--summary-only``
   * - section 3.2, the two forms of the bench and their variants
     - ``signoff sim`` of sparam_tx at tt with ``--at sparam_periods=24``
       (the new bench and three variants of its deck) and of the deck of
       commit 968994a with ``--at periods=24``, on the extracted core and
       on the schematic, and the same with the source amplitude at 0,
       read over T_m 23 to 24 by ``megquad.sparam``
   * - section 3.2, 20.6 mV with four-terminal lines
     - ``tests/test_benches.py``, the gyrator_core schematic at tt
   * - section 4, the 60 samples
     - ``make mc KIT=sky130 SAMPLES=60 SEED=7 JOBS=6`` on the tree of
       commit 4c50a19, held to six cores
   * - section 5, the split
     - ``python3 -m megquad.pathsplit`` on ``signoff extract`` of
       switch_quads, run ``gate`` of megquad equations: gyrator, devices
       and switch loss, section 8
   * - section 5, gate delay and edges
     - ``megquad.model.finger_gate`` at each corner (7.06, 8.48 and
       5.80 ps at tt, ss_hot and ff_cold), against the worst edges of
       section 4
   * - section 3, chain delays of 238, 318 and 181 ps after CKP
     - ``signoff sim signoff/megquad_sky130.toml phase --schematic`` at
       tt, ss_hot and ff_cold, the crossings of its first transient
   * - section 3, counts against figures
     - ``signoff sim ... sparam_tx --at steps=...`` and the 12 T_m run
       of the core with 20 fingers of 5 um read over other windows by
       ``megquad.sparam``; the 8 T_m runs of ``signoff run`` on the tree
       of commit df89706 read over T_m 4 to 6, 2 to 6 and 3 to 5; the
       runs of the sign-off of commit d9e5b72 (6 T_m and 3 T_m) read
       over T_m 4 to 5 and 1 to 2 by ``megquad.sparam`` and
       ``megquad.clock``; ``signoff sim signoff/megquad_sky130.toml
       clock --corner tt,ss_hot,ff_cold,sf,fs --samples 0`` with the
       decks of 3 T_m and of 2.25 T_m; the failed clock run at sf of the
       CI run of commit 4c50a19
   * - section 7, one run of each bench
     - ``ngspice -b run.sp`` in the tt run folders of ``signoff sim
       signoff/megquad_sky130.toml clock sparam_tx sparam_ant phase
       --corner tt --samples 0`` and of the same with ``--schematic``,
       on the tree of commit bd9942a, extracted and schematic in turn,
       five counted after one warm-up, each pair pinned to one core;
       on commit 77371e4 three times each in turn on one core
   * - section 7, sign-off times
     - ``bash .ci/run`` on clean clones of commits a4ea281, df89706,
       5baf7d4, da77845, 4c50a19, 77371e4, bd9942a and 3548c2e with an empty HOME and
       ``taskset -c 0,1``, and ``signoff run
       signoff/megquad_sky130.toml`` on a clean clone of d9e5b72 with
       ``taskset -c 0,1``, the times printed by ``signoff``
   * - section 7, moat and well islands
     - ``ngspice -b run.sp`` in tt run folders of ``signoff sim`` on the
       trial layouts, the core before the moat beside each, and the
       first transient of sparam_tx alone with ``rusage all`` for the
       factor times
   * - section 7, merged nets
     - ``ngspice -b`` of the first transient of the tt sparam_tx deck,
       cut to 3 T_m, with ``rusage all``, on copies of the extracted
       netlist of commit d9e5b72 with the resistors of a class of nets
       merged or opened
   * - section 7, device bypass
     - ``signoff sim`` of the four benches at the five corners with
       ``--samples 0``, with a copy of the configuration whose
       ``[spice]`` options add ``bypass=1``, beside the same without it,
       on the tree of commit 4c50a19 with the clock bench of 3 T_m
