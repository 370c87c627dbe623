.. ------------------------------------------------------------------
.. design_notes.rst
.. Design failures met, with cause and fix
.. ------------------------------------------------------------------

====================
Thrum design notes
====================

1. Design failures
==================

Each failure met while designing is kept here with its cause and fix. Figures name the bench and corner
that gave them. All are schematic simulations.

1.1 Bias references out of ratio
--------------------------------

The first bias block took vbp and vbn from plain diodes at 20 uA. At the hold operating point the sinks drew
16 uA more than the tail and top sources gave at ss_cold, and 3.7 uA at tt. The switched-capacitor CMFB has no
integrator, so such an error leaves the output common mode off by the change of vcmfb that it needs (about
50 mV at ss_cold). The cause was that each diode sat at a drain voltage far from the OTA's and, for the NMOS,
at another width. The fix makes every PMOS of the OTA a copy of one 30 uA unit, feeds one PMOS unit into an
exact copy of an NMOS sink unit for vbn and vbn_ref, and cascodes both references with replicas of the OTA's
cascodes. The imbalance is now under 1.5 uA at all three corners.

1.2 Bias start-up took 400 ns
-----------------------------

vbnc and vbp hold each other at zero current. A weak always-on source on vbnc started the loop, but only
about 400 ns after en. Meanwhile vbp came up before vbn, the top sources pulled both outputs to 1.5 V
against the CMFB preset, and vcm was dragged to 1.1 V through its 1 kohm. Half of the offset mismatch samples
then started with the common mode 60 mV to 270 mV high. An inverter now senses vbnc below an NMOS threshold
and pulls vbp down through a gated NMOS. vbn reaches 0.7 V about 40 ns after en at every corner.

1.3 Ideal bias current in the start-up bench
--------------------------------------------

With an ideal 20 uA source into ibias, the node rose to 70 V while vdd ramped and en was low, and the
transient stopped on a time step too small. The fixture's source now stops 0.2 V below vdd, as the PMOS
mirror of the chip's bias generator does.

1.4 Model parameter check at ss
-------------------------------

A pfet_01v8 of 0.42/20 um used as a weak start-up source failed the BSIM parameter check at ss (Pclm not
positive), which aborts every analysis. The device was replaced (see 1.2).

1.5 OTA gain and saturation margins
-----------------------------------

The first OTA (pair 75/0.5 units, PMOS cascode 40/0.5, NMOS cascode 24/0.3) gave 56 dB of differential gain
at the centre and 42 dB at a 0.55 V output. The pair's output resistance and the PMOS cascode's intrinsic
gain set it. The pair length went to 0.75 um, the PMOS cascode to 1 um and the NMOS cascode to 48/0.5. A
later bench ota_op showed the top sources only 16 mV above saturation at ff_hot and the tail 95 mV at
ss_cold, so the PMOS unit was widened from 17 to 24 um and the top sources and folding nodes were moved to
about 0.4 V. Every device now keeps at least 108 mV (ota_op at tt, ss_cold and ff_hot). The gain at the
0.55 V end of the swing stays near 50 dB, under the 60 dB design target (section 2), because the NMOS
cascode sits about 0.12 V above a 0.43 V folding node there.

1.6 Measurements on expressions
-------------------------------

ngspice's meas does not accept an expression such as v(adcp)-v(adcn) as its target, and a failed meas keeps
its old value. Every deck now builds named vectors after the transient and sets each result to an
impossible value before the meas, so a failed measure fails the alive check.

1.7 Offset read on a repeated hold
----------------------------------

The offset bench searched for the end of hold after a fixed time each cycle. Before the first hold after run,
two searches found the same hold, which passed the common-mode settling test on a start-up transient. Each
hold must now end at least 90 ns after the one before, or the deck stops with an error. The startup bench had
the same fault: run is released on the clock edge at 700 ns, so its first two searches both found the hold
that ends at 800 ns and every count came out one cycle high (6 instead of 5 at every corner in the first
whole sign-off runs). It now starts its search after the release edge and has the same check.

1.8 Settling read past the end of hold
--------------------------------------

The settle bench found its last exit from the 0.1% band at 1250.7 ns, which is after the ADC switch opened
and moved its capacitor. The search now ends 2 ns before the end of the hold.

1.9 Overstress in the bootstrapped switch
-----------------------------------------

In the first cut the node between the gate cascode and its pull-down floated while the switch was closed and
settled a threshold below vdd, so the cascode saw vin plus a threshold across it (1.84 V at ss_cold on a
1.62 V supply). A small PMOS driven by onb now holds that node at vdd while the switch is closed. Widening the
cascode from 3 to 6 um lowered the turn-off spike to 1.73 V at ss_cold, still under the device rating. The
spike remains because the boost capacitor feeds the gate until it has fallen far enough to turn the top
switch off.

1.10 Switch gates at a leakage point in the loop bench
-------------------------------------------------------

In the static hold network of the loop bench the boost capacitors of the closed flip and ADC switches were
set by leakage, so the switch gates sat at 1.74 V instead of 2.38 V at tt and 1.40 V instead of 2.24 V at
ss_cold. The weak switches read 7.8 degrees of phase margin at ss_cold. Every boost capacitor of a closed
switch now gets the same DC path as xp, xn and vcmfb (1 GH in series with the voltage stored in the settled
transient), and the deck checks all 13 nodes within 5 mV.

1.11 Track noise without the top-plate charge
---------------------------------------------

The track network of the noise bench samples the input switches' noise on Cs alone and reads 59.9 uV at tt.
The charge that the top-plate parasitics (mostly the OTA input) sample with Cs scales the power by 1 / beta,
so the track part is now referred through the feedback factor measured in the same deck (0.84 at tt), which
gives 65.5 uV.

1.12 Non-overlap delays ten times too long
------------------------------------------

The first delay inverters of thrum_phase used L = 2 um and took about 1.6 ns a stage at tt instead of
0.16 ns, because slow edges from one long-channel stage slow the next. With L = 0.6 um a stage takes about
0.25 ns, which gives a 1.0 ns gap and a 0.5 ns p1e lead at tt and 2.76 ns from clk to p2 at ss_cold.

1.13 OTA out of headroom at ss_hot
----------------------------------

Once ss_hot (ss, 1.62 V, 85 C, passives high) joined the corners, ota_gain gave 36.9 dB at a 0.55 V output,
62.1 dB at the centre and 52.0 dB at 1.05 V there, and the whole circuit read a THD of 64.1 dB and a settling
time of 30.7 ns. The folding node, set by 20 uA through a poly resistor, rose to 0.48 V with the resistor high,
while the NMOS cascode needed 0.11 V, so the cascode left saturation at the bottom of the swing. At the top the
top sources kept 0.46 V across them and the PMOS cascode 0.18 V of saturation voltage, which put the last
saturated output near 0.98 V. The sinks went from 8/2.4 to 24/2.4 um and every PMOS unit from 24/2 to 48/2 um,
which lowers their saturation voltage to under 0.2 V at no cost in offset, because gm grows as the threshold
mismatch falls. The NMOS cascode became 64/0.8 and the PMOS cascode 200/1, with their bias replicas at the same
current density, and both bias resistors went from about 21 kohm to 15 kohm. With these sizes the ss_hot gain is
57.3, 66.8 and 62.6 dB, THD 81.2 dB and settling 26.7 ns, and every device keeps at least 104 mV above
saturation at the four corners (``signoff sim`` of ota_gain, ota_op, thd and settle on commit 61f9d90). The
wider sinks raise the noise estimate from 182 to 217 uV rms at tt.

1.14 Step cross-check of the loop bench
---------------------------------------

The loop bench ended with a small-step transient in the static hold network, whose overshoot cross-checks the AC
phase margin. Once the common-mode probe was added, that transient stopped on its first time step at ss_hot, and
after each attempted mend at another corner (ss_cold, then tt with the passives high), while the clocked run, the
operating point and the AC analyses passed at every corner. ngspice voids the run on the error, so the rows were
lost with it. The step transient now runs only when the bench is asked for it (``--at step_check=1``). It was run
once, with the bench of commit 966de66, at tt and ff_hot, where the overshoot stayed under 0.1%, which bounds the
phase margin below at 73.8 degrees against 82.7 and 81.3 degrees from the loop gain.

1.15 Reference pushed at start-up
--------------------------------

While run is low the CMFB preset ties both outputs to vcm. At en the top sources and the tail come up before the
sinks, whose gate reaches them through the 10 kohm filter, so the excess current of the PMOS side flows through
the preset switches into vcm and its 1 kohm source. The startup bench prints the largest move of vcm from 0.8 V
after en (vcm_push_mv): 296.7 mV at tt, 226.6 at ss_cold, 199.1 at ss_hot and 368.0 at ff_hot, against the
project's limit of 50 mV. Six mends in thrum_bias were tried in scratch copies of the startup bench, and none met
the limit at every corner:

1. vbp held at vdd until the NMOS side is up moved vcm by -250 mV before the release (the sinks alone pull the
   outputs down) and by +93 mV after it, at tt.
2. 10 kohm in series with vbp, matching the filter on vbn, gave 54, 47, 72 and 60 mV (tt, ss_cold, ss_hot,
   ff_hot), and vbp then took about 350 ns to settle at tt. 4.8 and 7.2 kohm gave 163 and 113 mV at tt.
3. Bypassing the 10 kohm on vbn during start-up gave 238 to 298 mV, because the start-up kick drives vbp 30 to
   40 mV past its final value and the top sources run 30 to 40% high for about 50 ns.
4. Four or six further unit pairs driving the sink reference during start-up, with or without a resistor on vbp,
   gave 80 to 240 mV.
5. Both cascode gates held off until a timer and then released gave under 10 mV while held, but at the release
   the sinks and top sources leave triode and return gate charge, which gives -70 to -100 mV.
6. vbn_ref from a replica, so that the CMFB's fifth sink takes up the sinks' lag, gave 308 mV with one unit and
   190 mV with five, where the fifth sink ran out of headroom at the folding node.

The current balance during start-up cannot be held within about 25 uA a side from the bias block alone. The
return path of the outputs' common-mode current while run is low (the preset in thrum_cmfb) is the place for a
fix, and the row stays open until then.

A seventh mend, in the preset itself, was run once the rest of the specification was built, on the schematic
core through the start-up bench with the co-simulated sequencer (signoff sim --schematic on commit d943da8 with
the change in a scratch copy). The four output preset switches were made weak (0.42/4 um in place of 2/0.15 and
2/0.35 um), so that they limit the current that reaches vcm. vcm then moved by 19.1, 13.1, 13.6 and 24.7 mV (tt,
ss_cold, ss_hot, ff_hot). The weak switches no longer hold the outputs at vcm against the OTA's residual imbalance,
however, so the first held common mode after run sat 0.28 to 0.56 V high and took 7 to 8 cycles to settle, against
5 to 6 today and the limit of 10. That undoes the preset's purpose (DR-5), would move every bench that starts
sampling a few cycles after run, and changes the drawn core, so it was not adopted. A preset that limits the
current only while the bias starts, or that keeps a continuous common-mode loop while run is low, was tried next
(section 1.26).

1.16 Drawn core
---------------

The core (OTA and CMFB, ``layout/thrum_core.py``) failed its checks four times on the way to a clean run.

1. LVS found fp and fn shorted. A row's wires went to the nearest second-metal track of their net, which could
   belong to the next row. Each track now serves only the row above or the row below it.
2. DRC found contacts in the guard-ring corners overlapping the rail's contacts, and a few vias too close. The
   script now places them apart.
3. Magic's rules flagged P-diffusion more than 15 um from an n-tap (LU.3). Tap stripes now run under each routing
   channel.
4. After the inn and fn units were turned to face down, LVS found the sinks' vss track floating, because its
   connection stopped short of the rail. It now reaches the rail.

Before the rework of the wiring the extracted wiring capacitance of inp and inn differed by 7 fF (51.6 against
44.6 fF). With the mirrored wiring it is 45.3 and 45.7 fF, outp and outn 72.9 fF each and fp and fn 108.7 and
108.3 fF. tp and tn still differ (74.1 against 67.3 fF), because the tail track runs beside tp only.

1.17 Bootstrapped switch above the supply
-----------------------------------------

Once switch_ron watched every pair of terminals of every device (gate to bulk aside, which reaches vin plus vdd
under an inverted channel in any bootstrapped switch), the first cell showed 2.61 V at tt and 2.73 V at ff_hot
across the cascode's drain junction, whose drain sits on the boosted gate with its bulk on vss, 2.12 V and 2.27 V
gate to source on xstart at turn-on, and the bottom plate at -0.32 V. The following were met on the way to the
present cell (bench switch_ron unless stated).

1. The cascode's junction was cured by an isolated p-well on mid over a deep n-well, with a 4 fF estimate of the
   well junction. The kit's diode model of that junction made every transient stop on a time step too small.
2. The bottom plate fed the gate at turn-on before xbottomsw conducted, which took it to -0.32 V. A wider xlift,
   the minimum xjoin from vin and a low-threshold xstart keep it within 2 mV of vss.
3. At turn-off the falling gate dragged top down through xtopsw while pgate sat on the bottom plate (-0.24 V, and
   2.04 V drain to gate on xdischarge at tt). pgate now rests at vdd through xpark.
4. xdischarge widened to 4 um let the ADC switch's bottom plate pull on vin before its gate was off, and THD fell
   to 74.0 dB at ss_hot (bench thd). It is back at 1 um.
5. mid fell ahead of the gate at turn-off, which put 1.68 V from drain to source on the cascode at ss_cold. The
   cascode stays 6 um and xpull became 2 um. A 10 um cascode gave 68.6 dB of THD at ss_hot and was dropped.
6. Edge coupling lifted mid up to 50 mV and pgate up to 100 mV above vdd. The dummies xcancelm and xcancelp and a
   small MIM from mid to vdd cancel it.
7. xjoin lifted the bottom plate before the gate rose, which put 1.74 V from top to gate at ss_cold. xjoin is
   minimum and xcharge 4 um.

The largest voltage is now xpark's gate to source, 1.0036 to 1.0044 times the supply, because the control input
on rings 4 to 8 mV below ground through the bench's 200 ohm drive at each edge. Every node inside the switch stays
within 3 mV of the rails. The row switch_stress stays open with that figure. The fix costs accuracy: the held
error rose from 0.64 to 2.36 mV at tt and from 0.67 to 2.67 mV at ff_hot, and THD at ff_hot fell from 87.3 to
78.9 dB (benches function and thd). At turn-off xpark releases pgate as soon as on falls, and the gate then drags
the boost capacitor only when vin is high, so the charge drawn from vin depends on the signal. An attempt to make
that drag the same at every input cut the held error to 1.47 mV at tt but brought back a 0.1 V dip of the bottom
plate.

1.18 Offset read window too short at ss_cold
--------------------------------------------

In the first sign-off with the extracted core and the present switch, 39 of the 50 offset samples at ss_cold
stopped with "output common mode never settled", and one at ss_hot. After run the output common mode started
about 34 mV from its final value and halved its error each cycle, as the switched-capacitor CMFB does with equal
sense and refresh capacitors, so the step between holds was still 0.6 to 1.1 mV at the last hold the bench read
(cycle 12), and the worst sample needed two more. The bench's settling test (0.5 mV between holds) was kept, and
its window now runs to cycle 15, one spare, which costs a fifth more time on every offset sample.

1.19 Bias start-up bench
------------------------

Three faults of the first bias_startup deck were met and mended.

1. A control variable named ``run`` read the node v(run) after the transient, so the loop over the two passes
   never ended. The variable is now ``pass``.
2. ``meas ... when ... cross=last`` failed with "out of interval" where its window started less than one time step
   before the crossing. The window now starts 50 ns early, and the error is forced above the band before the case
   starts, so a net that is already settled crosses it exactly at the start.
3. A message beginning "error:" makes signoff void the run as an ngspice error, so a bias that never started gave
   a crash instead of a figure. The deck now words that case otherwise and prints the whole 1 us window.

1.20 Flow without a clock target
--------------------------------

The first constraint file of the sequencer's flow set its period with ``set period``. The stock flow reads the
period only from a variable named ``clk_period`` or a literal ``-period``, so its clock_period.txt came out empty
and synthesis ran without a clock target. The variable is now ``clk_period`` and flow/config.mk sets
ABC_CLOCK_PERIOD_IN_PS. The slack at both corners was the same before and after, because the 100 ns period is far
from any path of the sequencer.

1.21 Start-up bench with the co-simulated sequencer
---------------------------------------------------

The start-up bench first ran its two starts (normal, then the sense capacitors 100 mV off) as two transients
separated by ``alterparam`` and ``reset``. With the sequencer in Icarus through d_cosim, the second transient
cannot restart the logic: libvvp refuses to run a finished simulation again, d_cosim then sees no inputs, and
ngspice waits at 0% CPU. The bench now runs both starts in one transient with two fixtures driven by the same
sequencer, and the offset fixture's vcm steps from 0.9 V to 0.8 V with the co-simulated run. d_cosim also waits
forever on a missing .vvp, so the deck builds the sequencer into its own run folder first and stops on a failed
build. ngspice lowers trtol from 7 to 1 when XSPICE devices are present, which cost half as much time again for
the same figures at tt (5 cycles, 289.27 mV against 289.20 mV), so the deck sets xtrtol to 7.

1.22 Model THD far above the transistors
----------------------------------------

The first model held only the tracking, the OTA's gain over the swing and the settling, and read 100.8 dB at tt
against 82.32 dB from the transistors at reltol 1e-5. A diagnostic rerun of the THD deck with inner nodes saved
split the third-order error by stage: 3.9e-6 in sampling, -3.8e-5 in the hold charge, -1.5e-4 in the OTA and
-1.03e-3 in the step that the ADC switch leaves on its capacitor as it opens. A block bench of the ADC switch with
ideal 0.2 ns control edges gave a third-order term of the wrong sign (+3e-4 to +4.6e-4). Driven by thrum_phase
itself, behind the OTA's closed-loop output impedance, it gave -1.06e-3. With that block, and the bottom-plate
parasitic counted in the hold load, the model reads 82.315 dB against 82.319 dB. The term moves by about 2 dB
over the plausible range of the source impedance that it is measured behind (400 ohm to 2.4 kohm, 0.35 to
0.5 pF), so the close agreement is partly chance. Section 1.30 replaces that block with the whole circuit.

1.23 Planted circuit fault for the model
----------------------------------------

A boost capacitor drawn at a tenth of its area was the first candidate. At tt it moved the model to 75.95 dB and
the transistors to 70.24 dB, both above the 60 dB limit, so the model's THD row does not catch it. It stays in
as the fault boost_cap_small, listed as a miss. Its model figure also departs from the transistors by 5.7 dB,
because the model's static on-resistance does not see the gate lag behind the input during track. Other slips
were run through the model bench at tt on scratch copies: a boost capacitor at a hundredth and a bias mirror at
a tenth of its width stopped the model's own block checks, a cascode bias resistor at a tenth of its length
stopped the whole-circuit alive check, a main switch at a tenth of its width read 91.9 dB (the ADC switch's
injection shrinks with it) and at ten times its length stopped the alive check, and cascode bias resistors at
13 and 21 um in place of 31 um read 81.1 to 82.6 dB. The planted fault is a boost capacitor whose bottom plate is
wired to vss (boost_bottom_grounded). The switch is then no longer bootstrapped, its on-resistance runs from
117 ohm to 5.7 kohm over the input range, and the model reads 51.26 dB against 44.14 dB on the transistors.

1.24 CI over its time
---------------------

The first whole CI run with the model, the sequencer and the five planted cases (commit f88ed3a) took 35 min 32 s
against the aim of 30. Its rows took 27.9 min, of which the last 2.5 min ran the model bench at tt alone (335 s,
280 s of them in the whole-circuit THD deck). The two circuit faults reran that bench, 5.4 min, and the drawn
core's configuration followed, about 2 min. The model bench now runs its THD deck beside its block simulations, the
circuit faults are aimed at the model without that deck (row model_blocks_thd, about 60 s), and the two
configurations run side by side. The next run (commit e7675a0) took 29 min 0 s with the same figures.

The run on commit af23dc5 took 51 min 48 s, 22 min over the aim. Its run folders account for about 380 minutes of
one thread on a loaded machine, where the run on e7675a0 used 214 CPU minutes, so no schedule on 8 cores brings it
to 30 min. The additions are the supply rejection bench on vss and the aliased tone (six runs of both fixtures,
66 min), the start-up bench's disable and second start (25 min, about twice the single start), and the offset
bench's read window to cycle 17 (the 200 runs took 164 min). Each run also took about 40% longer than alone,
because three configurations and their extractions share the cores: a psrr_supply run took 6.7 min in a run of
two at a time and 11 min here. The supply bench ran last, alone for 11 min with two cores idle. Splitting its two
fixtures into separate benches would halve that tail, and a read window back at cycle 15, which the replica preset
may allow, would save about 18 min of CPU. Neither was run.

1.25 Offset from wire resistance in the core
--------------------------------------------

The core was extracted with capacitance only. With its wire resistance extracted too (parasitics "rc", 11,743
resistors), the function deck at tt held -5.26 mV at zero input, against +0.004 mV with capacitance only, and the
held error rose from 2.24 to 7.47 mV. The bench core_offset reads the same fault as 4.39 mV at the operating point
of the OTA in unity feedback (commit d8e744b's layout).

The cause was the ground return of the folding sinks. The fp sink units faced up and took vss from the rail, while
the fn units faced down and took vss from a 0.5 um second-metal track above their row, which met the rail only
through two risers at the row's ends with one via2 cut at each end. At the operating point the fn sinks' sources
sat 2.50 to 3.02 mV above the vss port and the fp sinks' 0.41 to 1.32 mV, a difference of 1.72 mV, or about
11 ohm more in the fn return at 150 uA. The tail reached the two halves of the pair within 20 uV and the top
sources' supply matched within 1 uV, so neither caused it. The sinks' unequal gate drive unbalanced the folded
currents, and the pair settled 4.41 mV apart.

Two changes in ``layout/thrum_core.py`` removed it.

1. Every unit of the pair and of the sinks faces the same way, so each takes its source from the same kind of
   track, and the narrow track and its risers are gone. The tail track runs between the tp and tn tracks. The
   offset fell to 0.019 mV at tt, but the sinks' sources still spread over 0.87 mV along the 2 um rail, because
   the whole 300 uA runs from the port at the rail's left end. Only the sinks' common centroid cancelled that
   gradient.
2. The vdd and vss rails that carry the OTA's current are 4 um wide, each with a third-metal strap cut onto it
   along its length, broken only where outp and outn cross. The sinks' sources now spread over 0.53 mV and the two
   sides' means are 10 uV apart. A first strap 3.3 um tall counted as wide metal and was 0.35 um from the riser
   ends where 0.4 um is needed (m3.3cd in KLayout, met3.3d in Magic), so the strap keeps 0.5 um clear.

Moving both port labels to the rails' right ends left the offset unchanged at tt. The core is now 145.26 by
132.82 um. The bench core_offset holds the sense charge as a voltage-controlled source and reads zero input and a
1 mV split as two points of one DC sweep, because three separate operating points failed to converge at ss_cold.
Its bias is a copy of thrum_bias's replica devices in kit devices, because thrum_bias has no layout and the row
would otherwise be judged on the schematic. The copy reads the same offset at tt as the block (-0.0193 against
-0.0194 mV on the first fix). The configuration ``signoff/thrum_core_rc.toml`` holds the row
core_systematic_offset (at most 0.3 mV) at the four corners. signoff run of that configuration on commit 45c20ed read 0.0102
to 0.0123 mV (worst at ff_hot), and the function deck at tt with resistance extracted held +0.015 mV at zero input
and a held error of 2.21 mV, which is the gain error alone. The other whole-circuit benches keep capacitance-only
extraction, because the resistance makes a whole-circuit transient much slower (the function deck at tt took about
20 minutes of one thread with it).

1.26 vcm at enable and at disable
---------------------------------

The preset now lets the OTA's common-mode imbalance at en and at en and run falling go to vss, not to vcm. The two
output preset switches are 0.42/2 um n and p devices (about 25 kohm at tt), so they pass tens of microamperes at
most. While run is low two PMOS clamps (20/0.35 um, low threshold) hold each output within about a PMOS threshold
of vcm and take the excess to vss. Their gate is on vcm while run is low and at vdd while run is high, so they are
off while the track-and-hold runs. The gate reaches vcm through a 0.42/1 um switch, because with a 1 um
transmission gate its charge (about 0.2 pF of clamp gate and wiring) returned into vcm at en and run falling and
moved it by 36.4 mV at ff_hot on the extracted core, against 29.0 mV now. The startup bench now clears enable after
the first start has settled and starts a second time. On the extracted core vcm moved by at most 18.7, 12.7, 10.3
and 29.0 mV (tt, ss_cold, ss_hot, ff_hot) over the three transitions, and both starts settled within 7 cycles.

The cost is the preset's hold. The weak switches leave the outputs 0.15 to 0.4 V above vcm when run rises (the
OTA still pushes the common mode up by a few microamperes a side during the four cycles of the run delay), so
the common mode takes 6 to 7 cycles to settle where it took 5, and the offset bench needed its window lengthened
from cycle 15 to 17 at ss_cold (in two samples the old window found a settled hold only at its last read).

The following were tried first, in scratch copies of the start-up deck with the disable and second start added,
on the schematic at tt unless stated.

1. The strong preset, unchanged, moved vcm by 297.9 mV at en, 74.6 mV at en and run falling (the NMOS cascode
   gate falls within 3 ns while vbp takes 20 ns to rise, so the PMOS side pushes the outputs up) and 290.9 mV at
   the second en.
2. A current limiter in place of each output switch (a series n and p device whose gates come from diode
   replicas sitting on vcm, fed from vbn_ref) held vcm within 25 mV at about 6 uA a side, but the outputs floated
   to vdd while en was low and were still 0.5 V high at run. With three times the replica current, vcm moved by
   48 mV and the outputs were 0.2 V high at run. The 0.15 um devices saturate poorly, and the OTA keeps pushing the
   common mode up by several microamperes for the whole run delay.
3. The output preset opened at en and closed again 250 ns later (an ideal timed control): 194 mV with a 1 ns
   close and 75 mV with a 100 ns gate ramp, because the outputs sat at the rail in between and their charge came
   back through vcm.
4. The OTA's cascode gates held off for 150 ns after en and released along a linear ramp (an ideal behavioural
   hold, to see whether a hold in thrum_bias would do): 60 mV with a 50 ns ramp and 69 mV with 120 ns, and 13 mV
   at en and run falling. Releasing the PMOS cascode 30 ns after the NMOS one gave 156 mV, so the release would
   have to be aligned to a few nanoseconds at every corner. With the weak preset as well it gave 31 mV, with the
   outputs 93 mV low at run.
5. The weak output switches alone (0.42/2 um, no clamps) gave 30.2 mV at tt and 48.8 mV at ff_hot, with the
   outputs up to 0.4 V high at run. 0.42/1 um switches with 10 um clamps gave 41.7 mV at tt. 0.42/2 um switches
   with 10 um clamps gave 21.6, 13.7 and 29.8 mV (tt, ss_cold, ff_hot) and with 20 um clamps 18.3 mV at tt and
   25.2 mV at ff_hot, the adopted sizes.

These figures are from signoff sim of the startup bench on the extracted core at the four corners (commit
a615d9b). The function deck at tt held an error of 2.242 mV against 2.239 mV before, the loop
bench at ss_cold kept 80.6 degrees differential and 90.5 degrees common-mode phase margin, and the THD at tt read
84.77 dB. Once vbnc is up, thrum_bias's sense inverter draws 0.94 uA at ff_hot and under 5 nA at the other
corners (bias block alone, with estimated loads).

The weak preset then left the outputs 0.15 to 0.4 V above vcm at run, and the first samples of the THD bench
(cycle 8) still carried the common-mode start-up: at ss_cold the first held common mode was 53.1 mV off, and the
bench's check of a working circuit stopped it. The function deck failed the same way at three of the crossings.
The clamps' gate therefore moved from vcm to a replica.

The clamps' gate now comes from a replica, so the preset holds the outputs near vcm and not a PMOS threshold
above it. A PMOS of the clamps' type and length (8/0.35 um, four clamp fingers) runs as a diode from vcm into
clampref, and a 0.42/4 um NMOS whose gate is on vcm sinks 0.4 to 1.0 uA from it to vss (ss_cold to ff_hot). clampref thus sits
one PMOS threshold below vcm (0.415 V at tt on the extracted core) and tracks it over process and temperature.
While run is low the clamp gate is joined to clampref through the 0.42/1 um switch, so a clamp whose output sits
at vcm passes 2.5 times the sink current, and any start-up excess above that goes to vss. The sink's gate is on
vcm and not on a bias line, so clampref is in place while en is low and before the bias comes up. The replica runs
at every state of run, but while run is low the preset switches also join each output to vcm and the clamps sink
the outputs' current to vss, so vcm's load falls when run rises, because the clamps stop drawing through the
preset switches. At run falling the clamp gate's charge lands on clampref, whose replica then turns off, and
leaves through the sink to vss.

On the extracted core vcm moved by at most 14.9, 7.9, 8.5 and 23.7 mV (tt, ss_cold, ss_hot, ff_hot) over the
three transitions of the start-up bench, and both starts settled within 5 cycles (4, 5, 5 and 4). The output
common mode sat 13 mV below vcm at run (tt). The THD bench's first sample (cycle 8) held 0.7937 V at ss_cold and
0.7854 V at tt, within 4.0 and 1.7 mV of the run's mean, where it was 53.1 mV off at ss_cold before. THD read
81.02 dB (ss_cold) and 84.12 dB (tt), and the core's systematic offset at tt read -0.019 mV.

The following were tried on the way, in scratch copies of the project with the startup bench on the schematic.

1. A replica of two clamp fingers (4/0.35 um) fed from a 1/2.4 um sink on vbn_ref, with a 20/2 um PMOS capacitor
   on clampref to take the clamp gate's charge at run falling, moved vcm by 30.2 mV at tt and 46.0 mV at ff_hot,
   and the first start took 6 cycles at tt. With no current while en is low, clampref sat at 2.17 V before en (it is
   coupled to the well and vdd during the supply ramp and nothing pulls it down), so the clamps were off at en and the capacitor took about
   300 ns after en to bring clampref down.
2. The same without the capacitor settled in 4 cycles but still moved vcm by 30.1 mV at tt at the first en, for
   the same reason (clampref at 1.36 V and the clamp gate at 1.66 V before en). The fall with en and run together
   gave 17.5 mV.
3. With the sink's gate on vcm (0.42/4 um) the reference is set before en. With the two-finger replica
   (commit fb91462) vcm moved by 14.9, 7.9, 8.5 and 23.6 mV on the extracted core, but the clamps at vcm passed
   five times the sink current and pulled the outputs 38 mV (tt) and 65 mV (ff_hot) below vcm at run, and vcm
   itself sagged by 2.2 and 4.6 mV while run was low, because the weak preset fed the difference from vcm. Four
   fingers halved that current (the adopted size).

These figures are from signoff sim of the startup, thd and core_offset benches on the extracted core (commit
bc9a98a). The offset bench reads to cycle 17, as set for the earlier preset, because a shorter window was not
rerun.

1.27 PSRR on the schematic and the extracted core
-------------------------------------------------

The PSRR row's worst of 20 samples read 49.3 dB on the schematic core and 62.3 dB on the extracted core. The trace
ran the psrr bench with the same 20 seeds on both netlists at tt (signoff sim on the cells of commit d8e744b), and
then twice more with mismatch switched off in every block but the core, by a local ``mismatch_factor`` of 0 in
scratch copies of thrum_bias, thrum_hold and thrum_phase. The ripple below is the amplitude of the 1.09375 MHz
tone in the held samples.

The samples do not pair up. A seed gives each netlist its draws in the order of its devices, and extraction
splits every unit into its fingers and numbers the devices afresh, so the same seed lands on different devices.
The per-sample offsets of the two runs correlate by 0.27 only. The gap is therefore read from the spread of each
run, which the table below gives.

=============================== ================ ============== ==========
Run (20 samples, tt)            Ripple rms (uV)  Worst (uV)     Worst (dB)
=============================== ================ ============== ==========
Schematic core, all mismatch    21.8             50.4           52.0
Extracted core, all mismatch    8.3              15.4           62.3
Schematic core, core mismatch   13.5             28.8           56.8
Extracted core, core mismatch   7.3              12.3           64.2
=============================== ================ ============== ==========

The rms ripple differs by 2.6 times (8.4 dB) between the netlists, far more than the 15% spread of an rms over 20
samples, so most of the gap is systematic and the rest is the draw of the worst sample. Taken in quadrature, the
other blocks' mismatch gives 17.1 uV rms with the schematic core and 3.9 uV with the extracted one (12.9 dB), and
the core's own mismatch 13.5 and 7.3 uV (5.3 dB). The conversion of the supply tone into a differential error is
therefore weaker with the extracted core whichever block is mismatched, which places the cause in the core's
response to the ripple and not in the draws. It is not the common-mode ripple itself: with nominal devices the
held common mode carries 0.30 mV of the tone with the schematic core and 0.55 mV with the extracted one, and the
differential ripple is under 1.1 uV on both. The node through which the extracted core's parasitics reduce the
conversion was not found. The schematic core, which lacks those parasitics, gives the lower and so the safer
figure, and its worst sample keeps 12 dB over the 40 dB limit.

The schematic run of section 4 (commit 04db6c5) read 49.3 dB, and this rerun on the cells of commit d8e744b read
52.0 dB with the same seeds. The difference between the two was not traced.

1.28 Hold ahead of p2, and the switches under the chip's drive
--------------------------------------------------------------

With 200 fF of route on hold and holdb the hold edge slowed until the converter switches
opened together with the flip switches (0.17 to 0.28 ns of lead on the lighter load before). p2 is now released
through a NOR of its request and a copy of the loaded hold delayed by four thrum_phase_slow stages, so p2 cannot
fall until hold has fallen. The lead is 0.90 ns at ff_hot and up to 1.67 ns at ss_hot (bench phase_timing), and
p1 rises 1.85 to 3.43 ns after hold falls. The top-plate switches are NMOS only, so p1eb was removed.

Driven by thrum_phase, the switches saw their onb edge one inverter after the on edge
(p1b 51 to 82 ps after p1). With on already high and onb still high, the bottom plate and pgate were pulled to
-0.11 and -0.10 V while p1 sat at 1.8 V, which put 1.9 V from drain to gate on xstart (stress ratio 1.060 at
tt). A pass gate now stands in the true path of p1, p2 and hold for the complement's inverter,
so p1 and p1b now cross within 21 ps at every corner (phase_timing), and the ratio fell to 1.039 at tt.

With the route on holdb and two small inverters driving it, the ADC switch's mid fell ahead of
its gate at turn-off, 1.035 of the supply from drain to source on its cascode at ss_cold, and holdbn rang 4.7%
above the supply. Two full drive stages on each of hold and holdb remove the cascode case and leave holdbn at
2.2% (worst ratio at ss_cold 1.047 to 1.033). The same change on p2 and p2b made p2b overshoot more (1.018 to
1.029) and was not kept.

The 200 fF route on hold and holdb alone took the THD at ss_hot from 80.9 to 63.6 dB
(bench thd, schematic core), because with that load the lead of hold on p2 vanishes and the ADC switch samples
the output as the flip switch releases it. With p2 held until hold has fallen, the THD is 82.0, 75.9, 76.7 and 76.2 dB (tt,
ss_cold, ss_hot, ff_hot). Full drive stages on hold and holdb cost 1.2 dB at ss_hot against small inverters.

Removing xcancelm and xcancelp, which couple mid and pgate into on and onb at both edges, made
things worse: pgate rose 4% above the supply at turn-on (1.042, xpark drain-source). They stay.

What is left of the stress under thrum_phase's drive, worst first at ss_cold, is: the inputs of the final driver
stages inside thrum_phase ring 2 to 3.7% above the supply at their own edges, onb overshoots by 1 to 2.5% at
turn-off, p1 by about 1.7%, and mid in the input switch by about 1.4%. The first is the input's feed-forward through
the next stage's gate-drain capacitance at the start of each edge, which every CMOS stage shows, so the row stays
open at 1.0327 (ss_cold) with thrum_phase's drive and 1.0048 behind 200 ohm. The figures are from the switch_ron
and phase_timing benches on the schematic (signoff sim on commit 5fb9766).

1.29 Switch on-resistance budget
--------------------------------

The THD budget of the plan gives the switch's tracking and charge injection
together -70 dB (Thrum architecture, section 4, dynamic budgets). Split evenly in power, tracking gets -73 dB, that is 2.24e-4. In
track each side's sampling capacitor follows its input through tau(v) = (Rs + Ron(v)) C, with Rs = 200 ohm of
source and C = Cs + Cp = 2 pF + 60 fF = 2.06 pF (datasheet, section 8, tracking term). The constant part of tau
is a delay and no distortion. With Ron changing by dR over a side's swing of A = 0.25 V (0.55 to 1.05 V), the
lag's signal-dependent part is C dR x (dx/dt) / (2A) for x = A sin(wt), whose second harmonic on one side is::

    HD2 = w C dR / 4

The two sides cancel it only as far as they match, so no credit is taken for the cancellation. At
w = 2 pi 1.09375 MHz, w C = 1.416e-5 S, and HD2 <= 2.24e-4 gives dR <= 4 x 2.24e-4 / 1.416e-5 = 63 ohm. The
bootstrapped gate holds Vgs near 0.87 vdd, so Ron moves only through the body effect, 4.8 to 6.6% of its
largest value over the corners (switch_ron). Taking 10% as the bound, the largest on-resistance may be
63 / 0.1 = 630 ohm. Settling in track gives a looser bound: a full-scale step of 0.5 V a side to half an LSB of
a 10-bit converter (0.24 mV a side) takes ln(2048) = 7.6 tau, and 7.6 (200 ohm + Ron) 2.06 pF <= 45 ns of track
gives Ron <= 2.66 kohm. The differential third harmonic from the curvature of Ron, w C [R(A) + R(-A) - 2 R(0)] / 8,
is about -130 dB at tt and does not bind. The budget is therefore 630 ohm, and the switch's 84 to 132 ohm use a
fifth of it. Rows switch_ron (630 ohm) and switch_ron_spread (63 ohm) hold it; the second checks the 10%
assumption directly.

With xboost at a tenth of its area the boost falls to 0.82 to 0.91 V, and the
largest on-resistance reads 373, 1055, 888 and 260 ohm (tt, ss_cold, ss_hot, ff_hot), so switch_ron catches it
at ss_cold and ss_hot. Its change over the range, 136 to 855 ohm, is far past the 10% the budget assumes, and
switch_ron_spread catches it at every corner.

1.30 Model against the transistors after the hold-lead change
-------------------------------------------------------------

With p2 held until the loaded hold has fallen and
the 200 fF route on hold and holdb, the model read 86.80 dB at tt against 80.87 dB on the transistors (reltol
1e-5), 5.9 dB apart against the 3 dB allowed. The transistors had moved little (81.76 dB before the change at the
same reltol). The model had moved by 4.5 dB.

The model's THD deck was rerun at tt with the inner nodes saved. The output
difference 0.5 ns before hold falls reads 99.0 dB, and the ADC sample 1 ns after it 80.9 dB, so the whole
distortion comes from the ADC switch opening and none from the hold settling, the flip switch or the read time.
The ADC capacitor is within 8 uV of its final value 0.3 ns after hold falls, and p2 falls 1.09 ns after hold, so
the flip switch's release no longer reaches it. The step that the switch leaves on its capacitor is -19.3 mV at
0.55 V and -19.7 mV at 1.05 V on each side, and its differential third-order
part at full scale is -158 uV, which alone gives -82 dB.

The model's ADC-switch deck drove the two switches from thrum_phase, with
edges that match the circuit's (hold falls in 0.205 ns in both), but stood each output on a fixed 1.5 kohm and
400 fF. Its third-order step was -73 uV, half of the circuit's. With an ideal source in place of the output, the
deck and the whole circuit with an ideal buffer ahead of each ADC switch agree (-11.6 and -15.1 uV, step
-10.3 mV), so the switch and its drive are right and the error lies in the node that the switch opens against.
The deck had none of the OTA's own output devices on that node. Their capacitance, 125 to 160 fF a side, grows
by 8 fF towards 0.55 V (at 1 GHz). With thrum_ota added to the old deck on its outputs, inputs held at vcmi, the
third-order step became -167 uV and the model 80.65 dB, close to the circuit. Neither a common mode left
unrestored (-66 uV) nor 200 fF more linear capacitance (-65 uV) did so, and a behavioural source in place of the
same resistor moved the step by 16 uV. The step therefore comes from the switch's charge splitting against the
OTA's nonlinear output node, and it moves with every other load on that node (with the CMFB added as well, the
same deck read -124 uV). The old deck's agreement on main (82.31 against 81.76 dB) was partly chance, as
section 1.22 already found for the range of output impedance.

The ADC switch's step is now taken from the whole circuit. The deck runs the THD bench's fixture and
clock with a DC staircase of 11 levels a side (0.55 to 1.05 V), one per cycle, stepped in hold, and reads the
step and the hold width as before. It takes 50 s at tt, as long as the old deck. The model then reads 80.36 dB
against 80.87 dB (0.52 dB), and 80.33 dB at reltol 1e-6. At ss_cold the model reads 80.75 dB and the
transistors 80.77 dB at reltol 1e-5. The tracking, hold and settling terms keep their own
block decks. The planted case boost_bottom_grounded reads 51.44 dB on model_blocks (caught, 51.26 dB before),
and boost_cap_small 76.06 dB (missed as before, 75.95 dB).

The figures are from signoff sim of the model, model_blocks and thd decks on the schematic core (commit 5cf12e2).

1.31 Main job stopped at the first miss
---------------------------------------

``make sim`` on a clean clone stopped after the start-up bench with make's Error 1, because that bench's vcm_push
row was missed, and never ran the offset, budget, model and logic benches or printed its table. The target now
runs every bench, prints every bench's table with the status of each row, and exits non-zero after the tables,
naming the benches that missed or failed. Its run on a clean clone of commit 01564f3 took 16 min
14 s and missed nothing.

2. Block benches
================

The block benches run by ``make blocks`` at the four corners gave the figures below (schematic), in a run on
commit 9fb9d86. ``doc/tables.py`` writes each table from that run.

The switch table gives the on-resistance of thrum_bootsw from 0.55 V to 1.05 V and the largest voltage across any
pair of terminals of its devices (bench switch_ron), the worse of the 200 ohm drive and thrum_phase's own stages.

.. include:: tables/blocks/switch.rst

The phase table gives the timing of thrum_phase with its real loads (bench phase_timing).

.. include:: tables/blocks/phase.rst

The OTA table gives the operating point at hold (bench ota_op) and the open-loop differential gain with 1.5 pF a
side (bench ota_gain). The saturation margin is the least of vds - vdsat over every device of the OTA.

.. include:: tables/blocks/ota.rst

The gain at the bottom of the swing at ss_hot (57.3 dB) stays under the plan's 60 dB design target, and the gain
at the centre under its 70 dB. The THD row is met with a wide margin regardless (section 4), so the shortfall is
kept here and not in the pending list.

3. Crossings
============

``make crossings`` runs the block benches once, outside CI, at the crossings of the specification's ranges: ff at
85 C and 1.62 V with the passives low (ff_hot_low_vdd), ss at -40 C and 1.62 V with the passives low
(ss_cold_rc_low), tt with the passives high and low (tt_rc_high, tt_rc_low), and ff at -40 C and 1.98 V
(ff_cold_high_vdd), where every gate-delay lead is shortest. It also runs at the two ends of the bias current's
tolerance of 15%: 17 uA at ss, 85 C and 1.62 V with the passives high (ss_hot_ibias_low), and 23 uA at ff, -40 C
and 1.98 V with the passives low (ff_cold_ibias_high). Its run on commit 9fb9d86 gave the tables below
(schematic).

.. include:: tables/crossings/switch.rst

.. include:: tables/crossings/phase.rst

.. include:: tables/crossings/ota.rst

Every block works at the seven crossings. The hold lead on p2 is shortest at ff_cold_high_vdd (0.78 ns, against
0.5 ns). Two figures fall short of a target there. The switch's largest voltage is 1.019 to 1.039 times the
supply, as at the locked corners (row switch_stress, pending). The OTA's folding
node follows the poly resistor of its bias, so with the passives low it falls to 0.26 V and the least saturation
margin to 94 mV (ss_cold_rc_low), under the plan's 100 mV target, while the gain stays at least 59.8 dB. No row of
the specification depends on that margin, so it is recorded here.

The whole circuit went through the function and loop benches at the seven crossings in a run on commit cbd3969,
with the extracted core and the other blocks as schematics. The table gives the figures, each against the row
that holds it at the locked corners.

======================================= ======= ======= ======= ======= ======= ========= ==========
Figure                                  ff_hot  ss_cold tt_rc   tt_rc   ff_cold ss_hot    ff_cold
                                        low_vdd rc_low  high    low     high    ibias_low ibias_high
======================================= ======= ======= ======= ======= ======= ========= ==========
Held error over the staircase (mV)      1.07    0.50    0.89    0.61    0.83    0.61      0.86
Differential phase margin in hold (deg) 79.2    78.9    80.9    78.9    79.1    80.5      79.2
Common-mode phase margin in hold (deg)  88.0    89.5    89.1    88.1    88.4    88.6      88.9
======================================= ======= ======= ======= ======= ======= ========= ==========

Every figure meets its row (held error at most 5 mV, both margins at least 60 degrees).

4. Schematic against the extracted core
=======================================

The table gives every row of ``signoff/thrum.toml`` on the schematic core beside the extracted one, each at its
worst corner or mismatch sample. The extracted figures come from the sign-off inside ``.ci/run`` on a clean clone
of commit 04db6c5, and the schematic ones from ``signoff sim`` of the same benches with ``--schematic`` on the
same cells (commit 04db6c5). The drawn cells' schematics hold no estimated wire loads, because LVS refuses ideal
elements, so the schematic core here has none. The other blocks are schematics in both runs. The comparison
was not rerun after the changes of sections 1.25 to 1.30, so the vcm, phase and switch rows below are those of
commit 04db6c5, and the datasheet gives the present figures.

==================================================== ============= ================ ================
Row                                                  Limit         Schematic        Extracted core
==================================================== ============= ================ ================
Held error, typical (mV)                             at most 5     2.39 (tt)        2.24 (tt)
Held error (mV)                                      at most 5     2.71 (ff_hot)    2.55 (ff_hot)
Offset sigma, 50 samples a corner (mV)               at most 2.5   1.75 (ff_hot)    1.57 (ff_hot)
Offset sigma at typical (mV)                         at most 2.5   1.73 (tt)        1.54 (tt)
Offset sigma from the budget (mV)                    at most 2.5   1.71 (tt)        1.71 (tt)
Settling to 0.1% (ns)                                at most 40    26.4 (ss_hot)    26.9 (ss_hot)
THD at 1.09375 MHz (dB)                              at least 60   78.7 (ff_hot)    79.4 (ff_hot)
PSRR, worst of 20 samples (dB)                       at least 40   49.3 (tt)        62.3 (tt)
Differential phase margin in hold (deg)              at least 60   81.3 (ff_hot)    78.6 (ff_hot)
Common-mode start-up (cycles)                        at most 10    5 (tt)           6 (ss_cold)
Integrated output noise, .noise estimate (uV rms)    at most 250   218 (tt)         217 (tt)
Power (mW)                                           at most 2.5   0.774 (tt)       0.774 (tt)
ADC switch open before the output short (ns)         at least 0.5  1.05 (ff_hot)    1.05 (ff_hot)
Common-mode start-up, sense 100 mV off (cycles)      at most 10    5 (tt)           6 (ss_cold)
Common-mode phase margin in hold (deg)               at least 60   87.1 (ff_hot)    88.2 (ff_hot)
Bias settled after en or the supply ramp (ns)        at most 300   246 (ss_hot)     265 (ss_hot)
vcm moved by the start-up (mV)                       at most 50    369 (ff_hot)     362 (ff_hot)
Largest switch voltage over the supply               at most 1     1.0044 (ss_hot)  1.0044 (ss_hot)
==================================================== ============= ================ ================

The budget, the phase timing and the switch stress do not depend on the drawn core, so they agree. The mismatch
run over the budget is 1.01 on the schematic and 0.90 on the extracted core, both inside 0.75 to 1.25. The two
mismatch runs use the same seeds on different netlists, and their samples do not match one for one. Section 1.27
traces the PSRR gap; the 0.18 mV between the offset sigmas was not traced. At ss_hot, where
the project keeps at least 4 dB of THD margin (64 dB), the THD is 80.9 dB on the schematic and 81.9 dB on the
extracted core.


5. THD against the simulator's tolerance
========================================

The thd deck was rerun outside CI through ``signoff sim`` on copies of signoff/thrum.toml whose only change was
the reltol option, on the cells of commit c9a3778 with the extracted core. The table below gives the THD and the
CPU time of each run. The reltol 1e-4 figures are those of the CI run of commit 04db6c5, whose cells are the same.

========== ============== ============== ==============
Corner     reltol 1e-4    reltol 1e-5    reltol 1e-6
========== ============== ============== ==============
tt         84.69 dB       82.32 dB       81.97 dB
ss_cold    80.47 dB       80.34 dB       not run
ff_hot     79.41 dB       80.59 dB       not run
tt CPU     141 s          259 s          468 s
========== ============== ============== ==============

At tt the CI's tolerance reads 2.7 dB high, while 1e-5 lies within 0.4 dB of 1e-6. The model is therefore
compared with the deck at reltol 1e-5, which its own bench runs. The THD rows of CI stay at 1e-4, where every
corner keeps more than 19 dB of margin to the specification's 60 dB.
