=======================================
gyrator_core on SG13G2: schematic study
=======================================

1. Design
=========

SG13G2 runs the gyrator at f_in = 4 GHz, f_m = 2 GHz and f_c = 6 GHz
from 1.2 V, with sg13_lv_nmos switches. A phase is one input half period
wide, 125 ps, and the edge rule of the megquad architecture, section 2.1,
holds the last buffer edge below 50 ps at ss_hot. This study runs the
whole ``gyrator_core`` schematic at the five corners of the locked
specification and settles whether every row can be met together. No
point meets every row. The divide-by-2 does not run at 4 GHz at ss_hot,
and the loss at ss_hot stays above 3.0 dB with the edges that the power
row allows.

The cells are rendered for ihp-sg13g2 from the same templates as
SKY130. The kit facts (device names, the ``ng`` finger key, the ``u``
size suffix, the rhigh feedback resistor and its r3_cmc model, the
resistor corner library) are held in the kit table, ``megquad/kits.py``,
and the SKY130 netlists render unchanged. The study ran the benches of
commit 968994a: the SKY130 decks with the kit's clock and carrier, each
line one four-terminal T element and each RF pin returned to ground
through 10 kohm. Its figures and ``sizing/sg13g2_study.toml`` are those
runs. The benches now serve both kits from one deck each, with the
lines drawn as pairs of T elements that carry the common mode, and run
4 T_m on both kits (section 6).

A study point is a switch width with a buffer chain and a divider size.
The switch is drawn in fingers of 2.5 um at L = 0.13 um. The chain has
N stages of taper F from a unit inverter of nfet width u (pfet 2u), with
rhigh feedback resistors of 0.5 um by 10 um (32.7 kohm at tt) on the
second and fourth stages. The latch devices are l wide (pfet 2l) and the
NOR gates g (pfets 4g). Each point is run by ``signoff sim`` on its
schematic, with a configuration that includes the locked SG13G2 limits,
so that every run sees the kit's corner libraries as the sign-off will.

2. Method
=========

The study is one command, ``python3 -m megquad study --jobs 8``
(``megquad/study.py``). It writes its runs to ``build/study`` and its
figures to ``sizing/sg13g2_study.toml``. Unless section 9 names
another run, every figure in this report comes from the run of that
command that wrote the committed file, on ngspice 45. Its steps are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Runs
   * - chains
     - For each of seven widths, 16 chains: N = 4 with u of 3 to 6 um
       and N = 2 with u of 6 and 8 um, each at the taper that spreads
       the switch load evenly and at larger tapers (factors 1.15 and 1.3
       for N = 4, 1.3 for N = 2). Each chain runs the clock bench at
       ss_hot driven by ideal phases in place of the divider, and the
       whole core at ff_cold with the smallest divider, (2, 1). The chain with the most margin on its
       tightest clock row (edge rule and duty at ss_hot, duty, power and
       phase order at ff_cold) is kept.
   * - dividers
     - For each kept chain, seven divider sizes (l, g) from (2, 1) to
       (8, 2) on the whole core at every corner. The size that runs in
       order at the most corners, then with the most duty and power
       margin there, is kept.
   * - rows
     - Each width with its chain and divider at every corner: the clock
       bench on the whole core, and all four benches with the chain
       driven by ideal phases, which give loss, isolation and the phase
       gains with the chain's real edges.
   * - choice
     - The point that meets every row with the most margin on its
       tightest row; where none does, the point that misses the fewest
       rows, then the one whose margins, least first, are greater.
   * - chosen point
     - The whole core at ss_hot over input clocks of 2 to 4 GHz, the
       loss at ss_hot with ideal gate phases of set edges and duties, one
       24 T_m run of sparam_tx and of the clock bench at tt and ss_hot,
       and one run of each bench at tt timed against SKY130.

The ideal phases that stand in for the divider rise with CKP, one slot
apart, with the input clock's edges. They exist only in the study's
netlists in ``build/study`` and never in a cell. A margin is the
distance to the limit over the limit's size (over half the range for
the duty rows), so rows of different units compare. A corner where the
whole core's divider does not run in order counts a duty of 0.

3. Results at each width
========================

The table below gives each width with its kept chain and divider, at
its worst corner. Power is the whole core's at ff_cold. The pulse width
at ss_hot is the chain's, driven by ideal phases, because the divider
does not run there. Loss, isolation and the least of the eight phase
gains are those of the chain driven by ideal phases. The divider order
is 1 when the whole core's phases rise in the order ip, qp, in, qn.

.. list-table::
   :header-rows: 1
   :widths: 8 14 11 10 9 12 12 12 12

   * - W (um)
     - N, F, u (um), l, g
     - Power ff_cold (mW)
     - Pulse ss_hot (ps)
     - Edge ss_hot (ps)
     - Loss TX-ANT (dB)
     - Isolation (dB)
     - Least gain
     - Order ss_hot, ff_cold
   * - 30
     - 4, 2.31, 4, 8, 2
     - 14.35
     - 117.9
     - 41.7
     - 3.340 ss_hot
     - 12.72 ss_hot
     - 0.396 ss_hot
     - 0, 1
   * - 40
     - 4, 2.08, 5, 8, 2
     - 15.06
     - 129.5
     - 45.3
     - 3.124 ss_hot
     - 15.29 ss_hot
     - 0.479 ss_hot
     - 0, 1
   * - 45
     - 4, 2.14, 5, 8, 2
     - 16.02
     - 128.6
     - 46.1
     - 3.125 ss_hot
     - 16.08 ss_hot
     - 0.513 ss_hot
     - 0, 1
   * - 50
     - 4, 2.20, 5, 8, 2
     - 17.07
     - 127.2
     - 47.3
     - 3.156 ss_hot
     - 16.74 ss_hot
     - 0.543 ss_hot
     - 0, 1
   * - 55
     - 4, 2.25, 5, 8, 2
     - 17.94
     - 125.1
     - 48.3
     - 3.217 ss_hot
     - 17.21 ss_hot
     - 0.568 ss_hot
     - 0, 1
   * - 60
     - 4, 1.91, 6, 8, 2
     - 16.54
     - 128.4
     - 56.7
     - 3.303 ss_hot
     - 16.82 ff_cold
     - 0.585 ss_hot
     - 0, 1
   * - 70
     - 4, 1.99, 6, 8, 2
     - 18.16
     - 127.2
     - 57.7
     - 3.446 ss_hot
     - 15.32 ff_cold
     - 0.623 ss_hot
     - 0, 1

The loss from ANT to RX follows the loss from TX to ANT within 0.012 dB
at every width. Isolation rises with the width up to 55 um and the phase
gains rise with it throughout, while the loss has its least near 40 to
45 um, where the switch's capacitance starts to cost more than its
resistance saves. No chain of two stages passes the edge rule at any
width (60.4 ps at best, at 30 um). From 50 um up, every chain of four
stages that passes it draws more than 15 mW at ff_cold. The chain alone,
driven by ideal phases, draws 11.85 mW at ff_cold at 30 um and
13.45 mW at 45 um. The divider with latches of 8 um adds about 2.6 mW,
and the one with latches of 2 um about 1.0 mW.

4. Divider
==========

The static master-slave divider of the megquad architecture, section
2.1, does not run in order at 4 GHz at ss_hot at any of the seven sizes
tried, with latches of 2 to 8 um and NOR gates of 1 to 3 um. At ss_hot a latch passes its input through a transmission gate
and two inverters within one input half period, 125 ps, while an
inverter of fan-out one takes about 42 ps there (tau 26.8 ps, p 0.57 in
``sizing/devices.toml``). Larger latches run at tt, sf and fs as well as
ff_cold, but their outputs reach the NOR gates late, so the phases leave
the divider narrow. At 45 um the whole core's least duty is 22.45% at
tt and 20.08% at fs, where the same chain driven by ideal phases gives
26.80% and 27.09%.

The pulse widths of the chosen point at VDD/2, phase by phase, are given
below: the chain driven by ideal phases, and the whole core with its
divider.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Chain from ideal phases, ip, qp, in, qn (ps)
     - Whole core, ip, qp, in, qn (ps)
   * - ss_hot
     - 128.6, 128.6, 128.6, 128.6
     - none, the divider does not run in order
   * - tt
     - 134.0, 134.0, 134.0, 134.0
     - 119.8, 113.4, 112.2, 117.8
   * - ff_cold
     - 130.4, 130.4, 130.4, 130.4
     - 127.9, 125.2, 124.2, 126.5
   * - sf
     - 131.7, 131.7, 131.7, 131.7
     - 129.4, 123.9, 123.2, 127.9
   * - fs
     - 135.4, 135.4, 135.4, 135.4
     - 110.5, 102.3, 100.4, 108.1

The duty limits of 22.5% and 27.5% are 112.5 ps and 137.5 ps. The table
below gives, for the chosen point, the whole core at ss_hot over the
input clock.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Input clock (GHz)
     - Order
     - Power (mW)
   * - 2.0
     - 1
     - 4.92
   * - 2.5
     - 1
     - 6.05
   * - 3.0
     - 0
     - 4.42
   * - 3.5
     - 0
     - 2.47
   * - 4.0
     - 0
     - 1.98

The divider at ss_hot runs in order up to 2.5 GHz, five eighths of the
4 GHz that the specification needs. A latch whose storage node served as
its output, held through a clocked inverter, was tried in a stand-alone
deck and in the core at 45 um. It took one inverter out of the loop but
left the storage nodes to drive the other latch and the NOR gates, and
it ran in order at ff_cold alone, so it was not kept.

5. Loss against the gate edge
=============================

The loss row at ss_hot depends on the edge at the switch gates more than
on the width. The table below gives the loss and isolation at ss_hot at
45 um with ideal phases at the gates, of the given 10% to 90% edge and
duty at VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Edge (ps)
     - Duty (%)
     - Loss TX-ANT (dB)
     - Isolation (dB)
   * - 15
     - 25
     - 2.881
     - 16.78
   * - 30
     - 25
     - 3.022
     - 16.34
   * - 30
     - 27
     - 2.948
     - 16.95
   * - 46
     - 25
     - 3.174
     - 15.91
   * - 46
     - 27
     - 3.098
     - 16.59

The loss meets 3.0 dB at ss_hot only with edges of about 30 ps and
phases that overlap by a point or two of duty. The kept chain gives
46.1 ps at 25.7% there. A chain with 40.4 ps at 45 um draws 18.3 mW at
ff_cold even with the smallest divider, so the edges that the loss needs cost more power than the
15 mW row allows.

6. Settling and run counts
==========================

The RF pins read 150 to 180 mV off ground over the second T_m and
settle through their 10 kohm returns. At 45 um the DC level falls by a factor of about 0.69
each T_m at both tt and ss_hot, a time constant of 2.7 T_m (1.35 ns),
which is 10 kohm times about 135 fF of switch capacitance on each pin.
The table below gives the figures of one 24 T_m run of sparam_tx at
ss_hot, read over the window of one T_m that ends at the given period.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Window end (T_m)
     - DC level (mV)
     - Loss TX-ANT (dB)
     - Isolation (dB)
   * - 5
     - 50.09
     - 3.2746
     - 15.421
   * - 8
     - 19.36
     - 3.1699
     - 15.874
   * - 12
     - 7.71
     - 3.1343
     - 16.041
   * - 18
     - 4.61
     - 3.1252
     - 16.084
   * - 24
     - 4.27
     - 3.1242
     - 16.089

The loss reads high and the isolation low in a short run, at both
corners, so a short window errs towards failing. The SG13G2 S-parameter
benches run 18 T_m and read T_m 17 to 18, where the loss lies within
0.001 dB and the isolation within 0.005 dB of T_m 23 to 24 at ss_hot,
and within 0.0003 and 0.003 dB at tt. This is the criterion that fixed
the SKY130 counts. The DC level there reads 0.34 mV high at ss_hot. The
SKY130 count of 5 T_m would read the loss 0.150 dB high and the
isolation 0.67 dB low at ss_hot. The clock bench keeps 2.25 T_m read over
T_m 1 to 2. With the chain driven by ideal phases, its duty there lies
within 0.001 points and its power within 0.0001 mW of T_m 23 to 24; the
whole core's divider was not run this long. The phase bench keeps the SKY130 counts; its
settling on SG13G2 was not measured apart in this study.

The counts above belong to the benches of the study. With each line
drawn as two uncoupled T elements of 25 ohm to ground and no returns,
``python3 -m megquad settle --kit ihp-sg13g2`` ran one 24 T_m run of
sparam_tx, sparam_ant and clock and the phase bench launched from
periods 1, 2, 5 and 20, on the schematic of this point with the chain
driven by ideal phases, at tt, ss_hot and ff_cold
(``sizing/settle_sg13g2.toml``). The window of T_m 3 to 4 gives every
loss within 0.0007 dB and the isolation within 0.0016 dB of T_m 23 to
24, so the S-parameter benches run 4 T_m in place of 18. The clock bench
keeps T_m 1 to 2. The phase gains launched from period 1 lie within
0.0012 of those launched from period 20, within the 0.005 of the
bench's resolution, so the phase bench keeps its 13.5 T_m. At ss_hot
the new bench reads the loss 3.091 dB and the isolation 15.92 dB with
these ideal-phase runs.

7. Run time
===========

Each bench was run once at tt on the schematic of the chosen point and
on the SKY130 schematic, and each ``ngspice -b run.sp`` of those runs
was timed three times on one core. The medians are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 16 22 20

   * - Bench
     - SG13G2 simulated
     - SG13G2 (s)
     - SKY130 simulated
     - SKY130 (s)
   * - sparam_tx
     - 2 x 18 T_m
     - 16.14
     - 2 x 5 T_m
     - 4.50
   * - sparam_ant
     - 2 x 18 T_m
     - 17.55
     - 2 x 5 T_m
     - 4.25
   * - phase
     - 13.5 T_m
     - 10.56
     - 13.5 T_m
     - 4.33
   * - clock
     - 2.25 T_m
     - 1.25
     - 2.25 T_m
     - 1.66

An earlier run of the same command, which gave every other figure of
this report to the last digit, timed the SG13G2 benches at 13.45,
14.08, 9.03 and 1.89 s and the SKY130 ones at 4.21, 3.41, 4.16 and
1.65 s, so single timings move by up to a fifth on this machine. Per
simulated T_m the SG13G2 schematic costs about as much as the SKY130
one in the S-parameter benches and 2.2 to 2.4 times as much in the phase
bench. The S-parameter runs take 3.2 to 4.1 times as long because of
their counts. Each bench's time on the extracted SKY130 core in its last
sign-off (megquad design review: project table, section 2), scaled by
the SG13G2 over SKY130 ratio of this table, gives 64 to 69 minutes on
two cores for an SG13G2 sign-off with the SKY130 run list, against the
25 minutes that the megquad architecture, section 9, allows. This
assumes that the extracted SG13G2 core costs as much over its schematic
as the SKY130 core does, 10 to 12 times in these benches, which is not
measured yet.

8. Choice
=========

No point meets every row. The chosen point is 45 um (18 fingers of
2.5 um), a chain of four stages of taper 2.14 from a unit inverter of
5 um, latches of 8 um and NOR gates of 2 um, now held in the kit table.
The drawn switch quads split the 45 um into 6 fingers of 7.5 um, which
lost less after extraction and ran faster (switch_quads on SG13G2: block
report, section 2).
It misses the fewest rows of the seven widths, seven, as do the widths
from 50 to 70 um, and its margins are the largest of those. It misses
the rows below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Row
     - Best figure
     - Miss
   * - duty_ip, duty_qp, duty_in, duty_qn
     - no phase order at ss_hot; least duty 20.08% at fs and 22.45% at
       tt
     - the divider at ss_hot; 2.42 points at fs, 0.05 at tt
   * - il_tx_ant
     - 3.125 dB at ss_hot
     - 0.125 dB
   * - il_ant_rx
     - 3.121 dB at ss_hot
     - 0.121 dB
   * - power
     - 16.02 mW at ff_cold
     - 1.02 mW

Isolation (16.08 dB at ss_hot), the eight phase gains (0.513 at ss_hot),
the edge rule (46.1 ps) and the DC level of the RF pins (4.61 mV at
ss_hot, against the 10 mV of the SKY130 project rows) hold. The chain model reads 16.08 mW at
ff_cold against 16.02 mW on the whole core. With the smallest divider
the same chain draws 14.43 mW but its divider runs at ff_cold alone.
40 um misses the phase gains (0.479) as well, and 30 um the isolation
too.

This study is the first of the three attempts that an out-of-reach row
needs, for the duty rows, the loss rows and the power row of SG13G2. The
next attempt changes the divider: a latch that passes one gate per half
period and keeps a driven output, such as a differential latch with
cross-coupled keepers behind buffered outputs, which must run in order
at ss_hot. It also widens the phases at the NOR gates against the
narrowing at tt and fs, and takes the loss at ss_hot with 30 ps edges
and a duty of 26 to 27% from a chain whose power is recovered from the
divider and the taper. Drawn and extracted, the quads at this width lose
3.738 dB at ss_hot with this study's chain, 0.68 dB more than their
schematic, so the loss floor of that attempt starts from the extracted
figures of switch_quads on SG13G2: block report, section 4.

9. Runs
=======

Figures in this report come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Run
   * - every figure of sections 3 to 8 but the chain model's power and
       the earlier timings
     - ``python3 -m megquad study --jobs 8``, ngspice 45, ihp-sg13g2
       and sky130A, written to ``sizing/sg13g2_study.toml``
   * - the earlier timings of section 7
     - an earlier run of the same command on the same netlists
   * - chain model power of 16.08 mW, R_fb of 32.7 kohm
     - ``python3 -m megquad model --kit ihp-sg13g2`` on
       ``sizing/chain.toml`` from
       ``python3 -m megquad sim chain --kit ihp-sg13g2 --jobs 5``
   * - tau 26.8 ps and p 0.57 at ss_hot
     - ``python3 -m megquad sim devices --kit ihp-sg13g2 --jobs 5``
   * - the latch with a clocked feedback inverter
     - stand-alone decks and ``signoff sim`` of the clock bench at 45 um,
       run while the study was set up; not kept in the repository
