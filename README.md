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

The table below gives the main figures of the whole circuit. They come from one whole CI run (`.ci/run` in a
fresh clone, section 5), in which the core is simulated as extracted from its layout (capacitance only) and
every other block from its schematic. The static figures are the worst of 30 mismatch samples per corner.

| Figure | Typical | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Full-code output power | -0.25 dBm | -0.84 dBm (slow_hot) | at least -4 dBm | carrier |
| Carrier leakage at code 0 | -61.2 dBc | -61.2 dBc (typical) | at most -40 dBc | carrier |
| Supply power at full code | 17.79 mW | | at most 18 mW | carrier |
| AM-PM over the staircase | 3.70° | 3.70° (typical) | at most 8° (stretch 3°, missed at typical, slow_cold and fast_cold) | staircase |
| Amplitude error over the staircase | 0.64 LSB | 3.70 LSB (fast_cold) | at most 2 LSB (not met at slow_hot and fast_cold) | staircase |
| Static DNL, 30 samples per corner | 0.29 LSB | 0.36 LSB (fast_cold) | at most 0.5 LSB | static |
| Static INL, 30 samples per corner | 0.30 LSB | 0.35 LSB (slow_cold) | at most 1.0 LSB | static |

The amplitude error is 0.64, 1.91, 2.34 and 3.70 LSB at typical, slow_cold, slow_hot and fast_cold. At
fast_cold it comes from the memory of large code steps: full code entered from 0 reads -3.70 LSB. The charge
compensation carries overlap charge that scales with vddd, so it over-compensates at 1.32 V and falls short
at 1.08 V (design notes 1.21). At slow_hot the rising staircase bows by up to 1.95 LSB at mid codes, and code
128 entered from 0 reads +2.34 LSB on top of it. The row is listed in signoff/pending.

The design checks of the review findings come from the same runs.

| Check | Typical | Other corners | Plan | Bench |
|---|---|---|---|---|
| vbn drift over the Pout window (R1) | 0.005 mV | at most 0.132 mV | at most 1 mV | carrier |
| Least cascode margin over an LO cycle (R2) | +41 mV | -94 mV (slow_cold), -127 mV (slow_hot), +247 mV (fast_cold) | positive (not met) | carrier |
| Lowest crossing of gp and gn (R2) | 50.0% | 47.5 to 50.6% | at least 85% (not met) | carrier |
| Leakage phase at code 8 (R3) | 1.59° | at most 1.48° | | carrier |
| Phase at code 8 (R3) | 3.60° | 2.19 to 3.14° | | staircase |
| vddd minimum during the staircase (R4) | 1.192 V | 1.075 V (slow_cold and slow_hot) | | staircase |
| Spread of lo_p arrival over the steps (R4) | 0.17 ps | at most 0.51 ps | | staircase |
| Switch-gate 20 to 80% edge (R5) | 65.6 ps rise, 58.8 ps fall | 105.1 ps rise, 96.1 ps fall (slow_hot) | at most 60 ps at slow_hot (not met) | carrier |
| Largest drain-gate and drain-source voltage of a switch (R16) | 1.30 and 1.29 V | 1.48 and 1.46 V (fast_cold) | at most 1.65 V, the kit's rating | carrier |
| Code 128 entered from 255 and from 0 (R10) | -0.64 and +0.45 LSB | +0.68 and +2.34 LSB (slow_hot), +1.91 and +1.85 LSB (slow_cold) | counted in the amplitude error | staircase |
| Full code entered from 0 (R13) | +0.08 LSB | -3.70 LSB (fast_cold), +1.96 LSB (slow_hot) | counted in the amplitude error | staircase |

The static rows were also run once with 300 mismatch samples at slow_cold, the corner with the widest
mismatch (`make static300`, extracted core). No sample failed either row.

| Figure | Worst of 300 samples | Standard deviation over the samples | Limit |
|---|---|---|---|
| Static DNL | 0.432 LSB (sample 251) | 0.054 LSB | at most 0.5 LSB |
| Static INL | 0.591 LSB (sample 133) | 0.083 LSB | at most 1.0 LSB |

That run took 49 minutes on 8 cores, 77 CPU seconds a sample on average.

The drawn core has its own configuration, signoff/core.toml, whose one row is judged on the extracted layout.
The same CI run ended SIGNOFF PASS on it: no DRC error, an LVS match (125 devices and 85 nets once netgen has
merged parallel devices), and the planted layout fault caught.

| Figure | Worst corner | Limit | Run |
|---|---|---|---|
| Group-current error, 30 samples per corner | 0.214 LSB (fast_cold) | at most 0.5 LSB | `signoff run signoff/core.toml`, extracted |

The real-number model is fitted at each corner by the model bench from one transient of the whole circuit
with the extracted core, and its 256-code sweep runs in Icarus. The table gives its figures from the same CI
run. The datasheet (doc/datasheet.rst) gives every row at every corner, the model's equation and its curves.

| Figure | Typical | Worst corner | Limit | Bench |
|---|---|---|---|---|
| AM-AM INL over all 256 codes, model | 0.40 LSB | 1.94 LSB (fast_cold) | at most 2 LSB | model |
| Model against the transistors at full code | 0.022 dB | 0.032 dB (slow_hot) | at most 0.5 dB | model |
| Model against the transistors at codes 15, 127 and 240 | 0.16 LSB | 0.35 LSB (slow_hot) | | model |

At fast_cold the model's codes carry the bias memory of their rising steps, and its AM-AM INL is met only
within the spread of the compression fit (design notes 4.4).

The decoder's self-checking bench and reset test run on the RTL through the model with equal unit cells, at
150 MHz, and the decoder goes through the kit's OpenROAD flow. The table gives their figures from the same CI
run.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Failures of the self-checking bench and the reset test | 0 | at most 0 | logic |
| Setup slack after routing, slow and fast Liberty, 5% derate | 3.445 ns | at least 0 | flow |
| Hold slack after routing, slow and fast Liberty, 5% derate | 0.106 ns | at least 0 | flow |
| Routing and antenna violations | 0 | at most 0 | flow |

## 2 Getting started

The first command runs the main job, the whole circuit at the typical corner through the static, carrier and
staircase benches, and prints their figures. The second builds everything and passes the tests. Both set up
the Python environment themselves.

```
make typical
make test
```

The project needs these tools on the machine:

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
inverter-delay tables to build/sizing/, `make layout` writes the core's GDS to build/layout/, and `make flow`
takes the decoder through the kit's OpenROAD flow into build/flow/.

## 3 Design

The unit current is 20 µA, so full scale is 255 units, 5.1 mA, into two rppd loads of 50 Ω. It was 25 µA in
the first cut; the lower current pays for the supply power with part of the Pout margin, and it shrinks the
output swing, the switches and their drivers together. The blocks below are each one subcircuit in circuits/,
and sokmix.sp joins them with 51 pF of MIM decoupling on each supply and estimated wire loads on the nets
outside the drawn core.

| Block | Function |
|---|---|
| bias_gen | wide-swing cascode bias from the 100 µA reference; vbn from a 20-unit diode branch (0.4 mA) and vcas from a replica diode (0.1 mA), each with 10 pF of MIM |
| lo_buffer | two chains of three inverters with cross-coupled alignment on the first two stages, from lo_in_p and lo_in_n to the 20 drivers |
| cell_driver | one gated stage per phase, gp = NOR(lo_n, bit_n) and gn = NOR(lo_p, bit_n), whose input is the LO itself, so the LO load does not depend on the code; a small NMOS capacitor on the opposite phase cancels the LO's overlap kick on the gates of off cells |
| core | the drawn core: 256 unit sources (10 µm by 1.2 µm, each group of 16 common-centroid with 4 units in each quadrant, one ring of dummies) and the cascode and switch pair of each of the 20 cells, in fingers of two units (cascode) and four units (switch); laid out by layout/core.py and simulated as extracted |
| charge_comp | compensation channels driven by the inverted bit, which absorb the charge that a cell returns to vbn and vcas when it turns on |
| load_pair | two rppd resistors of 50 Ω from vdda |
| decoder | registered binary-to-thermometer decoder in SystemVerilog; the binary bits are registered on the same edge |

The charge compensation is what lets the array switch whole cells off. An off cell carries no current, so its
units and cascode sit in triode, and turning it on returns their channel charge onto the bias lines. Without
compensation a step from code 0 to 128 left the output 7.3 LSB high in the window where the staircase
measures it. Each switching cell therefore drives, from its inverted bit, NMOS channels sized at a fixed share
of its own unit and cascode area, which form as the cell turns on and take up about the same charge. Part of
that charge is overlap charge, which scales with vddd, so the balance does not hold over the corners (design
notes 1.21).

The table below gives the supply power of each block at typical and full code. It comes from a diagnostic
copy of the carrier deck of an earlier CI run (commit 16793f6, the same carrier figures as the run of section 5) at typical (extracted core), run to 24 ns, in which bias_gen and lo_buffer were fed through
their own 0 V probes; the drivers' share is the rest of vddd, and the bench's reference current is counted on
vdda as the carrier bench counts it.

| Block | Supply | Current | Power |
|---|---|---|---|
| Array and load pair | vdda | 5.29 mA | 6.35 mW |
| bias_gen | vdda | 0.56 mA | 0.67 mW |
| Reference current (bench, returned to vdda) | vdda | 0.10 mA | 0.12 mW |
| lo_buffer | vddd | 3.44 mA | 4.13 mW |
| Drivers, charge_comp and the bench's bit buffers | vddd | 5.43 mA | 6.52 mW |
| Total | | | 17.79 mW |

The LO buffer and the drivers take 10.65 mW, of which the switch gates and their wiring alone are about
3.2 mW (a block deck at typical). The rise of the gated stage passes two PMOS in series, so the LO drives about
twice the gate that an inverter would need, and the LO buffer is the largest single consumer (design notes
1.23). The total meets the specification's 18 mW with 0.21 mW to spare, short of the aim of 16.5 mW.

## 4 Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the core's schematic and the top sokmix.sp |
| layout/ | the gdstk script that draws the core, and the script that renders its picture |
| rtl/ | the registered decoder |
| model/ | the real-number SystemVerilog model of the output phasor |
| flow/ | the decoder's OpenROAD flow script, its configuration and its SDC |
| benches/ | the static, carrier and staircase decks, the model bench's two decks and its 256-code sweep, the bench interface, the decoder's co-simulation glue, and the decoder's self-checking bench and reset test in Icarus |
| post/ | the measurement code that the benches run after ngspice (DFT, DNL and INL), the model bench with its fit, and the runner of the decoder benches |
| sizing/ | scripts that build the gm/ID and inverter-delay tables |
| signoff/ | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| tests/ | tests of the measurement code, and the code sequences in tests/cases/ |
| doc/ | the datasheet with its curves and the script that draws them, the design review, the design notes and a picture of the core's layout |

## 5 Sign-off and CI

`.ci/run` installs what it uses, builds the decoder and the sizing tables, runs the tests, runs `signoff run`
on each configuration in signoff/, and prints signoff/pending. signoff/pending lists every row that is not met
yet, with its best figure, and the design checks that are not met.

The configurations run side by side: the whole circuit with half as many jobs again as there are cores, and
the drawn core's configuration on one core beside it. A whole run of `.ci/run` on commit ffa924c, in a fresh
clone with an empty HOME and the shared folder beside it, took 76 minutes on 8 cores and exited 0.
signoff/core.toml ended SIGNOFF PASS, and signoff/sokmix.toml ended SIGNOFF OPEN with every failing row on
the pending list and the four planted faults caught. The figures of sections 1 and 3 and of the datasheet
come from that run.

That is over the aim of at most 60 minutes, and the time is listed in signoff/pending. The rows of the
specification finished after 55 minutes. The four staircases run first and took 48 minutes of wall time each
while sharing the cores with the 120 static samples, and the carrier and model benches run last, in the order
of the locked rows. The model bench takes 15 to 17 CPU minutes a corner for its transient of 210
LO cycles, with the full-code reference run of 5 minutes beside it. The planted faults start only once every
row has finished, and the fault that moves a model figure reruns the model bench at all four corners, so the
last 21 minutes of the run are fault reruns. The rows of an earlier run with eight jobs (commit
7c7ea77) finished after 53 minutes, and that run was stopped in its fault reruns, which had two cores each
(design notes 4.5).
