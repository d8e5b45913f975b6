=====================
sokmix design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand from the kit's model files and Liberty, and
reported only faults they could show. A second reading of the plan added findings R10 and R11. The table
below gives each finding with its failing case, severity, the fix taken, and the run that covers it.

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
     - Drivers with a fast rise and a slow fall, crossing at 85% of vddd or higher. The present driver
       crosses at 67 to 71%, and the margin is negative at the ss corners (listed as pending).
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
     - 60 ps edges at slow_hot, within the loss line. The present driver gives 65 and 76 ps there and
       23.7 mW in all (both listed as pending).
     - carrier bench, power_mw at typical; gate_rise_ps and gate_fall_ps at slow_hot
   * - R6
     - A unit sized at 25 °C has σ(ΔI/I) of 2.5% at -40 °C, which gives a 12 to 23% chance of one failing
       DNL sample over 30 seeds.
     - medium
     - σ(ΔI/I) at most 1.9% at -40 °C, W·L at least 4 µm².
     - static bench, 30 samples at four corners; a recorded 300-sample run at slow_cold
   * - R7
     - A compression fit through code 255 makes the model agreement row read its own fit residual.
     - medium
     - The fit leaves out code 255, which is compared with a separate whole-circuit run.
     - model bench and a planted circuit fault (not built yet)
   * - R8
     - Cell phasors taken from cell-alone runs count the code-0 leakage once per on cell.
     - medium-high
     - Each cell's phasor less the code-0 run, the code-0 phasor added once, the error printed as an
       absolute value.
     - model bench (not built yet)
   * - R9
     - Twenty cell-alone runs cost about 17.5 minutes a corner.
     - low
     - One model transient of at most 256 LO cycles per corner.
     - timed CI run (model bench not built yet)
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
     - layout stage (not built yet; listed as pending)
