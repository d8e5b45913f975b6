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

The table below gives the main figures. Every figure comes from the schematic with estimated wire loads,
because no block is drawn yet. The runs are `signoff sim signoff/sokmix.toml carrier` and `... staircase` at
the four corners, and `... static --samples 0` at the four corners for the nominal static figures. The static
figures with mismatch come from the 30 samples per corner of a whole CI run (section 5).

| Figure | Typical | Worst corner | Limit | Run |
|---|---|---|---|---|
| Full-code output power | +0.65 dBm | +0.13 dBm (slow_hot) | at least -4 dBm | carrier |
| Carrier leakage at code 0 | -81.4 dBc | -77.3 dBc (slow_hot) | at most -40 dBc | carrier |
| Supply power at full code | 23.7 mW | | at most 18 mW (not met) | carrier |
| AM-PM over the staircase | 3.27° | 4.77° (slow_cold) | at most 8° (stretch 3°) | staircase |
| Amplitude error over the staircase | 0.80 LSB | 1.89 LSB (slow_hot) | at most 2 LSB | staircase |
| Static DNL, nominal | 0.010 LSB | 0.011 LSB (fast_cold) | at most 0.5 LSB | static, no mismatch |
| Static INL, nominal | 0.076 LSB | 0.126 LSB (slow_hot) | at most 1.0 LSB | static, no mismatch |
| Static DNL, 30 samples per corner | 0.06 to 0.23 LSB | 0.28 LSB (fast_cold) | at most 0.5 LSB | CI run of section 5 |
| Static INL, 30 samples per corner | 0.13 to 0.43 LSB | 0.51 LSB (slow_cold) | at most 1.0 LSB | CI run of section 5 |

The design checks of the review findings come from the same runs.

| Check | Typical | Other corners | Plan | Run |
|---|---|---|---|---|
| vbn drift over the Pout window (R1) | 0.028 mV | at most 0.079 mV | at most 1 mV | carrier |
| Least cascode margin over an LO cycle (R2) | 98 mV | -32 mV (slow_cold), -41 mV (slow_hot) | positive (not met) | carrier |
| Lowest crossing of gp and gn (R2) | 66.8% | 67.3 to 71.3% | at least 85% (not met) | carrier |
| Leakage phase at code 8 (R3) | 0.16° | at most 0.25° | | carrier |
| Phase at code 8 (R3) | 2.94° | 1.94 to 4.66° | | staircase |
| vddd minimum during the staircase (R4) | 1.189 V | 1.073 V (slow_cold and slow_hot) | | staircase |
| Spread of lo_p arrival over the steps (R4) | 0.22 ps | at most 0.17 ps | | staircase |
| Switch-gate 20 to 80% edge (R5) | 39.0 ps rise, 44.0 ps fall | 64.7 ps rise, 75.5 ps fall (slow_hot) | at most 60 ps at slow_hot (not met) | carrier |
| Code 128 entered from 255 and from 0 (R10) | -0.80 and +0.51 LSB | +0.04 and +1.89 LSB (slow_hot) | counted in the amplitude error | staircase |

At both ss corners the staircase bows by up to 1.4 LSB at mid codes, which is most of the amplitude
error there. No row of the whole circuit is judged on the extracted layout or the model yet.

The drawn core has its own configuration, signoff/core.toml, whose one row is judged on the extracted layout.

| Figure | Typical | Worst corner | Limit | Run |
|---|---|---|---|---|
| Group-current error, 30 samples per corner | 0.161 LSB | 0.197 LSB (fast_cold) | at most 0.5 LSB | `signoff run signoff/core.toml`, extracted |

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
| Icarus Verilog 13 | the decoder in co-simulation |
| IHP SG13G2 under `$PDK_ROOT` | devices, models and the kit's standard cells |
| Python 3 with venv | measurement scripts, sizing tables, the layout and tests (numpy, scipy, matplotlib, pytest, gdstk) |
| KLayout | the picture of the layout in doc/ (`make picture`) |

`make signoff` runs `signoff run` on each configuration in signoff/, `make sizing` writes the gm/ID and
inverter-delay tables to build/sizing/, and `make layout` writes the core's GDS to build/layout/.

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
| core | the drawn core: 256 unit sources (10 µm by 1.2 µm, each group of 16 common-centroid with 4 units in each quadrant, one ring of dummies) and the cascode and switch pair of each of the 20 cells; laid out by layout/core.py and simulated as extracted |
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
copy of the carrier run at typical with the extracted core, in which bias_gen and lo_buffer were fed through
their own 0 V probes; the drivers' share is the rest of vddd, and the bench's reference current is counted on
vdda as the carrier bench counts it.

POWER_TABLE

## 4 Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the core's schematic and the top sokmix.sp |
| layout/ | the gdstk script that draws the core, and the script that renders its picture |
| rtl/ | the registered decoder |
| benches/ | the static, carrier and staircase decks, the bench interface and the decoder's co-simulation glue |
| post/ | the measurement code that the benches run after ngspice (DFT, DNL and INL) |
| sizing/ | scripts that build the gm/ID and inverter-delay tables |
| signoff/ | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| tests/ | tests of the measurement code, and the code sequences in tests/cases/ |
| doc/ | the design review, the design notes and a picture of the core's layout |

## 5 Sign-off and CI

`.ci/run` installs what it uses, builds the decoder and the sizing tables, runs the tests, runs `signoff run`
on each configuration in signoff/, and prints signoff/pending. signoff/pending lists every row that is not met
yet, with its best figure, and every part of the specification that is not built yet.

The static bench sets the length of a CI run: 30 mismatch samples at each of four corners, each a DC sweep of
256 codes that takes about 1.5 to 5 CPU minutes. A whole run of `.ci/run` in a fresh clone with an empty HOME took 82 minutes on 8 cores and ended SIGNOFF OPEN, with every failing row on the pending list. It ran the four staircases, the four carriers and the 120 static samples. The aim of 30 minutes is not met, and
signoff/pending says so. The design notes explain where the static bench's time goes.

signoff/core.toml adds 120 runs of the core's own bench, about 10 to 25 s each, which took 16 minutes on
two cores of a busy machine.
