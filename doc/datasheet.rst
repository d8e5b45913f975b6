=================
sokmix datasheet
=================

1 Description
=============

sokmix is an 8-bit segmented current-steering mixing DAC on IHP SG13G2. It is the amplitude path of a 2.4 GHz
digital polar transmitter. The amplitude code is registered on a 150 MHz sample clock and selects which of 20
steering cells are on, and each on cell steers its share of the full-scale current between two 50 Ω rppd loads
at the LO rate. The differential output is therefore the carrier scaled by the code. The top four bits drive 15
thermometer cells of 16 units, the low four bits drive binary cells of 8, 4, 2 and 1 units, and a dummy cell of
one unit completes the 16 × 16 array of 20 µA units (5.1 mA at full scale). Each switch gate is the AND of its
cell's bit with the LO, so an off cell carries no current. There is no trim, and every figure is untrimmed.

The IP contains the registered binary-to-thermometer decoder, the wide-swing cascode bias generator, the LO
buffer, one gated driver and one charge-compensation block per cell, the drawn core (unit array, cascodes and
switch pairs) and the load pair. A real-number SystemVerilog model (section 8) covers all 256 codes.

2 Pins
======

The table lists the pins of the IP. The decoder and the analog top meet at therm[14:0] and bin[3:0], which are
internal.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - code[7:0]
     - input
     - amplitude code, registered on the rising edge of clk
   * - clk
     - input
     - sample clock, 150 MHz (LO/16), rising 100 ps after an LO rising edge
   * - rst_n
     - input
     - asynchronous reset, active low; clears every cell bit (code 0)
   * - lo_in_p, lo_in_n
     - input
     - complementary 2.4 GHz LO, 0 to vddd
   * - iref
     - input
     - 100 µA reference current into the pin, returned to vdda
   * - outp, outn
     - output
     - differential RF output across the internal 2 × 50 Ω rppd load pair to vdda
   * - vdda
     - supply
     - array, load pair and bias supply
   * - vddd
     - supply
     - LO buffer, drivers, charge compensation and decoder supply
   * - vss
     - ground
     - common ground

3 Operating conditions
======================

Every figure in this datasheet was taken under the conditions below. The four corners are those of the
sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Quantity
     - Value
   * - vdda and vddd
     - 1.08 to 1.32 V, each through 0.5 Ω and 0.2 nH in the benches
   * - Temperature
     - -40 to 105 °C
   * - LO
     - 2.4 GHz square waves, 25 ps edges (10 to 90%), 100 Ω source per side
   * - Sample clock
     - 150 MHz, 50 ps edges, 100 Ω source
   * - Code bits
     - from the decoder through a kit sg13g2_buf_2 each
   * - Reference current
     - 100 µA, source of 1 MΩ and 0.5 pF
   * - Next stage
     - 50 fF per output side
   * - typical
     - tt, 1.20 V, 25 °C
   * - slow_cold
     - ss, 1.08 V, -40 °C, worst-case resistors and capacitors
   * - slow_hot
     - ss, 1.08 V, 105 °C, best-case resistors, worst-case capacitors
   * - fast_cold
     - ff, 1.32 V, -40 °C, best-case resistors and capacitors

4 Specification rows
====================

The table gives every row of the specification with the worst figure at each corner and, in parentheses, its
margin to the limit (negative where the row is missed). It was written by doc/datasheet.py from the values of
the whole CI run on commit 28af132 (`.ci/run` in a fresh clone). The transistor benches simulate the whole
circuit with the core extracted from its layout (capacitance only) and every other block from its schematic.
The static rows are the worst of 30 mismatch samples per corner. The model rows come from the real-number model
fitted at each corner from the extracted core, the logic row from the RTL, and the slack and route rows from the
routed decoder, whose own flow times the slow and fast Liberty corners.

.. include:: datasheet_rows.rst

The function row is missed at slow_hot and fast_cold, and the AM-PM stretch goal at typical, slow_cold and
fast_cold. Section 11 gives the causes.

5 Supply power
==============

At typical and full code the IP draws 17.80 mW (carrier bench, CI run on commit 28af132, extracted core),
against the limit of 18 mW. The table splits it by block over the same window, the last full-code sample. The
split comes from a diagnostic copy of that run's carrier deck at typical, run outside signoff, in which
bias_gen and lo_buffer were fed through their own 0 V probes inside the top; its total equals the carrier
bench's. The drivers' share is the rest of vddd, and the bench's reference current is counted on vdda as the
carrier bench counts it.

.. list-table::
   :header-rows: 1
   :widths: 44 12 14 14

   * - Block
     - Supply
     - Current
     - Power
   * - Array and load pair
     - vdda
     - 5.29 mA
     - 6.35 mW
   * - bias_gen
     - vdda
     - 0.56 mA
     - 0.67 mW
   * - Reference current, returned to vdda
     - vdda
     - 0.10 mA
     - 0.12 mW
   * - lo_buffer
     - vddd
     - 3.45 mA
     - 4.14 mW
   * - Drivers, charge compensation and bit buffers
     - vddd
     - 5.43 mA
     - 6.52 mW
   * - Total
     -
     -
     - 17.80 mW

The LO buffer and the drivers take 10.66 mW. Charging the switch gates and their wiring alone takes about 3.3 mW
by estimate: the 1.5 fF per unit and 5 fF of stub per cell that the drivers are sized for, on each of the two
phases, is about 0.48 pF a phase, and 2 · C · V² · f at 1.2 V and 2.4 GHz gives 3.3 mW. The rise of the gated
stage passes two PMOS in series, so the LO drives about twice the gate that an inverter would need, and the LO
buffer is the largest single consumer (design notes 2.23). The total meets the 18 mW row with 0.20 mW to spare,
short of the project's aim of 16.5 mW, which is listed in signoff/pending.

The supply power at full code is 13.93, 13.99 and 21.24 mW at slow_cold, slow_hot and fast_cold. The
specification sets the limit at typical only.

6 Static performance
====================

Static DNL and INL are taken from one output side's DC current with the LO held high, over all 256 codes,
against the end-point line. The table gives the worst of 30 mismatch samples at each corner (static bench, CI
run on commit 28af132, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - DNL, LSB (limit 0.5)
     - 0.294
     - 0.351
     - 0.226
     - 0.359
   * - INL, LSB (limit 1.0)
     - 0.304
     - 0.353
     - 0.290
     - 0.346

A longer record of 300 samples at slow_cold (`make static300`, extracted core, run once on commit 16793f6, whose
circuits and static bench differ from commit 28af132 only in comments) read at most 0.432 LSB of DNL and 0.591
LSB of INL, and no sample failed either row.

The figure shows the DNL and INL of the sample whose worst figure stands closest to its limit in the same CI
run.

.. image:: static_worst.png
   :width: 60%

7 RF performance
================

The carrier bench holds full code for three samples and code 0 for two. Output power is the fundamental of
outp − outn across the corner's load pair, and leakage is the code-0 fundamental against the full-code one. The
table gives the figures at each corner (carrier bench, CI run on commit 28af132, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Output power at full code, dBm (limit -4)
     - -0.25
     - -0.12
     - -0.85
     - -0.71
   * - Carrier leakage at code 0, dBc (limit -40)
     - -61.2
     - -61.9
     - -61.8
     - -62.4
   * - Load pair, Ω
     - 100.0
     - 108.8
     - 91.5
     - 90.4

The staircase bench steps the code from 8 to 255 in 16 steps, one 16-cycle sample each, and reads the last 8
LO cycles of each sample. AM-PM is the largest phase of a step against code 255, and the amplitude error is the
largest distance of a step from the line through zero and code 255. After the staircase the bench enters code
128 from 255 and from a settled 0, and full code from 0, and these count in the amplitude error too. The table
gives them at each corner (staircase bench, CI run on commit 28af132, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - AM-PM, degrees (limit 8, stretch 3)
     - 3.72
     - 3.13
     - 2.18
     - 3.05
   * - Amplitude error, LSB (limit 2)
     - 0.63
     - 1.93
     - 2.34
     - 3.70
   * - Code 128 entered from 255, LSB
     - -0.63
     - +1.93
     - +0.69
     - -0.83
   * - Code 128 entered from 0, LSB
     - +0.45
     - +1.86
     - +2.34
     - -1.74
   * - Code 255 entered from 0, LSB
     - +0.08
     - -0.91
     - +1.96
     - -3.70

The two entries to code 128 differ by up to 1.65 LSB (slow_hot), which is the bias memory of the circuit. The
model of section 8 is static and carries none of it.

.. image:: staircase_steps.png
   :width: 90%

8 Real-number model
===================

model/sokmix_model.sv gives the output phasor of every code as

::

   out = L + C(|S|) · S,   C(x) = 1 + c1 · x + c2 · x²,   x = |S| / |S_full|

where L is the code-0 phasor, S is the sum of the phasors of the on cells and S_full that of all 19 switching
cells. The model is static. It carries no bias memory, so it gives one output per code whatever the code
before it (section 7 shows the memory of the transistors).

The model bench fits the parameters at each corner from the extracted core. One transient of 202 LO cycles holds
code 0 for 3 cycles, each binary cell alone for 6, each thermometer cell alone and ten codes for 7 each, and
reads the fundamental over the last 2 cycles of each. Each cell's phasor is its run alone less the code-0 run,
so the leakage is counted once, and the feedthrough of the cell's own switch gates, which changes as the cell
turns on, stays in its phasor. The compression is fitted from codes 32, 64, 96, 160, 192, 224 and 248, and codes
15, 127 and 240 stay out of the fit as a check. A separate whole-circuit run through the decoder holds code 255
for three samples, and the model's code 255 is compared with it. The 256-code sweep then runs in Icarus through
the decoder, and the AM-AM INL (end-point) and the full-code error come from that run. The table gives the
figures at each corner (model bench, CI run on commit 28af132, fitted from the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - AM-AM INL over 256 codes, LSB (limit 2)
     - 0.43
     - 1.52
     - 1.25
     - 1.99
   * - Full-code error against the transistors, dB (limit 0.5)
     - 0.023
     - 0.011
     - 0.036
     - 0.015
   * - Worst error at codes 15, 127 and 240, LSB
     - 0.18
     - 0.26
     - 0.33
     - 0.16
   * - AM-PM over codes 8 to 255, degrees
     - 4.42
     - 3.15
     - 2.15
     - 3.95

.. image:: model_amam_ampm.png
   :width: 90%

At fast_cold the codes of the model transient carry the bias memory of their rising steps, and the AM-AM INL
of 1.99 LSB depends on the order of the compression fit by more than its margin (section 11).

9 Decoder
=========

The decoder registers all 19 cell bits on the same rising edge, and the asynchronous reset clears them. Its
self-checking testbench runs every code, every thermometer carry, binary-only steps and full scale to zero and
back through the model with equal unit cells, where the expected output of each code is exact. The reset test
fails on any unknown output. Both ran in Icarus in the CI run on commit 28af132 with no failure.

The decoder goes through the kit's OpenROAD flow at the 150 MHz sample clock. The table gives its timing after
routing, with the slow and fast Liberty and a 5% derate (flow bench, CI run on commit 28af132).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow Liberty (1.08 V, 125 °C)
     - Fast Liberty (1.32 V, -40 °C)
   * - Setup slack
     - 3.445 ns
     - 4.064 ns
   * - Hold slack
     - 0.330 ns
     - 0.106 ns
   * - Routing and antenna violations
     - 0
     -

10 Layout and area
==================

The drawn core holds the 256 unit sources (each group of 16 common-centroid, with one ring of dummies) and the
cascode and switch pair of each of the 20 cells, with their tail, gate and output wiring. It measures 217.4 µm
by 119.2 µm (25,914 µm²), has no DRC error and matches its schematic in LVS (signoff/core.toml in the CI run on
commit 28af132). The routed decoder measures 95 µm by 95 µm. The bias generator, LO buffer, drivers, charge
compensation and load pair are not drawn yet, so the area of the whole IP is not known. Area is reported only.

.. image:: core_layout.png
   :width: 90%

11 Limits
=========

The amplitude error of the staircase exceeds the 2 LSB row at slow_hot (2.34 LSB) and fast_cold (3.70 LSB).
At fast_cold full code entered from 0 reads 3.70 LSB low, because the charge compensation carries overlap
charge that scales with vddd and over-compensates at 1.32 V. At slow_hot the rising staircase bows by up to
1.95 LSB at mid codes. The AM-PM stretch goal of 3° is missed at typical, slow_cold and fast_cold.

At fast_cold the same bias memory, with a time constant near 5.6 ns, reaches the codes of the model transient.
The model's AM-AM INL there is 1.99 LSB with the second-order compression, and a run of the earlier model
bench read 1.94, 1.09 and 1.49 LSB with a compression of second, first and third order. The row is met there
only within that spread.

The design checks below are not met, and each is listed in signoff/pending. The switch-gate edges at slow_hot
are 105 ps rising and 96 ps falling against the plan's 60 ps. The switch gates cross at 47 to 51% of vddd
rather than 85%, so the cascode margin dips to -94 mV at slow_cold and -127 mV at slow_hot over an LO cycle.
With the LO at 45% or 55% duty at slow_hot, Pout falls by 1.4 dB. At slow_cold with vddd at 1.02 V the switch
gates fall only to 18% of vddd.

The project must be checked out under a path in lower case, because ngspice lowers the case of the decoder's
co-simulation path.

12 Design checks
================

The plan's review findings set design checks beside the rows. No limit of the specification applies to them,
and the ones not met are listed in signoff/pending. The table gives their figures at typical and at the other
corners (carrier and staircase benches, CI run on commit 28af132, extracted core). The entries to code 128 and
to full code that findings R10 and R13 add are in the staircase table of section 7.

.. list-table::
   :header-rows: 1
   :widths: 30 16 26 14 14

   * - Check
     - typical
     - Other corners
     - Plan
     - Bench
   * - vbn drift over the Pout window (R1)
     - 0.0003 mV
     - at most 0.140 mV (slow_hot)
     - at most 1 mV
     - carrier
   * - Least cascode margin over an LO cycle (R2)
     - +41 mV
     - -95 mV (slow_cold), -127 mV (slow_hot), +247 mV (fast_cold)
     - positive (not met)
     - carrier
   * - Lowest crossing of gp and gn (R2)
     - 49.9%
     - 47.4 to 50.5%
     - at least 85% (not met)
     - carrier
   * - Switch gates' low and high level, share of vddd
     - -0.1 and 100.4%
     - 6.4 and 90.5% (slow_hot)
     -
     - carrier
   * - Largest phase that the code-0 leakage can give code 8 (R3)
     - 1.59°
     - at most 1.48°
     -
     - carrier
   * - Phase at code 8 (R3)
     - 3.61°
     - 2.18 to 3.13°
     -
     - staircase
   * - vddd minimum during the staircase (R4)
     - 1.192 V
     - 1.075 V (slow_cold and slow_hot)
     -
     - staircase
   * - Spread of the lo_p arrival over the steps (R4)
     - 0.17 ps
     - at most 0.51 ps (slow_hot)
     -
     - staircase
   * - Switch-gate 20 to 80% edges (R5)
     - 65.7 ps rise, 58.9 ps fall
     - 105.3 ps rise, 96.4 ps fall (slow_hot)
     - at most 60 ps at slow_hot (not met)
     - carrier
   * - Largest drain-gate and drain-source voltage of a switch (R16)
     - 1.30 and 1.29 V
     - 1.48 and 1.46 V (fast_cold)
     - at most 1.65 V, the kit's rating
     - carrier
