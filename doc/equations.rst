=====================================================
megquad equations: gyrator, devices and switch loss
=====================================================

1. Ideal gyrator
================

``megquad.gyrator`` derives the ideal gyrator of the Ku-band passive
circulator paper, section 2.2, in sympy. Each phase is a 0/1 pulse of
duty d, and its Fourier coefficients are integrated by sympy. Equation 1
of the paper is the sign of one double-balanced pair, +1 while its
straight phase is high and -1 while its crossed phase is high, with t = 0
in the middle of the straight pulse. For the 25% clock this is ip - in,
centred on slot 0. Its odd coefficients are
2 sin(pi d (2n-1))/(pi (2n-1)), which equals equation 1 at d = 1/4, and
its mean and even coefficients are zero. A lone 25% phase, the +-1 sign
of a whole quad, and ip - in timed from the start of slot 0 do not match
equation 1, and the derivation checks each of them.

The double-mixing product of equation 2 weights each odd harmonic by
sin^2((2n-1) pi/4)/(2n-1)^2 = (1/2)/(2n-1)^2. sympy sums 1/(2n-1)^2 over
n to pi^2/8, so each of the two paths of a quad (the I pair and the
Q pair) carries half of the input, and the cross terms average to zero.
The gains follow.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Clock
     - Forward, port 1 to port 2
     - Reverse, port 2 to port 1
   * - 25%, two paths of 1/2
     - exp(-j w T_m/4)
     - -exp(-j w T_m/4)
   * - 50%, one path of 1
     - exp(-j w T_m/4)
     - -exp(-j w T_m/4)

The ideal gyrator is therefore lossless and time-invariant, as equations
3 and 4 state. The text copy of equation 2 prints sin^2((2n-1)/4) without
pi, which is read as a typesetting slip, since only the form with pi
gives the paper's own result. ``megquad.gyrator.slot_products`` also
multiplies the sampled commutation signs of the two quads as read from
the phase map in ``megquad/kits.py``. They give +1 forward and -1 reverse
in all four slots. With I and Q swapped at the right quad they give -1
forward and +1 reverse, and a swap at the left quad changes nothing.

2. Device parameters
====================

``megquad.sim`` measures the devices of both kits at the five corners of
the locked specification, each corner in one ngspice run with a single
model load. The switch is the kit's nfet at the hand-sized switch, 10
fingers of 10 um at L = 0.15 um on SKY130, and 18 fingers of 2.5 um at
L = 0.13 um on SG13G2 (the point that the SG13G2 study chose), with its
body and source at 0 V. The table was not measured again at the
searched SKY130 switch of 10 fingers of 8.27 um, whose figures per
micrometre the model takes from it. The figures are
defined below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Figure
     - Unit
     - Bias and definition
   * - r_on
     - ohm um
     - Vgs = VDD, 10 mV across, times the total width
   * - c_off
     - fF/um
     - drain capacitance of the off switch, all other terminals at AC
       ground, from the drain current at f_c
   * - c_g
     - fF/um
     - gate charge over a 0 to VDD ramp, divided by VDD
   * - g_drive_k
     - 1
     - conductance at a gate drive of k/8 VDD over that at VDD
   * - tau, p
     - ps, 1
     - logical effort, from stage delays d = tau (h + p) in chains of
       unit inverters at fan-out 4 and fan-out 1
   * - fo4
     - ps
     - fan-out-of-4 stage delay, the mean of rise and fall

The table below gives the figures of ``sizing/devices.toml``. The
conductance at half drive shows how soft the switch is through a clock
edge, which the switch-loss model follows.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - r_on (ohm um)
     - c_off (fF/um)
     - c_g (fF/um)
     - tau (ps)
     - p
     - fo4 (ps)
     - g_drive_4
   * - sky130 tt
     - 764
     - 0.518
     - 1.279
     - 15.36
     - 0.410
     - 67.8
     - 0.223
   * - sky130 ss_hot
     - 1070
     - 0.451
     - 1.241
     - 21.21
     - 0.438
     - 94.1
     - 0.140
   * - sky130 ff_cold
     - 481
     - 0.431
     - 1.316
     - 11.80
     - 0.384
     - 51.7
     - 0.282
   * - sky130 sf
     - 737
     - 0.393
     - 1.292
     - 15.72
     - 0.396
     - 69.1
     - 0.259
   * - sky130 fs
     - 793
     - 0.562
     - 1.266
     - 15.29
     - 0.420
     - 67.6
     - 0.185
   * - sg13g2 tt
     - 655
     - 0.642
     - 1.307
     - 17.40
     - 0.523
     - 78.7
     - 0.139
   * - sg13g2 ss_hot
     - 915
     - 0.651
     - 1.202
     - 26.77
     - 0.571
     - 122.4
     - 0.076
   * - sg13g2 ff_cold
     - 523
     - 0.638
     - 1.423
     - 11.86
     - 0.485
     - 53.2
     - 0.214
   * - sg13g2 sf
     - 669
     - 0.643
     - 1.272
     - 17.34
     - 0.519
     - 78.4
     - 0.112
   * - sg13g2 fs
     - 651
     - 0.640
     - 1.345
     - 17.56
     - 0.524
     - 79.5
     - 0.173

Note that the SKY130 sf section holds the faster nfet (lower threshold and
higher mobility than tt), so its r_on lies below tt and fs above it. On
SG13G2 it is the other way round. The SKY130 c_off falls with
temperature in the models, so ss_hot lies below tt. The table also holds
v_t, a threshold extrapolated from the conductance at VDD and 3/4 VDD,
which is kept for the record. The SG13G2 fan-out-of-4 delay at ss_hot,
122 ps, is nearly the 125 ps width of a phase, which is why finding 7 of
the design review sizes the chain from simulated pulse widths.

3. Switch-loss model
====================

``megquad.model`` solves the circulator bench around the gyrator at the
carrier by conversion matrices. Each node voltage is a sum of sidebands
f_c + k f_m for k from -40 to 40. The lines, each drawn as two
uncoupled lines of 25 ohm from its conductors to ground as in the
benches, the 50 ohm ports and a shunt of 4 c_off W at every RF pin act
on each sideband alone, and every switch couples the sidebands through the
Fourier coefficients of its conductance over one period. The conductance
follows the gate trapezoid of the benches (edges of T_m/12) through the
kit's g_drive curve, with the layout term in series. The sideband
k = -2 f_c/f_m lands on -f_c, the conjugate of the carrier, so the model
gives the image term B beside the direct term A, and the same worst-phase
figures as the S-parameter benches.

With instant edges and no capacitance the switched network is the
time-invariant gyrator of section 1 behind a series resistance of
2 (r_on + r_layout)/W in each differential path on each side. This is
the model's series resistance. The phase bench reads the same quantity as
r = 100/sqrt(g) - 100 ohm, because a pulse passes the two quads in series
with the 50 ohm line, g = (100/(100 + r))^2.

The layout term of the hand-sized SKY130 switch, 10 fingers of 10 um, is
built from the parts below. Each source or drain strip holds 29
diffusion contacts of 185 ohm (the kit's extraction value), and a strip
shared by two fingers carries both their currents.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Per switch (ohm)
     - Rule
   * - diffusion contacts
     - 2.424
     - 185/29 ohm a strip, weighted by the squared current share of each
       strip
   * - diffusion, gate edge to strip centre
     - 0.396
     - 120 ohm/sq over (0.48 - 0.15)/2 um of a 10 um finger side
   * - m2 stripe, via column to spine
     - 0.721
     - 0.125 ohm/sq, 0.26 um wide
   * - total
     - 3.541
     - 354.1 ohm um, or 127.6 ohm um per side in contacts alone

The contact count of 29 is checked against the licon cuts of the drawn
finger in the GDS. The 20 fingers of 5 um drawn before held 14 contacts
a strip and gave 3.188 ohm (2.577 in contacts, 0.396 in diffusion and
0.216 in the stripe). The SG13G2 term uses the kit's contact rules
alone, 0.472 ohm a switch at 6 fingers of 7.5 um (``python3 -m megquad
model --kit ihp-sg13g2``), because its drawn finger takes via1 on one
half of each stripe, which the strap term does not describe. Its
extracted straps and buses add 2.22 ohm to the switch path
(switch_quads on SG13G2: block report, section 5).

The gate of each finger is a poly line of 48.2 ohm/sq (the kit's
extraction value, 55.8 at the high and 42.2 at the low resistor corner)
over the finger's width and 0.15 um long, loaded by c_g of section 2.
The kit generator interleaves the gate contacts of a device with more
than one finger and a gate under 0.26 um, so it contacts each finger at
one end only, alternately at the top and the bottom. The switch layout
adds a second pad row beyond the generator's (a 0.33 um pad, 0.21 um
further out), so every finger is contacted at both ends. The
generator's pad adds the cut (152 ohm), the mcon (9.3 ohm) and 0.19 um
of poly neck, and the added pad the same cut and mcon with 0.73 um of
neck. ``megquad.model.finger_gate`` counts both pads, with their necks
taken from the switch layout's geometry, and gives the Elmore delay
from the pads to the latest point of the finger, which is also the lag
of that point behind a ramp at the pads. The architecture limits it to
5% of the last stage's edge (the megquad architecture, section 9).

The figures are listed below against the worst extracted edges of the
clock_gen block report, section 4 (137.5 ps at tt, 166.0 ps at ss_hot
and 116.2 ps at ff_cold). Those edges come from the clock bench on the
extracted clock_gen at commit 904fa76, with each phase loaded by four
switches of 20 fingers of 5 um, and are not yet the edges of the gyrator
core. The rows with one end show the generator's pads alone.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Finger
     - Gate pads (ohm)
     - Poly (ohm)
     - Gate (fF)
     - Delay at tt (ps)
     - Delay over edge, tt
     - Delay over edge, ss_hot and ff_cold
   * - 5 um, one end
     - 222
     - 1607
     - 6.36
     - 6.53
     - 0.0475
     - 0.0474, 0.0457
   * - 10 um, one end
     - 222
     - 3213
     - 12.73
     - 23.28
     - 0.169
     - 0.164, 0.171
   * - 10 um, both ends (drawn)
     - 222 and 396
     - 3213
     - 12.73
     - 7.06
     - 0.0514
     - 0.0511, 0.0499

The 10 um finger with the generator's pads alone would miss the limit by
a factor of 3.4, where the 5 um finger met it. The drawn finger,
contacted at both ends, reads 7.06 ps at tt. Against these edges it
lies 2.8% over the limit at tt and 2.1% over at ss_hot, and 0.2% under
it at ff_cold, so it misses the rule at two corners. Magic's rc
extraction of the drawing gives each of the 160 finger gates two
resistors, 1827.4 ohm to the generator's pad and 2000.9 ohm to the
added pad, each within 0.1% of the model's pad and half the poly
(1829.0 ohm and 2002.5 ohm).

4. Model check
==============

The post script of the phase bench computes the model's series resistance
at the run's corner and prints it beside the bench's, with and without
the layout term. The row ``model_r`` holds the ratio of model to bench
within 0.7 to 1.3 at every corner on the extracted block. The results
on the extracted hand-sized gyrator_core, with switches of 10 fingers
of 10 um contacted at both ends, are listed below (``signoff run
signoff/megquad_sky130.toml`` in the CI run of commit bd9942a, whose
phase bench draws its line as two T elements to ground and holds no
10 kohm returns; with the returns the bench read 0.25 to 0.45 ohm more).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Bench (ohm)
     - Model (ohm)
     - Ratio
     - Without layout term (ohm)
   * - tt
     - 24.25
     - 22.31
     - 0.920
     - 15.23
   * - ss_hot
     - 30.75
     - 28.41
     - 0.924
     - 21.33
   * - ff_cold
     - 17.23
     - 15.39
     - 0.893
     - 8.31
   * - sf
     - 23.69
     - 21.74
     - 0.918
     - 14.66
   * - fs
     - 24.83
     - 22.93
     - 0.924
     - 15.85

On the core a doubled r_on reads 37.54 ohm at tt (1.55) and fails, as
it must, and the model without its layout term reads 0.63. The figures
of the earlier switch_quads with 20 fingers of 5 um, driven by ideal
phases, were 25.19 ohm on the bench against 21.65 ohm (0.860) at tt.

There a doubled r_on read 36.93 ohm (1.47), and the model without its
layout term read 0.61 of the bench, which is the inverted check of
finding 13. On the schematic of the switch_quads the bench read 15.50
ohm against 15.28 ohm from r_on alone. On a drawing
of 10 fingers of 10 um with the generator's gate pads alone, the bench
read 24.38 ohm at tt against 22.36 ohm from the model at the device
table of 20 fingers of 5 um, a ratio of 0.917, and 15.28 ohm without the
layout term. The device table of the 10 um finger gives 22.31 ohm
(0.915) and 15.23 ohm (``python3 -m megquad model --kit sky130``).

The split below places what remains. ``megquad.pathsplit`` drives
10 mV from P1P to L1P of the extracted switch_quads with ip at VDD and
every other gate and the body at 0 V, so one switch lies in the path.
The channel is the path with the kit's devices less the path with the
channel of every on device shorted. The wiring is split by extracting
the GDS again in Magic, with the commands of the sign-off extraction,
once as drawn and then with one class of layers after another set to
1 milliohm per square or per cut in a copy of the kit's tech file, in
the order of the table. Each part is the drop of the shorted-channel
path from one extraction to the next, so the parts add up to the
wiring, and the extraction as drawn gives the sign-off netlist's
wiring to four digits. The table holds the drawn switch, with its gate
pads at both ends. The gate pads carry no channel current, and every
extracted part reads the same to the last digit as on the drawing with
the generator's pads alone.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part of one switch path, 10 fingers of 10 um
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
     - none
     -
   * - straps, metal1, metal2, mcon and via1
     - 0.717
     - 0.721
     -
   * - straps, metal3 to metal5 and via2 to via4 (port buses, line
       tracks)
     - 0.604
     - none
     -
   * - rest, the shorted layers at 1 milliohm
     - 0.017
     -
     -
   * - wiring in all
     - 4.179
     - 3.541
     -
   * - switch path
     - 11.837
     - 11.156
     - 7.614

The model's channel, contacts, diffusion and stripe lie within 2% of the
extracted parts. It leaves out the local interconnect and the metal3 to
metal5 port buses and line tracks along each quad, 0.67 ohm a switch.
On the two switches of a differential path that is 1.34 ohm of the
2.07 ohm between the bench's 24.38 ohm and the model's 22.31 ohm, and
the bench reads another 0.71 ohm above the DC path of the extracted
switches (23.67 ohm). With every layer shorted the extracted channel
reads 7.614 ohm, as the schematic does. The same script on a drawing of 20 fingers of 5 um gives
4.564 ohm of wiring (2.732 in contacts, 0.430 in diffusion, 0.057 in
local interconnect, 0.459 in metal1 and metal2, 0.863 in metal3 to
metal5), where the earlier split by hand of the first tap layout gave
4.56 ohm. Note that the megquad architecture, section 3.3, quotes the
path of one switch (7.67 ohm on the schematic and 12.3 ohm extracted at
tt), whereas r holds the two switches of a differential path and reads
twice as much.

5. Model beside the S-parameter benches
=======================================

The post script of ``sparam_tx`` prints the model's figures at the run's
corner beside the bench's own. The figures at tt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Bench, schematic
     - Model, no layout term
     - Bench, extracted
     - Model
   * - abs(A21)
     - 0.848
     - 0.851
     - 0.781
     - 0.822
   * - abs(B21)
     - 0.0196
     - 0.0149
     - 0.0223
     - 0.0146
   * - abs(A31)
     - 0.0861
     - 0.0969
     - 0.0980
     - 0.1214
   * - abs(B31)
     - 0.0202
     - 0.0154
     - 0.0224
     - 0.0153
   * - il_tx_ant (dB)
     - 1.635
     - 1.554
     - 2.398
     - 1.854
   * - isolation (dB)
     - 19.47
     - 18.99
     - 18.39
     - 17.29

On the schematic the model's loss lies within 0.1 dB and its isolation
within 0.5 dB of the bench. After extraction it reads 0.54 dB less loss
and 1.1 dB less isolation, from the unmodelled wiring of section 4 and
the extracted netlist's own capacitance. The image terms come out about
25% under the schematic bench's and about 33% under the extracted.

6. Clock-chain delay
====================

A stage of logical effort g and electrical effort h has the delay
d = tau (g h + p), and a chain of N inverters of taper F has
N tau (F + p). ``megquad.model.chain_delay`` takes tau and p from the
table of section 2. One fan-out-of-4 stage at SKY130 tt is
15.36 (4 + 0.410) = 67.8 ps. The table's fan-out-of-2 prediction,
tau (2 + p), lies within 0.4% of a simulated fan-out-of-2 chain at SKY130
tt (``tests/test_sim.py``).

7. Clock-chain power and edge
=============================

The clock generator's power from VDD is modelled as

    P = f_m VDD^2 (4 C_L + 4 C_stages + 4 C_drain) + f_in VDD^2 C_div
    + 4 f_m E_short + 8 VDD^2 / R_fb

where C_L = 4 c_g W is the gate load of one phase (section 2), C_stages
the input capacitance of buffer stages 2 to N, C_drain the drain
capacitance of both devices of every stage, C_div the divider's power
as a capacitance at f_in, E_short the short-circuit energy of one
buffer per period, and R_fb the feedback resistor, of which each buffer
holds two. The first stage's input is charged by the divider's NOR
gate, so it is counted in C_div.

``python3 -m megquad sim chain`` calibrates the terms at every corner in
one ngspice run (``megquad.chain``). The run holds one phase buffer
driven by an ideal 25% pulse with the bench's input edges and loaded by
four switch gates, the divider on its own supply with a unit inverter
on each phase, one feedback resistor across VDD, and the last stage's
nfet and pfet, off, with their drains at VDD/2 under an AC drive at
f_m. The input charge of the rising edge gives the unit stage's input
capacitance, which scales with width to the later stages. The AC
currents give the drain capacitance per micrometre. Whatever the buffer
draws beyond its gate, drain and resistor terms is E_short, kept per
micrometre of inverter width so that the model can move to other sizes.
The run writes ``sizing/chain.toml``, and the table below lists it for
SKY130 at the sizes of ``kits.CLOCK`` (four stages, taper 3.4).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - unit input capacitance (fF)
     - 3.738
     - 3.633
     - 3.816
     - 3.688
     - 3.788
   * - nfet drain (fF/um)
     - 0.386
     - 0.405
     - 0.368
     - 0.354
     - 0.416
   * - pfet drain (fF/um)
     - 0.220
     - 0.234
     - 0.207
     - 0.235
     - 0.205
   * - R_fb (kohm)
     - 63.9
     - 63.9
     - 63.9
     - 63.9
     - 63.9
   * - E_short (fJ/um)
     - 0.810
     - 0.629
     - 0.995
     - 0.771
     - 0.848
   * - last edge, rise and fall (ps)
     - 92.1, 59.0
     - 115.3, 76.4
     - 75.1, 44.6
     - 101.0, 59.0
     - 85.3, 59.5
   * - pulse in and out (ps)
     - 500, 517
     - 500, 517
     - 500, 515
     - 500, 520
     - 500, 513

The run loads the kit's process section alone, with nominal resistors
and capacitors, so R_fb does not move with corner here. The sign-off
corners ss_hot and ff_cold also set the resistor and capacitor corners,
and the clock bench on the extracted cell is the judged figure.

The modelled power at the five corners is listed below, in mW.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - load
     - stages
     - drains
     - divider
     - short
     - feedback
     - total
   * - tt
     - 3.315
     - 1.314
     - 0.296
     - 0.138
     - 0.268
     - 0.406
     - 5.737
   * - ss_hot
     - 2.605
     - 1.034
     - 0.253
     - 0.112
     - 0.208
     - 0.329
     - 4.541
   * - ff_cold
     - 4.128
     - 1.623
     - 0.339
     - 0.167
     - 0.330
     - 0.491
     - 7.077
   * - sf
     - 3.350
     - 1.296
     - 0.295
     - 0.136
     - 0.255
     - 0.406
     - 5.738
   * - fs
     - 3.280
     - 1.331
     - 0.296
     - 0.140
     - 0.281
     - 0.406
     - 5.733

Gate capacitance alone (load and stages) gives 4.63 mW at tt, 19% under
the whole model, which is the shortfall of finding 6 of the design
review on SKY130.

The last stage's 10% to 90% edge is modelled as a calibrated multiple
of its logical-effort delay, k tau (F + p), with k read from the run
(1.42 at ss_hot). The edge must stay below 40% of T_m/4, 200 ps on
SKY130, at ss_hot. The load over the unit stage's input is 137 at ss_hot,
so two stages would need a taper of 11.7 and give an edge of 364 ps,
while four stages need 3.42 and give 116 ps. ``megquad.chain`` takes
the fewest stages that meet the rule, four, and ``kits.CLOCK`` holds
four stages of taper 3.4. The run at ss_hot is the pulse-width
transient of finding 7: the 500 ps input pulse leaves the buffer at
517 ps, and ``tests/test_chain.py`` repeats that run and compares it
with the committed table.

8. Runs
=======

The figures of this document come from the runs below, all with
ngspice 45 and the kits under PDK_ROOT.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figures
     - Run
   * - section 1
     - ``python3 -m megquad derive``
   * - section 2, SKY130 rows
     - ``python3 -m megquad sim devices --jobs 6``, which wrote
       ``sizing/devices.toml``
   * - section 2, SG13G2 rows
     - ``python3 -m megquad sim devices --kit ihp-sg13g2 --jobs 5`` at
       18 fingers, which rewrote the SG13G2 entries of
       ``sizing/devices.toml``
   * - section 3, and the model columns of sections 4 and 5
     - ``python3 -m megquad model --kit sky130`` and the post scripts of
       the sign-off run below; the SG13G2 layout term from
       ``python3 -m megquad model --kit ihp-sg13g2``
   * - section 4, bench column
     - ``bash .ci/run`` on a clean clone of commit 7b7cfc2, the phase
       bench on the extracted switch_quads with the sparse tap contacts
   * - section 4, doubled r_on and schematic bench
     - ``tests/test_model.py`` and ``tests/test_phase.py``
   * - section 3, finger gate, and section 4, split of the switch path
     - run ``gate``, on the working tree after commit f864dc1 with
       ``kits.SWITCH`` at 10 fingers of 10 um, gate pads at both ends,
       and ``sizing/devices.toml`` measured at that finger:
       ``python3 -m megquad layout switch_quads --kit sky130 --out
       build/gate``, ``python3 -m megquad netlist switch_quads --kit
       sky130 --out build/gate/netlist``, ``signoff extract
       signoff/gate_scratch.toml switch_quads --to build/gate/extracted``
       and, on a copy of that netlist, ``python3 -m megquad.pathsplit
       build/gate/switch_quads_extracted.spice --schematic
       build/gate/netlist/switch_quads.spice --layout
       build/gate/gds/switch_quads.gds --out build/gate/split2 --jobs 2``
       (75 s on two cores). The wiring of 20 fingers of 5 um in
       section 4 comes from the same script on Magic's own extraction
       of a drawing of that size
   * - section 4, phase bench of the 10 um fingers
     - ``signoff sim signoff/path_scratch.toml phase --corner tt
       --samples 0 -j 1``, with the switch_quads form of the phase bench
       of commit f864dc1, on a drawing with the generator's gate pads
       alone
   * - section 7
     - ``python3 -m megquad sim chain --kit sky130 --jobs 3``, which
       wrote ``sizing/chain.toml``, and ``python3 -m megquad model --kit
       sky130``
   * - section 5, bench columns
     - ``signoff sim signoff/megquad_sky130.toml sparam_tx --corner tt
       --schematic`` and the extracted sign-off run of
       ``doc/switch_quads_sky130.rst``
