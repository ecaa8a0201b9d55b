# hesfuse

hesfuse is an 8-bit differential-paired eFuse OTP hard macro for SKY130 (sky130A). It holds
the production trim word of an optical-link transceiver, such as the laser-driver bias and
receiver offset codes, and is read once after power-up. Each bit is a pair of dual-port
fuse cells, one blown and its twin intact, compared by a sense amplifier at 10 uA a bit
line, so a partly healed fuse still reads right.

The design follows the differential paired cell, dual-port cell, VPP switch, PD driver and
precharge-to-VSS scheme of Jang et al., "Design of an 8 bit differential paired eFuse OTP
memory IP reducing sensing resistance", Journal of Central South University 19 (2012),
sections 2 and 3. Everything is transistor-level SPICE for ngspice 45. The core of loads,
references and sense amplifiers (hesfuse_colpair) is drawn by a klayout.db script, checked
with Magic and netgen, and simulated from its extraction in every bench.

## Block diagram

```
            FSOURCE ──────────────┬──────────────────────────────┐
                                  │                              │
   VDD ──► hesfuse_vppsw ── VPP ──┼──► hesfuse_pddrv x8 ─ PD/PDB ┤
            │ FSHI (pin)          │                              ▼
            ▼                     │                   hesfuse_array (1 x 8 pairs)
 RD, PGM, A[2:0] ──► hesfuse_dec ─┘ SEL x8            fuse, MP (program), MR (read)
 RD, MRG, DIN,                                                   │ BL/BLB x8
 SAENb ──► hesfuse_ctrl ── RWL, PRE, LDENB, BYPT/BYPC            ▼
            │              SATRACK, SARESET, SADRAIN ──► hesfuse_colpair x4 (drawn)
 IBIAS ──► hesfuse_bias ── VBP, LRDY, BRDY ──►        loads, 10 kohm references, StrongARM
                                                                 │
                                                                 ▼ DOUT[7:0]
```

A read starts the bias with a short boost. At the end of the boost (LRDY) the loads turn
on into the bit lines that PRE still holds at VSS, and once the bias is ready (BRDY) PRE
lets go. SL and SLB then settle at 10 uA times each side's path. When SAENb falls,
``hesfuse_ctrl`` opens the isolation switches of all eight amplifiers (SATRACK), fires
their tails (SARESET) and releases their drains (SADRAIN), each edge waiting for the one
before. Once the drains are released the read ends with the loads off, PRE on and RWL falling. In a margin read (MRG) a
10 kohm res_high_po reference is put in series with the side that must stay intact, so a
blown fuse must exceed it to read right.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V logic and read supply, ground |
| FSOURCE | supply | 4.2 V while programming, driven to 0 V for a read |
| IBIAS | input | bias reference: 1 uA from a source with compliance to VDD, such as a PMOS mirror, with at most 10 fF on the pin, source and wire together. The pin's charge enters the bias at each read start, so a larger capacitance fails the intact-fuse peak and the read energy rows. |
| RD | input | read request and read-enable pulse |
| SAENb | input | sense fire, falling edge, must be high when RD rises |
| MRG | input | margin read |
| PGM | input | program pulse, inhibited while RD is high |
| A[2:0], DIN | input | bit to program and its value; in a margin read DIN is the value verified |
| DOUT[7:0] | output | read data, held until the next SAENb fall |
| FSHI | output | FSOURCE is above VDD: reads are blocked; a sequencer must see it low before a verify read |

Datasheet read timing (benches/hesfuse_timing.inc), which every bench keeps:

| Parameter | Value | Rule |
|---|---|---|
| t_SAE | 90 ns | SAENb falls this long after RD rises; at least 1.2 times the shortest working t_SAE at the worst corner |
| t_RD | 135 ns | RD high; SAENb rises with RD's fall |
| t_RD,low | 110 ns | RD low between reads, 1.2 times the longest recovery (`make recovery`) |
| t_mode,setup | 10 ns | MRG and DIN steady before RD rises |
| t_mode,hold | 10 ns | MRG and DIN steady after RD falls; covers RWL's fall below 0.5 V with a programmed word (row mode_hold_cover). With blank bits at ss and fs, 105 C it does not. |

## Results

Run H, the whole `.ci/run` on a clean clone of commit e423182 under `taskset -c 0,1` with
nothing else running (2026-12-24, 4,760 s, 9,110 CPU-s), ended SIGNOFF PASS for both
configurations and gave every transistor row the same figure as run G; the model row and the
sequencer's slack changed (below). doc/schematic.rst sets every row on the schematic beside
run H. Every other figure below is from run G, the whole `.ci/run` on a clean clone of commit 84b7f3f
(2026-12-24, 04:00 to 04:40 UTC, 2,371 s on 8 cores, 15,210 CPU-s), which ended SIGNOFF
PASS for hesfuse_core and for hesfuse. The blocks are simulated at transistor level in
ngspice 45, the drawn hesfuse_colpair from its extraction (capacitance only) and the other
blocks from their schematics with estimated wire loads, with the fuse bench model. Each
value is the worst over the corners and temperatures that the row names; a CI run writes
every row at every corner to build/signoff/hesfuse/spec/table.md, and the datasheet
(doc/datasheet.rst) gives minimum, typical and maximum.

| Row | Limit | Value | Where | Source |
|---|---|---|---|---|
| core_read (core.errors, hesfuse_core) | 0 | 0 | tt, ss, ff, sf, fs | run G, extracted core |
| function_typical, function_corners (macro.errors) | 0 | 0 | tt, ss, ff, sf, fs | run G, extracted core |
| trip_normal (worst bit, nominal) | at most 2.5 kohm | 0.16 kohm | ff | run G, extracted core |
| trip_normal_3sigma (mean + 3 sigma) | at most 2.5 kohm | 1.45 kohm | ff, 16 samples | run G, extracted core |
| trip_margin_low (nominal) | at least 6 kohm | 7.62 kohm | sf | run G, extracted core |
| trip_margin_high (nominal) | at most 16 kohm | 11.76 kohm | fs | run G, extracted core |
| trip_margin_low_3sigma (mean - 3 sigma) | at least 6 kohm | 6.56 kohm | sf, 16 samples | run G, extracted core |
| trip_margin_high_3sigma (mean + 3 sigma) | at most 16 kohm | 13.11 kohm | fs, 16 samples | run G, extracted core |
| access_time | at most 250 ns | 84.4 ns | sf, -40 C | run G, extracted core |
| sense_edge (shortest working t_SAE) | at most 75 ns | 70.1 ns | ss, 105 C | run G, extracted core |
| read_peak_fuse_current | at most 20 uA | 16.6 uA | ff, -40 C | run G, extracted core |
| program_current | at least 25 mA | 29.4 mA | fs, 105 C | run G, schematic |
| program_unselected_current | at most 10 uA | 1.02 uA | ff, -40 C | run G, schematic |
| standby_current | at most 100 nA | 7.42 nA | tt | run G, extracted core |
| standby_current_stretch | at most 10 nA | 7.42 nA | tt | run G, extracted core |
| read_energy | at most 40 pJ | 35.9 pJ | tt | run G, extracted core |
| startup_fuse_current | at most 10 uA | 0.83 uA | ff, -40 C | run G, extracted core |
| startup_vpp | at most 50 mV | 0.74 mV | sf, 105 C | run G, extracted core |
| mode_hold_cover (RWL low to RD fall) | at least -10 ns | -5.7 ns | ss, 105 C | run G, read path with extracted core |
| trip_normal_stretch (mean + 3 sigma) | at most 1.5 kohm | 1.45 kohm | ff, 16 samples | run G, extracted core |
| model_trip (model against transistors, margin trip) | at most 10% | 8.3% | ss | run H, model and extracted core |
| sequencer_bench (seq_bench.failures) | 0 | 0 | | run G, Icarus, RTL and model |
| sequencer_reset (seq_reset.unknown_outputs) | 0 | 0 | | run G, Icarus, RTL |
| sequencer_reset_holds (seq_reset.reset_misses) | 0 | 0 | | run G, Icarus, RTL |
| sequencer_slack (seq_flow.worst_slack_ns) | at least 0 ns | 0.099 ns | hold, fast corner | run H, routed |
| sequencer_route (seq_flow.route_violations) | 0 | 0 | | run G, routed |

The four planted faults are caught: the bias switch by standby_current, the layout slip
by core_read, the copied reference select in hesfuse_ctrl by model_trip, and the retry that
never retries by sequencer_bench.

The model bench (doc/model.rst) makes the model's parameters from block runs at each corner
and compares its margin trip with a transistor search on the read path, whose last bracket is
1.36%: in run H 2.5% at tt, 8.3% at ss, 0.8% at ff, 4.7% at sf and 2.6% at fs (run G, with a
5% bracket, gave 2.6, 6.0, 2.6, 9.1 and 4.4%). At ss and sf the word line is still rising at the
sense edge and the sense lines have not settled, which the model does not carry. The
sequencer runs from a 50 MHz clock, and its read counters meet benches/hesfuse_timing.inc at
that clock with 10% to spare (doc/sequencer.rst). The flow places and routes it on
sky130hd and times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners with a 5% derate and the flow's own extraction: worst setup slack 4.39 ns slow and
4.81 ns fast, worst hold slack 0.33 ns slow and 0.099 ns fast (run H), no routing violation, 661
cells in 11,842 um2. ``make yield`` (doc/yield.rst) gives the model's trip distributions over
10,000 draws a corner.

The drawn core is 63.3 x 76.6 um (4,849 um2) for two columns, DRC clean in the kit's
KLayout deck and in Magic, and LVS-matched by netgen. Its plot is doc/hesfuse_colpair.png.

The trip search keeps a resolution of 5.0% in the normal search (112 ohm to 2.5 kohm) and
3.7% in the margin searches (5.5 to 17.5 kohm), and every figure is the end of its last
bracket on the side of the row's limit. A trip outside its search, or a read that did not
start from the idle state, fails the run. The 3-sigma figures are set by mismatch in the
sense amplifiers and, for the margin trip, in the load mirrors (doc/offset.rst). Targets
tighter than the locked limits that are not met (margin trip 7 to 15 kohm at 3 sigma, read
energy 32 pJ, the CI budget) are listed in signoff/pending with their figures.

`.ci/run` prints the simulation time of every bench, summed over its runs. In run H, on two
cores, the trip bench took 5,377 s (85 runs), the macro bench 1,040, the model bench 342 and 590
with its fault, program 526, access 417, the sequencer's flow 305, fusepeak 293, startup 178,
power 42 with its fault, the sequencer benches 51 and the drawn core's configuration 98. The
whole run took 9,110 CPU-s and 79 minutes, above the 9,000 CPU-s and 75 minutes that a 2-core
CI machine allows (signoff/pending). A trip run is 17 reads of about 2 s each and some 12 s of
netlist expansion, most of it the kit's binned models copied into each of the read path's kit
devices. The access and macro benches run without device bypass, which gave false operating
points at ff, -40 C.

## Building and testing

The project needs ngspice 45, Python 3 with numpy and pytest (and matplotlib for `make plots`),
a Python with KLayout's module ($PYTHON_EXE), Magic and netgen, Icarus Verilog, OpenROAD with
Yosys and the OpenROAD flow scripts under $FLOW_HOME, the sky130A PDK under $PDK_ROOT, and the `signoff`
command, which is the project's sign-off. Only SIGNOFF PASS,
the last line of `signoff run`, is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make macro` | programs 0xA5 bit by bit and reads it back at the typical corner, printing the bytes |
| `make test` | the test command that CI runs: pytest, the model's own testbenches (`make model-test`), then the drawn core's layout and `signoff run` whole on signoff/hesfuse_core.toml and on signoff/hesfuse.toml |
| `make layout` | draws build/gds/hesfuse_colpair.gds with layout/hesfuse_colpair.py ($PYTHON_EXE, which has KLayout's module) |
| `make trip CORNER=ss` | one bench at one corner (also access, fusepeak, program, power, startup) |
| `make crossings`, `make mismatch`, `make bias-range` | records outside CI: every bench at the corner crossings, 48 trip samples at ff and sf, fusepeak and trip at both ends of IBIAS |
| `make schematic RUN=path` | every bench of the macro at every corner on the schematic, and a table of each row beside the extracted run in RUN (build/schematic/compare.md) |
| `make recovery` | how long the read path takes after RD falls to be back at idle, at ss and fs and at IBIAS 0.8 uA, which sets t_RD,low |
| `make yield RUN=path` | the model's trip figures over 10,000 offset and ratio draws a corner, with the sigmas of the trip samples and the model parameters of the run in RUN (default build/signoff/hesfuse), into build/yield/ |
| `make yield-plot LABEL="run name"` | the histograms of the last `make yield`, doc/trip_yield.png |
| `make decks`, `make cases` | rewrite the generated decks with the model's and the sequencer's read timing, and the trip record test cases |
| `make sequencer`, `make flow` | the sequencer's Icarus testbench around the model and its reset test; the sequencer through the stock OpenROAD flow (build/flow), printing its worst slack and route violations |
| `make noise` | the sense amplifier's noise at tt from `.noise` (benches/noise.toml), an estimate |
| `make plots VALUES=path/to/values.csv LABEL="run name"` | the datasheet's trip and program plots from a sign-off run, written into doc/ |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, sizes with their reasons |
| models/ | the fuse bench model (the kit has no fuse device) |
| layout/ | the klayout.db script that draws hesfuse_colpair |
| benches/ | ngspice decks, the macro harness, the read-path include and the datasheet timing include; macro.sp, trip.sp and program.sp are written by the make_*.py beside them, and the read timing of the model and the sequencer (hesfuse_timing_model.svh, hesfuse_timing_sequencer.svh) by make_timing.py from the timing include; model_bench.py, the model bench; crossings.toml for `make crossings` and noise.toml for `make noise` |
| model/ | the real-number model of the macro and its Icarus testbenches |
| measure/ | the trip extractor, the model bench's measurements, the spread of the trip bench's mismatch samples, the model's yield report and the datasheet plots |
| tests/ | pytest tests, their cases, the planted faults and the sequencer's testbenches (tests/sequencer/) |
| rtl/ | the program-and-verify sequencer, hesfuse_sequencer.sv |
| flow/ | the sequencer's flow configuration, constraints and script |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| doc/ | the datasheet with its plots, the model and its bench, the sequencer's design, the design review, the design failures, the offset breakdown, the corner crossings and a plot of the drawn core |
