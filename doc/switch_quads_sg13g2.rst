=====================================
switch_quads on SG13G2: block report
=====================================

1. Design
=========

``switch_quads`` holds the two double-balanced switch quads of the
gyrator on SG13G2. Each quad joins a differential port to one end of the
quarter-wave line through two straight and two crossed pairs, and each
pair is driven by one of the four 25% phases, as on SKY130. Both the
netlist and the layout read the phase of every pair from the phase map
in ``megquad/kits.py``, and every phase drives exactly four switch gates.

Each switch is an ``sg13_lv_nmos`` of L = 0.13 um and W = 45 um, with
its body on VSS. The width is the one that the SG13G2 schematic study
chose (gyrator_core on SG13G2: schematic study, section 8), whose
schematic split it into 18 fingers of 2.5 um. The drawn switch has 6
fingers of 7.5 um, which lost less after extraction and ran 3.3 times
faster (sections 2 and 7). The
gate of every finger is contacted at both ends. The block is signed off
alone until the SG13G2 clock generator is drawn, and its figures are
judged with the study's buffer chain driving the phases.

The pins of the block are listed below. Every pin is labelled on metal in
the top cell, in the order of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Pin
     - Layer
     - Function
   * - P1P, P1N
     - metal3
     - gyrator port 1, left outer edge
   * - L1P, L1N
     - metal3
     - line end at the left quad, block centre
   * - L2P, L2N
     - metal3
     - line end at the right quad, block centre
   * - P2P, P2N
     - metal3
     - gyrator port 2, right outer edge
   * - ip, qp, in, qn
     - metal2
     - switch gates, one phase each, fed at the middle of their trunks
   * - VSS
     - metal1
     - bodies and substrate ring

2. Layout
=========

The layout comes from the same generators as SKY130 (``megquad/layout``),
with the SG13G2 rules in the kit geometry table beside the SKY130 ones.
Each switch is drawn by the kit's own ``sg13g2::sg13_lv_nmos_draw``
with ``guard 0`` and no vias of its own. The generator contacts every
finger's gate at both ends and covers each source and drain contact
column with metal1. The straps add the metal1 gate frame that joins the
gate pads, the via1 columns and the metal2 comb that takes sources up
and drains down to their spines. The pair, quad and block structure,
the metal3 to metal5 port buses and line tracks, the matched metal2
phase trunks and the p-tap ring are those of SKY130. SG13G2 has no local
interconnect, so each ring contact is one cut from p+ diffusion to
metal1. Every switch lies within 9 um of the ring, inside the kit's
latch-up reach, so no tap row runs along the line channel.

Two traps of the kit's Magic files are handled in the scripts. The
SG13G2 startup file makes Magic report boxes in microns, so every script
sets internal units before it checks the generator's drawing. The GDS
that Magic writes widens the metal1 of a stripe to 0.30 um round its
contact cuts, past the 0.26 um drawn, so the gate frame keeps 0.18 um
(M1.b) from the widened edge.

At 6 GHz the metal over the fingers couples each port to its line end
across every switch, and that capacitance passes the carrier while the
switch is off. The first drawing, with via1 along the whole of every
stripe as the generator draws it and the two line tracks 0.4 um apart,
lost 3.96 dB at tt after extraction, against 2.61 dB on its schematic.
The table below gives the loss and isolation of sparam_tx on the
extracted quads after each change, in the order it was made. Each step
was drawn from the working tree of this block and run by ``signoff sim``
(section 9).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 13 13

   * - Drawing
     - Loss tt (dB)
     - Loss ss_hot (dB)
     - Isolation tt (dB)
     - Port to line (fF)
   * - 18 fingers of 2.5 um, via1 along each whole stripe, line tracks
       0.4 um apart
     - 3.958
     - 4.464
     - 17.49
     - 35.0
   * - each stripe's via1 on the half towards its own spine, 0.1 um
       from the middle
     - 3.567
     - 
     - 18.18
     - 16.1
   * - line tracks 2 um apart on metal3 and metal4
     - 3.489
     - 
     - 18.11
     - 16.1
   * - and on metal5, which still lay 0.4 um apart
     - 3.406
     - 3.923
     - 18.00
     - 16.1
   * - half-stripe vias from the middle
     - 3.387
     - 3.913
     - 17.94
     - 
   * - 6 fingers of 7.5 um (signed off)
     - 3.299
     - 3.738
     - 18.01
     - 14.5

The port to line column is the extracted capacitance from P1P to L1P.
Splitting the via columns keeps the metal2 of source and drain from
running side by side along a finger, and it took the coupling across
each switch from 17.5 to 8.0 fF. The wider gap on every metal took the
capacitance between L1P and L1N from 27.0 to 12.3 fF, and the six
fingers to 5.0 fF. Other finger splits of the same 45 um, drawn like
the last step, read as below at tt and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Fingers
     - Loss tt (dB)
     - Loss ss_hot (dB)
     - Isolation tt (dB)
   * - 18 of 2.5 um
     - 3.387
     - 3.913
     - 17.94
   * - 10 of 4.5 um
     - 3.270
     - 3.758
     - 17.96
   * - 8 of 5.625 um
     - 3.263
     - 3.733
     - 17.96
   * - 6 of 7.5 um
     - 3.299
     - 3.738
     - 18.01
   * - 4 of 11.25 um
     - 3.841
     - 4.126
     - 14.24

Six fingers read within 0.005 dB of the best loss at ss_hot, the binding
corner, and run fastest short of four fingers, which lose 0.4 dB.
Their figures on the quads' own schematic at the five corners are in
section 4. The drawn block is described below, from the sign-off run of
section 9.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - size (GDS bounding box)
     - 41.82 um x 37.76 um
   * - area (switch_quads.area_um2)
     - 1579.1 um2
   * - drc, lvs, pex
     - pass
   * - extracted devices, R, C
     - 96 fingers, 1745 R, 280 C
   * - wiring capacitance (switch_quads.wiring_fF)
     - 327.2 fF

3. Benches
==========

The benches are the core's own decks, ``benches/sparam_tx.sp`` and
``benches/sparam_ant.sp``, with the frequencies and counts of
``benches/kit_sg13g2.inc``: f_in = 4 GHz, f_c = 6 GHz, a step of
T_m/150 and two transients of 4 T_m read over T_m 3 to 4. Each deck
instantiates ``gyrator_core``, which SG13G2 does not have yet. The bench
command ``benches/quads.py`` (``megquad/standin.py``) therefore writes
each run's deck from the core's deck with its device under test
swapped: ``switch_quads`` on the RF pins, and a ``clock_gen`` on CKP and
CKN that drives the four phases, with the divider state set on that
clock_gen. It adds signoff's header and cells, runs ngspice, and runs the
deck's own post script, ``benches/sparam.py``. No deck is copied. The
swap fails unless each core line stands in the deck exactly once, and the
run fails before ngspice starts unless the header's includes and the
cells define switch_quads and clock_gen once each, because ngspice keeps
the first of two subcircuits of one name with a warning only.

The stand-in ``clock_gen`` is the study's chain, rendered from the cell
templates at the kit table's point into
``build/ihp-sg13g2/netlist/clock_gen_stand_in.spice``. It has four
stages of taper 2.14 from an inverter of 5 um, with rhigh feedback on
the second and fourth. The divider is replaced by the ideal phases of
``benches/ideal_divider.inc``, which rise with CKP one slot apart with
the input clock's edges, as in the study.
The phases at the switch gates therefore carry the edges and the duty
that the study's chain gives at each corner, into the extracted gate
load. Both are bench parts, never a cell. A test runs the core's deck on
a stand-in core of ideal switches and the swapped deck on the same
switches split into ``switch_quads`` and ``clock_gen``, and the two read
the same figures to five digits.

4. Results
==========

The table below gives the loss and isolation at the five corners. The
study's point is its gyrator_core schematic with the divider replaced by
ideal phases, 18 fingers of 2.5 um, run on today's benches. The drawn
schematic is this block's schematic of 6 fingers of 7.5 um with the
stand-in chain, and the extracted figures are those of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - Corner
     - il_tx_ant study (dB)
     - il_tx_ant schematic (dB)
     - il_tx_ant extracted (dB)
     - il_ant_rx study (dB)
     - il_ant_rx schematic (dB)
     - il_ant_rx extracted (dB)
     - isolation study (dB)
     - isolation schematic (dB)
     - isolation extracted (dB)
   * - tt
     - 2.606
     - 2.606
     - 3.299
     - 2.599
     - 2.600
     - 3.288
     - 17.72
     - 17.94
     - 18.01
   * - ss_hot
     - 3.092
     - 3.062
     - 3.738
     - 3.086
     - 3.055
     - 3.728
     - 15.92
     - 16.52
     - 17.77
   * - ff_cold
     - 2.294
     - 2.302
     - 3.024
     - 2.292
     - 2.300
     - 3.021
     - 17.99
     - 17.97
     - 17.63
   * - sf
     - 2.579
     - 2.567
     - 3.274
     - 2.573
     - 2.561
     - 3.267
     - 17.51
     - 17.80
     - 17.95
   * - fs
     - 2.663
     - 2.673
     - 3.351
     - 2.655
     - 2.665
     - 3.336
     - 17.87
     - 18.07
     - 18.08

Extraction adds 0.67 to 0.72 dB of loss at every corner, and both loss
rows fail at every corner, by 0.74 dB at ss_hot. On the schematic they
fail at ss_hot alone, by 0.06 dB. The first study, on the benches of
its time, read 3.125 dB, 3.121 dB and 16.08 dB at ss_hot. The isolation
holds with 2.6 dB of margin, and the 20 mismatch samples at tt read
17.81 dB at worst. The common-mode DC level of the RF pins stays under
0.87 mV (dc_rf_tx and dc_rf_ant, at ss_hot).

The loss after extraction is shared as below. Each line is the tt run of
sparam_tx with one class of the extracted netlist's parasitics removed,
rerun by ngspice and read by the same post script.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Extracted netlist at tt
     - Loss (dB)
     - Change (dB)
   * - as signed off
     - 3.299
     - 
   * - without the capacitance from port to line across the switches
     - 3.036
     - -0.263
   * - without the capacitance between L+ and L-
     - 3.246
     - -0.053
   * - without the capacitance from the gates to the RF nets
     - 3.185
     - -0.114
   * - without the capacitance from the RF nets to VSS
     - 3.263
     - -0.036
   * - without any wiring capacitance
     - 2.851
     - -0.448
   * - with every wiring resistor at 1 milliohm
     - 3.004
     - -0.295
   * - the schematic
     - 2.606
     - -0.693

The remaining coupling from port to line, 14.5 fF a net pair, was not
split by layer. The metal1 that the generator draws over each contact
column still runs side by side along every finger, and its length
follows the switch width rather than the finger count. The loss rows are left to the second attempt at the SG13G2 clock
generator, which also analyses the loss floor (``signoff/pending``).

5. Switch path resistance
=========================

The series resistance of one switch path from P1P to L1P with ip on is
split below at tt by ``python3 -m megquad.pathsplit`` on the extracted
switch_quads, beside the SKY130 split of gyrator_core on SKY130: block
report, section 5. The channel comes from DC runs with and without each on
device's channel shorted, and each wiring part from Magic extractions
with one class of layers after another set to 1 mOhm, so the parts add
up to the wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part
     - SG13G2 extracted (ohm)
     - SG13G2 schematic (ohm)
     - SKY130 extracted (ohm)
     - SKY130 schematic (ohm)
   * - channel
     - 13.648
     - 13.567
     - 7.658
     - 7.614
   * - diffusion contacts
     - 0.454
     - 
     - 2.378
     - 
   * - diffusion
     - none in the kit's rules
     - 
     - 0.396
     - 
   * - local interconnect
     - none in the kit
     - 
     - 0.066
     - 
   * - metal1, metal2 and via1 (SKY130 also mcon)
     - 1.289
     - 
     - 0.717
     - 
   * - metal3 and up, via2 and up
     - 0.928
     - 
     - 0.604
     - 
   * - rest, the shorted layers at 1 mOhm
     - 0.020
     - 
     - 0.017
     - 
   * - wiring in all
     - 2.689
     - 
     - 4.179
     - 
   * - switch path
     - 16.337
     - 13.567
     - 11.837
     - 7.614

A SKY130 diffusion contact is 185 ohm in the kit's extraction rules
against 17 ohm on SG13G2, so the contacts of a switch cost 238 ohm um on
SKY130 (100 um) and 20.4 ohm um on SG13G2 (45 um), a ratio of 11.6. On
SG13G2 the straps take the largest part instead. The half-stripe via
columns hold fewer via1 cuts of 9 ohm each than whole ones: on 18
fingers of 2.5 um the straps read 1.072 ohm, and the path 17.056 ohm
against 14.555 ohm on their schematic. The channel of 6 fingers reads
0.99 ohm lower than that of 18 on the schematic, which is the device
model's own. The switch-loss model counts the SG13G2 contacts alone
(0.472 ohm), because its strap term describes whole via columns.

6. Faults
=========

The fault entries of ``signoff/megquad_sg13g2.toml`` are listed below
with their result in the sign-off run. Each patch edits the kit table,
which the netlist and the layout both read, so LVS stays clean.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - Patch
     - Result
   * - iq_swap
     - swaps I and Q at the right quad
     - caught by isolation, 4.81 dB at ff_cold (4.81 to 7.00 dB)
   * - half_fingers
     - 3 fingers of 7.5 um, 22.5 um
     - caught by isolation, 10.43 dB at ss_hot (10.43 to 11.20 dB)
   * - half_fingers_il
     - the same patch
     - not judged, because il_tx_ant fails without it; open in
       ``signoff/pending``

7. Run time
===========

One extracted run of sparam_tx at tt (two transients of 4 T_m) was timed
on one core against the same run on the schematic, with the chain in
both. Seven pairs were counted in turn after one warm-up. The medians
are given below, with the least and greatest in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Time (s)
     - Per T_m (s)
   * - extracted, 6 fingers of 7.5 um
     - 12.70 (9.90 to 14.09)
     - 1.59
   * - schematic
     - 3.18 (2.60 to 3.68)
     - 0.40
   * - ratio
     - 3.83 (2.77 to 4.88)
     - 

The machine was noisy, as the spread shows. In five pairs of the same
kind the extracted run of 18 fingers of 2.5 um took 38.60 s against
11.88 s for 6 fingers, a ratio of 3.32 (2.63 to 4.03): the extracted
netlist holds 288 device instances against 96. The SKY130 extracted
gyrator_core costs 4.58 s per T_m in sparam_tx.

``signoff run signoff/megquad_sg13g2.toml`` holds 45 extracted runs of
8 T_m: sparam_tx at five corners and 20 samples, sparam_ant at five
corners, and sparam_tx at five corners for each of the three faults.
It took 316 s on a clean clone held to two cores (213 s of spec with
drc, lvs and pex inside it, and 103 s of faults), within the 15 minutes
that the block may take. The whole ``.ci/run`` took 1614 s, of which the
SKY130 sign-off took 1155 s and the 669 unit tests 124 s (section 9).

8. Open items
=============

The rows of the SG13G2 specification that this block does not meet or
cannot judge stay open in ``signoff/pending``: the duty, power and phase
rows (no SG13G2 clock generator or phase bench yet), the area row (no
gyrator_core yet), both loss rows (section 4), and the fault
half_fingers_il, which cannot catch a row that already fails.

9. Runs
=======

The figures of this report come from the runs below, on ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figures
     - Run
   * - sections 2 (last step, block), 4 (extracted), 6
     - ``signoff run signoff/megquad_sg13g2.toml`` within ``bash
       .ci/run`` on a clean clone of commit 6bd9f6a, with an empty HOME
       and ``taskset -c 0,1``
   * - section 2, the drawing steps and finger splits
     - ``signoff sim`` of sparam_tx at tt and ss_hot with
       ``--samples 0`` on a copy of the configuration whose cell reads
       the GDS of each step, drawn by ``megquad.layout`` with the kit
       geometry and switch entries of that step; the capacitances from
       Magic extractions of the same GDS with the commands of the
       sign-off extraction, summed by net pair
   * - section 4, schematic
     - ``signoff sim signoff/megquad_sg13g2.toml sparam_tx sparam_ant
       --corner tt,ss_hot,ff_cold,sf,fs --samples 0 --schematic``
   * - section 4, study's point
     - ``megquad.study.simulate`` of the kit point with the ideal
       divider, sparam_tx and sparam_ant at the five corners, read by
       ``megquad.study.sparam_figures``
   * - section 4, shares of the loss
     - ``ngspice -b run.sp`` in copies of the tt run folder of sparam_tx
       of the sign-off run, with capacitors or resistors of the
       extracted netlist removed or set to 1 milliohm, read by
       ``benches/sparam.py``
   * - section 5
     - ``python3 -m megquad.pathsplit`` on ``signoff extract
       signoff/megquad_sg13g2.toml switch_quads`` with ``--layout`` and
       ``--schematic`` of the built views, ``--kit ihp-sg13g2 --corner
       tt --jobs 2``; the split of 18 fingers on the build of that step
   * - section 7, one run
     - ``ngspice -b run.sp`` in copies of the tt run folders of sparam_tx
       of the sign-off run and of the schematic run of section 4, in
       turn, pinned to one core
   * - section 7, sign-off and CI
     - the same ``bash .ci/run``, the times printed by pytest,
       ``signoff`` and the script
