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
                   └──► source_array (16×16 units) ──► steer_cell ×20 ──► outp, outn
                                                       load_pair (2 × 50 Ω rppd to vdda)
```

## 1 Results

The table below gives the main figures of the first cut. Every figure comes from the schematic with
estimated wire loads (no block is drawn yet), from the run named beside it, made with `signoff sim` on this
configuration.

@@RESULTS@@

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
| Python 3 with venv | measurement scripts, sizing tables and tests (numpy, scipy, matplotlib, pytest) |

`make signoff` runs `signoff run` on each configuration in signoff/, and `make sizing` writes the gm/ID and
inverter-delay tables to build/sizing/.

## 3 Design

@@DESIGN@@

## 4 Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top sokmix.sp |
| rtl/ | the registered decoder |
| benches/ | the static, carrier and staircase decks, the bench interface and the decoder's co-simulation glue |
| post/ | the measurement code that the benches run after ngspice (DFT, DNL and INL) |
| sizing/ | scripts that build the gm/ID and inverter-delay tables |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the measurement code, and the code sequences in tests/cases/ |
| doc/ | the design review and the design notes |

## 5 Sign-off and CI

`.ci/run` installs what it uses, builds the decoder and the sizing tables, runs the tests, runs `signoff run`
on each configuration in signoff/, and prints signoff/pending. signoff/pending lists every row that is not met
yet, with its best figure, and every part of the specification that is not built yet.

@@CI@@
