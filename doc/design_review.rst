.. ------------------------------------------------------------------
.. design_review.rst
.. Design review findings and their coverage
.. ------------------------------------------------------------------

=====================
Thrum design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it and worked concrete cases by hand.
A second reading of the plan and the specification added two cases (R-1 and R-2). A review of the landed circuit,
which read every netlist and reran the function, THD, settling and offset benches at corners outside the locked
set, added R-3 to R-9. A review of the circuit once every row of the specification was met, which reran benches
outside the locked set and read the function deck's waveforms, added R-10 to R-16. The table below lists every finding, its fix and the test or run that covers it. A finding
whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A pfet_01v8 input pair needs 1.11 V source-gate at ss_cold, leaving the tail no headroom above a 0.5 V input.
     - serious
     - The pair is pfet_01v8_lvt, four 50/0.75 units a side (150 um2), and the PMOS cascodes are low-threshold.
     - Bench ota_op (saturation margin of every device at each corner) and the function row at every corner.
   * - DR-2
     - An always-on NMOS as the ADC input disconnects near 1.05 V at ss_cold, so benches would run on a lighter load.
     - serious
     - The ADC load is a thrum_bootsw copy closed in hold with 1 pF behind it, and the held value is read on that capacitor.
     - The function row at ss_cold, whose staircase puts one side at 1.05 V.
   * - DR-3
     - In hold the OTA inputs and vcmfb reach only capacitors, so a plain .op rails the outputs and the AC loop gain is wrong.
     - serious
     - Each capacitor-only node, and the boost capacitor of each closed switch, gets a 1 GH inductor in series with its stored voltage, taken from a settled transient hold.
     - The loop and noise benches' own .op check (13 hold nodes within 5 mV), and one recorded run of the small-step cross-check of the phase margin (loop bench with step_check=1, design notes section 1.14).
   * - DR-4
     - A low-threshold transmission gate as flip switch has at most 60 mV of overdrive near 0.9 V at ss_cold.
     - minor
     - The flip switch is bootstrapped. The output short and CMFB switches are low-threshold gates.
     - Bench switch_ron (on-resistance from 0.55 V to 1.05 V at each corner).
   * - DR-5
     - With uncharged sense and refresh capacitors the common mode needs about 10 cycles at ss_cold.
     - serious
     - While run is low the CMFB preset holds the sense capacitors at vcm - vbn_ref, and benches hold run low for 4 cycles.
     - The cm_startup row at every corner.
   * - DR-6
     - A railed or frozen circuit reads 0 ns settling, 0 cycles, high PSRR, low power and 0 mV offset.
     - serious
     - Every deck and post script checks the output common mode, the held value and settling before it prints, and exits with an error otherwise.
     - Dead-circuit cases in tests/test_alive.py and tests/test_spectrum.py, and the planted fault bias_startup_enable, whose dead bias the bias_startup row catches by printing its whole window.
   * - DR-7
     - With sinks smaller than the tail a full-scale hold start cuts off an NMOS cascode.
     - minor
     - The sinks carry 150 uA a side against a 120 uA tail.
     - The settling row at ss_cold.
   * - DR-8
     - The budget used inconsistent gm and ignored the gate capacitance in beta.
     - minor
     - The budget reads gm, the pair's gate capacitance and Cs from an .op at the corner.
     - The budget bench and the goal that the mismatch run lands within 25% of it.
   * - DR-9
     - A folding node at 0.33 V leaves the sinks at the edge of saturation.
     - minor
     - The folding node sits near 0.42 V, set by a cascode replica over a sink replica.
     - Bench ota_gain (gain over the swing at each corner) and the THD row at every corner.
   * - DR-10
     - The noise estimate used kT/C for the sampled term and no OTA noise factor.
     - minor
     - The budget is restated for Cs = 2 pF and an OTA noise factor of 2.2 to 2.6.
     - The noise row.
   * - DR-11
     - Offset read after 5 cycles can carry tens of millivolts of common-mode error.
     - minor
     - The offset bench reads a hold only when its common mode is within 0.5 mV of the hold before.
     - The offset bench's own check.
   * - DR-12
     - The PSRR mismatch run costs about 49 CPU minutes.
     - minor
     - Mismatch samples run in parallel, and the simulation rate is measured on the thd deck.
     - The CI time and the rate, recorded in the README.
   * - DR-13
     - An asynchronous en, and en low not clearing run and ready.
     - minor
     - Two-flop synchroniser, and en low clears the count, run and ready.
     - The logic bench (self-checking, with enable toggled at random between clock edges and the clock stopped while enable falls), the reset test in Icarus, and the planted fault seq_run_early.
   * - R-1
     - thrum_th exports no phase, so the ADC switch can open after p1 shorts the outputs and lose a third of the sample, while every bench reads its capacitor before the switch opens.
     - serious
     - thrum_th exports a buffered hold phase that falls ahead of p2. The bench's ADC switch runs on it, and every held value is read 1 ns after it opens.
     - The project's row adc_hold_lead (hold falls at least 0.5 ns before p1 rises) at every corner, and the function and THD benches.
   * - R-2
     - The preset starts the common mode on its final value, so the start-up row passes with a dead or slow refresh path.
     - serious
     - The startup bench runs twice, the second time with vcm 100 mV high while run is low, so the sense capacitors start 100 mV off.
     - The project's row cm_startup_offset at every corner, and the worse count in the cm_startup row.
   * - R-3
     - In the function bench at ss_cold the output common mode drops about 44 mV at each hold start and recovers with a time constant near 11 ns, and no bench showed the common-mode loop to be stable.
     - serious
     - thrum_core brings the CMFB output (vcmfb) and the sinks' control gate (vcmfb_in) out as two ports, which thrum_th joins. The loop bench breaks the common-mode loop between them with a second Tian probe in the same static hold network.
     - The project's row cm_phase_margin (at least 60 degrees) at every corner.
   * - R-4
     - thrum_bias starts through a sense inverter and a gated pull-down, and only one 200 ns supply ramp through the whole circuit exercised it, where a slow ramp or en toggled again can turn such a path off before the loop has started.
     - serious
     - None in the circuit: a bench of thrum_bias alone, loaded by the core as it is while run is low and by the wire loads of thrum_th, shows that it starts after a 200 ns and a 100 us ramp and after en is toggled.
     - The project's row bias_startup (every bias output within 1% of final at most 300 ns after en, which leaves one clock cycle before run) at every corner, and the planted fault bias_startup_enable.
   * - R-5
     - At en the top sources come up before the sinks, so the outputs push vcm, which the ADC shares, through its 1 kohm source.
     - minor
     - Six mends in thrum_bias failed (design notes, section 1.15). The preset in thrum_cmfb was changed as for R-10.
     - The project's row vcm_push (at most 50 mV at every corner).
   * - R-6
     - thrum_bootsw puts more than the supply across its devices: 2.12 V gate to source on xstart at tt and 2.27 V at ff_hot, 2.6 V on the cascode's drain junction, and the floating bottom plate dips to -0.32 V.
     - minor
     - The cascode sits in its own p-well on mid over a deep n-well, pgate rests at vdd through xpark, xjoin and a wider xlift hold the bottom plate up at turn-on, and two dummies cancel the edge coupling on pgate and mid (design notes, section 1.17). The held error rose from about 0.7 mV to 2.7 mV at worst.
     - The project's row switch_stress (the largest voltage across any terminal pair over the supply, bench switch_ron) at every corner. It reads 1.0036 to 1.0048 behind 200 ohm, because the control input on rings a few millivolts below ground, and more under the chip's drive (R-16), and is listed as pending.
   * - R-7
     - At ss, 1.62 V and 85 C the schematic gave a THD of 64.1 dB and a settling time of 30.7 ns, worse than at any locked corner.
     - serious
     - The corners gain ss_hot. The OTA's sinks, PMOS units and cascodes were widened and its folding and top-source nodes lowered (design notes, section 1.13).
     - Every row at ss_hot, offset_sigma included.
   * - R-8
     - The THD of the whole circuit sits within 0.7 dB of its converged value at reltol 1e-4, near the simulator's accuracy for distortion.
     - minor
     - The model is compared with the THD deck at reltol 1e-5, which read within 0.4 dB of 1e-6 at tt while 1e-4 read 2.7 dB high (design notes, section 5). The datasheet gives the tolerance of each THD figure.
     - The model's agreement row (model_thd_agreement at tt), whose bench runs the whole-circuit THD deck at reltol 1e-5.
   * - R-9
     - thrum_bootsw has 129 to 138 ohm at ss_hot against 80 to 90 ohm elsewhere, so the switches in the hold loop are half as strong again there.
     - minor
     - None in the switch. The settling at ss_hot counts it.
     - The settling row at ss_hot.
   * - R-10
     - With en and run falling together, as the sequencer clears them, the function deck moved vcm by 55 to 79 mV, and at en rising the preset returned the OTA's start-up imbalance through vcm (196 to 362 mV). vcm is shared with the ADC.
     - serious
     - The output preset switches are weak (0.42/2 um) and two PMOS clamps take the outputs' excess current to vss while run is low. Their gate sits one PMOS threshold below vcm, on a replica that draws under 1 uA from vcm (design notes, section 1.26). vcm moves by at most 23.7 mV (ff_hot) and the common mode settles within 5 cycles.
     - The project's row vcm_push at every corner, now the worst of en rising, en and run falling, and a second en, with cm_startup and cm_startup_offset taken over both starts (bench startup with the co-simulated sequencer).
   * - R-11
     - hold fell only 0.17 to 0.28 ns ahead of p2, and a route of about 200 fF on hold and holdb uses that lead up, so the flip switch opens while the ADC still samples. With the route alone the THD at ss_hot fell from 80.9 to 63.6 dB.
     - serious
     - The fixture loads hold and holdb with 200 fF each. p2 falls only after a delayed copy of the loaded hold has fallen, and hold and holdb have full drive stages. phase_timing loads every phase with the devices it drives, and p1eb is removed.
     - The project's row hold_p2_lead (at least 0.5 ns, bench phase_timing) at every corner, beside adc_hold_lead, and the crossings, which gain ff at -40 C and 1.98 V.
   * - R-12
     - The PSRR row takes one tone on vdd with a clean clock, and its worst sample read 13 dB apart on the schematic and the extracted core without a traced cause.
     - serious
     - None needed in the circuit. The gap was traced to the core's response to the ripple, 2.6 times weaker in rms with the extracted core whichever block is mismatched, and not to the draws (design notes, section 1.27).
     - The project's rows psrr_vss (20 mV on vss at 1.09375 MHz) and psrr_alias (20 mV on vdd at 9.84375 MHz, aliased to the first bin), at least 40 dB at tt over six mismatch samples, with the clock and controls from inverters on the rippled rails (bench psrr_supply).
   * - R-13
     - thrum_bootsw cited an on-resistance budget that no document derives, the planted boost capacitor at a tenth of its area passed every row, and switch_stress was read with on and onb behind 200 ohm only.
     - minor
     - The budget is derived from the tracking share of the THD budget (design notes, section 1.28): at most 630 ohm, with at most 63 ohm of change over the input range.
     - The project's rows switch_ron and switch_ron_spread at every corner, which catch the planted case boost_cap_small_ron. switch_stress is read under both drives and is listed as pending.
   * - R-14
     - The chip's bias current need not track the poly resistors of the cascode bias, the pair's and sinks' units faced opposite ways on the two sides, and only the offset sigma was printed.
     - minor
     - The datasheet states a tolerance of 15% on ibias. Every pair and sink unit faces one way, and the tail track runs between the two top-source tracks. The offset bench's mean is a row.
     - The crossings at both ends of the tolerance (ss_hot_ibias_low, ff_cold_ibias_high), the project's row offset_mean at every corner, and the layout test of the pair's centroid.
   * - R-15
     - With the core's wire resistance extracted, the function deck at tt held -5.26 mV at zero input and a held error of 7.47 mV, past the 5 mV limit. The fn sinks reached vss through a narrow track with single cuts, about 11 ohm more than the fp sinks (design notes, section 1.25).
     - serious
     - The sinks all sit on the vss rail, and the vdd and vss rails are 4 um wide with third-metal straps along them.
     - The project's row core_systematic_offset (at most 0.3 mV, bench core_offset with the core's resistance extracted) at every corner, in its own configuration.
   * - R-16
     - In the function deck at ff_hot hold reached 2.21 V and p2 2.08 V on a 1.98 V supply, kicked back from the boosted gates that they drive, which the switch bench behind 200 ohm did not show.
     - serious
     - Pass gates in the true paths make each phase and its complement switch together, and hold and holdb have full drive stages (design notes, section 1.28). The drivers' own edges still overshoot the rails by 1 to 3%.
     - The project's row switch_stress, now the worse of the 200 ohm drive and thrum_phase's own stages, with the drivers' devices and the nets p1, p2, hold and holdb included, unmet and listed as pending.
