=================================
clock_gen on SKY130: block report
=================================

1. Design
=========

Since the whole core was built, ``clock_gen`` is signed off inside
``gyrator_core`` (gyrator_core on SKY130: block report), where its
phases drive the drawn switches, and its buffers sit at twice the pair
pitch of the quads. The figures below come from the earlier runs of the
block alone with four kit nfets of 20 fingers of 5 um on each phase, at
a buffer pitch of 13.85 um, and with the hand-sized chain (taper 3.4,
unit inverter 1.0/2.0 um, resistors of 8.7 um). gyrator_core now draws
the chain of the least-area search (Least-area search on SKY130:
report).

``clock_gen`` makes the four 25% phases of the gyrator from a
complementary input clock at f_in = 1 GHz. A static master-slave
divide-by-2 is clocked by CKP and CKN. The master is transparent while
CKP is low and the slave while CKP is high, so the master output M moves
only while CKP is low and the slave output S only while CKP is high.
Each phase is formed by one NOR gate with a latch output on one input
and the input clock on the other, as listed below. The gating clock
masks every latch transition, so no phase can glitch while the latch
delay exceeds the skew of CKP and CKN at the gates. The latch ports and
the gate table are held in ``megquad/kits.py`` and read by both the
netlist template and the layout.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Phase
     - Gate
     - High during
   * - ip
     - NOR(MB, CKN) = M and CKP
     - slot 0
   * - qp
     - NOR(SB, CKP) = S and CKN
     - slot 1
   * - in
     - NOR(M, CKN) = not M and CKP
     - slot 2
   * - qn
     - NOR(S, CKP) = not S and CKN
     - slot 3

Each phase then drives a buffer of four inverter stages of taper 3.4
from a unit inverter of Wn = 1 um and Wp = 2 um. The second and fourth
stages carry a ``sky130_fd_pr__res_xhigh_po_0p35`` of L = 8.7 um from
output to input (63.9 kohm in the chain run at tt), as in the Ku-band
passive circulator paper, section 3.1. Every device has L = 0.15 um. The
stage count and the taper come from the chain model of megquad
equations: gyrator, devices and switch loss, section 7, which keeps the
last edge below 40% of T_m/4 at ss_hot. The cells and their devices are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Contents
   * - latch
     - input transmission gate, two inverters and a feedback
       transmission gate, nfet 1 um and pfet 2 um each
   * - nor2
     - two nfets of 1 um in parallel and two pfets of 4 um in series,
       the clock pfet next to the output
   * - divider
     - master and slave latch, four nor2
   * - inverter_1, inverter_3
     - stage 1 (1/2 um) and stage 3 (11.55/23.1 um in 3 fingers)
   * - fb_inverter_2, fb_inverter_4
     - stage 2 (3.4/6.8 um) and stage 4 (39.28/78.56 um in 8 fingers),
       each with its feedback resistor
   * - buffer
     - the four stages of one phase
   * - clock_gen
     - divider and four buffers

The pins are listed below. Every pin is labelled on metal in the top
cell. The latch outputs M and S are nets of clock_gen and carry plain
labels in the top cell, so a bench can set them with ``.ic`` after
extraction.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Layer
     - Function
   * - CKP, CKN
     - metal3
     - complementary input clock, left edge, of the form given in the
       pin table of gyrator_core on SKY130: block report, section 1
   * - ip, qp, in, qn
     - metal3
     - phase outputs, one row on the bottom edge in this order
   * - VDD, VSS
     - metal1
     - supply rails

2. Layout
=========

The modules under ``megquad/layout`` write one Magic script per cell,
from ``devices.py`` for the device cells up to ``clock_gen.py`` for the
top cell, and every transistor and resistor comes from the kit's own
device generators. The cell is one row, with the pfets above the nfets,
metal1 and metal2 rails, and metal3 supply straps. The divider sits at
the left. Each NOR gate sits directly left of its own buffer, so the
four phase slices are identical and evenly spaced. The route from each
gate to its buffer and from each buffer to its pin is the same piece of
metal in every slice. Each feedback resistor sits in a gap cut in the
n-well, so its body is on VSS. The taps are continuous strips with 3
substrate and 5 well contacts, the fewest that the kit's latch-up rules
LU.2 and LU.3 allow.

The drawn cell measures 66.7 um by 18.1 um, 1208.4 um2 (signoff's
clock_gen.area_um2). drc, lvs and pex pass. The extracted netlist holds
136 transistor instances (64 in the schematic, split by finger), the
8 feedback resistors, 1876 wiring resistors and 885 capacitors.

3. Clock bench
==============

``benches/clock.sp`` is the clock bench of the megquad architecture,
section 5.1. A complementary trapezoid pair at f_in with 50% duty and
edges of 10% of the input period drives CKP and CKN, each through
50 ohm. Each phase is loaded by the gates of four
``sky130_fd_pr__nfet_01v8`` switches of the current size (W = 100 um,
nf = 20), with drain, source and body on ground. A unit test holds the
deck's size equal to ``kits.switch_size``. The bench starts with CKP low
and sets M at VDD and S at 0 with ``.ic``, without ``uic``, which puts
ip first. It runs 10 T_m at a step of T_m/300.

The post script ``benches/clock.py`` (``megquad.clock``) reads the last
6 T_m. It prints the figures below, and beside them the chain model's
power at the run's corner.

.. list-table::
   :header-rows: 1
   :widths: 35 10 55

   * - Figure
     - Unit
     - Definition
   * - duty_ip_pct and the three others
     - %
     - time above VDD/2 over the window
   * - overlap_ip_qp_ps and the three others
     - ps
     - mean time both phases of a handover are above VDD/2, negative
       for a gap; left out when the order is wrong
   * - power_mw
     - mW
     - VDD times the mean supply current over whole periods
   * - rise_*_ps, fall_*_ps, edge_max_ps
     - ps
     - worst 10% to 90% edge of each phase, and of all four
   * - phase_order_ok
     - 1
     - 1 when the rising edges run ip, qp, in, qn from the first full
       period, one per T_m each, else 0

4. Results
==========

The extracted cell gives the figures below at the five corners. The
duty rows hold 22.5% to 27.5%, the power row at most 10 mW, and the
project's row ``phase_order`` holds the order at 1.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - duty ip (%)
     - 24.99
     - 24.82
     - 24.93
     - 24.57
     - 25.39
   * - duty qp (%)
     - 24.84
     - 24.62
     - 24.81
     - 24.32
     - 25.31
   * - duty in (%)
     - 24.92
     - 24.81
     - 24.87
     - 24.43
     - 25.38
   * - duty qn (%)
     - 24.79
     - 24.50
     - 24.79
     - 24.31
     - 25.23
   * - overlaps (ps)
     - -4.5 to 1.2
     - -9.4 to -0.7
     - -4.8 to -0.6
     - -14.3 to -8.6
     - 4.4 to 10.3
   * - worst edge (ps)
     - 137.5
     - 166.0
     - 116.2
     - 148.2
     - 129.5
   * - power (mW)
     - 6.42
     - 5.06
     - 8.01
     - 6.40
     - 6.44
   * - model power (mW)
     - 5.74
     - 4.54
     - 7.08
     - 5.74
     - 5.73
   * - phase order
     - 1
     - 1
     - 1
     - 1
     - 1

The 20 mismatch samples at tt keep every phase between 24.47% and
25.39%, with sigma 0.13 to 0.24 points, and the order at 1 in every
sample. Power moves by 0.01 mW across them.

The chain model reads 0.88 to 0.90 of the extracted power at every
corner (0.893 at tt, 0.883 at ff_cold), and 0.99 to 1.00 of the
schematic's (5.74 mW at tt, 7.16 mW at ff_cold on the schematic). The
model has no wiring capacitance, which accounts for the rest.

The extracted phases rise in 134 to 137 ps at tt against 92 ps on the
schematic. Magic's rc extraction puts 90 to 200 ohm on each terminal of
the one-finger devices and about 40 ohm on each finger terminal of the
multi-finger stages, from the kit's diffusion-contact resistance. The
worst edge, 166 ps at ss_hot, stays under the 200 ps of the edge rule,
but the chain model, which is calibrated on the schematic, reads it
30% low (116 ps). The least-area search must size the chain with this margin in
view.

5. Faults
=========

The fault ``phase_swap`` swaps the gating of qp and qn in the divider's
gate table. Both the netlist and the layout read the table, so LVS stays
clean, and the phases run ip, qn, in, qp. The row ``phase_order`` must
fail. In a copy of the project at tt the duty and power rows still hold
(duty qn 24.67%, 6.43 mW), and the order reads 0, so the fault is
caught. ``tests/test_clock.py`` reads the same swap through the post
script.

6. Run time
===========

One run of the clock bench on the extracted cell at tt took 22.9 s alone
on one core (3245 time points), against 6.5 s on the schematic. Five
corners took 57 s on three cores, and the 20 mismatch samples 172 s on
four cores beside other work.

7. Runs
=======

The figures of this report come from the runs below, with ngspice 45 and
sky130A under PDK_ROOT.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figures
     - Run
   * - sections 2 and 4, and the fault
     - ``make views`` and ``signoff sim signoff/megquad_sky130.toml clock
       --samples 0`` (five corners) and ``--corner tt --samples 20``
       (mismatch), at commit 904fa76, and the same at tt in a copy with
       ``tests/faults/phase_swap.patch`` applied
   * - area, device counts
     - ``signoff run`` with ``--only drc,lvs,pex`` and ``signoff
       extract`` on the clock_gen cell
   * - schematic power
     - ``signoff sim ... clock --schematic --samples 0`` at the five
       corners
   * - run time
     - ``ngspice -b run.sp`` on the tt deck of the sign-off run, alone on
       one core with ``taskset``
