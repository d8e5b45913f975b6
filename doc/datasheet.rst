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
the whole CI run on commit 3aa5ac7 (`.ci/run` in a fresh clone). The transistor benches simulate the whole
circuit with the core extracted from its layout (capacitance only) and every other block from its schematic.
The static rows are the worst of 30 mismatch samples per corner. The model rows come from the real-number model
fitted at each corner from the extracted core, the logic row from the RTL, and the slack and route rows from the
routed decoder, whose own flow times the slow and fast Liberty corners.

.. include:: datasheet_rows.rst

The function row is missed at slow_hot and slow_cold, the AM-AM INL row of the model at the slow corners, and
the AM-PM stretch goal at every corner. Section 11 gives the causes.

5 Supply power
==============

At typical and full code the IP draws 17.66 mW (carrier bench, CI run on commit 3aa5ac7, extracted core),
against the limit of 18 mW. The table splits it by block over the same window, the last full-code sample. The
split comes from a diagnostic copy of that run's carrier deck at typical, run outside signoff, in which
bias_gen, comp_levels and lo_buffer were fed through their own 0 V probes inside the top; its total equals the
carrier bench's. The drivers' share is the rest of vddd, and the bench's reference current is counted on vdda
as the carrier bench counts it.

.. list-table::
   :header-rows: 1
   :widths: 44 12 14 14

   * - Block
     - Supply
     - Current
     - Power
   * - Array and load pair
     - vdda
     - 5.30 mA
     - 6.35 mW
   * - bias_gen
     - vdda
     - 0.56 mA
     - 0.67 mW
   * - comp_levels
     - vdda
     - 0.49 mA
     - 0.59 mW
   * - Reference current, returned to vdda
     - vdda
     - 0.10 mA
     - 0.12 mW
   * - lo_buffer
     - vddd
     - 2.90 mA
     - 3.48 mW
   * - Drivers, charge compensation and bit buffers
     - vddd
     - 5.37 mA
     - 6.45 mW
   * - Total
     -
     -
     - 17.66 mW

vddd takes 9.93 mW against the 9.4 mW of the plan, and the whole 17.66 mW meets the 18 mW row with 0.34 mW to
spare, short of the project's aim of 16.5 mW, which is listed in signoff/pending. The drivers charge their
switch gates through a final inverter of fanout near 2.5, and the LO buffer drives the gated NANDs of all 20
drivers and the widened LO phases (design notes 7.1).

The supply power at full code is 13.88, 13.91 and 20.95 mW at slow_cold, slow_hot and fast_cold. The
specification sets the limit at typical only.

6 Static performance
====================

Static DNL and INL are taken from one output side's DC current with the LO held high, over all 256 codes,
against the end-point line. The table gives the worst of 30 mismatch samples at each corner (static bench, CI
run on commit 3aa5ac7, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - DNL, LSB (limit 0.5)
     - 0.219
     - 0.274
     - 0.188
     - 0.266
   * - INL, LSB (limit 1.0)
     - 0.454
     - 0.539
     - 0.434
     - 0.520

A longer record of 300 samples at slow_cold (`make static300`, extracted core, run once on commit 16793f6) read
at most 0.432 LSB of DNL and 0.591 LSB of INL, and no sample failed either row. That record was made on the
first revision's circuit, whose unit array is the same but whose drivers, cascodes, switches and compensation
differ, and it was not run again on this design.

The figure shows the DNL and INL of the sample whose worst figure stands closest to its limit in the same CI
run.

.. image:: static_worst.png
   :width: 60%

7 RF performance
================

The carrier bench holds full code for three samples and code 0 for two. Output power is the fundamental of
outp − outn across the corner's load pair, and leakage is the code-0 fundamental against the full-code one. The
table gives the figures at each corner (carrier bench, CI run on commit 3aa5ac7, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Output power at full code, dBm (limit -4)
     - -0.88
     - -0.89
     - -1.58
     - -1.32
   * - Carrier leakage at code 0, dBc (limit -40)
     - -75.1
     - -72.1
     - -70.3
     - -78.7
   * - Load pair, Ω
     - 100.0
     - 108.8
     - 91.5
     - 90.4

The staircase bench steps the code from 8 to 255 in 16 steps, one 16-cycle sample each, and reads the last 8
LO cycles of each sample. AM-PM is the largest phase of a step against code 255, and the amplitude error is the
largest distance of a step from the line through zero and code 255. After the staircase the bench enters code 8
from the staircase's full code, full code from a 0 held for two samples, and code 128 from 255 and from a
settled 0, and these count in the amplitude error too. The memory is the largest distance of such an entry from
the same code on the rising staircase (code 128 against the staircase interpolated between 123 and 140). The
table gives them at each corner (staircase bench, CI run on commit 3aa5ac7, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - AM-PM, degrees (limit 8, stretch 3)
     - 6.16
     - 6.30
     - 5.29
     - 3.59
   * - Amplitude error, LSB (limit 2)
     - 0.78
     - 2.33
     - 2.75
     - 1.52
   * - Largest error of the rising staircase, LSB
     - -0.78
     - +1.61
     - +1.95
     - -1.39
   * - Memory of the large steps, LSB
     - 0.33
     - 0.78
     - 0.84
     - 0.95
   * - Code 8 entered from 255, LSB
     - -0.13
     - +0.11
     - +0.06
     - -0.14
   * - Code 255 entered from a settled 0, LSB
     - -0.33
     - -0.63
     - +0.79
     - -0.95
   * - Code 128 entered from 255, LSB
     - -0.48
     - +2.33
     - +2.70
     - -1.42
   * - Code 128 entered from a settled 0, LSB
     - -0.61
     - +1.84
     - +2.75
     - -1.52

The rising staircase bows by up to +1.95 LSB at the slow corners and -1.39 LSB at fast_cold, a compression of
the output that grows with its swing, and code 128, which holds no binary cell, sits up to a further 0.8 LSB
from the staircase interpolated at it (design notes 7.4). The model of section 8 is static and carries no
memory.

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
figures at each corner (model bench, CI run on commit 3aa5ac7, fitted from the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - AM-AM INL over 256 codes, LSB (limit 2)
     - 0.87
     - 1.86
     - 2.34
     - 1.49
   * - Full-code error against the transistors, dB (limit 0.5)
     - 0.009
     - 0.004
     - 0.014
     - 0.012
   * - Worst error at codes 15, 127 and 240, LSB
     - 0.07
     - 0.41
     - 0.32
     - 0.06
   * - AM-PM over codes 8 to 255, degrees
     - 6.39
     - 6.85
     - 5.77
     - 3.88

.. image:: model_amam_ampm.png
   :width: 90%

The model's INL bows like the staircase (section 7): the codes deliver up to 2.1% less per code at full scale
than near code 64 at slow_hot, and the bow grows with the crossing of the switch gates (design notes 7.4).

9 Decoder
=========

The decoder registers all 19 cell bits on the same rising edge, and the asynchronous reset clears them. Its
self-checking testbench runs every code, every thermometer carry, binary-only steps and full scale to zero and
back through the model with equal unit cells, where the expected output of each code is exact. The reset test
fails on any unknown output. Both ran in Icarus in the CI run on commit 3aa5ac7 with no failure.

The decoder goes through the kit's OpenROAD flow at the 150 MHz sample clock. The table gives its timing after
routing, with the slow and fast Liberty and a 5% derate (flow bench, CI run on commit 3aa5ac7).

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
by 113.6 µm (24,697 µm²), has no DRC error and matches its schematic in LVS (signoff/core.toml in the CI run on
commit 3aa5ac7). The routed decoder measures 95 µm by 95 µm. The bias generator, LO buffer, drivers, charge
compensation with its levels and load pair are not drawn yet, so the area of the whole IP is not known. Area is reported only.

.. image:: core_layout.png
   :width: 90%

11 Limits
=========

The amplitude error of the staircase exceeds the 2 LSB row at slow_hot (2.75 LSB) and slow_cold (2.33 LSB). The
memory of large steps is within 0.33 to 0.95 LSB at every corner since the compensation has two parts. What
remains is a compression of the output that grows with its swing: at the slow corners the rising staircase bows
by up to +1.95 LSB and code 128 reads up to 0.8 LSB above it. The same compression sets the model's AM-AM INL,
which exceeds its 2 LSB row at slow_hot (2.34 LSB) and comes within 0.14 LSB of it at slow_cold (1.86 LSB), and
its quadrature part
sets the AM-PM of up to 6.3°, so the AM-PM stretch goal of 3° is missed at every corner. It grows with the
crossing of the switch gates (design notes 7.4).

The design checks below are not met, and each is listed in signoff/pending. The switch-gate edges at slow_hot
are 73 ps rising and 69 ps falling against the plan's 60 ps, and the gates cross at 79% of vddd there against
82%. The cascode margin stays within the plan's limits over the cycle but reaches only +32 mV with the gate at
its top at slow_cold, against +50 mV. With the LO at 45% or 55% duty at slow_hot Pout falls by 3.3 dB, to
-4.86 dBm, and at slow_cold with vddd at 1.02 V the switch gates stay above 90% of vddd and Pout falls to
-10.3 dBm, so the IP needs an LO closer to 50% duty than 45 to 55% and its supply within the specified range; the duty that it tolerates was not measured.

The project must be checked out under a path in lower case, because ngspice lowers the case of the decoder's
co-simulation path.

12 Design checks
================

The plan's review findings set design checks beside the rows. No limit of the specification applies to them,
and the ones not met are listed in signoff/pending. The table gives their figures at typical and at the other
corners (carrier and staircase benches, CI run on commit 3aa5ac7, extracted core). The entries of large steps
that findings R10, R13 and R22 add are in the staircase table of section 7.

.. list-table::
   :header-rows: 1
   :widths: 30 16 26 14 14

   * - Check
     - typical
     - Other corners
     - Plan
     - Bench
   * - vbn drift over the Pout window (R1)
     - 0.048 mV
     - at most 0.029 mV
     - at most 1 mV
     - carrier
   * - Least cascode margin over an LO cycle (R19)
     - +110 mV
     - +0.1 mV (slow_cold), -8.6 mV (slow_hot), +289 mV (fast_cold)
     - at least -50 mV
     - carrier
   * - Share of an LO cycle with a negative cascode margin (R19)
     - 0%
     - 0% (slow_cold), 17.2% (slow_hot), 0% (fast_cold)
     - at most 20%
     - carrier
   * - Cascode margin with a gate at its top (R19)
     - +170 mV
     - +31.8 mV (slow_cold), +24.6 mV (slow_hot), +346 mV (fast_cold)
     - at least +50 mV at slow_cold (not met)
     - carrier
   * - Largest swing of a tail over an LO cycle
     - 143 mV
     - 131 mV (slow_cold), 121 mV (slow_hot), 131 mV (fast_cold)
     -
     - carrier
   * - Lowest crossing of gp and gn (R19)
     - 71.8%
     - 81.1% (slow_cold), 79.2% (slow_hot), 71.2% (fast_cold)
     - at least 82% at the slow corners (not met)
     - carrier
   * - Switch gates' low and high level, share of vddd
     - -3.0 and 104.2%
     - 9.9 and 104.7% (slow_hot)
     -
     - carrier
   * - Switch-gate 20 to 80% edges (R20)
     - 45.8 ps rise, 41.3 ps fall
     - 73.4 ps rise, 69.3 ps fall (slow_hot)
     - at most 60 ps at slow_hot (not met)
     - carrier
   * - Largest phase that the code-0 leakage can give code 8 (R3)
     - 0.32°
     - at most 0.56°
     -
     - carrier
   * - Phase at code 8 (R3)
     - 6.16°
     - 3.59 to 6.30°
     -
     - staircase
   * - vddd minimum during the staircase (R4)
     - 1.192 V
     - 1.075 V (slow_cold and slow_hot)
     -
     - staircase
   * - Spread of the lo_p arrival over the steps (R4)
     - 0.49 ps
     - at most 2.99 ps (slow_hot)
     -
     - staircase
   * - Largest drain-gate and drain-source voltage of a switch (R16)
     - 1.32 and 1.29 V
     - 1.48 and 1.46 V (fast_cold)
     - at most 1.65 V, the kit's rating
     - carrier
