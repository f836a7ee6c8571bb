======================================
megquad design review: project table
======================================

1. Findings of the design review
================================

The design review of the plan lists twenty-four findings, ten from its
first reading, four from its review after the first block, five from
its review after the first core and five from its review after the
first SG13G2 study. The table below gives findings 1 to 14, 16, 21 and
24, each with the failing case, its severity, the fix in megquad or the
reason for none, and the test or run that covers it. Findings 15 and 17
to 19 belong to the least-area search and the stretch benches, and 20,
22 and 23 to the second SG13G2 clock attempt, and they join the table
with them. Where nothing covers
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
       2.95 dB at ff_cold and ``half_fingers`` to 13.29 dB at ss_hot, so
       both are caught. ``half_fingers_il`` leaves the loss at 2.936 dB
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
       22.31 ohm against 24.65 ohm (0.91), and a doubled r_on reads
       37.54 ohm (1.52).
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
       1.30 to 1.40 times faster. The S-parameter transients last 5 T_m,
       read over T_m 4 to 5, and the clock bench 2.25 T_m, read over
       T_m 1 to 2. The SKY130 sign-off took 22.3 minutes on two cores,
       within its 25, and 25.0 and 25.8 minutes in two later runs on
       the machine running slower; the figures are in section 2 and in
       ``doc/gyrator_core_sky130.rst``, section 7.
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
     - ``tests/test_study.py`` holds the choice in both orders of two
       points and the kit table at the chosen point;
       ``megquad_sg13g2:spec:*`` in ``signoff/pending``.
   * - 13
     - high
     - Without the drawn switch's series resistance the model check is
       inverted: the correct model fails and a doubled r_on passes.
     - ``megquad.model`` carries a layout term per micrometre of width,
       from the 29 diffusion contacts of 185 ohm in each strip of the
       drawn 10 um finger, the diffusion between gate and contact, and
       the m2 stripe to the spine: 354.1 ohm um per switch. With it the
       nominal model reads 0.88 to 0.91 of the phase bench on the
       extracted gyrator_core, and the doubled r_on 1.52 at tt. Without
       it the model reads 0.62 at tt.
     - ``tests/test_model.py``, which also counts the contacts of the
       finger in the drawn GDS, the row ``model_r`` and the fault
       ``double_ron``.
   * - 14
     - medium
     - An area model fitted on as many layouts as it has coefficients
       reports no error, and sizes that scale together confound its
       terms.
     - Not built yet. The area model comes with the least-area search.
       The area row itself is met on the drawn gyrator_core, 4664.6 um2
       against 20000 um2.
     - The least-area search, still to come.
   * - 16
     - high
     - Two kits at the first SKY130 cost overran CI, and the SG13G2
       settling in absolute time (about 8 T_m there) was not counted.
     - The SKY130 sign-off measures 22.3 minutes on two cores (section
       2). On SG13G2 the RF pins settle with a time constant of 1.35 ns,
       2.7 T_m, at 45 um, so its S-parameter benches run 18 T_m and read
       T_m 17 to 18, and its clock bench keeps 2.25 T_m. One schematic
       run of sparam_tx, sparam_ant, phase and clock at tt took 16.14,
       17.55, 10.56 and 1.25 s on one core, against 4.50, 4.25, 4.33 and
       1.66 s on SKY130. Scaled by the SKY130 cost of extraction, an
       SG13G2 sign-off would take 64 to 69 minutes on two cores, so its
       budget is not met yet.
     - The study's settling and timing runs and ``benches/sg13g2``; the
       two-core CI time of each SG13G2 core, still to come.

2. CI time
==========

``.ci/run`` ran on a clean clone of commit 77371e4 with an empty HOME,
held to two cores with ``taskset -c 0,1`` and nothing else running, in
1534 s, with ``gyrator_core`` as the only SKY130 cell. The steps took
the times below, as printed by pytest and ``signoff``. The spec step is
timed from the start of the run, with drc, lvs and pex inside it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Step
     - Time
   * - unit tests (506)
     - 180 s
   * - drc, lvs and pex of gyrator_core
     - 46 s, within spec
   * - spec, 30 S-parameter runs, 5 phase runs and 25 clock runs, all
       on the extracted core
     - 976 s
   * - faults, 15 S-parameter runs and 5 clock runs on the extracted
       core, four fault builds, and one own test
     - 361 s

The SKY130 sign-off run took 1337 s, 22.3 minutes, within the 25
minutes per kit that the megquad architecture, section 9, sets. The
margin of 2.7 minutes is about the size of the machine's drift during
a day, which moved the same unit tests between 147 s and 232 s. A
later pair of clean-clone runs on two cores, one after the other, shows
the drift taking up the margin. Commit 1123adc, whose SKY130 core is that
of 77371e4, took 1106 s of spec and 393 s of faults, 1499 s in all, with
its unit tests in 217 s. Commit a2a2a41, which adds the SG13G2 study and
leaves every SKY130 netlist, layout and bench as it was, took 1104 s
and 446 s, 1550 s in all (25.8 minutes), with its unit tests in 207 s.
The fault step moved by 53 s between them, within its spread of 361 s to
459 s over earlier runs. Each
bench's run at tt took the time below on the extracted core (the median
of three, on one core), with the count of runs of one CI run of the
SKY130 configuration, faults included.

.. list-table::
   :header-rows: 1
   :widths: 22 22 16 40

   * - Bench
     - Simulated per run
     - Time per run
     - Runs in CI
   * - sparam_tx
     - 2 x 5 T_m
     - 32.3 s
     - 25, and 15 in faults
   * - sparam_ant
     - 2 x 5 T_m
     - 35.6 s
     - 5
   * - phase
     - 13.5 T_m
     - 44.4 s
     - 5
   * - clock
     - 2.25 T_m
     - 9.3 s
     - 25, and 5 in faults

The levers applied, the attempts and the count-based budget are in
``doc/gyrator_core_sky130.rst``, section 7. Before this core was
signed off in its budget, commit d9e5b72 took 1579 s for the sign-off,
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
   * - fault figures 2.95, 13.29 and 2.936 dB in finding 3
     - ``bash .ci/run`` on a clean clone of commit 77371e4, the faults of
       ``signoff run signoff/megquad_sky130.toml`` on gyrator_core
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
   * - CI times, finding 11 and section 2
     - ``bash .ci/run`` on clean clones of commits a2a2a41 and 1123adc,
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
