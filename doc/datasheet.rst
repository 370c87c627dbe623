.. ------------------------------------------------------------------
.. datasheet.rst
.. Thrum track-and-hold datasheet
.. ------------------------------------------------------------------

==========================================
Thrum track-and-hold for SKY130, datasheet
==========================================

1. Description
==============

Thrum is a fully differential track-and-hold for SKY130 (sky130A, 1.8 V devices). It samples a 1 Vpp
differential input at 10 MS/s and holds it for the multiplexed 10-bit monitor ADC of an optical transceiver, which
digitizes received signal strength and laser bias in turn. Its main figure is an untrimmed input-referred offset
sigma of at most 2.5 mV beside a noisy SerDes core on the same supply.

The offset is designed in. The folded-cascode OTA runs its PMOS input pair at low overdrive and its NMOS folding
sinks and PMOS top sources at high overdrive, so the sinks and sources add little to the input-referred offset.
The budget of section 5 predicts the offset sigma from the kit's mismatch parameters at the OTA's operating point,
and the fixed-seed mismatch run of the whole circuit with the extracted core confirms it.

The circuit is a flip-around track-and-hold. In track (p1) each side's 2 pF sampling capacitor follows the input
through a bootstrapped switch while its top plate sits on vcmi (0.5 V) and the OTA's outputs are shorted. In hold
(p2) the capacitor is flipped around the OTA, so the held output equals the sampled input with no capacitor ratio
in the gain. A switched-capacitor CMFB sets the output common mode to vcm (0.8 V). The blocks are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - thrum_bootsw
     - bootstrapped NMOS switch with its boost capacitor, about 85 ohm over the input range
   * - thrum_hold
     - flip-around hold on cap_mim_m3_1, 2 pF a side, with the input, flip and top-plate switches
   * - thrum_ota
     - fully differential folded-cascode OTA, PMOS input pair at 0.5 V, output common mode 0.8 V
   * - thrum_cmfb
     - switched-capacitor common-mode feedback with a preset while run is low
   * - thrum_bias
     - cascode bias distribution from the 20 uA bench current, with start-up
   * - thrum_phase
     - transistor-level non-overlapping phase generator from the sample clock
   * - thrum_core
     - thrum_ota with thrum_cmfb, the drawn core
   * - thrum_th
     - the whole track-and-hold
   * - rtl/thrum_seq.sv
     - start-up sequencer that drives en and run (section 6)

The block diagram below shows the signal path and the control.

::

                 +--------------------+   p1, p1e, p2     +-------------------+
   clk, run ---->| thrum_phase        |------------------>| thrum_hold        |
                 | non-overlap phases |                   | bootstrapped      |
                 +--------------------+                   | switches,         |
                          | hold, holdb (to the ADC)      | Cs = 2 pF a side  |
                          v                               |                   |
   vinp, vinn --------------------------------------------> in      xp, xn ---+--> thrum_core (drawn)
                                                          |                   |    thrum_ota (folded
   voutp, voutn <-----------------------------------------| out <-------------+--- cascode, PMOS in)
                                                          +-------------------+    thrum_cmfb (SC CMFB,
   ibias, en -----> thrum_bias ---- vbp, vbpc, vbnc, vbn, vbn_ref --------------->   preset on run low)
   vcm, vcmi -----> decoupled on chip, to the CMFB and the top-plate switches

   enable, clk --> thrum_seq --> en, run, ready

2. Pins
=======

The pins of thrum_th are listed in the table below. The sequencer's pins follow in section 6.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, common mode equal to vcm
   * - voutp, voutn
     - out
     - held output, to the ADC input switch
   * - hold, holdb
     - out
     - buffered hold phase for the ADC switch, falls ahead of the output short
   * - clk
     - in
     - sample clock, high is track
   * - ibias
     - in
     - 20 uA bias current, tolerance 15% (17 to 23 uA)
   * - en
     - in
     - bias enable
   * - run
     - in
     - phases run when high, park in track and preset the CMFB when low
   * - vcm, vcmi
     - in
     - output common mode (0.8 V) and OTA input common mode (0.5 V), decoupled on chip by 2 pF each; vcm also feeds the CMFB preset's replica (0.4 to 1.0 uA) and, while run is low, the output clamps through the preset switches, so its load then exceeds 1 uA
   * - vdd, vss
     - supply
     - 1.8 V

3. Operating conditions and corners
===================================

Every testbench drives the IP as the chip does. Each signal side comes through 200 ohm, each reference through
1 kohm, and clk, en and run through 200 ohm with 0.2 ns edges. ibias is 20 uA from a source with 10 Mohm in
parallel that stops 0.2 V below vdd. Each output is loaded with the ADC input, a copy of thrum_bootsw closed in
hold and a 1 pF cap_mim_m3_1, and the held value is read on that capacitor 1 ns after the ADC switch opens.

The corners of the specification's ranges are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 50

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - -40
     - resistors and capacitors high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - resistors and capacitors high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - resistors and capacitors low

The block benches were also run once at the crossings of these ranges (fast and hot at 1.62 V, slow and cold with
the passives low, typical with the passives high and low, fast and cold at 1.98 V), and at the two ends of the bias
current's tolerance (17 uA slow and hot at 1.62 V, 23 uA fast and cold at 1.98 V). The design notes record those
runs.

4. Electrical characteristics
=============================

Every figure in this section comes from the ``signoff run`` inside ``.ci/run`` on a clean clone of commit af23dc5.
The whole-circuit benches simulate the extracted core with the other blocks as schematics, which signoff reports
as "met on the schematic" because not every block is drawn. The block benches and the budget run on schematics,
and the model rows come from the Python model of section 8. Each row is judged at the four corners of section 3
unless the specification sets one corner, and the figure is the worst over the corners or mismatch samples. The
THD rows run at reltol 1e-4, which differs from reltol 1e-5 by 0.1 to 2.4 dB at the three corners run at
both (section 8). The table below holds every row of
the locked specification and the project's own rows (marked own).

.. include:: tables/characteristics/thrum.rst

The drawn core's own configuration holds its phase margin in hold, as in the table below.

.. include:: tables/characteristics/thrum_core.rst

The drawn core's systematic offset with its wire resistance extracted is given in the table below.

.. include:: tables/characteristics/thrum_core_rc.rst

Two rows stay open in signoff/pending, which CI prints. The largest voltage on a switch device or its driver
exceeds the supply by up to 3.3% when thrum_phase drives the switches, because each driver stage's input rings
past the rail at its own edge and onb overshoots at turn-off (0.5% behind the bench's 200 ohm). The drawn core's
own phase margin row is met on the extracted core, but signoff judges that configuration only on the schematic
while the other blocks of its bench are undrawn, so the same bench in the main configuration stands in for it.
The planted case boost_cap_small is also listed, as a miss of the model's THD row (section 8).

The offset's mean over the mismatch run is given beside its sigma in the table below. Each corner draws the same
50 seeds, so the four means move together. A mean of 0.47 to 0.51 mV lies within two standard errors (0.27 mV for
50 samples of a 1.9 mV sigma) of zero, while the drawn core alone holds 0.02 mV of systematic offset with its
wire resistance extracted (row core_systematic_offset).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Offset over 50 mismatch samples (mV)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sigma
     - 1.91
     - 1.95
     - 1.88
     - 1.93
   * - mean
     - 0.48
     - 0.51
     - 0.47
     - 0.50

The main curves of the same run, all at tt, are shown below: the spectrum of the 64 held samples of the THD
bench, the settling of a full-scale step in hold, the offsets of the 50 mismatch samples against the budget's
sigma, and the differential loop gain in hold.

.. image:: plots/thd_spectrum.png
.. image:: plots/settling.png
.. image:: plots/offset_histogram.png
.. image:: plots/loop_gain.png

5. Offset budget
================

The input-referred offset of the folded-cascode OTA is

    V_OS = dVt_P + dVt_N (gm_N / gm_P) + dVt_T (gm_T / gm_P) + (Vov_P / 2) (dbeta_P / beta_P + dbeta_N / beta_N)

where P is the PMOS input pair, N the NMOS folding sinks and T the PMOS top sources, referred to the
track-and-hold input by 1 / beta. The kit's models draw threshold mismatch only, sw_mm_vth0 / sqrt(W L) per
device, so the current-factor terms are zero for this kit but stay in the code. thrum/budget.py reads gm, the
pair's gate capacitance and Cs from an operating point at the corner. Its shares at tt are given in the table
below, from the budget bench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 20 40 14 14

   * - Group
     - Devices, a side
     - gm ratio
     - Share (mV)
   * - input pair
     - 4 x pfet_01v8_lvt 50/0.75
     - 1
     - 1.48
   * - folding sinks
     - 5 x nfet_01v8 24/2.4
     - 2.04
     - 0.67
   * - top sources
     - 3 x pfet_01v8 48/2
     - 0.95
     - 0.55
   * - total, referred to the input
     - beta 0.851, Cs 2.01 pF, pair gate 0.343 pF
     -
     - 1.71

The sinks carry the tail current and the output current, so their gm exceeds the pair's even at high overdrive,
and their long channels keep their mismatch share under half of the pair's. The mismatch run of the whole circuit
(50 fixed-seed samples at each corner, extracted core) gives 1.91 mV at tt, 1.12 of the budget, inside the
specification's 25%. Its worst corner is ss_cold, at 1.95 mV.

6. Timing
=========

6.1 Phases
----------

The clock's high half is track and its low half is hold. thrum_phase makes p1 (track), p2 (hold) and p1e, which
opens the top-plate switches ahead of p1 so that the sampled charge does not depend on the input. The ADC's hold
phase is buffered from the clock itself and drives up to 200 fF of route on each of hold and holdb. p2 falls only
after a delayed copy of hold has fallen, so the ADC switch opens at least 0.5 ns before the flip switches, and
before p1 closes the output short. With run low the generator parks in track and the CMFB holds its preset. A rising run is released
on the next rising clock edge, so the first hold is always a whole one. The delays at each corner, from the
block bench phase_timing on the schematic, are given in the table below.

.. include:: tables/blocks/phase.rst

6.2 Sequencer
-------------

rtl/thrum_seq.sv sits beside thrum_th and drives its en and run from the chip's enable. Its pins are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - the sample clock, 10 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - enable
     - in
     - the chip's enable, asynchronous
   * - en
     - out
     - bias enable of thrum_th
   * - run
     - out
     - phase run of thrum_th
   * - ready
     - out
     - held samples valid

The sequence is given in the table below, in rising clock edges after the edge on which en rises.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Timing
   * - en rises
     - on the second rising edge after enable rises, through a two-flop synchroniser
   * - run rises
     - 4 edges after en, so the bias has settled (at most 300 ns) a cycle ahead
   * - ready rises
     - 12 edges after run, after the common mode has settled (at most 10 cycles)
   * - enable or rst_n low
     - clears en, run, ready and the count at once, with or without the clock

The sequencer's self-checking testbench compares en, run and ready with a cycle-level reference model over
5.41 ms, with fixed-seed enable toggles that land between clock edges, stretches with the clock stopped and
rst_n pulses. It reached ready 651 times and saw enable fall before, at and after run and ready. The logic and
flow figures of the same run are given in the table below. The flow is the kit's stock OpenROAD flow on sky130hd,
judged at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners one at a time with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Result
   * - mismatches against the reference model
     - 0
     - 0
   * - unknown outputs after reset in Icarus
     - 0
     - 0
   * - routing violations
     - 0
     - 0
   * - worst setup slack
     - at least 0 ns
     - 77.86 ns (slow)
   * - worst hold slack
     - at least 0 ns
     - 0.17 ns (fast)

The start-up bench drives en and run from rtl/thrum_seq.sv through ngspice's d_cosim with Icarus, through
bridges with 0.2 ns edges and the same 200 ohm source impedance, at every corner. The other whole-circuit benches
drive en and run from sources with the same order of events.

7. Drawn core
=============

thrum_core (thrum_ota with thrum_cmfb) is drawn by layout/thrum_core.py with klayout.db. It measures 145.3 um
by 138.4 um (20,107 um2). The input pair is common-centroid in two rows (ABBA over BAAB) with dummies at both
ends, the sinks and top sources are interdigitated, every unit of the pair and of the sinks faces the same way,
and the CMFB capacitors are matched MIM units. The vdd and vss rails that carry the OTA's current are 4 um wide
with third-metal straps along them, so the core's systematic offset with its wire resistance extracted stays
within tens of microvolts (row core_systematic_offset, section 4). The core is
clean in the kit's KLayout deck and in Magic's full rules, netgen matches it to the schematic, and its
capacitance-only extraction replaces the schematic in every whole-circuit bench. The planted fault pair_swap (two
units of the input pair exchanged) is caught by the project's own centroid test on the GDS. The picture below is
drawn by layout/plot_core.py.

.. image:: thrum_core.png

8. Model
========

thrum/model.py builds each held sample from block simulations at the same corner. The terms are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Term
     - Equation
     - Parameter from
   * - tracking
     - v_s = v_in - tau(v_in) dv_in/dt, tau = (200 ohm + Ron(v)) (Cs + Cp)
     - thrum_bootsw, Ron at 13 input levels
   * - hold
     - v_s = v_o + (1 / beta) integral of dv / A(v) from 0 to v_o
     - thrum_core (drawn), gain at 13 output levels, beta from the budget's operating point
   * - ADC switch opening
     - cubic fit of the step left on the ADC capacitor against the level
     - the whole circuit with a DC staircase, where the switch opens against the OTA's nonlinear output node
   * - settling
     - slew at SR to the linear range, then exp(-t / tau), tau = 1 / (2 pi f_u beta)
     - thrum_core slew and unity-gain frequency, hold width from thrum_phase
   * - noise
     - 2kT / (beta Cs), the OTA's .noise in hold, and 2kT / C_adc
     - .noise of thrum_core in hold
   * - supply and offset
     - supply gain times the ripple, offset sigma from the budget
     - AC run on vdd, budget operating point

The model bench also runs the whole-circuit THD deck at reltol 1e-5, which lies within 0.4 dB of 1e-6 at tt
while 1e-4 reads 2.7 dB high (design notes, section 5). The model's figures at each corner, from the same run,
are given in the table below. The transistors' THD is compared at tt only.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - THD, 64 samples (dB)
     - 81.42
     - 81.89
     - 77.39
     - 77.69
   * - THD of the transistors, reltol 1e-5 (dB)
     - 82.62
     - not run
     - not run
     - not run
   * - SNDR, 4096 samples (dB)
     - 63.38
     - 65.13
     - 62.90
     - 61.96
   * - settling to 0.1% from hold start (ns)
     - 20.5
     - 19.9
     - 24.5
     - 20.7
   * - gain error (%)
     - 0.12
     - 0.07
     - 0.09
     - 0.15
   * - offset sigma, from the budget (mV)
     - 1.71
     - 1.67
     - 1.70
     - 1.75
   * - output noise (uV rms)
     - 238
     - 194
     - 249
     - 279
   * - PSRR, nominal devices (dB)
     - 103.8
     - 101.8
     - 101.3
     - 104.2
   * - switch on-resistance (ohm)
     - 82 to 88
     - 78 to 85
     - 122 to 133
     - 83 to 88
   * - OTA gain, centre and 0.5 V edge (dB)
     - 67.7, 65.6
     - 69.8, 66.6
     - 66.9, 59.7
     - 64.9, 63.3
   * - unity-gain frequency (MHz)
     - 83.2
     - 90.2
     - 67.3
     - 80.9
   * - slew rate (V/us)
     - 72.9
     - 67.5
     - 64.4
     - 77.8

``make linearity`` (model bench at tt, commit 98a1f50) printed an integral nonlinearity of the full-scale ramp of
0.061 LSB of 10 bits, and for 4096 samples of a 1.0962 MHz tone an SNDR of 63.3 dB, a THD of 80.4 dB (82.3 dB
without noise) and an SFDR of 80.7 dB.

The planted fault boost_bottom_grounded wires the boost capacitor's bottom plate to vss, so the switches are no
longer bootstrapped. The model then reads 51.3 dB and fails its THD row on the block simulations alone
(model_blocks_thd), the short bench that the circuit faults are aimed at. A boost capacitor at a tenth of its area
(boost_cap_small) is not caught by that row, because the model still reads 76.1 dB, and it is listed as a miss.
The same patch is caught by the switch's on-resistance row (boost_cap_small_ron), whose largest on-resistance
rises to 1055 ohm at ss_cold against a budget of 630 ohm.

9. Not verified
===============

The following were not verified.

- The noise is a .noise estimate of the track and hold networks combined, not a periodic noise analysis of the
  clocked circuit, and the devices are silent in every transient.
- Supply rejection is taken at tt only: 20 mV at 1.09375 MHz on vdd over 20 mismatch samples, on vss at the same
  frequency and on vdd at 9.84375 MHz (aliased to the first bin) over six samples each.
- Only the core is drawn. The other blocks are schematics with estimated wire loads. Every whole-circuit bench
  extracts the core's capacitance only, and its wire resistance enters only the core's systematic offset bench
  and one function run at tt (design notes, section 1.25).
- The start-up bench co-simulates the sequencer's RTL, not its gate-level netlist on the kit's transistor models.
  The other whole-circuit benches emulate en and run with sources.
- The model is compared with the transistors at tt only, and its PSRR figure has no mismatch. Its noise
  estimate reads 250 uV rms at ss_hot and 281 uV rms at ff_hot, at or above the specification's 250 uV, which
  sets that row at typical only. No .noise bench was run at those corners.
- The THD rows of CI are read at reltol 1e-4. Converged figures (reltol 1e-5) exist for tt, ss_cold and ff_hot
  only (design notes, section 5).
- The start-up offset calibration is not built.
