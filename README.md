# Thrum

Thrum is a fully differential track-and-hold for SKY130 (sky130A, 1.8 V devices) that feeds the multiplexed
10-bit monitor ADC of an optical transceiver at 10 MS/s with a 1 Vpp differential input. Its main figure is an
untrimmed input-referred offset sigma of at most 2.5 mV. The offset is designed in: the folded-cascode OTA runs
its PMOS input pair at low overdrive and its folding sinks and top sources at high overdrive, and a Python budget
predicts the offset sigma from the kit's mismatch parameters before the mismatch run confirms it.

## 1. Block diagram

The circuit is hand-written SPICE in `cells/`, one block a file. The core (thrum_ota with thrum_cmfb) is also
drawn, by `layout/thrum_core.py`, and every whole-circuit bench simulates its extracted netlist.

```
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
```

The sequencer `rtl/thrum_seq.sv` sits beside thrum_th and drives its en and run from the chip's asynchronous
enable: en two clock edges after enable, through a synchroniser, run 4 cycles later and ready 12 cycles after
run. enable low clears all three at once. A Python model (`thrum/model.py`) rebuilds the held samples from block
simulations at the same corner.

thrum_core brings the CMFB output (vcmfb) and the sinks' control gate (vcmfb_in) out as two ports, which
thrum_th joins, so that a testbench can break the common-mode loop between them.

thrum_th is the whole track-and-hold. Its ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode equal to vcm |
| voutp, voutn | out | held output, to the ADC input switch |
| hold, holdb | out | buffered hold phase for the ADC switch, falls ahead of the output short |
| clk | in | sample clock, high is track |
| ibias | in | 20 uA bias current, tolerance 15% |
| en | in | bias enable |
| run | in | phases run when high, park in track and preset the CMFB when low |
| vcm, vcmi | in | output common mode (0.8 V) and OTA input common mode (0.5 V); vcm also feeds the CMFB preset's replica (0.4 to 1.0 uA) and, while run is low, the output clamps through the preset switches, so its load then exceeds 1 uA |
| vdd, vss | supply | 1.8 V |

## 2. Results

Every figure below comes from the `signoff run` inside `.ci/run` on a clean clone of commit af23dc5. The
whole-circuit benches simulate the extracted core (thrum_core, drawn) with the other blocks as schematics, which
signoff reports as "met on the schematic" because not every block is drawn. The block benches and the budget run
on schematics. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ss_hot (ss, 1.62 V,
85 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). Each figure is the worst over its corners or
mismatch samples, and the margin is its distance to the limit. The datasheet (`doc/datasheet.rst`) lists every
row with its condition, and adds the curves, the offset budget, the timing, the drawn core and the model.

The table gives the specification's rows.

| Row | Limit | Figure | Margin | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|
| Held error over a DC staircase, typical | at most 5 mV | 0.86 mV | 4.14 mV | tt | extracted core | met |
| Held error over a DC staircase | at most 5 mV | 1.11 mV | 3.89 mV | ff_hot | extracted core | met |
| Offset sigma, 50 mismatch samples a corner | at most 2.5 mV | 1.95 mV | 0.55 mV | ss_cold | extracted core | met |
| Offset sigma at typical | at most 2.5 mV | 1.91 mV | 0.59 mV | tt | extracted core | met |
| Offset sigma predicted by the budget | at most 2.5 mV | 1.71 mV | 0.79 mV | tt | schematic | met |
| Mismatch run over budget | 0.75 to 1.25 | 1.12 | 0.13 | tt | | met |
| Settling to 0.1% after a full-scale step | at most 40 ns | 27.4 ns | 12.6 ns | ss_hot | extracted core | met |
| THD at 1.09375 MHz, 64 samples, reltol 1e-4 | at least 60 dB | 77.7 dB | 17.7 dB | ss_cold | extracted core | met |
| PSRR, worst of 20 mismatch samples | at least 40 dB | 51.7 dB | 11.7 dB | tt | extracted core | met |
| Differential phase margin in hold | at least 60 deg | 78.9 deg | 18.9 deg | ff_hot | extracted core | met |
| Differential phase margin of the drawn core (its own configuration) | at least 60 deg | 78.9 deg | 18.9 deg | ff_hot | extracted core | open, see below |
| Common-mode start-up | at most 10 cycles | 5 cycles | 5 cycles | ss_cold | extracted core | met |
| Integrated output noise, a .noise estimate | at most 250 uV rms | 216 uV rms | 34 uV rms | tt | extracted core | met |
| Power | at most 2.5 mW | 0.79 mW | 1.71 mW | tt | extracted core | met |
| Model THD against the transistors (reltol 1e-5) | at most 3 dB | 1.19 dB (81.42 against 82.62 dB) | 1.81 dB | tt | model, extracted core | met |
| Model SNDR, 4096 samples (stretch) | at least 58 dB | 61.96 dB | 3.96 dB | ff_hot | model | met |
| Sequencer against its reference model | 0 mismatches | 0 | | | RTL in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus | met |
| Routing violations of the sequencer | 0 | 0 | | | stock OpenROAD flow | met |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 77.86 ns | 77.86 ns | slow | routed netlist | met |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.17 ns | 0.17 ns | fast | routed netlist | met |

The project adds rows of its own, listed in the table below.

| Row | Limit | Figure | Margin | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|
| ADC switch open before the output short | at least 0.5 ns | 1.85 ns | 1.35 ns | ff_hot | schematic | met |
| ADC switch open before the flip switch, 200 fF route on hold and holdb | at least 0.5 ns | 0.90 ns | 0.40 ns | ff_hot | schematic | met |
| Common-mode start-up, sense capacitors 100 mV off | at most 10 cycles | 5 cycles | 5 cycles | ss_cold | extracted core | met |
| Common-mode phase margin in hold | at least 60 deg | 87.7 deg | 27.7 deg | ff_hot | extracted core | met |
| Mean offset over 50 mismatch samples | -1 to 1 mV | 0.51 mV | 0.49 mV | ss_cold | extracted core | met |
| Supply rejection, 20 mV on vss, worst of 6 samples | at least 40 dB | 56.8 dB | 16.8 dB | tt | extracted core | met |
| Supply rejection, 20 mV on vdd aliased to the first bin, worst of 6 samples | at least 40 dB | 51.9 dB | 11.9 dB | tt | extracted core | met |
| Bias settled after en or the supply ramp | at most 300 ns | 262 ns | 38 ns | ss_hot | schematic bias, extracted core as load | met |
| vcm moved at en, at disable and at a second en | at most 50 mV | 23.6 mV | 26.4 mV | ff_hot | extracted core | met |
| Largest voltage on a switch device or its driver over the supply | at most 1 | 1.0327 | -0.0327 | ss_cold | schematic | missed |
| Largest switch on-resistance, 0.55 to 1.05 V | at most 630 ohm | 132 ohm | 498 ohm | ss_hot | schematic | met |
| Change of the switch on-resistance over the range | at most 63 ohm | 8.7 ohm | 54.3 ohm | ss_hot | schematic | met |
| Systematic offset of the drawn core with its wire resistance | at most 0.3 mV | 0.020 mV | 0.280 mV | ff_hot | core extracted with resistance | met |
| Model THD | at least 60 dB | 81.4 dB | 21.4 dB | tt | model | met |
| Model THD from the block simulations alone, the bench of the circuit faults | at least 60 dB | 81.4 dB | 21.4 dB | tt | model | met |

The drawn core is 145.3 um by 138.4 um (20,107 um2), clean in the kit's KLayout deck and in Magic's full rules,
and matched by netgen. Five planted faults are caught: the bias start-up enable wired to enb fails the bias row,
two swapped units of the input pair fail the project's own centroid test on the GDS, the boost capacitor's bottom
plate wired to vss fails the model's THD row on its block simulations, the boost capacitor at a tenth of its area
fails the switch's on-resistance row (1055 ohm at ss_cold), and run released one cycle early fails the
sequencer's bench. The same small boost capacitor aimed at the model's THD row is not caught (the model reads
76 dB), and it is listed as a miss.

Two rows stay open, each in `signoff/pending` with its reason, which CI prints. The drawn core's own phase margin
row is met, but signoff judges it only on the schematic while the other blocks of its bench are undrawn, so it is
open for that tool reason and the differential phase margin row above, the same bench on the extracted core,
stands in. The largest voltage on a switch device or its driver exceeds the supply by up to 3.3% when
thrum_phase drives the switches, because each driver stage's input rings past the rail at its own edge and onb
overshoots at turn-off; behind the bench's 200 ohm it is 0.5%. The missed planted case is listed there too.

The THD rows run at reltol 1e-4, which at tt reads 2.4 dB above reltol 1e-5 and 2.7 dB above 1e-6. The model
is compared with the same deck at reltol 1e-5, within 0.4 dB of its converged value (design notes, section 5).

The start-up bench drives en and run from the sequencer through ngspice's d_cosim with Icarus, and starts twice
with a disable between. The function, offset, power, psrr, psrr_supply, settle and thd benches keep the emulated
timing (en at 5 ns, run at 425 ns), and the loop and noise benches raise en at 5 ns and run at 225 ns. Among the
block benches, phase_timing drives run from a source, bias_startup toggles en and holds run low, and ota_op and
ota_gain tie en high.

The whole `.ci/run` took 51 min 48 s on 8 cores, against an aim of 30 min. The rows of `signoff/thrum.toml` took
50 min, with the drawn core's two configurations beside them. The benches ran about 380 minutes of one thread
between them, which no schedule fits into 30 min on 8 cores. The offset mismatch run took 164 of them, the two
supply rejection benches 66 each, and the start-up bench with its second start 25. The new supply bench ran last,
six runs of about 11 min side by side. The design notes (section 1.24) give the reasons.

## 3. Set-up

The project needs ngspice (with XSPICE and d_cosim), Magic, netgen, KLayout with its Python module, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, Python 3
with NumPy, Matplotlib and pytest, and `signoff`, the project's sign-off tool. Every tool that the specification
names was served, so none was replaced. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

The main job draws the core and simulates the whole circuit, the model and the sequencer at typical. Every bench
runs even when an earlier one misses a row, each bench's table is printed with the status of every row, and the
job exits non-zero after the tables if a bench missed a row or failed:

```
make sim
```

The tests draw the core, run pytest and then `signoff run` on every configuration in `signoff/`:

```
make test
```

Other targets are listed in the table below. CI runs `.ci/run`, which installs what the project uses and runs
`make test`.

| Target | Does |
|---|---|
| `make layout` | writes `build/gds/thrum_core.gds` |
| `make plot` | redraws `doc/thrum_core.png` from the layout |
| `make blocks` | block benches at the four corners, and their tables in `doc/tables/blocks` |
| `make crossings` | block benches at the crossings of the specification's ranges and at the ends of the bias current's tolerance, and their tables in `doc/tables/crossings` |
| `make linearity` | the model's full-scale ramp (INL in LSB of 10 bits) and its 4096-sample spectrum at tt |
| `make logic` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, with its slack at the slow and fast corners |
| `make datasheet` | the datasheet's curves (`doc/plots`) and tables (`doc/tables/characteristics`) from the last `signoff run` |

## 4. Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, the parents thrum_core and thrum_th |
| `layout/` | klayout.db script of the drawn core and its picture |
| `benches/` | ngspice testbenches, their post scripts, the shared fixture, the sequencer's d_cosim wrapper and the crossing corners |
| `thrum/` | offset budget, model, offset, spectrum and alive measurements, and the readers of the logic and flow runs |
| `rtl/`, `tb/`, `flow/` | the sequencer, its testbench and reset test, and its OpenROAD flow script |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, their generated tables and plots, and the picture of the core |
