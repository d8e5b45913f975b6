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
comes from the whole CI run on commit 3aa5ac7 (section 5). The transistor benches simulate the whole circuit
with the core extracted from its layout (capacitance only) and every other block from its schematic. The static
rows take the worst of 30 mismatch samples per corner, and the model rows come from the real-number model fitted
at each corner from the extracted core. The group-current row is judged on the drawn core alone
(signoff/core.toml). The datasheet (doc/datasheet.rst) gives every corner, the supply power by block, the curves
and the design checks.

| Row | Typical | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Amplitude error over the staircase (function) | 0.78 LSB | 2.75 LSB (slow_hot), missed at slow_hot and slow_cold | at most 2 LSB | staircase |
| AM-PM over the staircase (ampm) | 6.16° | 6.30° (slow_cold) | at most 8° | staircase |
| AM-PM, stretch goal (ampm_stretch) | 6.16° | 6.30° (slow_cold), missed at every corner | at most 3° | staircase |
| Static DNL, 30 samples a corner (dnl) | 0.22 LSB | 0.27 LSB (slow_cold) | at most 0.5 LSB | static |
| Static INL, 30 samples a corner (inl) | 0.45 LSB | 0.54 LSB (slow_cold) | at most 1 LSB | static |
| Full-code output power (pout) | -0.88 dBm | -1.58 dBm (slow_hot) | at least -4 dBm | carrier |
| Carrier leakage at code 0 (carrier_leak) | -75.1 dBc | -70.3 dBc (slow_hot) | at most -40 dBc | carrier |
| Supply power at full code (supply_power) | 17.66 mW | judged at typical only | at most 18 mW | carrier |
| AM-AM INL of the model over 256 codes (amam_inl) | 0.87 LSB | 2.34 LSB (slow_hot), missed at slow_hot | at most 2 LSB | model |
| Model against the transistors at full code (model_agreement) | 0.009 dB | 0.014 dB (slow_hot) | at most 0.5 dB | model |
| Failures of the decoder's bench and reset test (logic_bench) | 0 | RTL, no corner | 0 | logic |
| Setup slack after routing (logic_setup_slack) | 3.445 ns | slow and fast Liberty, 5% derate | at least 0 | flow |
| Hold slack after routing (logic_hold_slack) | 0.106 ns | slow and fast Liberty, 5% derate | at least 0 | flow |
| Routing and antenna violations (logic_route) | 0 | | 0 | flow |
| Group-current error of the drawn core, 30 samples a corner (group_error) | 0.19 LSB | 0.24 LSB (fast_cold) | at most 0.5 LSB | core_groups |

Two rows are missed, both at the slow corners, and both stand in signoff/pending with their recorded attempts.
The switching redesign (design notes 7) put a lead on the rising switch gate, so the cascodes stay within their
margin, and made the charge compensation two-part, which took the memory of large steps at fast_cold from 3.7 to
0.95 LSB. What remains is a compression of the output that grows with its swing: the rising staircase bows by up
to +1.95 LSB at slow_hot, which sets both the amplitude error (2.75 LSB) and the model's AM-AM INL (2.34 LSB,
against 1.25 LSB before the redesign), and its quadrature part sets an AM-PM of up to 6.3°. The compression
grows with the gates' crossing, so the lead was kept shorter than the 82% crossing of the plan. The LO must stay
near 50% duty: at 45% or 55% duty at slow_hot Pout falls by 3.3 dB (design notes 7.5).

## 2 Getting started

The first command runs the main job: the staircase, carrier, static and model benches at the typical corner,
side by side on four cores, ending with one table of their figures and limits. In a fresh clone of commit
28af132, the first revision's circuit, it took 20 minutes and 34 CPU minutes on this project's 8-core machine
with nothing else running, the set-up of the Python environment included; its staircase now takes about 28 CPU
minutes, so it takes longer on this circuit. The second builds everything and passes the tests. Both set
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

A change lands only through a whole CI run. The run on commit 3aa5ac7 (section 5) spent, in CPU minutes of
ngspice a corner: the staircase 26 to 28, the model bench 9.2 to 9.7, the carrier 5.3 to 5.7, and the static
bench 43 to 153 for its 30 samples (1.4 to 5.1 CPU minutes a sample, with one fast_cold sample past 19). The
rows alone took about 570 CPU minutes, so a machine with 8 cores needs at least 71 minutes for them, a machine
with 4 cores at least 140, past the 120 minutes after which a CI run does not land. `make typical` was last
timed on the first revision's circuit (34 CPU minutes on commit 28af132) and was not timed again.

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

The CI run of the switching redesign, on commit 3aa5ac7, was a clean clone of `.ci/run` with an empty HOME and
the shared folder beside the clone, timed with `/usr/bin/time` on this project's 8-core machine. Three carrier
probes of design notes 7.5, about 5 CPU minutes each, shared the machine for about 15 minutes of its rows.
signoff/core.toml ended SIGNOFF PASS. The table gives the CPU minutes of ngspice in each bench of the whole
circuit, against the budget of the sokmix architecture, section 9.

| Bench | typical | slow_cold | slow_hot | fast_cold | Four corners | Budget |
|---|---|---|---|---|---|---|
| Staircase | 27.7 | 27.1 | 26.2 | 28.3 | 109.3 | at most 22 a corner, started first |
| Static, 30 samples a corner | 153.4 | 69.0 | 43.1 | 100.7 | 366.3 | at most 35 s a sample, 70 in all |
| Model, cells and reference | 9.3 | 9.4 | 9.2 | 9.7 | 37.6 | at most 8 a corner |
| Carrier | 5.7 | 5.4 | 5.3 | 5.6 | 22.0 | at most 6 a corner |
| Group currents of the drawn core, 30 samples a corner | 2.9 | 5.3 | 2.5 | 7.6 | 18.3 |  |

The static samples fall back to gmin stepping at 6 to 33 codes each in the samples read, with the new drivers and compensation,
against one or two before, so they took 1.4 to 5.1 CPU minutes a sample, and one sample at fast_cold (sample
24) took 27.6 CPU minutes with 74 fallbacks. The whole run took 98 minutes and
622 CPU minutes and exited with a failure: signoff/sokmix.toml ended SIGNOFF FAIL, with the function and AM-AM
INL rows open as listed and two of its three planted faults caught. The third, binary_bits_swapped, aims at the
AM-AM INL row, which fails at slow_hot without the fault, so signoff reported that it can catch nothing there;
signoff/pending now lists it as signoff asks, and that commit was not run through CI again. The budgets of 50
minutes and 320 CPU minutes are missed by far, and the static bench, the staircase and the model bench are each
over their budgets (listed as pending). Design notes 6.9 gives the history of the earlier timed runs, which took
40.8 to 52.2 minutes and 304 to 384 CPU minutes on the first revision's circuit.
