# sokmix

sokmix is an 8-bit segmented current-steering mixing DAC on IHP SG13G2. It is the amplitude path of a
2.4 GHz digital polar transmitter: the amplitude code selects which of 20 steering cells are on, and each
on cell steers its current between two 50 Ω rppd loads at the LO rate, so the differential output is the
carrier scaled by the code. The top four bits drive 15 thermometer cells of 16 units, the low four bits drive
binary cells of 8, 4, 2 and 1 units, and a dummy cell of one unit completes the 16 × 16 array. Each switch
gate is the AND of its cell's bit with the LO, so an off cell carries no current.

```
 code[7:0] ──► decoder (registered) ──► therm[14:0], bin[3:0] ──┬──────────────────────┐
                                                                 │                      │
 lo_in_p/n ──► lo_buffer ──► lo_p, lo_n ──► cell_driver ×20 ──► gp, gn            charge_comp ×19
 iref ──────► bias_gen ──► vbn, vcas ─────────────────────────────┼──────────────────────┘
                   │                                              ▼
                   └──────────────► core (16×16 units, 20 cascodes and switch pairs) ──► outp, outn
                                    load_pair (2 × 50 Ω rppd to vdda)
```

## 1 Results

The table gives each row of the specification with its figure at typical and at its worst corner. Every figure
comes from the whole CI run on commit 28af132 (run 2 of section 5). The transistor benches simulate the whole
circuit with the core extracted from its layout (capacitance only) and every other block from its schematic. The
static rows take the worst of 30 mismatch samples per corner, and the model rows come from the real-number model
fitted at each corner from the extracted core. The group-current row is judged on the drawn core alone
(signoff/core.toml). The datasheet (doc/datasheet.rst) gives every corner, the supply power by block, the curves
and the design checks.

| Row | Typical | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Amplitude error over the staircase (function) | 0.63 LSB | 3.70 LSB (fast_cold), missed at slow_hot and fast_cold | at most 2 LSB | staircase |
| AM-PM over the staircase (ampm) | 3.72° | 3.72° (typical) | at most 8° | staircase |
| AM-PM, stretch goal (ampm_stretch) | 3.72° | 3.72° (typical), missed at typical, slow_cold and fast_cold | at most 3° | staircase |
| Static DNL, 30 samples a corner (dnl) | 0.29 LSB | 0.36 LSB (fast_cold) | at most 0.5 LSB | static |
| Static INL, 30 samples a corner (inl) | 0.30 LSB | 0.35 LSB (slow_cold) | at most 1 LSB | static |
| Full-code output power (pout) | -0.25 dBm | -0.85 dBm (slow_hot) | at least -4 dBm | carrier |
| Carrier leakage at code 0 (carrier_leak) | -61.2 dBc | -61.2 dBc (typical) | at most -40 dBc | carrier |
| Supply power at full code (supply_power) | 17.80 mW | judged at typical only | at most 18 mW | carrier |
| AM-AM INL of the model over 256 codes (amam_inl) | 0.43 LSB | 1.99 LSB (fast_cold) | at most 2 LSB | model |
| Model against the transistors at full code (model_agreement) | 0.023 dB | 0.036 dB (slow_hot) | at most 0.5 dB | model |
| Failures of the decoder's bench and reset test (logic_bench) | 0 | RTL, no corner | 0 | logic |
| Setup slack after routing (logic_setup_slack) | 3.445 ns | slow and fast Liberty, 5% derate | at least 0 | flow |
| Hold slack after routing (logic_hold_slack) | 0.106 ns | slow and fast Liberty, 5% derate | at least 0 | flow |
| Routing and antenna violations (logic_route) | 0 | | 0 | flow |
| Group-current error of the drawn core, 30 samples a corner (group_error) | 0.17 LSB | 0.21 LSB (fast_cold) | at most 0.5 LSB | core_groups |

The amplitude error is the one row missed: 2.34 LSB at slow_hot and 3.70 LSB at fast_cold (0.63 at
typical and 1.93 at slow_cold). At fast_cold full code entered from 0 reads 3.70 LSB low, because the
charge compensation carries overlap charge that scales with vddd and over-compensates at 1.32 V. At slow_hot
code 128 entered from 0 reads 2.34 LSB high, on a rising staircase that bows by up to 1.95 LSB at mid codes. The
row stands in signoff/pending with three recorded attempts (design notes 2.21), and the switching redesign
of the architecture's second revision is aimed at it. At fast_cold the model's AM-AM INL meets its row by
0.005 LSB, which is well inside the spread of its compression fit (design notes 5.4), so it is met only
within the accuracy of the model bench.

## 2 Getting started

The first command runs the main job: the staircase, carrier, static and model benches at the typical corner,
side by side on four cores, ending with one table of their figures and limits. In a fresh clone of commit
28af132 it took 20 minutes and 34 CPU minutes on this project's 8-core machine with nothing else running,
the set-up of the Python environment included. The second builds everything and passes the tests. Both set
up the Python environment themselves.

```
make typical
make test
```

The project must be checked out under a path in lower case, because ngspice lowers the case of the decoder's
co-simulation path. The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with OSDI and d_cosim | every bench |
| Icarus Verilog 13 | the decoder in co-simulation, the model's 256-code sweep and the decoder's testbenches |
| OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the decoder's place and route and its timing (`make flow`) |
| IHP SG13G2 under `$PDK_ROOT` | devices, models and the kit's standard cells |
| Python 3 with venv | measurement scripts, sizing tables, the layout and tests (numpy, scipy, matplotlib, pytest, gdstk) |
| KLayout, Magic and Netgen | the DRC, extraction and LVS of the core that `signoff` runs, and the picture of the layout in doc/ (`make picture`) |

`make signoff` runs `signoff run` on each configuration in signoff/, `make sizing` writes the gm/ID and
inverter-delay tables to build/sizing/, `make layout` writes the core's GDS to build/layout/, `make flow`
takes the decoder through the kit's OpenROAD flow into build/flow/, and `make static300` runs the static
bench with 300 mismatch samples at slow_cold.

### What a change costs

A change lands only through a whole CI run. Run 2 of section 5, on commit 28af132, took 327 CPU minutes, which
took 44.1 minutes on this project's 8 cores (runs 3 to 5 of the same work took 336, 304 and 384). On a machine
with fewer cores the same work takes at least its CPU minutes over the cores: at least 82 minutes on 4 cores,
inside the 120 minutes after which a CI run does not land, and at least 164 on 2, past them. One bench at one
corner costs, in CPU minutes of that run: the staircase 19.9 to 20.6, the model bench 6.4 to 7.1, the carrier
4.3 to 4.5, and a static sample 0.9 to 1.4 (30 samples a corner in CI). `make typical` took 34 CPU minutes.

## 3 Design

The unit current is 20 µA, so full scale is 255 units, 5.1 mA, into two rppd loads of 50 Ω. The blocks below
are each one subcircuit in circuits/, and sokmix.sp joins them with 51 pF of MIM decoupling on each supply and
estimated wire loads on the nets outside the drawn core. Design notes section 1 describes each block as built,
and the datasheet, section 5, gives the supply power of each.

| Block | Function |
|---|---|
| bias_gen | wide-swing cascode bias from the 100 µA reference; vbn from a 20-unit diode branch (0.4 mA) and vcas from a replica diode (0.1 mA), each with 10 pF of MIM |
| lo_buffer | two inverting stages per phase with cross-coupled alignment, and an output NAND that makes each LO phase the OR of itself and a copy one inverter later, so the rising switch gate leads the falling one |
| cell_driver | a gated NAND and a final inverter per slice and phase, gp = NOT NAND(bit, lo_p), in identical slices of 12.8 fF padded to whole slices, so every cell size has the same delay |
| core | the drawn core: 256 unit sources (10 µm by 1.2 µm, each group of 16 common-centroid with 4 units in each quadrant, one ring of dummies) and the cascode (6 µm by 0.2 µm a unit) and switch pair (1.0 µm by 0.13 µm a unit) of each of the 20 cells, in fingers of two units (cascode) and four units (switch); laid out by layout/core.py and simulated as extracted |
| charge_comp | compensation channels on vbn and vcas, stepped between vss and the levels of comp_levels as the cell switches, which absorb the charge that a cell returns to the bias lines when it turns on |
| comp_levels | a replica branch of 24 units (unit, cascode and switch at array density, gate at vddd) whose array drain and tail are the two levels of the compensation, each with 5 pF of MIM |
| load_pair | two rppd resistors of 50 Ω from vdda |
| decoder | registered binary-to-thermometer decoder in SystemVerilog; the binary bits are registered on the same edge |

The charge compensation is what lets the array switch whole cells off. An off cell carries no current, so its
units and cascode sit in triode, and turning it on returns their channel charge onto the bias lines. Without
compensation a step from code 0 to 128 left the output 7.3 LSB high in the window where the staircase measures
it (typical, schematic of an earlier circuit, design notes 2.4). The cell's charge has two parts, set by its
array drain (a bias level) and by its tail (vddd less the switch's V_GS), so each switching cell steps
compensating channels between vss and a replica of each level, and the balance follows the corners (design
notes 7.3).

## 4 Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the core's schematic and the top sokmix.sp |
| layout/ | the gdstk script that draws the core, and the script that renders its picture |
| rtl/ | the registered decoder |
| model/ | the real-number SystemVerilog model of the output phasor |
| flow/ | the decoder's OpenROAD flow script, its configuration and its SDC |
| benches/ | the static, carrier and staircase decks, the model bench's two decks and its 256-code sweep, the bench interface, the decoder's co-simulation glue, and the decoder's self-checking bench and reset test in Icarus |
| post/ | the measurement code that the benches run after ngspice (DFT, DNL and INL), the model bench with its fit, the runner of the decoder benches, the table of `make typical` and the CPU record of a CI run |
| sizing/ | scripts that build the gm/ID and inverter-delay tables |
| signoff/ | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| tests/ | tests of the measurement code, and the code sequences in tests/cases/ |
| doc/ | the datasheet with its curves and the script that draws them, the design review, the design notes and a picture of the core's layout |

## 5 Sign-off and CI

`.ci/run` installs what it uses, builds the decoder, the sizing tables and the core's GDS, runs `make test`,
runs `signoff run` on each configuration in signoff/, and prints the CPU time of every simulation, the wall
time of each phase and signoff/pending. signoff/pending lists every row that is not met yet, with its best
figure, and the design checks and budgets that are not met. The whole circuit's configuration runs with half
as many jobs again as there are cores, and the drawn core's configuration on one core beside it. signoff
starts the rows' runs in the order of the benches in signoff/sokmix.toml, so the four staircases start first,
and it starts the planted faults only once every row has finished, each with a third of the jobs.

Two clean-clone runs of `.ci/run` were timed with `/usr/bin/time`, each with an empty HOME and the shared
folder beside the clone, on this project's 8-core machine with nothing else running: the load average, read
through each run, was 11.7 on average in run 1 and 11.6 in run 2 (at most 16.8 and 16.6), the runs' own jobs.
Run 2 ran on a newly started machine of the same kind, where the same static samples took 5% less CPU time.
Both exited 0.
signoff/core.toml ended SIGNOFF PASS, and signoff/sokmix.toml ended SIGNOFF OPEN with only the function row
failing, as signoff/pending lists, and its three planted faults caught. Run 1 is on commit dd331c1, whose
staircase bench took steps of at most 4.5 ps; run 2 is on commit 28af132, with the 5 ps steps of design notes
6.8, and the figures of section 1 and of the datasheet come from run 2. Its values.csv matches run 1's to
the digit except for the staircase rows, which moved by at most 0.008 LSB and 0.020°.

The CPU time of each simulation comes from the CPU record that `.ci/run` keeps of every process in the project
and in signoff's copies of it. The table gives the CPU minutes of ngspice in each bench, run 1 / run 2, with
the budget of the sokmix architecture, section 9.

| Bench | typical | slow_cold | slow_hot | fast_cold | Four corners | Budget |
|---|---|---|---|---|---|---|
| Staircase | 24.3 / 20.5 | 23.6 / 19.9 | 23.6 / 20.6 | 23.3 / 20.3 | 94.8 / 81.2 | at most 22 a corner, started first |
| Static, 30 samples a corner | 29.4 / 25.8 | 39.1 / 38.9 | 30.7 / 29.8 | 45.5 / 42.3 | 144.7 / 136.8 | at most 35 s a sample, 70 in all |
| Static, CPU a sample | 59 s / 52 s | 78 s / 78 s | 61 s / 60 s | 91 s / 85 s | 72.4 s / 68.4 s on average | at most 35 s on average |
| Model, cells and reference | 7.6 / 7.0 | 7.6 / 7.1 | 7.1 / 6.4 | 7.6 / 6.7 | 29.9 / 27.1 | at most 8 a corner |
| Carrier | 4.5 / 4.5 | 4.5 / 4.5 | 4.5 / 4.5 | 4.6 / 4.3 | 18.2 / 17.7 | at most 6 a corner |
| Group currents of the drawn core, 30 samples a corner | 2.8 / 2.5 | 7.5 / 6.9 | 2.4 / 2.5 | 5.9 / 5.6 | 18.6 / 17.4 |  |
| Fault binary_bits_swapped (model rerun) | 7.8 / 6.2 | 7.7 / 6.1 | 7.1 / 6.0 | 7.8 / 6.5 | 30.4 / 24.8 |  |
| Fault cascode_on_vbn (carrier rerun) | 4.5 / 3.7 | 4.4 / 3.9 | 4.5 / 3.7 | 4.5 / 3.8 | 17.9 / 15.1 |  |
| All simulations | | | | | 354.6 / 320.0 | |

The phases are timed from the first and last process of each, and the whole run by `/usr/bin/time`.

| Phase | Run 1 | Run 2 | Budget |
|---|---|---|---|
| Build, extraction and tests, minutes of wall time to the first simulation of a row | 1.4 | 1.2 | at most 3 |
| Rows, minutes of wall time | 40.0 | 36.9 | at most 32 |
| Planted faults, minutes of wall time | 7.2 | 5.9 | at most 12 |
| Planted faults, CPU minutes | 49.0 | 40.3 | about 60 |
| Whole run, minutes of wall time | 48.7 | 44.1 | at most 50 |
| Whole run, CPU minutes | 363 | 327 | at most 320 |

Both runs met the wall time of 50 minutes, and neither met the 320 CPU minutes. The static samples took
72 and 68 CPU seconds on average against 35, so the rows took 40.0 and 36.9 minutes against 32 (design notes
6.2); both stand in signoff/pending as static_time and ci_time. The other budgets of each bench and phase were
met in run 2; in run 1 the staircase, with its 4.5 ps steps, took 23.3 to 24.3 CPU minutes a corner against
22. The CI run on commit ffa924c, before these changes, took 76 minutes and about 500 CPU minutes, and design
notes 6.9 gives the history.

Two more clean-clone runs, timed the same way on the same machine as run 2, checked the commits that
followed, which change only documents and deck comments; each exited 0 with the same verdicts and a
values.csv identical to run 2's. Run 3, on commit 3a72248, took 45.2 minutes and 336 CPU minutes (load
average 11.7, at most 16.7): rows 37.9 minutes, faults 5.7, the staircase 20.7 to 21.4 CPU minutes a corner
and the static samples 72 CPU seconds on average. Run 4, on commit b2e2c02 with `HOME` set empty, took 40.8
minutes and 304 CPU minutes (load average 11.7, at most 16.5): rows 33.9 minutes, faults 5.5, the staircase
18.0 to 19.0 CPU minutes a corner and the static samples 64 CPU seconds on average. The same work thus took
304 to 336 CPU minutes over runs 2 to 4, a spread of 10%, so a budget met by less than that is not met
reliably; run 4 alone met the 320 CPU minutes, and no run met the 32 minutes of the rows.

Run 5, on commit d12df3c (documents only), was the last check before its own figures were committed. It exited 0
with the same verdicts and a values.csv identical to run 2's, but took 52.2 minutes and 384 CPU minutes (load
average 11.5, at most 16.3, the run's own jobs): rows 42.5 minutes, faults 8.3, the staircase 22.5 to 23.2 CPU
minutes a corner, the model bench 8.2 to 8.5, the carrier 4.9 to 5.3 and the static samples 77 CPU seconds on
average. Most benches took 20 to 40% more CPU time than in run 4 for the same work (the typical static and
group-current samples about the same), so the machine ran slower, not the benches; it counted 320 s of steal
time since it started, under 2% of the run's CPU time. Run 5 missed the 50 minutes, and over runs 2 to 5 the
same work took 40.8 to 52.2 minutes and 304 to 384 CPU minutes, so on this machine neither the wall time nor the
CPU budget is met reliably.
