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

thrum_core brings the CMFB output (vcmfb) and the sinks' control gate (vcmfb_in) out as two ports, which
thrum_th joins, so that a testbench can break the common-mode loop between them.

thrum_th is the whole track-and-hold. Its ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode equal to vcm |
| voutp, voutn | out | held output, to the ADC input switch |
| hold, holdb | out | buffered hold phase for the ADC switch, falls ahead of the output short |
| clk | in | sample clock, high is track |
| ibias | in | 20 uA bias current |
| en | in | bias enable |
| run | in | phases run when high, park in track and preset the CMFB when low |
| vcm, vcmi | in | output common mode (0.8 V) and OTA input common mode (0.5 V) |
| vdd, vss | supply | 1.8 V |

## 2. Results

Every figure below comes from the `signoff run` inside `.ci/run` on a clean clone of commit d26f97a, on the
schematic (no block is drawn yet) with estimated wire loads. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C) and ff_hot (ff, 1.98 V, 85 C). Each figure is the worst over its corners or mismatch samples.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| Held error over a DC staircase, typical | at most 5 mV | 0.86 mV | tt | met |
| Held error over a DC staircase | at most 5 mV | 0.92 mV | ff_hot | met |
| Offset sigma, 50 mismatch samples a corner | at most 2.5 mV | 1.48 mV | ff_hot | met |
| Offset sigma at typical | at most 2.5 mV | 1.46 mV | tt | met |
| Offset sigma predicted by the budget | at most 2.5 mV | 1.73 mV | tt | met |
| Mismatch run over budget | 0.75 to 1.25 | 0.84 | tt | met |
| Settling to 0.1% after a full-scale step | at most 40 ns | 23.8 ns | ss_cold | met |
| THD at 1.09375 MHz, 64 samples | at least 60 dB | 75.2 dB | tt | met |
| PSRR, worst of 20 mismatch samples | at least 40 dB | 60.5 dB | tt | met |
| Differential phase margin in hold | at least 60 deg | 84.8 deg | ff_hot | met on the schematic |
| Common-mode start-up | at most 10 cycles | 5 cycles | tt | met |
| Integrated output noise, a .noise estimate | at most 250 uV rms | 182 uV rms | tt | met |
| Power | at most 2.5 mW | 0.77 mW | tt | met |
| Model THD against the transistors | at most 3 dB | | | model not built |
| Model SNDR, 4096 samples (stretch) | at least 58 dB | | | model not built |
| Sequencer bench, reset test, flow | 0 faults, no negative slack | | | sequencer not built |
| ADC switch open before the output short (own row) | at least 0.5 ns | 1.04 ns | ff_hot | met |
| Common-mode start-up, sense capacitors 100 mV off (own row) | at most 10 cycles | 5 cycles | tt | met |

The phase margin row is specified on the extracted core, which is not drawn yet. Everything not yet built or
met is listed in `signoff/pending`, which CI prints.

The whole `.ci/run` took 457 s on 8 cores (449 s of it in the spec rows). A whole-circuit transient runs at
6.7 s of CPU per simulated microsecond: the thd deck at tt written by that run, run again alone under
`/usr/bin/time`, took 49.3 s of CPU for 7.35 us.
CI runs one ngspice thread a run, with the corners and mismatch samples in parallel.

## 3. Set-up

The project needs ngspice, Magic, netgen, KLayout with its Python module, the SKY130 kit under `PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

The main job draws the core and simulates the whole circuit at typical, then prints its table of results:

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
| `make crossings` | block benches at the crossings of the specification's ranges, and their tables in `doc/tables/crossings` |

## 4. Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, the parents thrum_core and thrum_th |
| `layout/` | klayout.db script of the drawn core and its picture |
| `benches/` | ngspice testbenches, their post scripts, the shared fixture and the crossing corners |
| `thrum/` | offset budget, offset, spectrum and alive measurements |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, their generated tables and the picture of the core |
