=====================
sokmix design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand from the kit's model files and Liberty, and
reported only faults they could show. A second reading of the plan added findings R10 and R11, a review of
the first whole circuit at four corners added R12 to R18, and a review of the plan's second revision added R19
to R23. The table below gives each finding with its failing case, severity, the fix taken, and the run that
covers it. R19 to R22 set the crossing, edges, Pout floor and charge compensation of the switching redesign,
which is now built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 0 to 255 step returns about 1.1 pC of gate charge onto vbn from units leaving triode. With only
       the reference diode on vbn, τ is 7 to 25 ns and Pout reads up to 1.3 dB high.
     - high
     - vbn from a 32-unit diode branch (about 6.4 mS) with 10 pF of MIM, vcas at 2 mS or more, and three
       full-code samples before the Pout window.
     - carrier bench, vbn_drift_mv (at most 1 mV)
   * - R2
     - At slow_cold a switch-gate crossing at 70% of vddd pulls the tail below the array drain, so the
       cascode cuts off twice per LO cycle.
     - medium-high
     - Drivers with a fast rise and a slow fall, crossing at 85% of vddd or higher. The single-stage driver
       crossed at 47 to 51% with a negative margin at the ss corners; the lead driver of R19 crosses at 79 to
       81% there, and the margin stays within the limits of R19.
     - carrier bench, tail_margin_mv and gate_cross_pct
   * - R3
     - The code-0 phasor adds to every code. At -50 dBc it is 5.8° at code 8 in quadrature.
     - high
     - Leakage target of -62 dBc and an AM-PM allocation of 3° in total.
     - carrier bench, leak_deg; staircase bench, phase_code8_deg
   * - R4
     - vddd ripple and a code-dependent LO-tree load move the driver delay with the code, 5.6° to 13° at
       slow_hot.
     - medium
     - Constant-load gating: an off driver steers the LO edges into a matched dummy gate load.
     - staircase bench, vddd_min_v and lo_arrival_spread_ps at slow_hot and fast_cold
   * - R5
     - 40 ps switch-gate edges need about 9 mW of drivers, and the total passes 18 mW.
     - high
     - 60 ps edges at slow_hot, within the loss line. The single-stage driver gives 105 and 96 ps there
       (listed as pending) and 17.8 mW in all (R12).
     - carrier bench, power_mw at typical; gate_rise_ps and gate_fall_ps at slow_hot
   * - R6
     - A unit sized at 25 °C has σ(ΔI/I) of 2.5% at -40 °C, which gives a 12 to 23% chance of one failing
       DNL sample over 30 seeds.
     - medium
     - σ(ΔI/I) at most 1.9% at -40 °C, W·L at least 4 µm².
     - static bench, 30 samples at four corners; the 300-sample run at slow_cold (make static300, extracted
       core) read at most 0.432 LSB of DNL and 0.591 LSB of INL, with no sample failing
   * - R7
     - A compression fit through code 255 makes the model agreement row read its own fit residual.
     - medium
     - The fit leaves out code 255, and the model's code 255 is compared with a separate whole-circuit run
       through the decoder. A static circuit fault is fitted into the cell phasors, so a cascode at half
       width in bias_gen did not move the row (design notes 5.3), and the planted circuit fault moves
       amam_inl instead.
     - model bench, full_code_error_db (0.015 to 0.032 dB at the four corners, model bench runs on the
       extracted core); planted fault binary_bits_swapped (amam_inl 5.52 LSB at slow_hot)
   * - R8
     - Cell phasors taken from cell-alone runs count the code-0 leakage once per on cell.
     - medium-high
     - Each cell's phasor less the code-0 run, the code-0 phasor added once, the error printed as an
       absolute value.
     - model bench, check_error_lsb: codes 15, 127 and 240 of the same transient, left out of the fit, within
       0.18, 0.26, 0.33 and 0.16 LSB of the model at typical, slow_cold, slow_hot and fast_cold; test_model.py
       (leakage counted once)
   * - R9
     - Twenty cell-alone runs cost about 17.5 minutes a corner.
     - low
     - One model transient per corner, now of 202 LO cycles (code 0 for 3 cycles, each binary cell for 6,
       each thermometer cell and each code for 7; design notes 5.1 and 6.3 to 6.7), and the full-code
       reference run beside it. The model bench took 6.4 to 7.6 CPU minutes a corner in the two timed CI runs.
     - timed CI runs (README, section 5; design notes 6.9)
   * - R10
     - Bias memory: after a 0 to 255 step the residue on vbn makes code 128 read high when entered from 0
       and low when entered from 255. The rising staircase has nearly the same gain error at every step,
       which the end-point line removes, so it hides this.
     - medium
     - Each switching cell gets a charge_comp block whose compensation channels, driven by the inverted bit,
       absorb the charge that the cell returns to vbn and vcas. The staircase bench adds code 128 entered
       from 255 and from a settled code 0, and counts both in amam_error_lsb.
     - staircase bench, amam_jump_lsb
   * - R11
     - The extracted RF rows would leave out the cascodes, switches and their wiring. A 20 fF wire on each
       switch-gate net loads a binary cell's driver 42% more per unit than a thermometer cell's, about 9°
       at code 8.
     - medium
     - The drawn core is to hold the cascodes and switch pairs of all 20 cells with the sources, with gate,
       tail and output wiring, and its extracted netlist is to serve the carrier, staircase and model
       benches.
     - signoff/core.toml (DRC, LVS and the group-current row on the extracted core); the carrier, staircase
       and static benches run on the extracted core
   * - R12
     - The whole circuit drew 23.7 mW at typical and full code, because about 4.1 pF was charged from vddd
       every LO cycle: switch gates, driver stages, live and dummy chains on both LO phases, and the LO
       buffer.
     - high
     - A 20 µA unit (5.1 mA full scale) with 1.2 µm switches, one gated stage per phase on the LO itself
       with no dummy chain, and bias branches of 0.4 and 0.1 mA. 17.80 mW on the extracted core, which
       meets the row; the aim of 16.5 mW is not met (listed as pending).
     - carrier bench, power_mw at typical; the table of power by block in the datasheet, section 5
   * - R13
     - Bias memory: code 128 entered from 0 read +1.89 LSB at slow_hot, because the overlap share of the
       charge compensation scales with vddd and does not track over the corners. A polar transmitter sends
       codes in any order.
     - medium
     - The staircase adds full code entered from 0 and code 8 entered from full code, so the largest steps
       count in amam_error_lsb at every corner. A diagnostic deck found the overlap share to be 46% of the
       compensating charge. Three changes of the compensation and the vbn branch did not track over the
       corners and were dropped (design notes 2.21). Full code entered from 0 reads -3.70 LSB at fast_cold
       and code 128 entered from 0 +2.34 LSB at slow_hot (extracted core); the function row is listed as
       pending.
     - staircase bench, amam_error_lsb and its step table
   * - R14
     - Compression at the ss corners: the rising staircase bowed by up to 1.3 LSB at mid codes, with outp
       dipping to 0.61 V at slow_cold and full code.
     - medium
     - The 20 µA unit shrinks the swing by a fifth. With the single-stage driver the bow at slow_hot is
       1.95 LSB at mid codes on the extracted core, the larger part of the 2.34 LSB there. The slow edges and
       the crossing near 50% at ss let the tail dip at every crossing; the mechanism was not isolated with
       ideal sources (listed as pending).
     - staircase bench at slow_hot and slow_cold, step table
   * - R15
     - The drivers sat close to a cliff: at slow_cold with vddd at 1.02 V the gates stayed above 37%, and a
       45% LO duty with 50 ps edges at slow_hot cost 4.9 dB of Pout.
     - medium
     - The bench's LO duty is a parameter (lo_duty). With the single-stage driver the gates fall to 18.1%
       at 1.02 V, and Pout moves by 1.43 and 1.44 dB at 45% and 55% duty against the 0.5 dB allowed
       (listed as pending).
     - carrier bench with --at lo_duty=0.45,0.55 at slow_hot and --at vddd=1.02 at slow_cold (design notes
       2.24)
   * - R16
     - Pout at typical lay 1.5 dB above an ideal square wave of the DC current, and outp swung above vdda,
       with no cause on record; the model must carry it.
     - low
     - Explained by a run: the switches' channel current itself carries a fundamental 1.7 dB above the
       square wave, because the tail node holds back current at each crossing and releases it into the
       switch that has just turned on (design notes 2.20). The carrier bench prints the largest drain-gate
       and drain-source voltage of any switch and cascode, held against the 1.65 V of the kit's process
       specification (section 2.1).
     - carrier bench, switch_vdg_max_v and switch_vds_max_v at fast_cold
   * - R17
     - A static sample took 1.5 to 5 CPU minutes, most of it in gmin-stepping fallbacks, and the whole CI
       run took 82 minutes.
     - medium
     - The DC sweep runs in half steps with outp tied to vdda at each half step (design notes 2.22), and each
       bit that changes stops a quarter short of its new level at the half step (design notes 2.28). The
       core's cascodes and switches are drawn in fingers of two and four units, which halved the extracted
       devices (design notes 3.4). A static sample took 69 s of wall time on average in the CI run on commit
       16793f6. In the two timed runs of R23 it took 72 and 68 CPU seconds on average against the 35 s of
       the plan's second revision (listed as pending, design notes 6.2).
     - timed CI runs
   * - R18
     - Only the four locked corners were run; a block might stop working at a crossing of the ranges.
     - medium
     - The carrier bench ran once at five crossings (ff hot at 1.08 V, the passives against the
       transistors, vdda and vddd crossed). No block stopped working and no row was missed (design notes
       2.25).
     - carrier bench at the crossings, outside CI
   * - R19
     - A crossing of 65 to 80% of vddd breaks the cascode margin at slow_cold: the tail falls about
       (1 - x)·vddd - 74 mV at a crossing x, 300 mV at 65%, and a settled margin of +15 to +50 mV then
       reaches -150 to -225 mV, negative for about a third of the cycle.
     - high
     - A lead of the rising phase from a delay inverter in the LO buffer, and a settled margin of +64 mV at
       slow_cold (cascode 6 µm per unit, switch 1.0 µm). The crossing of 84% that the review asked for
       compressed the output more at slow_hot (model INL 2.89 against 2.34 LSB), so the lead was shortened to
       cross at 79% at slow_hot and 81% at slow_cold, where the margin stays at least 0 over 80% of each cycle
       and at least -50 mV at its worst; the 82% crossing and the +50 mV margin at the gate's top stand in
       signoff/pending (design notes 7.1, 7.2 and 7.4).
     - carrier bench, gate_cross_pct, tail_margin_mv, tail_margin_top_mv and tail_negative_pct at slow_cold
       and slow_hot
   * - R20
     - Fanout 3 does not give 55 ps edges at slow_hot, and edge asymmetry alone cannot make the crossing.
     - medium
     - The crossing comes from the lead, not from asymmetry. The kit's inverter in ngspice is slower than the
       slow Liberty (67 ps at fanout 2 and 101 ps at fanout 3 at slow_hot), so final stages of fanout 2.5,
       2.0 and 1.7 gave rises of 92, 79 and 71 ps on the block deck; the 60 ps edge stands in
       signoff/pending (design notes 7.1).
     - carrier bench, gate_rise_ps and gate_fall_ps at slow_hot, power_mw at typical
   * - R21
     - A Pout floor of -3.5 dBm cannot hold at fast_cold, where an ideal square wave gives -3.19 dBm and the
       edges and the output pole take 0.25 and 0.15 dB.
     - medium
     - The floor is -3.7 dBm with the losses booked. The redesign's Pout is -0.88 to -1.58 dBm over the corners,
       because the tails' charge still adds to the fundamental. The conducting output holds 360 to 389 fF with
       the bench's 50 fF against the 270 fF booked (listed as pending, design notes 7.2).
     - carrier bench, pout_dbm at fast_cold, and the extracted output capacitance per side
   * - R22
     - One compensating step sized from bias levels cannot follow the tail's charge, which scales with vddd
       less the switch's V_GS: it leaves +25% of the charge at slow_cold and -9% at fast_cold.
     - medium
     - Two parts per cell, channels stepped between 0 and the array-drain level and between 0 and a replica
       tail, from a 24-unit level branch. The share of the turn-on charge left over spans 0.6 points over the
       corners on vbn, against 18 with one step, and full code entered from 0 at fast_cold went from -4.2 to
       -0.95 LSB in the CI run on commit 3aa5ac7; the memory of 0.33 to 0.95 LSB stands in
       signoff/pending (design notes 7.3 and 7.4).
     - staircase bench, memory_lsb at slow_cold and fast_cold
   * - R23
     - The CI budget of the plan's second revision ignored its phases: the planted faults start only after
       the last row, and a model corner is one job, so the faults take at least 10 minutes whatever the
       cores; the rows' 240 CPU minutes take at least 30 minutes on 8 cores, and the run 46 to 60 minutes,
       not 45.
     - low to medium
     - Budgets by phase: build and extraction 3 minutes, rows 32 with the staircases started first and at
       most 22 CPU minutes a corner, faults 12; the model bench at most 8 and the carrier at most 6 CPU
       minutes a corner; the whole run at most 50 minutes and 320 CPU minutes on 8 cores. The staircase,
       carrier and model decks changed their solver settings and the model bench its segments (design
       notes 6.3 to 6.8); no circuit changed. Timed clean-clone runs on commits dd331c1 and 28af132: 48.7
       and 44.1 minutes, 363 and 327 CPU minutes; rows 40.0 and 36.9 minutes, faults 7.2 and 5.9; the
       static bench, at 72 and 68 CPU seconds a sample, keeps the rows and the CPU total over budget (listed
       as pending). Three later runs of the same benches took 336, 304 and 384 CPU minutes and 45.2, 40.8 and
       52.2 minutes, with rows of 37.9, 33.9 and 42.5 minutes.
     - two timed clean-clone CI runs (README, section 5; design notes 6.9)
