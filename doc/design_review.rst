======================================
megquad design review: project table
======================================

1. Findings of the design review
================================

The design review of the plan lists twenty-four findings, ten from its
first reading, four from its review after the first block, five from
its review after the first core and five from its review after the
first SG13G2 study. The table below gives findings 1 to 16, 18, 21 and
24, each with the failing case, its severity, the fix in megquad or the
reason for none, and the test or run that covers it. Findings 17 and 19
belong to the stretch benches, and 20, 22 and 23 to the second SG13G2
clock attempt, and they join the table with them. Where nothing covers
a finding yet, the last column names the part that is still to come and
the row of ``signoff/pending`` that holds it open. The figures of the
failing cases are those of the design review's runs, section 1, and the
figures of the fixes name their runs in section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - 1
     - high
     - The ideal T elements carry only the differential mode, so the RF
       nodes of the block floated. Their common mode settled at 0.42 V
       on SKY130 and moved S21 and S31 without any error.
     - Every line of every bench is drawn as two uncoupled T elements
       of 25 ohm from each conductor to ground, which carry the common
       mode to the ports, 50 ohm differential terminations with the
       centre tap on ground. The 10 kohm returns of the first benches
       are gone, because they loaded each pin pair with 20 kohm and
       moved the isolation by 0.22 dB (finding 24 and
       ``doc/gyrator_core_sky130.rst``, section 3.2).
     - The rows ``dc_rf_tx`` and ``dc_rf_ant`` hold the largest
       common-mode DC level of an RF pin pair within 10 mV at every
       corner, on the extracted block (0.46 mV at worst, at ss_hot).
       ``tests/test_sparam.py`` reads known offsets back, and
       ``tests/test_benches.py`` runs sparam_tx with four-terminal lines
       and no returns, whose common mode drifts to 20.6 mV and fails
       the row.
   * - 2
     - high
     - Because 2 f_c = 6 f_m is a clock harmonic, a port reads
       Y = A X + B X*, and one source phase measures only one point of
       a range of about 2.5 dB of isolation.
     - Each driven port runs at 0 and 90 degrees to the phase clock.
       ``megquad.sparam`` solves for A and B and reports the worst
       source phase.
     - ``tests/test_sparam.py`` reads a synthetic waveform with a known
       image term and checks the worst phase in both orders of
       abs(A) and abs(B). The benches ``sparam_tx`` and ``sparam_ant``
       run both phases.
   * - 3
     - high
     - Isolation, not loss, sets the switch width. Halving a SKY130
       switch left the loss below 3.0 dB, and halving the finger count
       at a fixed width changed nothing.
     - The fault ``half_fingers`` halves the width at a fixed finger
       width and must fail the isolation row. ``half_fingers_il``
       expects the loss row to fail and stays listed while it misses.
       Fault builds never re-run a search.
     - The fault entries of ``signoff/megquad_sky130.toml``. On the
       extracted gyrator_core ``iq_swap`` takes the isolation down to
       2.92 dB at ff_cold and ``half_fingers`` to 13.15 dB at ss_hot, so
       both are caught. ``half_fingers_il`` leaves the loss at 2.904 dB
       at ss_hot, under its 3.0 dB limit, so it misses and stays in
       ``signoff/pending``.
   * - 4
     - high
     - On SG13G2 the best worst-corner isolation is about 17.6 dB and
       the loss about 2.5 dB with ideal edges, and real edges at a slow
       corner pushed the loss past 2.8 dB.
     - The SG13G2 schematic study ran the whole core at seven widths
       with the chain's own edges (gyrator_core on SG13G2: schematic
       study, sections 3, 5 and 8). The loss at ss_hot is least near 40
       to 45 um, 3.125 dB at 45 um with 46.1 ps edges, and meets 3.0 dB
       only with edges of about 30 ps and a duty of 26 to 27%, which the
       power row does not allow. Isolation is 16.08 dB at ss_hot there.
       The rows stay open, and the study is the first of their three
       attempts.
     - ``sizing/sg13g2_study.toml`` and ``tests/test_study.py``, and
       ``megquad_sg13g2:spec:*`` in ``signoff/pending``, whose reason
       names the misses.
   * - 5
     - medium
     - A model checked against the circulator's S21 cannot tell r_on
       from 2 r_on.
     - ``megquad.model`` gives the series resistance of one quad's
       differential path, 2 (r_on + r_layout)/W, and the phase bench
       reads it as r = 100/sqrt(g) - 100 ohm from the mean first-pass
       gain. The row ``model_r`` holds their ratio within 0.7 to 1.3 at
       every corner, on the extracted block.
     - The row ``model_r`` of ``signoff/megquad_sky130.toml`` and the
       fault ``double_ron``, which doubles r_on in the model and must
       fail that row. ``tests/test_model.py`` holds both senses on the
       extracted tt figure of gyrator_core: the nominal model reads
       22.31 ohm against 24.25 ohm (0.92), and a doubled r_on reads
       37.54 ohm (1.55).
   * - 6
     - high
     - A power formula with gate capacitance alone read 24% to 31% low
       on SG13G2.
     - ``megquad.chain`` models the clock generator's power with the
       drain capacitance of both devices, the short-circuit energy per
       micrometre of inverter width, the divider and the feedback
       resistors, all calibrated per corner from one chain run
       (``python3 -m megquad sim chain``). On SKY130 at tt gate
       capacitance alone gives 4.63 mW of the model's 5.74 mW, 19% low.
       The model has no wiring and reads 0.815 to 0.833 of the
       extracted gyrator_core, 5.72 mW against 6.92 mW at tt.
     - ``tests/test_chain.py`` checks each term by hand, and
       ``tests/test_clock.py`` measures a kit inverter switching 1 pF
       against C VDD^2 f (0.9% high) and holds the model within 10% of
       the clock bench on the schematic at tt. The clock post script
       prints the model beside the bench at every corner, and the row
       ``power`` judges the extracted gyrator_core.
   * - 7
     - high
     - On SG13G2 at the slow corner a fan-out-of-4 edge is longer than
       the 125 ps pulse, which then collapses.
     - The chain run at every corner is a pulse-width transient of one
       buffer. ``megquad.chain`` takes the fewest stages whose last
       10% to 90% edge, scaled from that run, stays below 40% of T_m/4
       at ss_hot. On SKY130 two stages would give 364 ps and four give
       116 ps against 200 ps, so the buffer has four stages of taper 3.4.
       The 500 ps pulse leaves the buffer at 517 ps at ss_hot.
     - ``tests/test_chain.py`` repeats the ss_hot run, compares it with
       ``sizing/chain.toml`` and holds the edge and the pulse width. The
       clock bench prints the edges of every phase at the switch gates,
       and the duty rows judge the extracted gyrator_core at every
       corner. There the worst edge is 194 ps at ss_hot against 200 ps,
       after the phase routes were drawn 1.6 um wide with via arrays.
       A first route of 0.8 um with one or two cuts at each via, tried
       with the generator's one-end gate contacts, put about 15 ohm
       between plate and trunk and read 207 ps. On SG13G2 the study
       sized the chain from simulated pulses at ss_hot and ff_cold: four
       stages of taper 2.14 from a unit inverter of 5 um give 46.1 ps
       and a pulse of 128.6 ps at ss_hot when ideal phases drive them.
       There the divider, not the chain, narrows the phases (least duty
       22.45% at tt and 20.08% at fs) and does not run at 4 GHz at
       ss_hot, up to 2.5 GHz at most.
   * - 8
     - medium
     - The first CI budget left out the second drive of each
       S-parameter bench, the stretch benches at every corner and the
       search's own runs.
     - Each S-parameter bench runs both phases in one deck. The
       extracted block simulates 49 times slower than the schematic, not
       the 1.2 times that the budget assumed, so the configuration sets
       the KLU solver. The benches of the core step at T_m/150 (section
       2).
       ``.ci/run`` prints its total time, and ``signoff`` prints the
       time of each check.
     - The CI log of a clean clone (section 2), and the count-based
       budget of the SKY130 core in ``doc/gyrator_core_sky130.rst``,
       section 7. SG13G2 adds its own.
   * - 9
     - high
     - Five of 38 pre-study runs at ss or ff stopped with "timestep too
       small", and the post script still printed figures from the
       truncated waveforms.
     - Every T element carries ``rel=10 abs=10``, the [spice] options
       hold ``rshunt=1e9``, and ``megquad.sparam`` fails on a waveform
       that ends before the stop time.
     - ``tests/test_sparam.py`` (truncated waveform, one step short and
       exactly at the stop time), and both benches at all five corners.
   * - 10
     - medium
     - An .ic on the transparent master latch was overwritten by the
       opaque slave, which then sat at its metastable point.
     - The clock bench and the chain run start with CKP low and set
       .ic on both latch outputs, M at VDD and S at 0, without uic. M
       and S are nets of clock_gen, labelled in its top cell, so the
       .ic reaches them after extraction. The bench prints
       phase_order_ok, which is 1 only when the rising edges run ip, qp,
       in, qn from the first full period, one per T_m each.
     - The row ``phase_order`` holds phase_order_ok at 1 at every corner,
       and the fault ``phase_swap`` swaps the gating of qp and qn and
       must fail it. ``tests/test_clock.py`` reads 0 for swapped phases,
       the other divider state, and a missing or an extra pulse.

   * - 11
     - high
     - The extracted quads cost 1.25 s per simulated T_m on two cores, so
       both kits' whole cores overrun CI's 60 minutes unless the layout
       and benches get cheaper.
     - The switch quads' taps are drawn with single contact cuts every
       5 um, which made their extracted runs 1.42 to 1.57 times faster
       at the same figures. On gyrator_core each switch is 10 fingers of
       10 um with a gate contact at both ends, the benches step at
       T_m/150. An n-well moat tied to VDD splits the substrate between
       the clock generator and the quads, which made the extracted runs
       1.30 to 1.40 times faster. With the lines of the benches carrying
       the common mode, the S-parameter transients last 4 T_m, read over
       T_m 3 to 4, and the clock bench 2.25 T_m, read over T_m 1 to 2,
       each the shortest run that settles on the extracted core at tt,
       ss_hot and ff_cold. The SKY130 sign-off took 19.3 minutes on
       two cores in the CI run of commit 6bd9f6a, within its 25; the
       figures are in section 2 and in gyrator_core on SKY130: block
       report, section 7. The SG13G2 switch quads are drawn in 6 fingers
       of 7.5 um in place of the study's 18 of 2.5 um, which made an
       extracted run 3.3 times faster at the same width (1.59 s per T_m
       in sparam_tx, against 4.58 s on the SKY130 core). Their sign-off
       took 5.3 minutes on two cores in the same CI run, within the 15
       that they may take before the SG13G2 clock generator joins them
       (switch_quads on SG13G2: block report, section 7).
     - The CI log of a clean clone (section 2).
   * - 12
     - high
     - An SG13G2 width chosen from loss and isolation with ideal phases
       passes on the quads and fails on the core, because the chain that
       holds the 125 ps pulse costs too much power.
     - The SG13G2 study chose the width from every row together, with
       the chain resized and the divider sized for each width. It chose
       45 um, which misses the fewest rows with the largest margins of
       those that miss as few: the duty rows (the divider),
       the loss by 0.125 dB at ss_hot, and the power by 1.02 mW (16.02 mW
       at ff_cold, 14.43 mW with the smallest divider, which then runs
       at ff_cold alone). Narrower switches miss the phase gains (40 um)
       and the isolation (30 um) as well. The point is in the kit table.
       Drawn and extracted at 45 um, with the study's chain driving their
       phases, the quads lose 3.738 dB at ss_hot against 3.062 dB on
       their schematic, and hold the isolation at 17.63 dB or more at
       every corner (switch_quads on SG13G2: block report, section 4).
     - ``tests/test_study.py`` holds the choice in both orders of two
       points and the kit table at the chosen point; the rows
       ``megquad_sg13g2:spec:il_tx_ant``, ``il_ant_rx``, ``duty_*``,
       ``power``, ``phase_*`` and ``area`` in ``signoff/pending``.
   * - 13
     - high
     - Without the drawn switch's series resistance the model check is
       inverted: the correct model fails and a doubled r_on passes.
     - ``megquad.model`` carries a layout term per micrometre of width,
       from the 29 diffusion contacts of 185 ohm in each strip of the
       drawn 10 um finger, the diffusion between gate and contact, and
       the m2 stripe to the spine: 354.1 ohm um per switch. With it the
       nominal model reads 0.89 to 0.92 of the phase bench on the
       extracted gyrator_core, and the doubled r_on 1.55 at tt. Without
       it the model reads 0.63 at tt.
     - ``tests/test_model.py``, which also counts the contacts of the
       finger in the drawn GDS, the row ``model_r`` and the fault
       ``double_ron``.
   * - 14
     - medium
     - An area model fitted on as many layouts as it has coefficients
       reports no error, and sizes that scale together confound its
       terms.
     - ``megquad/area.py`` fits the frame and the three terms on 12
       drawn layouts whose sizes vary apart, holds one more out, prints
       the residual (166.3 um2 rms) and the held-out error (0.40%), and
       refuses fewer than six layouts, a rank-deficient set or a
       variance inflation factor over 10. The searched point is drawn
       at 4287.3 um2 against 4528.3 um2 modelled, 5.3% under.
     - ``tests/test_area.py`` (sizes that scale together are refused),
       and Least-area search on SKY130: report, sections 2 and 5
   * - 15
     - high
     - A fault has no out-of-reach key, and half_fingers_il missed on
       the hand-sized core at 2.934 dB, so a release could not be cut.
     - Every fault was judged again on the core at the searched point.
       The phase rows set the width there (82.7 um), and half_fingers_il
       catches at 3.192 dB at ss_hot, so its row left
       ``signoff/pending``. The switch was not shrunk to make it catch.
     - the fault entries of ``signoff/megquad_sky130.toml`` in every
       CI run; Least-area search on SKY130: report, section 6
   * - 16
     - high
     - Two kits at the first SKY130 cost overran CI, and the SG13G2
       settling in absolute time (about 8 T_m there) was not counted.
     - The first SG13G2 study found the RF pins settling through their
       10 kohm returns with a time constant of 2.7 T_m at 45 um, which
       asked for 18 T_m in its S-parameter benches. With every line
       drawn as two uncoupled T elements that carry the common mode and
       no returns, ``python3 -m megquad settle --kit ihp-sg13g2`` found
       the S-parameter benches settled by T_m 3 to 4 on the schematic of
       the study's point at tt, ss_hot and ff_cold, the clock bench by
       T_m 1 to 2, and the phase gains launched from period 1 within
       0.0012 of those launched from period 20. Both kits therefore run
       the S-parameter benches 4 T_m, the clock bench 2.25 T_m and the
       phase bench 13.5 T_m. The count-based budget of section 2 puts
       the SG13G2 sign-off at 29.4 minutes on two cores, from its
       schematic costs and the SKY130 ratio of extracted to schematic
       cost, over its 25 minutes.
     - ``sizing/settle_sky130.toml``, ``sizing/settle_sg13g2.toml`` and
       ``tests/test_settle.py``; the budget of section 2; the two-core CI
       time of each SG13G2 core, still to come.
   * - 18
     - medium
     - The search's fallback could return a met row to pending, and a
       schematic confirmation would pass a width whose extracted phase
       gain fails.
     - The phase rows are held through the model's series resistance
       with its layout term, carried by the gap measured on extracted
       cores. A searched point that missed after its redraw was not
       taken: the first missed the phase rows (0.479 at ss_hot) and two
       failed DRC, each recorded, and the search was corrected before
       the next.
     - Least-area search on SKY130: report, section 4, and
       ``sizing/calibration_sky130.toml``
   * - 21
     - high
     - The budget of the plan reasoned from counts that no longer held,
       and the SG13G2 phase bench, which costs more per T_m than
       SKY130's, had never been checked for settling.
     - The budget is kept as runs times T_m times the measured cost per
       T_m of each bench of each kit, with the stretch benches at their
       budgeted 120 T_m and the unit tests, in section 2. The phase
       bench was measured first on both kits: its first launch in period
       1 is settled, so it keeps 13.5 T_m, the least its crossing run
       and four slot periods allow. The unit tests start their slow
       ngspice runs on two workers when the session starts and take
       130.7 s on two cores in CI.
     - Section 2, and the CI log of a clean clone.
   * - 24
     - medium
     - With the lines carrying the common mode, the mean of one line pin
       holds the carrier mixed down to DC by the clock's third harmonic,
       so a row on the DC level of single pins reads no settling error.
     - The rows ``dc_rf_tx`` and ``dc_rf_ant`` read the common mode of
       each RF pin pair (0.46 mV at worst, at ss_hot), and the
       differential DC of each pair is printed apart (6.4 to 8.4 mV
       across the line pairs on the extracted core).
     - ``tests/test_sparam.py`` reads known common and differential
       levels back in both orders of two runs, and
       ``tests/test_benches.py`` applies
       ``tests/faults/four_terminal_lines.patch`` to sparam_tx, whose
       common mode then drifts to 20.6 mV on the SKY130 schematic and
       fails the row.

2. CI time and budget
=====================

``.ci/run`` ran on a clean clone of commit 3548c2e with an empty HOME,
held to two cores with ``taskset -c 0,1``, in 1048 s, with
``gyrator_core`` at the searched point as the only SKY130 cell and
``switch_quads`` as the only SG13G2 cell. The steps took the times
below, as printed by pytest and ``signoff`` (the search's check by a
separate run of the same command on two other idle cores). Each spec
step is timed from the start of its run, with drc, lvs and pex inside
it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Step
     - Time
   * - unit tests (794)
     - 102.8 s
   * - ``python3 -m megquad size --kit sky130 --check``, the model part
       of the least-area search
     - 162 s
   * - drc, lvs and pex of gyrator_core
     - 31 s, within spec
   * - SKY130 spec, 30 S-parameter runs, 5 phase runs and 25 clock
       runs, all on the extracted core
     - 454 s
   * - SKY130 faults, 15 S-parameter runs and 5 clock runs on the
       extracted core, four fault builds, and one own test
     - 137 s
   * - SKY130 sign-off, spec and faults
     - 591 s, 9.9 minutes, SIGNOFF PASS
   * - drc, lvs and pex of the SG13G2 switch_quads
     - 19 s, within spec
   * - SG13G2 spec, 30 S-parameter runs on the extracted quads with the
       stand-in clock generator
     - 117 s
   * - SG13G2 faults, 15 S-parameter runs and three fault builds
     - 78 s
   * - SG13G2 sign-off, spec and faults
     - 195 s, 3.3 minutes

The SKY130 sign-off took 9.9 minutes, within the 25 minutes per kit
that the megquad architecture, section 9, sets, and the SG13G2 switch
quads 3.3 minutes, within the 15 that they may take before the SG13G2
clock generator joins them. The CI run of commit 6bd9f6a took 1155 s for
the SKY130 sign-off of the hand-sized core and 1614 s in all, and that
of commit 95b87fb 1201 s and 1784 s, both with other runs on the other
cores. The searched core costs about what the hand-sized one cost: one
extracted sparam_tx run at tt of each, run pair by pair on one core,
took 17.2 s against 20.2 s (median of three pairs, ratio 0.97, 0.79 to
1.00), with 4031 against 4014 resistors and 296 against 304 devices.
Most of the shorter CI therefore comes from a quieter machine, and the
earlier runs' figures stand as their own measurements.

2.1 Cost of each bench
----------------------

One run of each bench at tt was timed on one core, extracted against
schematic, with ``ngspice -b run.sp`` in the tt run folders of ``signoff
sim signoff/megquad_sky130.toml clock sparam_tx sparam_ant phase
--corner tt --samples 0`` and of the same with ``--schematic``. The
SG13G2 benches ran on the schematic of the study's 45 um point, whole
core, against the SKY130 schematic. Five runs of each pair were counted
in turn after one warm-up, the four SKY130 pairs on four cores and the
SG13G2 pairs on a fifth, and the medians are given below. The cost per
T_m is the time of a run over its simulated T_m, model load included.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - T_m per run
     - SKY130 extracted (s)
     - SKY130 schematic (s)
     - Ratio
     - SG13G2 schematic (s)
     - SG13G2 over SKY130 schematic
   * - clock
     - 2.25
     - 12.59
     - 1.58
     - 7.82
     - 1.73
     - 1.21
   * - sparam_tx
     - 2 x 4
     - 36.60
     - 3.79
     - 9.95
     - 5.53
     - 1.50
   * - sparam_ant
     - 2 x 4
     - 38.08
     - 3.91
     - 10.07
     - 5.74
     - 1.46
   * - phase
     - 13.5
     - 67.80
     - 7.25
     - 9.50
     - 10.67
     - 1.43

At the same count of 2 x 4 T_m on the extracted core, sparam_tx with the
lines drawn as pairs of T elements took 1.12 times as long as with the
four-terminal lines of commit 968994a (36.6 s against 33.0 s, medians of
five pairs on one core), so the run of 4 T_m costs 0.89 of the old run of
5 T_m.

2.2 Budget
----------

The budget of one kit's sign-off is its runs times their T_m times the
cost per T_m of each bench. SKY130 takes the extracted costs of section
2.1. SG13G2 has no extracted core yet, so its cost per T_m is its
schematic cost times the SKY130 ratio of extracted to schematic cost of
the same bench, an estimate until its core is extracted. Both kits hold
the same rows and faults: the spec runs at five corners and 20 samples,
iq_swap, half_fingers and half_fingers_il on sparam_tx at five corners,
and phase_swap on the clock bench at five corners. The stretch benches
are taken at their budgeted 120 T_m at tt on each kit, at the cost of
sparam_tx, since they are not built yet. Core-seconds are halved for two
cores.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 12 12 14 14

   * - Item
     - Runs
     - T_m
     - SKY130 (s/T_m)
     - SKY130 (core-s)
     - SG13G2 (s/T_m)
     - SG13G2 (core-s)
   * - clock
     - 25 + 5
     - 67.5
     - 5.60
     - 378
     - 6.00
     - 405
   * - sparam_tx
     - 25 + 15
     - 320
     - 4.58
     - 1464
     - 6.88
     - 2202
   * - sparam_ant
     - 5
     - 40
     - 4.76
     - 190
     - 7.22
     - 289
   * - phase
     - 5
     - 67.5
     - 5.02
     - 339
     - 7.51
     - 507
   * - simulation on two cores
     - 75
     - 495
     - 
     - 1186 s
     - 
     - 1701 s
   * - drc, lvs, pex, fault builds and the own test
     - 
     - 
     - 
     - 63 s
     - 
     - 63 s, taken as SKY130's
   * - sign-off
     - 
     - 
     - 
     - 1249 s, 20.8 min
     - 
     - 1764 s, 29.4 min
   * - stretch benches
     - tt
     - 120
     - 4.58
     - 275 s
     - 6.88
     - 413 s
   * - unit tests
     - 
     - 
     - 
     - 130.7 s
     - 
     - 
   * - CI in all, with 19 s of set-up
     - 
     - 
     - 
     - 
     - 
     - 3851 s, 64.2 min

The SKY130 simulation adds up to 1186 s against the 1249 s that
``signoff`` printed in the CI run of commit bd9942a, the rest being drc, lvs, pex, the four fault
builds with their extractions and the own test of double_ron. The spec
step alone is counted at 880 s of simulation and 51 s of drc, lvs and
pex, 931 s against the 924 s printed.

SKY130 signs off within its 25 minutes. The SG13G2 estimate of 29.4
minutes is over its 25, and the whole CI with both kits' stretch benches
comes to 64.2 minutes, over the 60 that CI allows. The largest part is
sparam_tx with its 40 runs. The estimate carries the SKY130 ratio of
extracted to schematic cost, which the SG13G2 core will set anew: its
diffusion contacts are 17 ohm against 185 ohm, and its supply and body
network is to be drawn for few extracted paths (the megquad
architecture, section 9), the lever that merging whole nets put at up
to 2.5 times on SKY130. The SG13G2 budget is therefore open until its
extracted core is timed.

The SG13G2 switch quads, extracted alone, cost 1.59 s per T_m in
sparam_tx with the stand-in chain, 3.8 times their schematic
(switch_quads on SG13G2: block report, section 7). Their 45 runs of
8 T_m come to 573 core-s, 286 s on two cores, against the 316 s that
``signoff`` printed with drc, lvs, pex and the fault builds. The clock
generator, its benches and its share of the extracted core are still
to come, so the whole-core figures of the table above stand as the
estimate.

The levers applied and the attempts are in ``doc/gyrator_core_sky130.rst``,
section 7. Before this core was signed off in its budget, commit d9e5b72 took 1579 s for the sign-off,
commit da77845 1534 s and its whole CI 1788 s, commit a4ea281 2055 s
and 2227 s, commit 7b7cfc2 took 2423 s in all with switch_quads and
clock_gen signed off apart, and commit 25d19eb 3336 s with the switch
quads alone, before their taps were redrawn.

3. Cases from the second review
===============================

A second review of the plan, by reading, raised two cases. Each was run
in the shortest simulation that would show it. Both held for the plan,
and their rules are written in the last column below. The phase bench
``benches/phase.sp`` now follows the rule of R2, and
``tests/test_phase.py`` runs it with the phases 175 ps late, where every
gain still reads above 0.74 on the schematic at tt. The noise bench is
not built yet. The noise figure is a stretch row, which ``signoff`` only
notes while its bench is missing, and ``signoff`` refuses a pending row
under which nothing fails, so R1 is held open in this table alone.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Case
     - Failing case
     - Run that shows it
     - Rule for the bench
   * - R1
     - The noise bench adds only clock jitter. A transient in ngspice
       adds no thermal noise of resistors or transistors, so the noise
       figure would read low and pass. A single FFT bin of a 16 T_m
       record has a spread as large as its mean.
     - ``tests/cases/review/no_device_noise.sp``: a 50 ohm resistor
       gives exactly 0 V rms in a transient, while a trnoise source of
       its density gives 60 uV rms, against 64 uV by hand
       (``tests/test_review_cases.py``).
     - The noise bench must add the thermal noise of the source, of each
       switch following its on state, and of the clock chain, as well as
       jitter. It must average enough records for a stated confidence,
       and its periods are budgeted with them.
   * - R2
     - The phase bench launches its pulses at the centres of ideal
       slots, while the switches follow the clock chain's delay. A pulse
       that meets a handover between a straight and a crossed pair is
       largely cancelled, so a sound core can fail the 0.5 gain row.
     - ``tests/cases/review/slot_delay.sp`` on the switch_quads schematic
       at tt: with the phases on time the forward gain of slot 0 is
       0.749. With the phases 175 ps late, so that the pulse meets the
       handover, it is 0.387 (``tests/test_review_cases.py``).
     - The phase bench must take each slot from the measured VDD/2
       crossings at the switch gates, at each corner and on the
       extracted netlist, and launch each pulse midway between the
       actual handovers.

4. Runs
=======

Figures quoted in this document come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Run
   * - gains 0.749 and 0.387
     - ``python3 -m pytest tests/test_review_cases.py``, ngspice 45,
       sky130A tt, schematic netlist of switch_quads at W = 100 um
   * - findings 5 and 13, series resistances and ratios
     - ``signoff run signoff/megquad_sky130.toml`` on the extracted
       gyrator_core within ``bash .ci/run`` of commit 3dc277c (the phase
       bench and its post script), and ``tests/test_model.py`` for the
       doubled r_on
   * - finding 13, layout term of 354.1 ohm um
     - ``python3 -m megquad model --kit sky130``
   * - R2, gains above 0.74 with late phases
     - ``python3 -m pytest tests/test_phase.py``, ngspice 45, sky130A tt
   * - 0 V and 60 uV rms
     - the same test, ``no_device_noise.sp``
   * - fault figures 2.92, 13.15 and 2.904 dB in finding 3, the
       common-mode levels of findings 1 and 24, the ratios of findings
       5 and 13, and the costs of section 2.2
     - ``bash .ci/run`` on a clean clone of commit bd9942a with an empty
       HOME and ``taskset -c 0,1``, ``signoff run
       signoff/megquad_sky130.toml`` on gyrator_core with its faults;
       the doubled r_on from ``tests/test_model.py`` on the tt phase log
       of that sign-off in ``tests/fixtures``
   * - settling of findings 16 and 21 and of section 2
     - ``python3 -m megquad settle --kit sky130`` and ``--kit
       ihp-sg13g2`` (``sizing/settle_*.toml``), their ``signoff sim``
       runs made in parts on eight cores and summarised with
       ``--summary-only``
   * - costs per T_m of section 2.1
     - ``ngspice -b run.sp`` in the tt run folders of ``signoff sim``,
       five counted runs of each pair in turn after one warm-up, each
       pair pinned to one core of an otherwise idle machine
   * - common mode drifting to 20.6 mV in finding 1
     - ``tests/test_benches.py``, ngspice 45, sky130A tt, the
       gyrator_core schematic
   * - finding 6, 4.63 and 5.74 mW
     - ``python3 -m megquad model --kit sky130`` on ``sizing/chain.toml``
       from ``python3 -m megquad sim chain --kit sky130 --jobs 3``
   * - finding 6, 5.72 and 6.92 mW, 0.815 to 0.833; finding 7, 194 ps
     - the clock bench of the same CI run at every corner
   * - finding 7, 207 ps with the first phase route
     - ``signoff sim`` of the clock bench at ss_hot on a trial core with
       0.8 um routes and one-end gate contacts
   * - finding 6, 0.9% and within 10%
     - ``python3 -m pytest tests/test_clock.py``, ngspice 45, sky130A tt
   * - finding 7, 364 ps, 116 ps and 517 ps
     - ``python3 -m megquad model --kit sky130`` and the ss_hot entry of
       ``sizing/chain.toml``, repeated by ``tests/test_chain.py``
   * - finding 11, 1.42 and 1.57 times, 5209 and 612 resistors
     - the layout trials of ``doc/switch_quads_sky130.rst``, section 6
   * - finding 11, 1.30 to 1.40 times
     - the moat runs of ``doc/gyrator_core_sky130.rst``, section 7
   * - finding 11 and section 2.2, 3.3 times and 1.59 s per T_m on the
       SG13G2 quads
     - the timing runs of switch_quads on SG13G2: block report,
       section 7
   * - section 2, the CI times of commit 3548c2e and the check's time
     - ``bash .ci/run`` on a clean clone of commit 3548c2e with an empty
       HOME and ``taskset -c 0,1``; ``python3 -m megquad size --kit
       sky130 --check --jobs 2`` with ``taskset -c 2,3`` beside it
   * - section 2, the searched core against the hand-sized one
     - ``ngspice -b run.sp`` in copies of the tt run folders of sparam_tx
       of the sign-off of each core, with their ``.spiceinit``, three
       pairs after one warm-up, pinned to one core
   * - CI times, finding 11 and the SG13G2 figures of finding 12
     - ``bash .ci/run`` on a clean clone of commit 6bd9f6a with an empty
       HOME and ``taskset -c 0,1``; on clean clones of commits a2a2a41 and 1123adc,
       one after the other, and of 77371e4, da77845,
       5baf7d4, a4ea281, 3dc277c, 7b7cfc2, 25d19eb and dd427d3 with an
       empty HOME and ``taskset -c 0,1`` (cores 2 and 3 for the last),
       and ``signoff run signoff/megquad_sky130.toml`` on a clean clone
       of d9e5b72 with ``taskset -c 0,1``, ngspice 45, sky130A
   * - run times of one bench
     - ``ngspice -b run.sp`` on the tt decks of ``signoff sim`` on
       commit 77371e4, extracted and schematic in turn three times on
       one core, four benches on four cores, the medians
   * - SG13G2 figures of findings 4, 7, 12 and 16
     - ``python3 -m megquad study --jobs 8``, ngspice 45, written to
       ``sizing/sg13g2_study.toml``; its timing runs each bench's
       ``ngspice -b run.sp`` three times on one core, SG13G2 and SKY130
       schematics, the medians
