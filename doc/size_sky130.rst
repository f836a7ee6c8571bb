=======================================
Least-area search on SKY130: report
=======================================

1. Design
=========

``python3 -m megquad size --kit sky130`` (``megquad/size.py``) searches
the sizes of gyrator_core for the least modelled area that meets every
binding row of the specification at every corner of the model. The
chosen point is written to ``sizing/point_sky130.toml``, which the
netlist and layout generators read, and the core is drawn and signed
off at it (gyrator_core on SKY130: block report).

The variables and their ranges are listed below. Integer variables are
enumerated, and the continuous ones are solved by SLSQP from the middle
of their box and eight starts drawn with seed 1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Variable
     - Range
     - Reason for the range
   * - fingers per switch
     - 4 to 12, even
     - half_fingers halves a switch at its finger width
   * - finger width
     - 8 to 12 um
     - few, long fingers keep the extracted run short (megquad
       architecture, section 9), and the gate RC rule bounds them
   * - switch width
     - 40 to 130 um
     - the span of the carrier table
   * - buffer stages
     - 2 or 4
     - the feedback resistors sit on even stages
   * - taper
     - 1.5 to 12
     -
   * - unit inverter nfet (pfet twice)
     - 0.5 to 2.5 um
     - the span of the area fit
   * - feedback resistor length
     - 4 to 20 um
     - the layout stacks the resistor's upper head over its stage's gate
       and output bars (section 4)

Each row of the model is held at every corner. The model figures and
the rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row or rule
     - Model
   * - il_tx_ant, il_ant_rx, isolation
     - the conversion-matrix switch-loss model of ``megquad.model`` with
       the layout term of the drawn finger and the modelled last-stage
       edge as its gate ramp, tabled over width, ramp and layout term
       and checked exactly at the chosen point
   * - phase rows
     - the gain (100/(100 + r))^2 of the model's series resistance with
       its layout term, because the schematic has no wiring (design
       review, finding 18)
   * - power
     - the clock-chain model of ``megquad.chain`` at the point's sizes,
       from the chain calibration per micrometre
   * - area
     - the fitted area model of section 2
   * - duty rows
     - the edge rule below, and the schematic runs of section 3
   * - edge rule
     - the last stage's 10% to 90% edge below 40% of T_m/4 at ss_hot
       (megquad architecture, section 2.1), and no inner stage or NOR
       gate of greater effort than the last stage may have
   * - gate RC rule
     - a finger's gate RC below 5% of the last-stage edge at every
       corner (megquad architecture, section 9)
   * - feedback rule
     - the resistor pulls the level of the first stage by at most 5% of
       VDD at ss_hot
   * - layout rule
     - the layout generator draws the clock generator of the point

Each model figure is carried to the extracted core by its gap, measured
at each corner between the model and an extracted core: the extracted
figure less the model's in dB, and their ratio for the series
resistance, the power and the edge. The gaps are the margins of the
search. They are set from measurements only and are never raised to
escape a failure. The search also keeps in hand the resolution of each
bench (0.001 dB of loss, 0.005 dB of isolation, 0.005 mW and 0.005 of a
phase gain, from gyrator_core on SKY130: block report, section 3.1).

2. Area model
=============

The area is modelled as a fixed frame plus terms per micrometre of
switch width (16 switches), per micrometre of inverter width (nfets and
pfets of the four buffers) and per resistor square. The fit
(``python3 -m megquad area --kit sky130``, ``megquad/area.py``,
``sizing/area_sky130.toml``) draws 13 gyrator_core layouts in Magic and
reads their bounding boxes, which equal signoff's LVS area (4664.597
um2 against 4664.6 at the hand-sized point). Twelve layouts are fitted
and one is held out. Their sizes vary apart from each other, and the
fit refuses a set whose variance inflation factor exceeds 10, as sizes
that scale together give.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - frame
     - 2449.0 um2
   * - per um of switch
     - 0.581 um2
   * - per um of inverter
     - 2.013 um2
   * - per resistor square
     - 1.434 um2
   * - variance inflation factors
     - 1.74, 1.81 and 1.28
   * - residual over the 12 fitted layouts
     - 166.3 um2 rms, 281.3 um2 greatest (8.2%, a two-stage layout)
   * - held-out error
     - 17.2 um2, 0.40%

The bounding box is the clock generator's width or the quads' width,
whichever is larger, times a height, and the quads' share follows the
finger count and the finger width apart, which one switch term cannot.
A first fit over the whole range of sizes (fingers of 5.5 to 10 um,
tapers to 12) missed the hand-sized point by 11.0%, so the fit and the
search were both held to fingers of 8 um and more. The next fit still
held five layouts with resistors of 2 to 3 um, which the layout
generator refuses since the third attempt of section 4. They were drawn
again with resistors of 4 to 7 um, and the fit of the table above
gives the search the same point, at 4528.3 um2 modelled in place of
4577.7 um2.

3. Calibration
==============

The search was calibrated at the signed-off hand-sized core (10
fingers of 10 um, 4 stages of taper 3.4, unit inverter 1.0/2.0 um,
resistors of 8.7 um) with ``python3 -m megquad size --kit sky130
--calibrate RUN``. It reads the extracted figures from the run folders
of a ``signoff run`` of that core, runs its schematic at the five
corners with ``signoff sim``, and computes the model at it. The chain
constants come from ``sizing/chain.toml`` at that point and are kept in
``sizing/calibration_sky130.toml``, so that the search's check does
not move when the chain table is made again at a new point.

Each searched point that missed a row after its redraw was added with
``--miss RUN`` (section 4). Every gap of the search is then the less
favourable of the signed-off point's and each miss's. The gaps that
the chosen point was searched with are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - il_tx_ant (dB)
     - il_ant_rx (dB)
     - isolation (dB)
     - r, model/bench
     - power, bench/model
     - edge, bench/model
   * - tt
     - +0.353
     - +0.344
     - +0.780
     - 0.823
     - 1.210
     - 1.921
   * - ss_hot
     - +0.395
     - +0.398
     - +1.096
     - 0.834
     - 1.200
     - 1.815
   * - ff_cold
     - +0.374
     - +0.363
     - -0.525
     - 0.783
     - 1.227
     - 2.029
   * - sf
     - +0.233
     - +0.224
     - +0.357
     - 0.811
     - 1.205
     - 1.884
   * - fs
     - +0.462
     - +0.454
     - +1.182
     - 0.825
     - 1.214
     - 1.964

The chosen point is run on the schematic at the five corners (clock,
sparam_tx and sparam_ant, 25 transients), and each figure is carried to
the extracted core by its shift between schematic and extraction at the
signed-off point. Where a row misses there, the gaps are measured again
at the chosen point and the search is repeated, at most five times. The
chosen point met every row in its first round.

4. Attempts
===========

Every SKY130 row was met on the hand-sized core, so a searched point
that misses a row after its redraw is not taken. Three searched points
missed before the chosen one, each drawn and run with ``signoff run
signoff/megquad_sky130.toml``. They are listed below with what was
corrected before a smaller point was tried again.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Point
     - Result after extraction
     - Cause and correction
   * - 8 fingers of 9.48 um, taper 3.56, unit 0.64 um, resistor 4.35 um;
       4295.1 um2 modelled, 4189.7 um2 drawn
     - the eight phase rows missed at ss_hot, least gain 0.479 against
       0.506 predicted; every other row met, half_fingers_il caught at
       3.249 dB
     - The extracted path grew faster than the width shrank. The phase
       bench's series resistance at ss_hot rose 1.43 times from the
       hand-sized core, against 1.31 times on the schematic and 1.32
       times in the width, and model_r fell from 0.92 to 0.80 to 0.85.
       The same switch with the hand-sized chain read 0.484, so the
       switch's layout and not the chain caused it. The extracted
       figures were added as a miss, and each gap became the less
       favourable of the two cores'.
   * - 10 fingers of 8.27 um, taper 3.28, unit 0.97 um, resistor 2.85 um;
       4552.2 um2 modelled, 4287.3 um2 drawn
     - DRC failed (met2.2 in Magic, m2.2 in KLayout); every spec item
       met, least gain 0.515, isolation 15.33 dB, least duty 22.97%
     - The via1 patch on the resistor's upper head came 0.10 um from its
       stage's output bar, which it sits over. ClockGeometry now refuses
       such a resistor, and the search starts at 3.5 um. The extracted
       figures were added as a second miss.
   * - the same with a resistor of 3.5 um
     - DRC failed (met1.2 in Magic, m1.2 in KLayout); the run was stopped
       after DRC, and no figure was recorded
     - The upper head's metal1 patch came 0.065 um from the last stage's
       gate bar. ClockGeometry now checks metal1 too, which needs about
       3.7 um with stages of 5 um fingers, and the search starts at
       4.0 um.

5. Chosen point
===============

The chosen point is listed below beside the hand-sized core.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Size
     - Searched
     - Hand-sized
   * - fingers per switch
     - 10
     - 10
   * - finger width
     - 8.27 um
     - 10 um
   * - switch width
     - 82.7 um
     - 100 um
   * - buffer stages, taper
     - 4, 3.28
     - 4, 3.4
   * - unit inverter
     - 0.97/1.94 um
     - 1.0/2.0 um
   * - feedback resistor
     - 4.0 um
     - 8.7 um
   * - modelled area
     - 4528.3 um2
     - 4998.2 um2
   * - drawn area
     - 4287.3 um2
     - 4664.6 um2

The drawn area lies 5.3% under the modelled area, within the 10% of the
megquad architecture, section 3.5. The core is 8.1% smaller than the
hand-sized one, because the least gain of the phase rows at ss_hot
binds the switch at 82.7 um and the edge rule binds the chain. The
rows after extraction are listed below at their worst corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 16 18 20

   * - Row
     - Worst
     - Where
     - Limit
     - Margin
   * - duty (least, qp)
     - 23.07%
     - sf
     - 22.5 to 27.5%
     - 0.57 points
   * - duty under mismatch (least, ip)
     - 23.28%
     - tt sample 4
     - 22.5 to 27.5%
     - 0.78 points
   * - power
     - 8.109 mW
     - ff_cold
     - at most 10 mW
     - 1.891 mW
   * - il_tx_ant
     - 2.800 dB
     - ss_hot
     - at most 3.0 dB
     - 0.200 dB
   * - il_ant_rx
     - 2.812 dB
     - ss_hot
     - at most 3.0 dB
     - 0.188 dB
   * - isolation
     - 15.37 dB
     - ss_hot
     - at least 15 dB
     - 0.37 dB
   * - isolation under mismatch
     - 16.42 dB
     - tt sample 4
     - at least 15 dB
     - 1.42 dB
   * - phase rows (least, slot 3 forward)
     - 0.514
     - ss_hot
     - at least 0.5
     - 0.014
   * - area
     - 4287.3 um2
     -
     - at most 20000 um2
     - 15712.7 um2

The model's figures at tt are listed below beside the extracted core.
The model column is the model alone, and the carried column adds the
gap of section 3.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt
     - Model
     - Carried
     - Extracted
   * - il_tx_ant
     - 2.101 dB
     - 2.454 dB
     - 2.392 dB
   * - isolation
     - 15.66 dB
     - 16.44 dB
     - 16.49 dB
   * - series resistance of the phase bench
     - 26.47 ohm
     - 32.2 ohm
     - 30.77 ohm
   * - least phase gain
     -
     - 0.572
     - 0.580
   * - power
     - 5.406 mW
     - 6.539 mW
     - 6.411 mW
   * - last-stage edge
     - 87.7 ps
     - 168.5 ps
     - 167.0 ps

At ss_hot, where the rows bind, the carried figures were 2.812 dB,
2.814 dB, 15.32 dB, a gain of 0.506 and an edge of 199.5 ps against
2.800 dB, 2.812 dB, 15.37 dB, 0.514 and 197.8 ps extracted, each on the
side of the limit.

6. Faults
=========

Every fault was judged again on the core at the searched point, and
every one is caught (gyrator_core on SKY130: block report, section 6).
half_fingers_il, which missed at 2.904 dB on the hand-sized core, now
catches at 3.192 dB at ss_hot, because the phase rows set the width
and a halved switch of 41.35 um loses more than the limit. The switch
was not shrunk below the searched point to make it catch, and its row
has left ``signoff/pending``.

7. Search against a grid
========================

``python3 -m megquad.grid --kit sky130`` (``megquad/grid.py``) runs a
grid of 10 switch widths (60 to 105 um), 5 tapers for each of 2 stage
counts (2.6 to 4.2 for 4 stages, 6 to 14 for 2 stages) at the five
corners on the schematic, with the unit inverter, the resistor and the
finger width of the chosen point, and judges each point as the search
judges its confirmation runs (``size.judge``): each figure carried by
its shift, the phase rows from the model, the area from the area model
and the edge rule at ss_hot. A point whose run gives no figure fails,
because sign-off fails a row that its bench cannot read. It is a
benchmark and not a CI test.

The grid and the search are compared below. The search's count is its
confirmation runs. Its calibration at the signed-off point ran 25 more
transients on the schematic, once for every search after it.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - Grid
     - Search
   * - transients
     - 2500 (100 points, 25 each)
     - 25 (one round)
   * - points that meet every row
     - 8 of 100, 25 with no figure (two-stage chains whose phases do
       not reach their levels)
     - the chosen point
   * - least passing point
     - 10 fingers of 8.5 um (85 um), 4 stages of taper 3.4
     - 10 fingers of 8.27 um (82.7 um), 4 stages of taper 3.28
   * - its modelled area
     - 4666.5 um2
     - 4528.4 um2

The search's point is smaller than the grid's least passing point, and
its width lies between two grid steps (80 and 85 um), where every grid
point of 80 um misses a row. The grid holds the unit inverter and the
resistor fixed, so its least point is no lower bound on the search's.

8. Check in CI
==============

``make`` and ``make test`` run ``python3 -m megquad size --kit sky130
--check`` before they build, which repeats the model part of the search
on the committed calibration without simulation and fails unless it
gives the committed point again. It took 162 s on two idle cores. The
CI run of commit 3548c2e passed it, and its SKY130 sign-off ended
SIGNOFF PASS in 591 s on two cores (the megquad design review: project
table, section 2).

9. Runs
=======

The figures of this report come from the runs below, ngspice 45 and
sky130A.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figures
     - Run
   * - section 2
     - ``python3 -m megquad area --kit sky130 --jobs 6`` on the tree of
       commit cdaa698, and the modelled area of the hand-sized point by
       ``megquad.area.modelled_area``
   * - section 3, the signed-off core
     - ``signoff run signoff/megquad_sky130.toml`` on a clean clone of
       commit 95b87fb, and ``python3 -m megquad size --kit sky130
       --calibrate`` on its run folder
   * - sections 3 and 5, the search
     - ``python3 -m megquad size --kit sky130 --jobs 6`` after the fit of
       section 2, and its log; the model's figures at tt and ss_hot by
       ``megquad.size.model_figures`` and ``predict`` at the chosen point
   * - section 4
     - ``signoff run signoff/megquad_sky130.toml`` on each missed point,
       and ``signoff sim signoff/megquad_sky130.toml phase clock
       --corner tt,ss_hot`` on a copy of the tree with the first missed
       switch and the hand-sized chain; ``signoff sim`` of the phase
       bench on the schematic of the hand-sized core, the first missed
       point and its switch with the hand-sized chain at tt and ss_hot
   * - sections 5 and 6
     - ``signoff run signoff/megquad_sky130.toml`` at the chosen point,
       and the same figures to the last digit in the CI run of commit
       3548c2e
   * - section 8
     - ``python3 -m megquad size --kit sky130 --check --jobs 2`` with
       ``taskset -c 2,3``, and ``bash .ci/run`` on a clean clone of
       commit 3548c2e with an empty HOME and ``taskset -c 0,1``
   * - section 7
     - ``python3 -m megquad.grid --kit sky130 --jobs 6``, its areas
       written again after the fit of section 2 with ``--summary-only``
       (``sizing/grid_sky130.toml``)
