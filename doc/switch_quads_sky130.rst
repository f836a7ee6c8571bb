====================================
switch_quads on SKY130: block report
====================================

1. Design
=========

Since the whole core was built, ``switch_quads`` is signed off inside
``gyrator_core`` (``doc/gyrator_core_sky130.rst``), whose benches drive it
from the clock generator. Its phase trunks now span only the two columns
of their phase and are fed at their middle, where the phase pins sit.
The figures below come from the earlier runs of the block alone with
ideal phase sources, on the benches of that time, whose lines were
four-terminal T elements with a 10 kohm return on each RF pin, and each
table names its layout.

``switch_quads`` holds the two double-balanced switch quads of the
gyrator. Each quad joins a differential port to one end of the
quarter-wave line through two straight and two crossed pairs, and each
pair is driven by one of the four 25% phases. The phase of every pair is
read from the phase map in ``megquad/kits.py`` by both the netlist and the
layout generator. Every phase drives exactly four switch gates.

Each switch is a ``sky130_fd_pr__nfet_01v8`` of L = 0.15 um and
W = 100 um, drawn as 10 fingers of 10 um, with its body on VSS. The gate
of every finger is contacted at both ends. This is the hand-sized
starting point of the plan, and every figure of this report is of it.
The least-area search has since chosen 10 fingers of 8.27 um, at which
gyrator_core is drawn and signed off (Least-area search on SKY130: report).

The pins of the block are listed below. Every pin is labelled on metal in
the top cell.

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
     - switch gates, one phase each
   * - VSS
     - metal1
     - bodies and substrate ring

2. Layout
=========

The layout is drawn by the package ``megquad/layout``, which writes one
Magic script per cell (``switch_fet``, ``switch_pair``, ``switch_quad``
and ``switch_quads``, each from its own module) and runs Magic in batch.
Each switch comes from the kit's own nfet generator, which contacts each
finger's gate at one end only, alternately at the top and the bottom.
The scripts add what the generator leaves out: a gate pad at the other
end of every finger, a metal1 frame that joins every gate contact (the
generator's gate pads alone break met1.6), and a metal2 comb that takes
sources up and drains down to their spines.

The two switches of a pair are mirrored about a central line channel.
The port buses run along the top (P+) and bottom (P-) of each quad in
stacked metal3, metal4 and metal5. The line tracks run in the channel, and
crossed pairs change tracks through split metal2 drops. The right quad is
a mirror image of the left one, so L1 and L2 face each other across the
block centre. The four phase trunks run in metal2 under the block with
equal lengths, and every gate leg has a tap of the same length. A
p-tap ring and a tap row along the channel tie the substrate to VSS.
Their p+ diffusion is continuous, with single contact cuts every 5 um
(licon and mcon on the ring, licon on the row). The row's local
interconnect runs from ring to ring and ends on a ring contact at each
side. The block holds only nfets, and Magic's latch-up rule, which a
trial with contacts 40 um apart failed, holds with a wide margin at
5 um.

The figures below come from the sign-off runs of section 7 on the
earlier layout of 20 fingers of 5 um, with the generator's gate pads
alone. They have not been rerun on the 10 um fingers.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - size (GDS bounding box)
     - 93.37 um x 29.75 um
   * - area (switch_quads.area_um2)
     - 2777.8 um2
   * - drc, lvs, pex
     - pass
   * - extracted devices, R, C
     - 320 fingers, 3361 R (612 on VSS), 264 C
   * - median body resistance to VSS
     - 313 ohm (204 to 352 ohm over the 160 body nodes)
   * - switch path P to L at tt, DC
     - 12.3 ohm extracted, 7.67 ohm schematic

On that layout the extracted switch path is 4.6 ohm above the schematic.
About 3.7 ohm of it lies in the diffusion contacts and local interconnect
of the kit's generator, and about 0.8 ohm in the drawn straps and buses.
The split was read from the node names of the extracted netlist, so it
is approximate. ``doc/equations.rst``, section 4, splits the path of the
10 um fingers by layer.

3. Benches
==========

The benches ``sparam_tx`` and ``sparam_ant`` build the circulator
around the block from ideal 50 ohm differential lines, with 50 ohm
differential ports whose centre taps are on ground. TX and ANT are joined
by a quarter wave at f_c, ANT and RX by another, RX and port 2 by an
eighth wave, and port 1 and TX by an eighth wave. The gyrator line of
T_m/4 joins L1 to L2. Until the clock generator exists, the four phases
come from ideal 25% pulse sources with edges of T_m/12. Each RF pin of the
block returns to ground through 10 kohm, and every T element carries
``rel=10 abs=10``.

Each deck runs two transients of 12 T_m, with the 100 mV source at 0 and
at 90 degrees to the phase clock, and a step of T_m/300.
``benches/sparam.py`` takes the phasors at f_c over the last 4 T_m,
solves Y = A X + B X* and prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Bench
     - Definition
   * - il_tx_ant_db
     - sparam_tx
     - -20 log10 of abs(abs(A21) - abs(B21)), the worst source phase
   * - iso_tx_rx_db
     - sparam_tx
     - -20 log10 of abs(A31) + abs(B31), the worst source phase
   * - il_ant_rx_db
     - sparam_ant
     - -20 log10 of abs(abs(A32) - abs(B32)), the worst source phase
   * - a*_mag, b*_mag
     - both
     - magnitudes of the direct and image terms
   * - dc_*_mv, dc_worst_mv
     - both
     - mean level of each RF pin over the window, the larger of the two
       runs, and the largest of the eight pins

The rows ``dc_rf_tx`` and ``dc_rf_ant`` of the configuration hold
dc_worst_mv at 10 mV or less at every corner. Note that the DC level on
the line ends is mostly the carrier mixed down by the clock's third
harmonic (f_c = 3 f_m), so it follows the source amplitude and phase.
The post script of ``sparam_tx`` also prints the switch-loss model's
figures at the run's corner, as ``model_*``, for comparison.

The phase bench ``phase`` drives the gyrator alone, port 1 and port 2 on
50 ohm and the ideal line between L1 and L2, with the same ideal phases,
returns and T-element settings. A first transient of 2.5 T_m without a
pulse reads the VDD/2 crossings of the four phases from the second period
on. Slot k runs from the handover between phases k-1 and k to the
handover between k and k+1, each handover midway between the fall of
the earlier phase and the rise of the later one. A pulse of 20 mV open
circuit, T_m/20 wide with edges of T_m/100, is launched in the middle of
slot k in period k+2. Two transients of 5.5 T_m drive port 1 and port 2 in
turn. Each gain is the area read at the far port over the slot that
follows, less the area of the pulse-free run in the same window, over
the incident area. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - fwd_gain_s0 to fwd_gain_s3
     - port 1 to port 2, pulse in slot k
   * - rev_inv_s0 to rev_inv_s3
     - port 2 to port 1, pulse in slot k, sign inverted
   * - r_series_ohm
     - 100/sqrt(g) - 100 ohm, with g the mean of the eight gains, the
       series resistance of one quad's differential path
   * - slot_width_s0_ps to slot_width_s3_ps
     - measured slot widths
   * - r_model_ohm, r_model_bare_ohm, r_model_ratio
     - the switch-loss model with and without its layout term, and its
       ratio to the bench, from the post script ``benches/phase.py``

The pulse-free baseline matters after extraction, where the gate edges
leave up to 0.09 pV s of differential area in a window, up to 7% of the
transmitted pulse's area. Because the slots come from the crossings, phases
that run 175 ps late still read 0.75 on the schematic, where a pulse at
the ideal slot centre reads 0.387 (design review table, case R2).

4. Results
==========

The extracted figures at the five corners are listed below, from the
clean-clone CI run of commit 7b7cfc2, with the sparse tap contacts of
section 2. Every figure of this section comes from the layout and the
schematic of 20 fingers of 5 um and has not been rerun on the 10 um
fingers.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - il_tx_ant (dB)
     - il_ant_rx (dB)
     - isolation (dB)
     - iso ANT to TX (dB)
     - dc_worst TX (mV)
     - dc_worst ANT (mV)
   * - tt
     - 2.403
     - 2.411
     - 18.40
     - 16.30
     - 5.35
     - 4.57
   * - ss_hot
     - 2.674
     - 2.684
     - 17.82
     - 14.75
     - 5.69
     - 5.03
   * - ff_cold
     - 2.171
     - 2.178
     - 18.93
     - 17.42
     - 4.87
     - 4.23
   * - sf
     - 2.354
     - 2.360
     - 18.46
     - 16.08
     - 4.68
     - 3.88
   * - fs
     - 2.465
     - 2.475
     - 18.35
     - 16.40
     - 6.06
     - 5.30

The limits are 3.0 dB for both losses, 15 dB for isolation and 10 mV for
the DC levels. The isolation from ANT back to TX is printed for the
datasheet and has no row. Over the 20 mismatch samples at tt the
isolation lies between 18.395 and 18.405 dB.

The magnitudes of A and B at tt are abs(A21) = 0.781, abs(B21) = 0.0225,
abs(A31) = 0.0975, abs(B31) = 0.0227, abs(A32) = 0.781 and
abs(B32) = 0.0229.

The schematic figures of the same benches are listed below for
comparison.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - il_tx_ant (dB)
     - il_ant_rx (dB)
     - isolation (dB)
   * - tt
     - 1.635
     - 1.636
     - 19.47
   * - ss_hot
     - 1.909
     - 1.911
     - 17.52
   * - ff_cold
     - 1.363
     - 1.363
     - 21.62
   * - sf
     - 1.628
     - 1.628
     - 19.72
   * - fs
     - 1.648
     - 1.649
     - 19.22

Extraction adds about 0.76 dB of loss at every corner, which follows from
the higher switch path resistance of section 2. The worst corner is
ss_hot for every row, with 0.32 dB of loss margin and 2.8 dB of isolation
margin.

The phase bench gains on the extracted block are listed below. Every
gain is positive, so the forward and reverse tables of the Ku-band
passive circulator paper, section 2.1, hold in every slot, and the least
gain is 0.577 at ss_hot against the 0.5 limit.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 9 9 9 9 9 9 16

   * - Corner
     - fwd s0
     - fwd s1
     - fwd s2
     - fwd s3
     - rev s0
     - rev s1
     - rev s2
     - rev s3
     - r_series (ohm)
   * - tt
     - 0.6415
     - 0.6416
     - 0.6347
     - 0.6347
     - 0.6380
     - 0.6381
     - 0.6382
     - 0.6381
     - 25.19
   * - ss_hot
     - 0.5825
     - 0.5828
     - 0.5766
     - 0.5768
     - 0.5794
     - 0.5796
     - 0.5798
     - 0.5796
     - 31.35
   * - ff_cold
     - 0.7041
     - 0.7041
     - 0.6963
     - 0.6963
     - 0.7001
     - 0.7002
     - 0.7002
     - 0.7002
     - 19.51
   * - sf
     - 0.6476
     - 0.6476
     - 0.6407
     - 0.6407
     - 0.6441
     - 0.6442
     - 0.6442
     - 0.6442
     - 24.60
   * - fs
     - 0.6348
     - 0.6351
     - 0.6282
     - 0.6283
     - 0.6314
     - 0.6315
     - 0.6317
     - 0.6315
     - 25.83

On the schematic every gain is 0.750 and r_series is 15.50 ohm at tt, so
extraction adds 9.7 ohm to each quad's differential path, 4.8 ohm a
switch. The forward gains of slots 2 and 3 lie about 1% under those of
slots 0 and 1. ``doc/equations.rst`` gives the switch-loss model beside
these figures.

5. Faults
=========

The configuration plants three faults in the block, each a patch of
``megquad/kits.py`` that both the netlist and the layout follow, so LVS
stays clean. A fourth, ``double_ron``, doubles r_on in the switch-loss
model and runs the model check of ``tests/test_model.py`` on the phase
bench's extracted tt figure, which must then fail. The results below
were read on the layout of 20 fingers of 5 um, where half_fingers drew
10 fingers of 5 um.

.. list-table::
   :header-rows: 1
   :widths: 22 30 20 28

   * - Fault
     - Patch
     - Row
     - Result on the extracted block
   * - iq_swap
     - I and Q swapped at the right quad
     - isolation
     - caught, 3.2 dB at ff_cold
   * - half_fingers
     - 5 fingers of 10 um, so W = 50 um
     - isolation
     - caught, 13.2 dB at ss_hot
   * - half_fingers_il
     - the same patch
     - il_tx_ant
     - missed, 2.975 dB at ss_hot
   * - double_ron
     - r_on doubled in ``megquad/model.py``
     - model check, own test
     - caught, ratio 1.47 at tt

half_fingers_il misses because isolation, not loss, sets the switch
width. It stays in ``signoff/pending`` with its figure. The design is not
shrunk to make it catch.

6. Run time
===========

Every figure of this section was measured on layouts of 20 fingers of
5 um. One run of ``sparam_tx`` at tt (two transients of 12 T_m) took
1.1 s on the schematic and 54.5 s on the first extracted block, each
alone on one core, on the machine of the first sign-off run. That
extracted netlist was slow for two reasons. It held 320 finger devices
where the schematic holds 16, and 5209 of its 7958 resistors formed a
dense network on VSS, which Magic builds from the resistive pwell
between the 160 body terminals and the tap contacts. A 6 ns trial of the
bench spent 2.6 s in analysis with that network removed, against 7.6 s
with it. KLU ran a 6 ns trial 3.2 times faster than the default sparse
solver, in the same 1877 time points and 4646 iterations, so the
configuration sets ``klu``.

A step of T_m/600 changed the extracted figures at tt by at most
0.002 dB against T_m/300, at 1.7 times the run time, so the benches use
T_m/300. The window is not shortened. Moving it from the last 4 T_m to
T_m 4 to 8 changed the isolation by 0.04 dB, so 12 T_m are kept.

The first layout drew every tap as a continuous contact row, and 5209
of its 7958 extracted resistors formed the VSS network. The clock
generator's bench had to fit into CI's time, so the taps were redrawn
with single contact cuts every 5 um on continuous p+ diffusion (section
2), which leaves 612 resistors on VSS and 3361 in all. About 25 variants
were extracted first. Body resistance fell only as the VSS resistors
rose: cuts every 2.5 um gave 1984 resistors and 214 ohm and lost most of
the gain, 1 um patches every 5 um gave 1541 and 207 ohm at about 1.2
times, and a layout without ring contacts failed extraction. The table
below compares the two layouts, each run alone on one core, three times,
beside other work (about 10% noise).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt
     - continuous rows
     - cuts every 5 um
   * - ``sparam_tx`` run (s)
     - 104.7, 110.4, 101.0
     - 66.6, 66.9, 63.3
   * - ``phase`` run (s)
     - 66.8, 61.1, 54.8
     - 43.1, 44.5, 39.5
   * - il_tx_ant (dB)
     - 2.3985
     - 2.4033
   * - iso_tx_rx (dB)
     - 18.390
     - 18.401
   * - r_series (ohm)
     - 25.177
     - 25.187
   * - median body resistance (ohm)
     - 79
     - 313

The runs are 1.57 times faster on ``sparam_tx`` and 1.42 times on
``phase``, and at ss_hot and ff_cold the loss and isolation move by
0.015 dB or less. The body resistance is that of Magic's model, a pwell
sheet of 4.4 kohm per square between the body terminals and the
contacts, solved from each body node to the VSS pin. It rises about four
times, and no figure of the benches moves with it. The half_fingers
layout follows the same drawing and keeps its figures (isolation
13.23 dB and loss 2.975 dB at ss_hot).

7. Runs
=======

The figures of this report come from the runs below, all with ngspice 45
and the sky130A kit under PDK_ROOT.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Figures
     - Run
   * - sections 2 and 5, first layout
     - ``make signoff`` on the sources of commit c16aa06 (8.4 min on
       8 cores)
   * - section 4 (extracted), sparse tap contacts
     - ``bash .ci/run`` on a clean clone of commit 7b7cfc2, held to two
       cores
   * - section 5, fault figures with the sparse tap contacts
     - ``bash .ci/run`` on a clean clone of commit fb7d241
   * - section 2, switch path resistance
     - ngspice DC runs at tt of one switch path, 10 mV across with its
       phase on, on the extracted and on the schematic netlist
   * - section 4 (schematic)
     - ``signoff sim signoff/megquad_sky130.toml BENCH --corner C
       --schematic --samples 0`` on the same commit
   * - sections 3 and 4, phase bench
     - ``signoff run signoff/megquad_sky130.toml`` with the phase bench,
       and ``signoff sim signoff/megquad_sky130.toml phase --corner tt
       --schematic --samples 0``
   * - section 3, baseline and late phases
     - the run logs of the phase bench, and ``tests/test_phase.py``
   * - section 5, double_ron
     - ``signoff run signoff/megquad_sky130.toml`` on clean clones of
       commits 25d19eb and later, where the fault's own test reads the
       doubled model at 1.47 of the extracted tt figure
   * - section 6, run times
     - ``ngspice -b run.sp`` on the decks of those runs, each alone on
       one core
   * - section 6, KLU and VSS network trials
     - the tt deck of ``sparam_tx`` on the extracted block, cut to 6 ns
       with ``rusage all``, run with and without ``klu`` and with the VSS
       resistors removed and their nodes merged
   * - section 6, step and window
     - the tt deck of ``sparam_tx`` on the extracted block, rerun with
       tran steps of T_m/600 and T_m/300, and the window moved in
       ``megquad.sparam``
   * - section 6, substrate trials
     - layout variants drawn in a scratch copy, each through
       ``signoff run --only drc,lvs,pex`` and ``signoff extract``
   * - sections 2 and 6, the 5 um cuts
     - ``signoff run --only drc,lvs,pex`` on a scratch configuration,
       ``signoff sim ... sparam_tx`` and ``phase`` at tt, ss_hot and
       ff_cold, and ``ngspice -b run.sp`` on their decks alone on one
       core, before and after, interleaved; body resistance by a nodal
       solve of the extracted VSS resistors in numpy
