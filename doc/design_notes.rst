====================
sokmix design notes
====================

1 Design as built
=================

The paragraphs below describe the circuit that every bench simulates, one block each, with the core drawn and
extracted. Section 2 keeps the failures met on the way, with the circuits that were replaced.

The bias generator (bias_gen) takes the 100 µA reference into four long NMOS (16 µm by 4 µm each) and
mirrors it into a 50 µA feed and a PMOS mirror. The reference, the feed and the mirror are cascoded by rppd drops rather than by
second diode stacks, because the kit's PMOS needs about 0.7 V of V_SG at slow_cold. The mirror feeds two
diode branches. vbn comes from 20 array units under a cascode of array density (0.4 mA, g_m 4.2 to 6.6 mS
over the ss corners), and vcas from a replica diode of five cascode copies (0.1 mA) over a PTAT device and an
rppd drop, which holds the array drain about 55 mV above the unit's V_DSAT and lets it rise toward hot. Each
line carries 10 pF of MIM.

The LO buffer (lo_buffer) passes each phase through two inverting stages and an output NAND. Each output is
the OR of its phase and a copy one inverter later, taken from a delay inverter on the other chain, so each LO
phase is high for half a period plus that delay. The drivers follow it, so the rising gate leads the falling
one by an inverter delay, which tracks the edges over the corners and lifts the crossing. Cross-coupled
inverters align the two chains on the first two stages. The NAND (30 µm PMOS over 24 µm NMOS) drives the LO
pins of the 20 drivers and about 50 fF of estimated wire on each phase.

The driver (cell_driver) is a gated NAND and a final inverter per slice, xp = NAND(bit, lo_p) and gp = NOT xp,
and the same for gn. The LO devices of the NAND sit next to the rails and its bit devices next to its output,
so the LO NMOS of an off cell sees no drain swing, and with the bit low the final NMOS holds the switch gate at
vss. Every driver is built from identical slices, each sized for 12.8 fF of switch gate and wire at a final
fanout near 2.5, and its gate nets are padded to whole slices, so every cell size sees the same delay. The gates
cross at 79 to 81% of vddd at the slow corners and 72% at typical, with 20 to 80% edges of 46 and 41 ps at
typical and 73 and 69 ps at slow_hot (section 7).

The core (core) holds 256 unit NMOS sources of 10 µm by 1.2 µm, 20 µA each, in a 16 × 16 common-centroid
array with a ring of dummies, and for each of the 20 cells a cascode (6 µm by 0.2 µm per unit) under an NMOS
switch pair (1.0 µm by 0.13 µm per unit and side). layout/core.py draws it (section 3), and every bench
simulates it as extracted.

The charge compensation (charge_comp) lets whole cells switch off. An off cell carries no current, so its
units and cascode sit in triode, and turning it on returns their channel charge onto vbn and vcas. Each
switching cell steps three NMOS channels between vss and a level as it turns on: one of unit length on vbn and
one of cascode length on vcas between 0 and the array-drain level, and one of cascode length on vcas between 0
and the replica tail. The levels come from comp_levels, a branch of 24 units, each a unit, a cascode and a
switch at array density with its gate at vddd, with 5 pF of MIM on each level, so the charge of each step
follows the bias and the supply as the cell's own does. The channels' widths are formulas of the cell's units
and of its extracted couplings to vbn and vcas (section 7.3).

The loads (load_pair) are two rppd resistors of 50 Ω, 20 µm by 3.58 µm, from vdda to outp and outn. The top
(sokmix) joins the blocks with 51 pF of MIM on each supply, which puts the resonance with 0.2 nH of bond wire
near 1.6 GHz, below the LO, and with estimated wire loads on the nets outside the core.

The decoder (rtl/decoder.sv) registers the thermometer of the upper nibble (therm[i] is code[7:4] > i) and
the four binary bits on the same rising edge of clk, so every cell switches together. Its asynchronous reset
clears all 19 outputs. In the benches each output reaches its driver through a kit sg13g2_buf_2.

2 Failures met and their fixes
==============================

Each entry gives a failure met while building the circuit, its cause and the fix taken. Figures are from
schematic runs of the block benches named, unless a run of the whole circuit is named.

2.1 Switch gate drive at slow_cold
----------------------------------

With a unit switch of 0.6 µm, V_GS at 400 µA was 0.825 V at slow_cold, because the switch's source sits
near 0.3 V and the body effect raises its threshold. The switch was widened to 1.5 µm per unit per side,
which gives 0.722 V. The gate load grew to about 1.7 fC per unit per side at a 1.2 V swing.

2.2 Headroom of the stack at slow_cold
--------------------------------------

The first cut left the cascode 13 mV out of saturation at slow_cold, because the unit's V_DSAT (0.163 V) and
the cascode's V_DSAT (0.130 V) did not fit under a tail of 0.345 V. The unit was made wider at a larger area
(10 µm by 1.2 µm, 12 µm²), which lowers its V_DSAT to 0.134 V and keeps σ(ΔI/I) near 1.65% at -40 °C, and
vcas now comes from a replica diode over an rppd drop that places the array drain at the unit's V_DSAT plus
about 55 mV. At slow_hot the unit keeps only 1 mV over V_DSAT + 50 mV while the cascode keeps 52 mV. Both
margins cannot be met there with the switch at its width limit, and this stays open.

2.3 Bias mirror gain error
--------------------------

The first cut's full-scale current was 9% low at slow_cold after a mirror ratio had been trimmed at typical.
The reference, the feed and the PMOS mirror ran at unequal V_DS, and short devices moved 13% per 0.3 V. The
mirrors are now cascoded by resistor drops, with 4 µm reference devices, and no ratio is trimmed. A residual
of +2.9% at typical and +4.7% at fast_cold remains from millivolt-level V_DS differences in the feed, the
PMOS mirror and the vbn replica.

2.4 Bias memory of code steps
-----------------------------

An off cell leaves its units in triode and its cascode in deep triode. Turning cells on returned their
channel charge onto vbn and vcas, and the output still read 7.3 LSB high 3.3 to 6.7 ns after a 0 to 128 step
at typical (27 LSB for 0 to 255). The block charge_comp was added, one per switching cell. Its NMOS
compensation channels, with their gates on vbn and vcas and their source and drain on the inverted bit, form
as the cell turns on and absorb about the charge that the cell releases. They are 0.24 of the cell's unit
area and 0.414 of its cascode area, with fingers as wide as the unit's and the cascode's, because narrow
fingers near threshold hold about 15% less charge per area. The inverter that drives them has 0.3 µm gates,
because with 0.13 µm gates the channels formed about 150 ps before the cell released its charge. The error
of the block bench fell to at most 1.5 LSB at typical, slow_cold and fast_cold. About 43% of the
compensating charge is overlap charge, which scales with vddd, so the balance does not track exactly over
the corners.

2.5 Driver skew at slow_hot
---------------------------

A NAND and inverter driver whose slow fall came from one weak PMOS let the fall run past half an LO period
at slow_hot, where the PMOS is weakest, so gp never finished falling. A four-stage driver, in which a rising
gate passed only strong devices and a falling gate only weak ones, was tried next. It still left the gates
short of the rails at the ss corners (section 2.14). The driver then became a NAND and one inverter per chain,
with no device narrower than 0.5 µm and only the inverter's pull-down weakened to lift the crossing (2.17,
2.18). The single gated stage of section 2.23 replaced it.

2.6 Driver delay against cell size
----------------------------------

Driver widths scaled directly with the units made the 1-unit cell 7 ps late with a crossing at 79%, because
devices under 0.2 µm suffer narrow-width effects and the fixed wire load does not scale. Each driver was then
built from identical slices, each sized for 7.1 fF of switch gate and wire, and each gate net was padded to a
whole number of slices, which brought the spread of the delay over the cell sizes below 1 ps. The
single-stage driver of section 2.23 keeps the slices, sized for 7.25 fF.

2.7 Dummy load of the constant-load gating
------------------------------------------

A dummy load sized from one switch's gate charge made the vddd current at code 0 6% lower than at full code.
It was resized from the measured currents, which left 0.4% at typical. The single-stage driver of section 2.23
needs no dummy load, because the LO itself is its gated input.

2.8 Driver power
----------------

The supply power at typical and full code was 23.7 mW against the row's 18 mW (carrier bench, schematic). The
plan assumed 0.9 pF of switch gates. By hand estimate a 0.13 µm kit gate holds about 2.5 fF per µm of width, of which
the oxide alone gives 2.0, so the drivers' own gates and the LO pins (about 0.5 pF on each LO phase, live and
dummy chains together) weighed as much as the switch gates they drove. vddd supplied about 14.5 mW and vdda
about 9.2 mW, of which 7.65 mW was the array's full-scale current. The four-stage driver that came before
drew 24.8 mW in all. The row was met once the unit current fell to 20 µA and the single-stage driver of
section 2.23 replaced the two-stage one (17.79 mW, CI run on commit ffa924c, extracted core).

2.9 Simulation time of the static bench
---------------------------------------

256 separate operating points took about 6.6 s each, so one sample took half an hour. The bench now runs one
DC sweep that starts each code from the last solution, and walks the codes so that each step switches exactly
one cell (binary bits in Gray order, reversed in every other block of 16).

With the four-stage driver a sample still took 2 to 14 CPU minutes, and the first whole CI run did not finish
in its 120 minutes. Sweeps of 32 and 64 codes with parts of the circuit replaced by ideal sources located the
cost. With ideal drivers a step took about 14 Newton iterations at typical and the sweep never fell back to
gmin stepping. With a real driver it took 40 or more, and at the ss and ff corners many steps fell back to
gmin stepping, which costs several hundred iterations each. Only the live chain that drives a switch gate
caused the fallbacks; a dummy chain with its MOS load alone did not, and neither did the charge_comp blocks.
The most likely reason is that the kit's PSP model has no voltage limiting (its Verilog-A source calls no
$limit), so the first Newton iterations after a bit step can carry the NAND output and then the switch gate
far outside the rails, and the steering cell and the shared outputs follow. The node values inside the
iterations were not inspected.
Sub-stepped bits, a larger itl2, node damping, KLU, other gmin-stepping settings, a pseudo-transient fallback,
a supply ramp between codes and a transmission-gate driver were tried and did not help. Antenna diodes on the
switch gates helped little.

The driver was then changed to a NAND and one inverter with the LO at the bottom of the NAND stack, whose
middle node is grounded while the LO is held high, and a step at typical took 27 iterations instead of 42
(the single-stage driver of section 2.23 later replaced it). With this driver,
a 10 MΩ shunt on every node instead of 1 GΩ brought a nominal sample, with 7 other runs on the machine, from
109, 861, 412 and 250 s (typical, slow_cold, slow_hot, fast_cold) to 92, 317, 212 and 223 s. Skipping the
direct first try of each fallback (noopiter) saved a further 20% in a 64-code sweep at slow_cold. The shunt
moves DNL and INL by about 0.01 LSB: at typical the nominal run gives DNL 0.0099 and INL 0.076 LSB with it,
against 0.0011 and 0.067 LSB with 1 GΩ. The sample times still vary by a factor of three between corners, and
the fallbacks remain the main cost. In the first whole CI run of this circuit two of the 120 samples (typical
sample 24 and slow_cold sample 28) reached one operating point only through ngspice's transient fallback,
which signoff notes because a node may be left unsettled there. Their figures lie inside the spread of the
other samples; the points concerned were not inspected.

2.10 Transient solver
---------------------

In the whole-circuit transient the default sparse solver spent 60% of the run factoring a matrix of 4,657
equations. KLU factors it about forty times faster.

2.11 Supply current at the LO rate
----------------------------------

The LO-path bench showed vddd swinging from 1.150 to 1.228 V at full code behind the bench's 0.5 Ω and
0.2 nH. The top now carries 51 pF of MIM decoupling on vdda and on vddd, which puts the resonance with the
bond wire near 1.6 GHz.

The whole-circuit carrier run still shows outp and outn swinging to 1.36 V, above vdda, and 0.55 V
differential peak against R·I of 0.33 V, so the full-code Pout at typical (+0.28 dBm) lies 0.9 dB above the
ideal square wave of the DC current. A block deck of one steering cell of 256 units, fed from an ideal
current source with 0.5 pF and driven by 30 ps gate edges into the load pair, shows the same swing (0.67 to
1.27 V at outp) with three solver settings, so it is not a solver artefact. The cause, most likely charge
moved through the switches from the tail and source nodes at each crossing, was not isolated then; section
2.20 isolates it.

2.12 Decoder in Icarus
----------------------

Icarus rejected a constant part-select of code inside always_comb. The thermometer is built with generate
loops of continuous assignments.

2.13 Kit selection in scripts
-----------------------------

The machine's default kit variable names another kit, so a shell without PDK set loaded no models. The
Makefile and the sizing scripts set PDK themselves.

2.14 Switch gates at the slow corners
-------------------------------------

In the whole-circuit carrier runs of the four-stage driver at slow_cold and slow_hot the switch gates fell
only to 34% and 24% of vddd, so each cell conducted on both sides for part of the cycle and the gates crossed
at 96 to 98%. A block bench of the LO buffer alone showed most of the cause: its outputs swung only from 0.11
to 0.99 V at slow_hot into 0.23 pF, because the cross-coupled inverters at the output fought every edge and
the output stage ran at a fanout near 7. The LO buffer now has three inverting stages per phase at fanouts
near 3.5, 3.5 and 3, with the cross-coupling only on the first two. In the whole circuit lo_p swings fully at
every corner, and the switch gates fall to 2% of vddd at slow_cold and 4% at slow_hot.

2.15 Early event of the code source
-----------------------------------

A reset release at 40 ps was dropped by ngspice's d_source, whose outputs then held their first values for the
whole run, so every code read 0. The clock's first edge now comes one LO cycle later and reset is released at
0.3 ns. The post scripts read each sample's code back from the decoder's outputs, so such a run fails instead
of giving a figure.

2.16 Overlapping LO phases
--------------------------

A LO buffer with cross-coupled NANDs, in which each phase could fall only after the other had risen, was tried
as a way to lift the gate crossing with symmetric drivers. The overlap equals the loop delay, and the loop of
two NANDs and their loads took about 85 ps at typical, so each phase stayed low for only 125 ps of its 208 ps
half period. At typical lo_p no longer reached 0.18 V, and at ss it stopped switching. The idea was dropped.

2.17 Narrow PMOS at the ss corners
----------------------------------

A two-stage driver with 0.3 µm pull-up PMOS in its NAND held the switch gates above 0.88 V at ss, because
the kit's PMOS of that width has almost no drive there. With 0.4 µm they fell only to 0.5 V and with 0.5 µm
to 0.24 V. All devices of that driver were then made 0.5 µm wide or more, with a symmetric NAND, so the skew
came from the inverter's pull-down alone. The single-stage driver of section 2.23 replaced it.

2.18 Gate crossing against the amplitude error
----------------------------------------------

The plan asks for a switch-gate crossing of 85% or more, so that the tail does not dip at the crossing. With
the two-stage driver a weaker pull-down in the inverter lifts the crossing, but the staircase's amplitude
error at the ss corners rose with it. Against a 1.4 µm pull-up, pull-downs of 0.45, 0.5 and 0.6 µm gave
2.32, 2.15 and 1.89 LSB at slow_hot and 1.80, 1.63 and 1.36 LSB at slow_cold (staircase bench). The
carrier bench gave a lowest crossing at slow_hot of 77% with 0.5 µm and 71% with 0.6 µm. The 0.6 µm
pull-down was kept, which met the row at every corner with 0.11 LSB to spare at slow_hot. Its cascode margin
at slow_hot was -41 mV, so the tail dipped at each crossing. Why the higher crossing cost linearity at the ss
corners was not isolated. The single-stage driver of section 2.23 replaced this driver.


2.19 First DRC of the drawn array
---------------------------------

The first DRC run of the drawn array found 32 Metal2 shapes under the kit's minimum area of 0.144 µm² (M2.d)
and 20 Via2 cuts without a Metal2 endcap (V2.c1). The short shapes were the drain stubs of units whose row
track lies over their own drain, and the missing endcaps were at the top ends of the group buses. Every stub
is now at least 0.5 µm long, and every Metal2 end runs 0.065 µm past its Via2.

2.20 Output above the ideal square wave
---------------------------------------

The full-code Pout lies above that of an ideal square wave of the DC current (at typical, -1.15 dBm against
-2.78 dBm, 20 µA units, carrier bench, schematic). A diagnostic copy of the carrier run at typical saved the
channel current (the PSP operating value ids) of all 40 switches and compared the fundamentals over the
full-code window. The steered channel current (outp side less outn side) has a fundamental of 7.86 mA
against 6.49 mA for an ideal square wave of ±5.1 mA, 1.7 dB more, and the current through the loads has
the same fundamental within 0.03 dB, 31° behind it. The excess is in the steered current itself, not in
feedthrough to the outputs. A single 16-unit cell fed by an ideal current source with ideal 30 ps gate
edges shows it too (+0.7 dB): at each crossing the tail node first holds back part of the cascode current
and then releases it into the switch that has just turned on, so charge moves from the edge of each half
period toward its middle, where it weighs more in the fundamental. The currents through the capacitive paths
of the output node (gate-drain overlap of the switches, junctions, the next stage) add 4.2 mA at -63° and
set the phase. The model must take each cell's fundamental from simulation, because the DC current alone
underestimates it.

2.21 Bias memory at 20 µA units
-------------------------------

The bias memory in LSB grew with the move to 20 µA units, because the channel charge that a cell returns to
vbn is set by the unit's area, which stayed at 12 µm², while the LSB current fell by a fifth. The staircase at
slow_hot with the 20 µA bias and the previous driver read full code entered from 0 at +2.43 LSB, code 128
entered from 0 at +1.04 LSB and from 255 at -0.91 LSB (staircase bench, schematic).

A diagnostic deck outside the product benches held the array, the 20 steering cells, the 19 charge_comp
blocks, bias_gen and the load pair, with the switch gates driven by ideal sources as the AND of each bit with a
2.4 GHz LO, and stepped the codes 0, 255, 128, 0, 128, 0, 255, 8, 255, 57, 24, 255 and 128. It read the total
output current 3.3 to 6.7 ns after each step, the staircase's window. It takes about 5 CPU minutes a corner.
Its findings:

- vbn jumps by about 15 mV when cells turn on and by 6 mV when they turn off, and settles within 1 ns to a
  residue that recovers with a time constant near 7 ns. 1 mV of residue on vbn moves the current by about
  1%, which is 2.5 LSB at full code.
- A change of 1% in the compensating charge moves full code entered from 0 by about 1 LSB. The total
  compensating charge of a 16-unit cell is 79 fC at 1.2 V, of which 46% is overlap charge that scales with
  vddd (30 fC/V), so the ss corners at 1.08 V are short of charge by about 4.6% and read high.
- Three changes were tried and dropped. A vbn branch of 60 or 80 units (1.2 or 1.6 mA) shortened the
  recovery but left full code entered from a low code 1.3 to 1.7 LSB low at typical, because the stronger
  diode removes charge during the first kick. Compensation devices of 4.8 µm length, which carry less
  overlap charge, no longer tracked the unit's channel charge and read 3.5 LSB low at slow_hot. A MIM
  capacitor from the bit to vbn that cancels the overlap charge, with the device enlarged to carry the
  whole charge as channel charge, over-compensated at every corner (-2.4 LSB at typical, -7.4 LSB at
  fast_cold).

The compensation of section 2.4 is kept as it was. With the single-stage driver of section 2.23 the staircase at
slow_hot (extracted core) read code 128 entered from 0 and from 255 at +0.25 and -0.40 LSB from the rising
staircase's value there, and full code entered from 0 at +0.28 LSB. The larger part of its 2.46 LSB is now the
bow of the rising staircase (R14 of the design review).

2.22 Fallbacks of the static sweep
----------------------------------

A fallback to gmin stepping costs far more than its share of the sweep, because ngspice's dynamic gmin
stepping sets every node to zero and solves the whole circuit again, about 230 iterations plus the 50 of the
failed direct try, or 10 to 20 ordinary steps. Where the fallbacks fell depended on the driver, the cell size
and the corner, so no order of the codes avoided them all.

The sweep now runs in half steps. At each half step the bits already carry the next code and a bench source
ties outp to vdda through 1 Ω, so a switching cell cannot drag the shared output far off in Newton's first
iterations. That solution starts the whole step, where the tie carries exactly no current and the level is
read. The post script reads the whole steps only and refuses a point off the half-step grid. Over 22 pairs of
the same samples, DNL and INL moved by at most 1.1e-4 LSB and the levels by at most 1.9e-4 LSB. With a
single-stage driver at 25 µA the sweep had no fallback at any corner, and a sample took 33.6, 44.2, 38.5 and
38.3 CPU seconds at typical, slow_cold, slow_hot and fast_cold, against 28.7, 79.5, 33.1 and 102.9 s before
(one nominal run and three seeds each, on a shared machine). With the two-stage driver it helped much less,
and at slow_hot it was slower. In the whole CI run on the extracted core the samples took 95 to 262 s of wall time on
average per corner, on a machine that also ran the four staircases, and at slow_cold some codes still fell back
to gmin stepping (one sample took 19 minutes). The cause lay in the bit steps, not in the extracted core
(section 2.28).

The two samples of the first whole CI run that reached an operating point only through ngspice's transient
fallback were rerun on the circuit of that run. Typical sample 24 fell back at code 116 (the 8-unit cell
switching off) and slow_cold sample 28 at code 102 (the 4-unit cell switching on). In both the level agreed
with the half-step sweep, which needed no fallback there, within 8e-5 LSB, so they had settled.

Tried and dropped: a transient staircase of the 256 codes (levels within 0.005 LSB of the DC sweep where
settled, but four times the cost per code and unsettled at the thermometer steps, where vcas recovers with a
time constant near 7 ns), a slower transient with smooth bits ('timestep too small' at code 37), one operating
point per code (each restarts with gmin stepping), reltol of 1e-3, diode clamps on outp, and weaker or
stronger ties (0.1 S left 10 fallbacks in 128 codes, 10 S was worse).

2.23 Single-stage driver
------------------------

The two-stage driver with its dummy chains drew about 11.8 mA from vddd at typical and full code. It was
replaced by one gated stage per phase whose input is the LO itself, gp = NOR(lo_n, bit_n) and
gn = NOR(lo_p, bit_n), built from identical slices sized for 1.5 fF per unit of switch gate plus 5 fF of
stub. The LO PMOS sits next to vddd, so its source and channel see the same potentials whatever the bit, and
the bit PMOS sits next to the output. The LO load is then the same at every code without a dummy chain.
These failures were met on the way (block decks and carrier bench, schematic, 25 µA units):

- With the bit low, the overlap of the LO NMOS kicked the gates of off cells at the LO rate, 71 mV peak to
  peak, and the leakage rose from -80 to -47 dBc. A 0.3 µm NMOS capacitor whose gate is on the opposite LO
  phase and whose source and drain are on the gate net cancels the kick (6.7 mV differential), and the
  leakage is -61 to -66 dBc at every corner since.
- The LO-pin charge of a 16-unit driver was 28% higher with the bit high, from the Miller charge of the middle
  node and of the output. The same capacitor brings the difference to 9% (17.8 against 16.3 fC at typical).
  Over the staircase the LO arrival moves by 0.22 ps at typical and 0.36 ps at slow_hot.
- Pull-downs of 0.4 µm in one finger or 0.5 µm in two left the gates at 54% and 15% of vddd at slow_hot.
  The pull-down is 0.6 µm in one finger.
- An LO buffer output stage of 10/12 µm, sized for the estimated load, let lo_n swing only to 0.73 V at
  slow_hot. The stage is now 28/56 µm in 2 µm fingers, with a 2:1 ratio of PMOS to NMOS, because a lower
  ratio shortened the LO pulse at 45% duty.
- A weaker output PMOS in the LO buffer, or a slower second stage, tried for a higher crossing, left the gates
  at 20 to 32% of vddd at slow_hot or stopped the LO. The crossing stays near 50%.

The rise of a NOR passes two PMOS in series, so the LO drives about twice the gate that an inverter needs
for the same edge, and the stage stays slow at the ss corners (about 90 ps at slow_hot). A NOR sized for
60 ps at slow_hot (2.5/4.0/1.0 µm, buffer 40/80 µm) drew about 14 mW from vddd in a block deck, and a NAND and
inverter without dummy chains about 9.3 mW with 72 ps edges and a crossing of 62%, against about 10 mW for the
NOR that is used. Dropping only the dummy chains' second stages from the previous driver saved nothing at
full code (20.94 against 21.02 mW, carrier at typical, extracted core), because the dummy chains are idle
while every bit is high.

2.24 LO duty and supply margin
------------------------------

The bench's LO has a duty parameter, lo_duty, the share of the period that lo_p is high, with lo_in_n the
exact complement. The probes below ran on the carrier bench with the extracted core before the output bus was
widened, at slow_hot unless named. They fail, and the design notes them as open checks in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 16 18 18 20

   * - Case
     - Pout
     - Change from 50%
     - Gate low / high
     - Edges rise / fall
   * - lo_duty 0.50
     - -1.06 dBm
     -
     - 5.6 / 91.5%
     - 101 / 93 ps
   * - lo_duty 0.45
     - -2.58 dBm
     - -1.53 dB
     - 0.8 / 77.3%
     - not swinging 20 to 80%
   * - lo_duty 0.55
     - -2.61 dBm
     - -1.55 dB
     - 33.6 / 100.1%
     - not swinging 20 to 80%
   * - slow_cold, vddd 1.02 V
     - -0.70 dBm
     -
     - 16.7 / 89.2%
     - 117 / 108 ps

The same probes were run again on the present core, with fingers of two and four units (carrier bench,
extracted core). At slow_hot the 50% run of the CI run on commit 16793f6 gave -0.84 dBm, 45% duty -2.28 dBm
(-1.43 dB, gates 0.7 / 75.6%) and 55% duty -2.29 dBm (-1.44 dB, gates 35.5 / 99.9%). At slow_cold with vddd
at 1.02 V Pout was -0.42 dBm, with the gates at 18.1 / 89.2% and edges of 124 / 115 ps. Every case still
fails.

The cause is the same in every case. Edges of 90 to 110 ps at the ss corners do not fit into a half period
that the duty has shortened, so a duty error of 5% becomes about 17% at the switch gates. Pout falls by
three times the 0.5 dB allowed. A driver with 60 ps edges at slow_hot passed the 45% case in a block deck
(gates at 2.0 and 96.6%), at about 14 mW from vddd. The staircase at slow_hot with 45% duty (single-stage
driver, 25 µA units, schematic) moved AM-PM from 4.01 to 0.67° and the amplitude error from 3.40 to
6.99 LSB.

2.25 Crossed corners
--------------------

The carrier bench, which holds every block of the IP, ran once outside CI at the crossings that the
specification's ranges allow, with the extracted core before the output bus was widened. The locked corners
were not changed.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Crossing
     - Pout
     - Leakage
     - Power
     - Gate low / high
     - Tail margin
   * - ff, 105 °C, 1.08 V
     - -0.74 dBm
     - -63.8 dBc
     - 15.6 mW
     - 0.4 / 100.6%
     - -10 mV
   * - ss, -40 °C, 1.08 V, res and cap bcs
     - -0.98 dBm
     - -61.7 dBc
     - 13.8 mW
     - 2.3 / 95.1%
     - -74 mV
   * - ff, -40 °C, 1.32 V, res and cap wcs
     - -0.11 dBm
     - -62.5 dBc
     - 21.7 mW
     - -0.3 / 101.5%
     - +220 mV
   * - tt, 25 °C, vdda 1.08 V, vddd 1.32 V
     - -0.44 dBm
     - -60.7 dBc
     - 19.6 mW
     - -0.2 / 101.1%
     - +144 mV
   * - tt, 25 °C, vdda 1.32 V, vddd 1.08 V
     - -0.32 dBm
     - -61.9 dBc
     - 16.3 mW
     - 0.9 / 98.6%
     - -54 mV

No block stopped working and no row of the carrier bench was missed at a crossing. The supply power row
applies at typical only. The tail margin is negative wherever vddd is 1.08 V, as at the locked ss corners,
which signoff/pending lists. The staircase and static benches were not run at the crossings.

2.26 Probes inside the drawn core
---------------------------------

Magic flattens the core, so a net inside a steering cell subcircuit, xcell_t1/tail, comes back as
xcell_t1_tail, and the benches' probes found no such net. circuits/core.sp now holds the cascodes and
switches directly, with tail nets named tail_t1 to tail_d1 in the schematic and in the extracted netlist.
The devices are renumbered in extraction, so the carrier bench reads the cascode's V_DSAT from bias_gen's
vcas replica, which runs at the cascodes' current density and V_GS.

2.27 Loop over cells in the carrier's control block
---------------------------------------------------

The first loop that finds the largest switch and cascode voltages wrote v(xdut.xcell_$cell.tail), and ngspice
read the variable as cell.tail, so the run failed with 'no such variable'. Braces end the name:
v(xdut.xcore.tail_{$cell}). The running maxima also started at 0, which hid a cascode drain-gate voltage that
stays negative; they now start at -10 V, below any real value.

2.28 Bit steps in the static sweep
----------------------------------

On the extracted core the nominal static sweep at slow_cold fell back to gmin stepping at 19 half steps, and
every one was the 2, 4 or 8-unit cell turning off. The 1-unit cell never fell back, and the thermometer cells
only turn on in the walk. The schematic core fell back at 27 points in its nominal
run at slow_cold, so the extracted core is not the cause. Two-point sweeps over one failing step (code 14 to 10) located it in the driver. The step
converged directly with an ideal source in place of the 4-unit driver's gate outputs, or in place of its bit
inverter's output. It still failed with the cell's charge_comp held on and with the driver's pad capacitor
removed, and an itl2 of 400 did not help. With ngspice's debug output the Newton iterates of the failing
point were NaN. The most likely reason is that a full bit step turns one device of the bit inverter fully off
in a single solve, and the kit's PSP has no voltage limiting, so bit_n and then gp are thrown far past the
rails. The iterates themselves were not inspected.

The bench now stops every bit that changes a quarter of the way short of its new level at the half step, and
sets it to 0 or vddd at the whole step, where the level is read. The outp tie of section 2.22 stays. The
post script still decodes only the whole steps and refuses a bit between levels. The level was found by trial and is not a threshold. Falling bits alone at 0.4 of vddd cleared
the nominal slow_cold run but failed at every turn-off of the 2-unit cell in one sample, and rising bits
stepped in full still fell back at fast_cold.

The table below compares the two benches on the same decks: the nominal sample and seeds 1 and 2 at each
corner, extracted core, each deck run with ngspice -b outside signoff, the old and new run of a sample
started side by side on the shared machine. The CPU time is user and system time of ngspice. The fallbacks leave out the first
operating point.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 14 12

   * - Run
     - CPU before (s)
     - Fallbacks before
     - CPU after (s)
     - Fallbacks after
     - Largest level change (LSB)
     - DNL, INL after (LSB)
   * - typical nominal
     - 63.3
     - 0
     - 51.6
     - 0
     - 1.2e-4
     - 0.0105, 0.0629
   * - typical seed 1
     - 74.4
     - 0
     - 55.6
     - 0
     - 1.1e-4
     - 0.1285, 0.1762
   * - typical seed 2
     - 86.7
     - 2
     - 68.1
     - 0
     - 1.1e-4
     - 0.1018, 0.2245
   * - slow_cold nominal
     - 131.1
     - 19
     - 63.7
     - 2
     - 6.8e-5
     - 0.0123, 0.0597
   * - slow_cold seed 1
     - 116.3
     - 8
     - 107.0
     - 8
     - 6.9e-5
     - 0.1481, 0.2077
   * - slow_cold seed 2
     - 134.7
     - 15
     - 69.8
     - 0
     - 6.9e-5
     - 0.1248, 0.2688
   * - slow_hot nominal
     - 58.7
     - 0
     - 66.8
     - 0
     - 1.5e-4
     - 0.0160, 0.1020
   * - slow_hot seed 1
     - 57.1
     - 0
     - 57.1
     - 0
     - 1.5e-4
     - 0.0945, 0.1833
   * - slow_hot seed 2
     - 59.5
     - 0
     - 60.8
     - 0
     - 1.5e-4
     - 0.1001, 0.2175
   * - fast_cold nominal
     - 69.1
     - 0
     - 88.1
     - 0
     - 1.3e-4
     - 0.0103, 0.0475
   * - fast_cold seed 1
     - 63.5
     - 1
     - 63.6
     - 0
     - 1.3e-4
     - 0.1574, 0.1912
   * - fast_cold seed 2
     - 98.8
     - 2
     - 86.1
     - 0
     - 1.3e-4
     - 0.1176, 0.2547

Fallbacks fell from 47 to 10 over the twelve runs, and the mean CPU time of a run from 84.4 to 69.9 s (74.8 to
58.4 s at typical, 127.4 to 80.1 s at slow_cold, 58.4 to 61.6 s at slow_hot, 77.1 to 79.3 s at fast_cold).
DNL and INL moved by at most 4e-5 LSB. The aim of 60 s a sample is not met. The CPU times are noisy on the
shared machine: the same slow_cold seed 1 deck took 107.0 s here and 70.6 s when run again, and the fast_cold
nominal deck 88.1 s here and 68.3 s in an earlier run.

Two costs remain. The eight fallbacks of slow_cold seed 1 are every turn-off of the 8-unit cell, where the
fallbacks before were turn-offs of the 2-unit cell, so a fixed intermediate level moves the failure from cell
to cell with the mismatch draw rather than removing it. At 0.3 of vddd that step converged, but the twelve
runs fell back 16 times (13 in the nominal slow_cold run), with a mean of 66.1 s, so a quarter was kept. The half steps now take about three quarters of a run with no
fallback (0.15 to 0.35 s each against 0.04 s for a whole step at fast_cold). Two trials used an earlier
form that eased falling bits alone. KLU gave no gain there (fast_cold nominal 102.8 s against 88.1 s, two
fallbacks each), and removing the outp tie gave 31 fallbacks and 244 s at fast_cold, so the tie stays.

With this bench the 120 samples of the whole CI run on commit 16793f6 took 69 s of wall time on average, eight
at a time on 8 cores, and the 300 samples of `make static300` at slow_cold took 77 CPU seconds each on
average (383 CPU minutes in all). The aim of 60 s a sample is still missed at slow_cold and fast_cold, but
the whole CI run meets its time.

2.29 Cascode headroom at slow_hot
---------------------------------

The carrier run at slow_hot of the CI run on commit 16793f6 was read over four LO cycles at full code. The
switch gates of t1 swing from 0.04 to 1.03 V (4 to 95% of vddd) and cross at 50 and 54%. outp swings from
0.67 to 1.13 V and vbn sits at 0.341 V. The margin of the t1 cascode never rises above +7 mV and falls to
-106 mV about 30 ps after every crossing, so at this corner the cascode sits at the edge of saturation for
the whole cycle and leaves it at each crossing. This is the headroom that the rising staircase loses at high
codes, where outp swings lowest, and it is the likely cause of the 1.95 LSB bow there (R14). It was read,
not isolated by a run with ideal sources, and it stays open with tail_margin in signoff/pending.

2.30 Decoder benches in Icarus
------------------------------

The first compile of the self-checking bench stopped with "sorry: unpacked array parameters are not supported
yet", so the list of binary steps is a variable. The runner post/logic.py fails a bench whose compile log holds
such a message even when iverilog exits 0.

A reset driven low by the declaration's initial value (``logic rst_n = 1'b0``) makes no negedge event in
Icarus, and in a test without a clock the decoder's outputs were still X at 1 ns. Both benches drive rst_n
low from an initial block at time 0.

3 Drawn core
============

layout/core.py draws the core, which holds the 256 unit sources and the cascodes and switch pairs of the 20
steering cells, with gdstk on the kit's own layer numbers. Its schematic is circuits/core.sp, which
instantiates source_array and holds the cascodes and switches (section 2.26). signoff/core.toml checks it with the kit's KLayout DRC deck,
Magic extraction and netgen LVS, and simulates the extracted netlist (capacitance only) in its one bench.
The core measures 217.4 µm by 119.2 µm (25,914 µm²).

3.1 Floorplan
-------------

The table gives the place of each part in the coordinates of the GDS, in µm, with the first unit of the
array at the origin.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Place
   * - Unit array
     - 18 by 18 places at a pitch of 11.4 µm by 4.4 µm, x -11.9 to 193.1 and y -5.0 to 72.3; the outer ring
       holds the 68 dummies
   * - vss mesh
     - a Metal1 band over a substrate tap under every row, a 0.4 µm Metal2 line in every column gap, and a
       Metal2 spine at each side (x -18.1 and 199.3) that also takes the taps above and below the cells
   * - vss bar
     - Metal3 and Metal4, 2.9 µm wide, at y 72.6 to 75.5 over the full width, fed by every column line and
       both spines
   * - vbn mesh
     - a Metal2 line over the gate contacts of every column, tied by Metal3 straps at y 71.6 and -5.6
   * - Drain tracks
     - up to 9 Metal3 tracks in each row, each from its group's units to the group's bus
   * - Group buses
     - Metal2, for cells t1 to t10 at the left edge (x -16.8 to -12.3) and for t11 to d1 at the right edge
       (x 193.5 to 198.0)
   * - Channel
     - 10 Metal3 slots at y -6.6 to -10.9, each shared by a left and a right group, and a Metal2 drop into
       each cell
   * - Steering cells
     - one row from x 29.2 to 151.8, centred under the array, in the order t1 to t15, b8, b4, b2, b1, d1,
       with the cascode at y -29.0 to -13.0, the gp switch at -35.3 to -30.5 and the gn switch at -41.6 to
       -36.8 (the heights of the 16-unit cells)
   * - vcas
     - a Metal3 line across every cell, over the cascode gate bars
   * - outp, outn
     - Metal3 and Metal4, each 2.6 µm wide, from x 28.2 to 153.0, outp at y -36.55 to -33.95 over the gp
       switches and outn at y -42.85 to -40.25 over the gn switches
   * - Pins
     - gp and gn of each cell on Metal2 at the lower edge under the cell, vbn and vcas at the left edge, and
       outp, outn and vss on Metal4 at the middle of their bars (x 87.2 and 90.6)

A unit is one device with its 10 µm gate across the row and a gate contact at its left end. A dummy ties its
gate and drain to its source strip, so LVS drops the 68 dummies as shorted devices. A cascode finger is
16 µm wide and carries two units, and a switch finger is 4.8 µm wide and carries four (the b2, b1 and d1
cells have one finger of their own width). The gates are vertical and joined by a poly bar below the
fingers, and Metal2 bars across the device join the source strips near one end and the drain strips near
the other. The first layout had one 8 µm cascode finger and one 1.2 µm switch finger per unit. Magic
extracts every finger as a device of its own, so the extracted core had 1,092 devices against 316 in the
schematic, and the whole-circuit transients ran about a third longer than with the present 585 (section
2.4).

Every group holds a unit at column c and one at column 15 - c of the same row, so a row's track spans most of
the array whichever edge its bus is at. The group drains were not matched in length. An on cell holds its
group node at a fixed voltage through the LO cycle, so the node's capacitance acts mainly at code steps,
where the group current charges it by about 0.2 V in under 0.4 ns.

3.2 Output bus and vss return
-----------------------------

Each output carries up to the full-scale current of 5.1 mA (255 units of the 20 µA that bias_gen sets)
during its half of the LO cycle. Its line is Metal3 under Metal4 of the same outline, strapped by three rows
of Via3 every micron, and its pin is at the middle of the cell row, where the load pair is to be placed. The farthest switch drain (t1
at the left end, d1 at the right) is then 61.2 µm from the pin, and each half of the line carries about half
of the full-scale current (128 units on the left, 127 on the right). The unit current returns through vss,
which is taken up the column lines of the mesh to a bar of the same two metals over the array. The steering
cells tie vss only to substrate taps and device bulks, so they carry no DC current on it.

The figures below are worked out by hand from the drawn geometry, because the extraction of the core gives
capacitance only. They use the kit's sheet resistance of Metal2 to Metal5 (88 mΩ/sq typical, 103 mΩ/sq
maximum) and its DC current-density limit of 2 mA/µm for lines over 0.3 µm wide (11 years at 105 °C), both
from the kit's process specification (section 2.15 and the sheet-resistance table). The density is given
for the full current through one cross-section, which bounds the real case.

.. list-table::
   :header-rows: 1
   :widths: 34 16 18 16 16

   * - Path
     - Width
     - Current
     - Density
     - Resistance
   * - outp or outn, farthest drain to pin
     - 2 × 2.6 µm
     - 5.1 mA
     - 0.98 mA/µm
     - 1.04 Ω (1.21 Ω max)
   * - First cut, 1.2 µm Metal3 pinned at its left end
     - 1.2 µm
     - 5.1 mA
     - 4.25 mA/µm
     - 14.9 Ω (17.4 Ω max)
   * - vss bar
     - 2 × 2.9 µm
     - 5.12 mA
     - 0.88 mA/µm
     -
   * - vss line in a column gap (16 units)
     - 0.4 µm
     - 0.32 mA
     - 0.80 mA/µm
     -
   * - First cut, vss pin on the 0.6 µm left spine
     - 0.6 µm
     - 5.12 mA
     - 8.5 mA/µm
     -

With a 25 µA unit the densities rise by a quarter, to at most 1.23 mA/µm. The Via2 under each drain strip
is left out of the resistance, because every cell has its own and it does not depend on the cell's place
along the line.

outp sits 0.54 µm below vcas and 0.6 µm above outn. A first try with 2.9 µm lines 0.25 µm apart gave 214 fF
on outp and 182 fF on outn, with 75 fF between them, so the lines were narrowed and spread. The extracted
wiring capacitance of each output is given in section 3.3.

3.3 Results
-----------

The checks below come from the whole CI run on commit 16793f6, on the layout of fingers of two and four units,
where ``signoff run -j 1 signoff/core.toml`` ended SIGNOFF PASS. The
group-current error is taken on the extracted layout, with bias_gen and load_pair as schematics. Its bench
(benches/core_groups.sp) switches each of the 19 switching cells on alone with its gp at vddd through 100 Ω,
and compares the cell's current in outp with its units' share, units/255, of the sum over the 19 cells. The
bias_gen sets a 20 µA unit current. In the earlier run on the layout of one finger per unit, full scale was
257 to 265 mV across one load over the typical samples and each sample took about 2.4 s of CPU time; those
two figures were not read again on the present layout. The errors are higher than with the 25 µA
unit of the first layout run (0.197 LSB at worst), and the extracted netlist of the first-cut layout gives
the same levels as this one in the same samples, so the change comes from the unit current.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Check
     - Result
     - Limit
   * - DRC, kit's KLayout deck
     - no violation (density and antenna rules not run)
     - none
   * - LVS, Magic and netgen
     - 125 devices and 85 nets match once netgen has merged parallel devices, 68 shorted dummies dropped
     - match
   * - Group-current error, 30 samples at each corner
     - at most 0.174 LSB at typical, 0.212 at slow_cold, 0.132 at slow_hot and 0.214 at fast_cold
     - at most 0.5 LSB
   * - Planted fault, tests/faults/open_gate_strap.patch
     - every gp gate strap stops short of its gate via, caught by LVS
     - must fail

The wiring capacitance of the extracted core is 5,457 fF (the layout of fingers of two and four units). The
table gives it per class of net, each figure the sum of the net's capacitance to vss and to other nets.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Nets
     - Wiring capacitance
     - Note
   * - Switch gates gp and gn
     - 1.0 to 2.9 fF each
     - the driver pins sit under each cell
   * - outp, outn
     - 79.9 fF, 79.0 fF
     - 3.4 fF between them, 2.1 fF from outp to vcas, 57 and 49 fF to the tails; with one finger per unit
       the lines ran over the tail bars and had 152.5 and 135.3 fF
   * - Tails
     - 24.5 fF (16 units) down to 3.6 fF (1 unit)
     -
   * - vbn
     - 885 fF
     - 702 fF of it to vss
   * - vcas
     - 113 fF
     -
   * - Group drains t1 to t15
     - 350 to 568 fF
     - mostly between neighbouring tracks (t7 to t8 is 253 fF)
   * - Group drains b8, b4, b2, b1, d1
     - 223, 130, 126, 67 and 73 fF
     -

3.4 Simulation time of the extracted core
-----------------------------------------

Every finger that Magic extracts is a device that ngspice evaluates at each iteration, and a device with ng
fingers in the schematic is evaluated once. With one finger per unit the extracted core had 1,092 devices
(324 units with the dummies, 256 cascode fingers and 512 switch fingers), against 316 in the schematic, and
each whole-circuit staircase took about 50 minutes in the first CI run on the extracted core. With fingers of
two units in the cascodes and four in the switches the core has 585 devices. The two layouts were run side by
side through the carrier bench at typical (extracted core), and the table gives what changed.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - One finger per unit
     - Fingers of two and four units
   * - CPU time of the run
     - 9.3 min
     - 7.1 min
   * - Pout at full code
     - -0.46 dBm
     - -0.25 dBm
   * - Carrier leakage
     - -61.26 dBc
     - -61.22 dBc
   * - Supply power at full code
     - 17.92 mW
     - 17.79 mW
   * - Least cascode margin over an LO cycle
     - +52 mV
     - +41 mV
   * - Switch-gate 20 to 80% edges
     - 63.7 ps rise, 57.6 ps fall
     - 65.6 ps rise, 58.8 ps fall

Pout rises because the output lines no longer run over the tail bars, which took the wiring capacitance of
outp from 152.5 to 79.9 fF. The staircase at typical with the new core took 29.8 CPU minutes and read an
amplitude error of 0.64 LSB and an AM-PM of 3.70° (0.93 LSB and 3.66° in the first CI run).

The transient's settings were tried on the same staircase. A largest step of 8 ps instead of 4 ps saved 15%
of the run but moved the AM-PM by 0.15° (3.85°), and 12 ps saved nothing. On the first 24 ns of the
staircase an abstol of 1e-10 A with a vntol of 10 µV saved 4%, a trtol of 14 saved 2%, and both with a
chgtol of 1e-15 C cost 39% more. The staircase keeps its 4 ps step and ngspice's default abstol, vntol,
trtol and chgtol. In the whole CI run on commit 16793f6, on this core, each staircase took 26 to 27 minutes.

4 Decoder flow
==============

4.1 Die of the decoder
----------------------

A first die of 85 µm with a 50 µm core stopped the flow in pdngen (PDN-0185), because the platform's grid
places its first TopMetal1 strap 13.6 µm into the core and needs about 54 µm of core width. The die is now
95 µm with a 60 µm core, which leaves the 76 cells at 42% of the core area (`python3 flow/flow.py`).

5 Model bench
=============

5.1 Settling of the cell segments
---------------------------------

The first cut of the model bench held each segment of its cells run for 8 LO cycles and read the last 4. At
typical (extracted core, the cells deck run once by hand) the fundamental of each single cycle was compared
with the last cycle of its segment. A 16-unit cell that turns on while another turns off is still 0.5 LSB
short in the fourth cycle after its bit changes, 0.15 LSB in the fifth and 0.04 LSB in the sixth. The cells t1,
t5, t9 and t13 settle about three times faster than the others. Read over the last 4 cycles the model had an
AM-AM INL of 0.55 LSB, and the check codes were off by up to 0.25 LSB. Over the last 2 cycles the same run
gave 0.17 LSB and 0.22 LSB.

Reading windows that end one cycle early stood in for shorter segments. Segments of 7 cycles read over their
last 2 gave 0.30 LSB of INL and 0.14 LSB at the check codes, and segments of 6 gave 1.07 LSB and 0.46 LSB.
The bench then held 7 cycles a segment and read the last 2, so its transient was 210 LO cycles instead of 242
(202 since, section 6.3).
The cells run took 15.3 CPU minutes at 242 cycles, and the full-code reference run 4.5 CPU minutes.

5.2 Case of the co-simulation path
----------------------------------

ngspice lowers the case of the d_cosim path, so a project folder with a capital letter in its path leaves the
decoder unloaded. The decoder's outputs then stay low and ngspice only warns ("Unable to open input file"). In
a worktree named with a capital the reference run read code 0 where it expected 255, and the bench stopped on
that. The bench now also stops on the warning itself. The project must be checked out under a path in lower
case.

5.3 Planted fault that moves a model figure
-------------------------------------------

The first candidate was the cascode of bias_gen's vbn diode branch at half width (xcasb at 4 µm). The model
bench at slow_cold read an AM-AM INL of 1.50 LSB and a full-code error of 0.019 dB with it, against 1.47 LSB
and 0.015 dB on the clean circuit, so neither row moved. The cells run and the full-code reference run hold the
same faulty circuit, and a static fault that shifts every cell alike is fitted into the cell phasors and the
compression, so the model follows it. The planted fault is now a swapped pair of bit wires at the top: the
8-unit cell's driver takes bin[2] and the 4-unit cell's driver bin[3]. At slow_hot the model bench read an
AM-AM INL of 5.52 LSB with it (1.24 LSB clean) and a full-code error of 0.010 dB. It is caught by amam_inl, and
model_agreement does not move either.

5.4 Bias memory in the model's codes
------------------------------------

The compression is fitted from codes that the cells run enters in rising steps of about 32 units, each held
7 LO cycles. At fast_cold the full-code reference run read its three samples 3.17, 0.96 and 0 LSB apart
(the last taken as zero), which is a settling time constant near 5.6 ns, the vcas line's. The code segments
carry the same memory. Code 248 of the cells run stands 1.07 LSB below the line from code 0 to the settled
full code of the reference run, and the fit's end point at code 255 sits 0.017 dB (about 0.5 LSB) below the
reference.

The model's AM-AM INL at fast_cold therefore depends on the shape given to the compression. The same run
fitted with a compression of first, second and third order gave 1.09, 1.94 and 1.49 LSB, with the check
codes within 0.12, 0.15 and 0.12 LSB in each case. The model keeps the second order, which reads highest of
the three. Its figure of 1.94 LSB meets the 2 LSB row by less than the spread of these fits, so the row is
met at fast_cold only within the accuracy of the model bench. Holding each code longer would take more than
the 256 LO cycles that a corner may use (τ near 5.6 ns is about 13 LO cycles).


6 Cost of the sign-off run
==========================

A clean-clone CI run on commit ffa924c took 76 and 90 minutes on 8 cores and about 500 CPU minutes. The sokmix
architecture, section 9, sets a budget for each bench and each phase of the run: the static bench at most
35 CPU seconds a sample, the staircase at most 22 CPU minutes a corner and started first, the model bench at
most 8 and the carrier at most 6 CPU minutes a corner, the planted faults at most 12 minutes of wall time, and
the whole run at most 50 minutes and 320 CPU minutes. No circuit changed. The staircase, carrier and model
decks changed their solver settings, the staircase reads code 8 in its first sample, and the model bench
holds code 0 and the binary cells for fewer cycles. The static bench is unchanged. Sections 6.2 to 6.8 give
each bench's attempts, and section 6.9 the timed runs.

6.1 Figures against the run on commit ffa924c
---------------------------------------------

The table compares every figure of values.csv, worst over the samples where a row has samples, between the CI
run on commit 28af132 (run 2 of section 6.9) and the CI run on commit ffa924c (in parentheses; three significant
figures where the ffa924c run is known only from its datasheet table, more where its value was read from a run
of the same benches). The last column gives the largest change over the corners and the tolerance that the
change was held to.

.. list-table::
   :header-rows: 1
   :widths: 16 15 15 15 15 24

   * - Row
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - Largest change (tolerance)
   * - function, LSB
     - 0.633 (0.636)
     - 1.926 (1.915)
     - 2.342 (2.339)
     - 3.702 (3.705)
     - 0.011 LSB (0.05 LSB)
   * - ampm and ampm_stretch, °
     - 3.723 (3.700)
     - 3.127 (3.140)
     - 2.182 (2.194)
     - 3.049 (3.034)
     - 0.023° (0.05°)
   * - dnl, LSB
     - 0.294 (0.294)
     - 0.351 (0.351)
     - 0.226 (0.226)
     - 0.359 (0.359)
     - 0, same values to six digits (0.01 LSB)
   * - inl, LSB
     - 0.304 (0.304)
     - 0.353 (0.353)
     - 0.290 (0.290)
     - 0.346 (0.346)
     - 0, same values to six digits (0.01 LSB)
   * - pout, dBm
     - -0.249 (-0.255)
     - -0.117 (-0.116)
     - -0.849 (-0.845)
     - -0.710 (-0.699)
     - 0.011 dB (none set)
   * - carrier_leak, dBc
     - -61.22 (-61.22)
     - -61.92 (-61.9)
     - -61.81 (-61.8)
     - -62.42 (-62.4)
     - about 0.02 dB (none set)
   * - supply_power, mW
     - 17.80 (17.79)
     -
     -
     -
     - 0.008 mW (none set)
   * - amam_inl, LSB
     - 0.433 (0.401)
     - 1.522 (1.47)
     - 1.248 (1.24)
     - 1.995 (1.936)
     - 0.058 LSB (0.1 LSB)
   * - model_agreement, dB
     - 0.0233 (0.0223)
     - 0.0110 (0.0152)
     - 0.0359 (0.0317)
     - 0.0153 (0.0168)
     - 0.0042 dB (0.02 dB)
   * - logic_bench, logic_setup_slack, logic_hold_slack, logic_route
     - 0, 3.445 ns, 0.106 ns, 0 (the same)
     -
     -
     -
     - 0
   * - group_error (drawn core), LSB
     - 0.174
     - 0.212
     - 0.132
     - 0.214 (0.214)
     - 0; the core and its bench did not change

The static bench did not change, and its 120 samples gave the same values to the six digits of values.csv. The
carrier and staircase figures moved only through their solver settings (section 6.8), and the model figures
through the segments and solver of section 6.3; the model's check codes read 0.18, 0.26, 0.33 and 0.16 LSB from
the transistors at typical, slow_cold, slow_hot and fast_cold (0.16, 0.17, 0.35 and 0.15 LSB before). The
planted faults were each caught: binary_bits_swapped by amam_inl (4.27 to 5.95 LSB at the four corners),
cascode_on_vbn by pout (-9.58 to -5.98 dBm at the four corners) and binary_bit_late by logic_bench (8649
failures).

6.2 Static bench
----------------

The CI budget allows the static bench at most 35 CPU seconds a sample on average over its 120 samples
(sokmix architecture, section 9). The bench of commit ffa924c took 58 to 107 s a sample in the runs below,
and none of the changes tried here came near the budget, so the bench is kept as it was and only its
comments were shortened. The budget is not met.

All runs below are of the static deck as signoff writes it (extracted core, every other block from its
schematic), run with ngspice -b outside signoff, two at a time on the shared 8-core machine. CPU time is
user and system time of ngspice. Newton iterations are ngspice's total, and a fallback is a point that fell
back to gmin stepping after the operating point. S1 to S5 are slow_cold seeds 1 to 5, F0 is the nominal
fast_cold run and F1 fast_cold seed 1.

Matrix load takes about 90% of a run, 10 to 12 ms per Newton iteration on the shared machine. The operating
point at code 0 takes 290 iterations at slow_cold and 516 at fast_cold, all in dynamic gmin stepping. The
CPU time of every point was read through ngspice's shared library, as the time between two data points. The
table gives its sum by kind of point for S1 and F0.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Points
     - S1 (s)
     - F0 (s)
   * - Parsing and operating point
     - 8.1
     - 11.3
   * - 255 half steps, one cell switching in each
     - 91.7
     - 69.9
   * - of which half steps that fell back
     - 39.5 (8 points)
     - 0
   * - 256 whole steps
     - 13.6
     - 16.1

A half step without a fallback took 0.11 to 1.1 s and a whole step 0.03 to 0.08 s (5 iterations in a
two-point trial sweep at F0). The eight fallbacks of S1 were all turn-offs of the 8-unit cell, each 3.4 to
7.3 s. At F0 a turn-on of the 2, 4 or 8-unit cell took 0.37 to 0.49 s on average against 0.21 s for the
other half steps. A sample without a fallback still took 5,193 to 7,415 iterations, or 58 to 88 s.

Two things set this cost.

- A switching cell costs 14 to 46 iterations in two-point trial sweeps of the bench, whatever level its bit
  stops at. In a small deck that held one driver and its charge_comp on ideal bias (slow_cold and fast_cold
  models), a full bit step took 8 to 14 iterations, and no stop between 0.1 and 0.9 of vddd made its two
  points cheaper than that. Newton's first step from the old solution throws the inverter output volts past
  the rail (to -6.7 V for a rising input at slow_cold, worked out from the I-V curve of a 4-unit charge_comp
  inverter), and the next iterations creep back along the forward-biased drain junction.
- The fallbacks come from the core. At the half step 23.5 of S1 (the 8-unit cell turning off) an ideal step of
  that cell's switch gate into the core, from vddd to 0 or to a quarter of vddd, fell back as the bench did,
  while the driver and charge_comp switching with the core's gate input held at vddd did not. The most likely
  reason is that a switch turning off leaves its tail with the cascode's current and almost no conductance in
  Newton's first step. The iterates were not inspected.

Each attempt started from the decks of the bench of commit ffa924c and changed only what its row names. The
table gives, in the order of the runs column, the CPU time, the Newton iterations and the fallbacks. In every
run DNL and INL agreed with the bench's own run of the same deck within 5e-5 LSB, and no level moved by more
than 3.1e-4 LSB. The bench's own figures are given after the table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 22 14

   * - Attempt
     - Runs
     - CPU (s)
     - Iterations
     - Fallbacks
   * - Bench of commit ffa924c: half steps at every code, bits a quarter short, outp tied, reltol 1e-4,
       10 MΩ shunts, noopiter
     - S1 to S5, F0, F1
     - 106.8, 57.8, 80.2, 90.3, 59.9, 88.4, 81.8
     - 8360, 5595, 6427, 7772, 5193, 7387, 7415
     - 8, 0, 2, 8, 0, 0, 0
   * - reltol 1e-3
     - S1, F0
     - 117.3, 90.2
     - 8338, 7274
     - 8, 0
   * - No half step where the 1-unit cell switches (384 points)
     - S1, F0
     - 115.4, 107.7
     - 8009, 7528
     - 8, 2
   * - No tie on outp
     - S1, F0
     - 115.8, 279.3
     - 9727, 22962
     - 10, 33
   * - No half steps and no tie (256 points)
     - F0
     - 285.2
     - 20806
     - 31
   * - Bits stopped at half of vddd
     - S1, F0
     - 555.4, 92.4
     - 42827, 6771
     - 84, 0
   * - Rising bits stopped at 0.55 of vddd, falling bits at 0.35
     - S1, S2, S3, F0, F1
     - 121.9, 138.2, 216.3, 95.6, 92.5
     - 9270, 10903, 16851, 7067, 6706
     - 6, 10, 29, 0, 0
   * - Rising bits stopped at 0.5 of vddd, falling bits at 0.4
     - S1, S2, S3, F0, F1
     - 123.5, 239.5, 151.1, 87.4, 133.9
     - 8963, 19351, 13456, 6755, 9218
     - 6, 33, 15, 0, 2
   * - Falling bits stopped at 0.2 of vddd
     - S1, S2, S3
     - 271.9, 159.7, 204.9
     - 22563, 13058, 16386
     - 56, 23, 25
   * - Falling bits stopped at 0.15 of vddd
     - S1, S2, S3
     - 313.0, 326.3, 192.7
     - 27383, 27020, 16571
     - 58, 59, 27
   * - Rising bits stopped at 0.5 of vddd
     - S1 to S5, F0, F1
     - 167.2, 112.8, 173.0, 115.0, 114.9, 93.1, 121.0
     - 12295, 8389, 13715, 9736, 8871, 6531, 9371
     - 15, 1, 15, 8, 2, 0, 3
   * - Reference current halved at the half steps
     - S1 to S5, F0, F1
     - 90.0, 99.4, 112.0, 106.0, 114.0, 111.6, 101.2
     - 6715, 7383, 7907, 7399, 7980, 7914, 7821
     - 0, 4, 1, 1, 1, 0, 0
   * - Codes walked from 255 down to 0
     - S1, S3, F0
     - 136.5, 126.9, 95.4
     - 10615, 9697, 7285
     - 15, 10, 0

The bench's own figures, from the first row, are DNL 0.1481, 0.1248, 0.1901, 0.1772 and 0.1474 LSB and INL
0.2077, 0.2688, 0.2432, 0.3349 and 0.1536 LSB at S1 to S5, DNL 0.0103 and INL 0.0475 LSB at F0, and DNL
0.1574 and INL 0.1912 LSB at F1.

The bit levels are a narrow optimum at slow_cold. Over S1 to S3 the bench's own levels fell back 10 times, and
every other pair of levels run on all three fell back 31 to 144 times. Bits stopped at half of vddd fell back
at 84 points of S1, because at slow_cold both devices of the driver's bit inverter are nearly off there (a
crowbar current of 0.6 µA at 0.54 V, against 21 µA at 0.66 V at fast_cold, nominal models). Rising bits
stopped nearer half of vddd cut the iterations of F0 by 4 to 12%, but F1 fell back with two of the three
levels, and slow_cold fell back more often. Halving the reference current at the half steps lowers the current
that a turning-off cell leaves at its tail, and the fallbacks of S1 to S5 fell from 18 to 7. Restoring the
bias at every whole step cost more than that saved, 7,477 against 6,669 iterations a run at slow_cold and
7,868 against 7,401 at fast_cold on average. With a tenth of the reference at the half steps, every whole step
of a 16-code trial sweep fell back at S1 and F0.

The operating point was tried alone at S1 and F0 with a gmin factor of 100 to 1e5, a fixed gmin ladder of two
or three steps, gshunt in place of rshunt, gmin of 1e-8 and KLU. None took fewer than 282 and 456 iterations
against 290 and 516. Started from every named node of its own solution, the operating point of F0 took 5
iterations, but the same node set at S1 gave 291, so it would need a node set for every corner and sample.
None of these was adopted.

The bench with its new comments was run with 30 mismatch samples at slow_cold and at fast_cold (`signoff sim
-j 2 ... static --samples 30`, extracted core). The CPU time is that of the whole command less one extraction
of the core (about 10 s), over 30. The table compares the worst sample with the CI run on commit ffa924c.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 15 15

   * - Corner
     - CPU a sample (s)
     - DNL (LSB)
     - INL (LSB)
     - DNL, ffa924c
     - INL, ffa924c
   * - slow_cold
     - 84.4
     - 0.351
     - 0.353
     - 0.351
     - 0.353
   * - fast_cold
     - 100.9
     - 0.359
     - 0.346
     - 0.359
     - 0.346

The worst DNL and INL are those of the CI run to its three decimals (slow_cold 0.351088 and 0.353399 LSB, both
in sample 20, fast_cold 0.358915 LSB in sample 20 and 0.346073 LSB in sample 4). At slow_cold 19 of the 30
samples fell back to gmin stepping, 105 times in all and up to 22 times in one sample. At fast_cold 5 samples
fell back, 14 times in all. These CPU times include the post script and signoff's own work, and other
simulations shared the machine during the runs (load average 4.5 to 6).

Ten samples at typical and at slow_hot (`--samples 10`, extracted core) took 72.6 and 75.3 CPU seconds a
sample on the same terms. Their worst DNL was 0.227 and 0.194 LSB and their worst INL 0.265 and 0.262 LSB,
which are not comparable with the worst of 30 samples. Typical fell back 3 times in 2 samples, and slow_hot
never. Over the four corners a sample took about 83 s on average.

The budget of 35 s a sample is missed by more than a factor of two. Without fallbacks a sample still needs
5,200 to 7,400 iterations, nearly all of them spent on the 255 switching cells, and the bench has no lever on
the iterations that a switching cell takes. A reference cut limited to the turn-offs of the 2, 4 and 8-unit
cells, which might keep most of the saving in fallbacks at a smaller cost, was not tried.

6.3 Model bench
---------------

Both model decks now run with trapezoidal integration, a largest step of 16 ps, a trtol of 15 and the
operating point found by source stepping. The cells run holds code 0 for 3 LO cycles from the operating
point, each binary cell for 6, each thermometer cell for 7 and each code for 7, and reads every segment over
its last 2 cycles. It is 202 LO cycles long instead of 210. The thermometer cells keep their order and the
bench keeps all ten codes. The full-code reference run is unchanged (code 255 through the decoder for three
samples), and so are the model's equation, the fit and the check codes.

The table gives the committed bench at each corner (extracted core, `signoff sim` of the model bench, one run
per corner on the shared machine) against the whole CI run on commit ffa924c. The CPU time is user and system
time of the two ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Corner
     - CPU, cells + reference (s)
     - AM-AM INL (LSB)
     - ffa924c (LSB)
     - Full-code error (dB)
     - ffa924c (dB)
   * - typical
     - 428.8 + 113.8 (9.0 min)
     - 0.433
     - 0.401
     - 0.0233
     - 0.0223
   * - slow_cold
     - 380.9 + 110.5 (8.2 min)
     - 1.522
     - 1.47
     - 0.0110
     - 0.0152
   * - slow_hot
     - 351.8 + 92.9 (7.4 min)
     - 1.248
     - 1.24
     - 0.0359
     - 0.0317
   * - fast_cold
     - 394.1 + 110.2 (8.4 min)
     - 1.995
     - 1.94
     - 0.0153
     - 0.0168

Every figure lies within 0.1 LSB and 0.02 dB of the ffa924c run. The check codes read 0.18, 0.26, 0.33 and
0.16 LSB from the model at typical, slow_cold, slow_hot and fast_cold (0.16, 0.17, 0.35 and 0.15 LSB in the
ffa924c run). The model's AM-PM over the sweep, which no row judges, read 4.42° at typical and 3.95° at
fast_cold against 4.27° and 3.68° with the bench before, because the larger step turns the cells' phasors
by up to 0.2°, and not all alike. At fast_cold the AM-AM INL moved up by 0.058 LSB and now
meets the 2 LSB row by 0.005 LSB, which is far inside the spread of the fit (section 5.4).

The bench took 7.4 to 9.0 CPU minutes a corner, so it met the budget of 8 minutes only at slow_hot. The four
runs went one after another while the machine carried a load average of 5 to 7. A corner takes about 36,000
Newton iterations (28,800 in the cells run and 7,100 in the reference at fast_cold, run B1, plus a few hundred
for the two operating points), against about 96,000 for the bench before, scaled from the first 14.6 and 14 ns
of its two decks. At the 13 to 14 ms per iteration of a partly loaded machine that is 7.8 to 8.4 minutes.

6.4 Transient settings of the model decks
-----------------------------------------

Every deck that holds an XSPICE device (the bit sources, the bridges and the decoder's co-simulation) runs
with trtol forced to 1, and ngspice says so in its log ("Reducing trtol to 1 for xspice 'A' devices"). An
``.option trtol`` has no effect there. The control variable ``xtrtol`` sets the value instead. The settings
were compared on the first 14.6 ns of the cells deck at fast_cold (code 0, then b1, b2, b4 and b8 for 7 cycles
each, extracted core). The change of a cell is that of its phasor less the code-0 phasor against the first
row, over b1 to b8. The CPU times were taken on a machine with a varying load, so the iterations are the
better measure.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 10 12 20

   * - Settings
     - Iterations
     - Time points
     - Rejected
     - CPU (s)
     - Change of the cells
   * - gear, reltol 1e-3, 4 ps, trtol 1 (the bench before)
     - 12,872
     - 4,323
     - 66
     - 196.0
     -
   * - gear, reltol 1e-3, 4 ps, xtrtol 7
     - 12,336
     - 4,116
     - 0
     - 167.0
     - +0.01%
   * - gear, reltol 2e-3, 6 ps, trtol 1
     - 9,991
     - 3,266
     - 194
     - 159.0
     - -0.15 to -0.17%
   * - gear, reltol 1e-3, 8 ps, xtrtol 7
     - 7,804
     - 2,304
     - 0
     - 129.1
     - -0.32 to -0.40%
   * - gear, reltol 2e-3, 10 ps, xtrtol 7
     - 6,526
     - 1,937
     - 0
     - 107.7
     - -0.53 to -0.68%
   * - gear, reltol 1e-3, 12 ps, xtrtol 7
     - 8,327
     - 2,446
     - 454
     - 131.7
     - -0.75 to -0.95%
   * - trap, reltol 1e-3, 10 ps, xtrtol 7
     - 6,631
     - 1,937
     - 0
     - 102.0
     - -0.21 to -0.22%
   * - trap, reltol 1e-3, 12 ps, xtrtol 7
     - 6,169
     - 1,729
     - 0
     - 72.8
     - -0.34 to -0.39%
   * - trap, reltol 1e-3, 14 ps, xtrtol 7
     - 5,574
     - 1,540
     - 0
     - 83.7
     - -0.51 to -0.56%
   * - trap, reltol 1e-3, 16 ps, xtrtol 7
     - 5,545
     - 1,575
     - 130
     - 73.3
     - -0.65 to -0.71%
   * - trap, reltol 1e-3, 16 ps, xtrtol 15
     - 4,976
     - 1,385
     - 0
     - 61.9
     - -0.74 to -0.86%
   * - trap, reltol 1e-3, 20 ps, xtrtol 15
     - 4,583
     - 1,245
     - 0
     - 52.9
     - -1.10 to -1.15%

A reltol of 3e-3 saved 3% of the iterations against 2e-3, and a chgtol of 1e-13 changed nothing. Trapezoidal
integration reads closer to the 4 ps run than gear at the same step. Its differential output turned its slope
as often per LO cycle as that of the 4 ps run (9.7 times), so it does not ring from point to point.
The larger step reads every phasor low by nearly the same fraction. In the whole fast_cold run with 12 ps
steps (run A1 below) every thermometer cell and every code read 0.38 to 0.41% low and the binary cells 0.34 to
0.39%, and the full-code reference 0.39% low, so the fit and the agreement row see the same gain. Both decks
must therefore take the same settings, which a test checks.

The operating point took 1,958 Newton iterations at typical with ngspice's dynamic gmin stepping (about 27 s
of CPU time per deck), against 479 to 546 at fast_cold. Source stepping without the first direct attempt
(``gminsteps=0 noopiter``) reached it in 86 to 236 iterations at every corner in both decks. At typical the
two solutions differed by at most 2.7 µV on vbn and vcas and 0.3 mV on any node. A run whose log shows a
failed source stepping or ngspice's fallback to a transient operating point now stops the bench.

6.5 Segment lengths of the cells run
------------------------------------

The bit of a segment changes 116 ps after an LO edge. The table gives the fundamental of cycles 2 to 5
after that edge against the last cycle (cycle 6) of a 7-cycle segment, in LSB of the full-code output, from
the bench before (extracted core, run A0 at fast_cold and a run of the same bench at typical). That bench read
cycles 5 and 6.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Segment
     - fast_cold, 2
     - fast_cold, 3
     - fast_cold, 4
     - fast_cold, 5
     - typical, 2
     - typical, 3
     - typical, 4
     - typical, 5
   * - code 0 (from the operating point)
     - -0.001
     - +0.003
     - -0.001
     - +0.000
     - +0.000
     - +0.003
     - -0.002
     - +0.001
   * - b1
     - +0.038
     - +0.009
     - +0.003
     - +0.001
     - +0.069
     - +0.017
     - +0.005
     - +0.001
   * - b2
     - +0.249
     - +0.143
     - +0.057
     - +0.015
     - +0.325
     - +0.148
     - +0.063
     - +0.019
   * - b4
     - +0.171
     - +0.086
     - +0.033
     - +0.008
     - +0.207
     - +0.094
     - +0.039
     - +0.011
   * - b8
     - +0.261
     - +0.060
     - +0.013
     - +0.001
     - +0.401
     - +0.103
     - +0.025
     - +0.002
   * - thermometer cell after a neighbour of its group (mean of 11)
     - +2.729
     - +1.003
     - +0.259
     - +0.042
     - +3.248
     - +1.336
     - +0.424
     - +0.094
   * - thermometer cell after another group (t1, t5, t9, t13)
     - +0.646
     - +0.120
     - +0.026
     - -0.001
     - +1.063
     - +0.258
     - +0.058
     - +0.008
   * - code 248
     - -0.267
     - -0.333
     - -0.134
     - -0.083
     - +0.389
     - +0.108
     - +0.052
     - +0.015

Code 0 is off by 0.03 to 0.04 LSB only in its first cycle, while the LO buffer starts, so it is now read
over cycles 2 and 3. The binary cells are now read over cycles 4 and 5, where b2, the slowest, still stands
0.06 LSB above its last cycle. The thermometer cells come in groups of four (t1 to t4, t5 to t8, t9 to t12,
t13 to t15). A cell that takes over from a neighbour of its own group is still 0.26 LSB off in its fourth
cycle at fast_cold, ten times as far as a cell that takes over from another group. A cells run at
fast_cold with the order t1, t5, t9, t13, t2, t6 and so on (run X1) settled every thermometer cell like t1
(+0.54, +0.07, +0.01 and -0.01 LSB in cycles 2 to 5). The cause inside the core was not traced.

At the slow corners the codes settle much more slowly. With codes held 6 cycles (run B2 at slow_hot) every
code still moved by 0.12 to 0.68 LSB from its fourth to its fifth cycle, because of the bias memory of
section 5.4.

6.6 Length of the reference run
-------------------------------

The reference's first and second samples against its third (extracted core) are given below. The typical
column comes from a run of the bench before, fast_cold from run A1 and the slow corners from the reference
deck alone, the last three with trapezoidal steps of 12 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Sample
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - first (dB)
     - +0.0365
     - -0.0298
     - +0.0859
     - -0.1099
   * - second (dB)
     - +0.0075
     - -0.0105
     - +0.0289
     - -0.0330

A reference of two samples would move the full-code error by 0.029 dB at slow_hot, more than the agreement
between the two benches allows, so the reference keeps three. A window of two cycles that ends 4 cycles
before the third sample's would read within 0.0013 dB of it at every corner and save 4 of 49.5 LO cycles,
which was not worth a window of its own.

6.7 Attempts on the cost of the model bench
-------------------------------------------

All runs are of the extracted core. CPU is user and system time of the two ngspice runs, except for A0, where
it is that of the whole `signoff sim` including the extraction. X1 ran the cells deck alone and was fitted
with the reference of A1.

.. list-table::
   :header-rows: 1
   :widths: 8 36 10 14 10 10 10

   * - Run
     - Bench
     - Corner
     - CPU (s)
     - INL (LSB)
     - Full-code error (dB)
     - Check codes (LSB)
   * - A0
     - the bench before: 210 cycles, gear, 4 ps, trtol 1
     - fast_cold
     - 1,333 (total)
     - 1.936
     - 0.0168
     - 0.150
   * - A1
     - A0 with trapezoidal steps of 12 ps and xtrtol 7
     - fast_cold
     - 520.8 + 119.2
     - 1.955
     - 0.0165
     - 0.144
   * - X1
     - A1 with the thermometer cells reordered across groups
     - fast_cold
     - 501.2 (cells)
     - 1.715
     - 0.0226
     - 0.200
   * - B1
     - code 0 for 3 cycles, binary cells 6, steps of 16 ps, xtrtol 15 (202 cycles)
     - fast_cold
     - 371.5 + 100.1
     - 1.990
     - 0.0152
     - 0.160
   * - B2
     - B1 with codes of 6 cycles (192 cycles)
     - fast_cold
     - 355.5 + 102.0
     - 1.938
     - 0.0277
     - 0.148
   * - B3
     - B2 with steps of 20 ps
     - fast_cold
     - 371.6 + 108.1
     - 1.863
     - 0.0298
     - 0.098
   * - B4
     - B2 without code 192 (186 cycles)
     - fast_cold
     - 390.2 + 100.4
     - 1.701
     - 0.0474
     - 0.158
   * - B2
     - as above
     - typical
     - 402.4 + 135.9
     - 0.435
     - 0.0247
     - 0.170
   * - B2
     - as above
     - slow_cold
     - 356.8 + 105.6
     - 1.700
     - 0.0191
     - 0.184
   * - B2
     - as above
     - slow_hot
     - 354.9 + 115.4
     - 1.549
     - 0.0413
     - 0.140
   * - B2
     - as above
     - fast_cold
     - 384.4 + 106.5
     - 1.939
     - 0.0277
     - 0.148
   * - D1
     - A0 with steps of 16 ps and xtrtol 15 (210 cycles)
     - slow_hot
     - 364.2 + 101.7
     - 1.264
     - 0.0320
     - 0.332
   * - F1
     - B1 with the operating point by source stepping (the bench now)
     - four corners
     - see section 6.3
     -
     -
     -
   * - F2
     - F1 with binary cells of 7 cycles and steps of 20 ps (206 cycles)
     - fast_cold
     - 387.5 + 101.9
     - 1.840
     - 0.0213
     - 0.117

Failures met and their fixes:

- Codes held for 6 cycles (B2) met the agreement at fast_cold but moved the AM-AM INL by +0.23 LSB at
  slow_cold and +0.31 LSB at slow_hot. There the codes are still settling in their fifth and sixth cycles.
  Read one cycle earlier in the data of D1, the codes alone moved the slow_hot INL by +0.38 LSB, while code
  0 at 3 cycles and the binary cells at 6 moved it by -0.01 and 0. The codes are held 7 cycles again.
- Reordering the thermometer cells across groups (X1) settled every cell within 0.02 LSB, but it moved the
  AM-AM INL at fast_cold from 1.955 to 1.715 LSB. The second-order compression has no constant term, so a
  common error of the thermometer cells shows up as a bow. The order and the 7 cycles are kept, and with
  them the readings of the bench before.
- Dropping code 192 (B4) moved the INL by -0.24 LSB and the full-code error by +0.031 dB at fast_cold.
  Readings of the same run with code 192 left out of the fit had predicted almost no change, because the
  larger step into code 224 changes the memory that the later codes carry. All ten codes are kept.
- Steps of 20 ps saved 7% of the iterations of 16 ps steps and moved the fast_cold INL by -0.08 LSB (B3).
  With the binary cells back at 7 cycles (F2) a corner took 34,000 iterations instead of about 36,000, but
  the fast_cold INL moved by -0.096 LSB from the ffa924c run, at the edge of the agreement. F2 was stopped
  after that corner and the step stays at 16 ps.
- Gear integration with larger steps rejected many points (194 at 6 ps and reltol 2e-3 with trtol 1, 454
  at 12 ps with xtrtol 7) and read the cells up to 1.25% low. Trapezoidal integration with xtrtol 15 and
  16 ps steps rejected none in runs B1 and B2.

The planted fault binary_bits_swapped was applied to a copy of the project and run with this bench at
slow_hot only (`signoff sim`, extracted core). It read an AM-AM INL of 5.54 LSB, so amam_inl fails as it
should, and a full-code error of 0.014 dB (397.6 + 110.2 CPU seconds). The other three corners of the fault
were not run. The whole CI run was not repeated with this bench, so its wall time and that of the fault
reruns are not measured. The CPU times depend on the load of the shared machine. A Newton iteration took
from 11.8 to 16.6 ms over these runs, which is about ±15% on a corner's time.

6.8 Staircase and carrier benches
---------------------------------

The staircase and carrier benches are each one transient of the whole circuit with the decoder in
co-simulation. At typical on the extracted core ngspice spends about 90% of such a run loading the matrix,
about 14 ms per Newton iteration on the shared machine, and takes three iterations per time point, so the CPU
time follows the number of time points. With the 4 ps largest step of the CI run on commit ffa924c an LO cycle
holds about 120 points: 104 steps of 4 ps and about 16 more after the four corners of the LO sources, because
ngspice restarts at first order with a tenth of the step after every breakpoint. On that circuit the staircase
took 33.4 to 34.5 CPU minutes a corner on the shared machine (2,005 to 2,072 s with one extraction of the core,
one run at each corner through `signoff sim`, extracted core), and the carrier took 6.9 CPU minutes of ngspice
at typical.

The trtol of 14 tried in section 3.4 changed nothing. ngspice sets trtol to 1 in any circuit that holds XSPICE
devices (here the code source, the decoder's co-simulation and its bridges) unless the control variable
xtrtol gives another whole number. Both benches now set xtrtol to 7, ngspice's own default. With a largest
step of 4.5 ps a trtol of 7 and one of 20 gave the same time points (runs H7 and H8 below), so the steps are
then set by the largest step and the breakpoints alone.

The operating point took 1,958 Newton iterations at typical, nearly all in dynamic gmin stepping, or about
25 CPU seconds. With gminsteps=0 ngspice goes straight to source stepping, which took 181 iterations at
typical and 124 to 281 at the other corners. Its node voltages agreed with those of gmin stepping within
0.8 mV (floating nodes inside the drivers of off cells), and vbn and vcas within 38 µV. In the staircase at
slow_hot it still moved full code entered from 0 by 0.023 LSB (run H5), so only the carrier uses it. The
staircase's reltol of 2e-3 brings its gmin stepping at typical down to 528 iterations.

The first of the two code-8 samples only settled the circuit after the operating point. In the 4 ps run S0
below, the first sample of code 8 read within 0.002 LSB and 0.008° of the second, so the staircase now reads
code 8 in its first sample and is one sample (6.7 ns) shorter. The settled 0 before code 128 was tried the
same way and stays. With one sample of 0 instead of two, code 128 entered from 0 read 0.38 LSB lower at
typical (short decks of codes 255, 255, 128, 0, 0, 128, 0, 255, 8 and of the same codes with one 0 less, 4 ps,
extracted core).

6.8.1 Settings tried
~~~~~~~~~~~~~~~~~~~~

The settings were first tried on a short copy of the staircase deck (codes 8, 8, 255, 128, 0, 255 and 8,
47.3 ns) at typical and slow_hot, extracted core. Each run is the deck that `signoff sim` wrote, run with
ngspice -b outside signoff and compared window by window with the same deck at 4 ps (S0 and H0). The table
gives the transient iterations, the CPU time of ngspice (user and system time on the shared machine, so only
roughly comparable between runs), and the largest change of any window after the first in phase against full
code, in amplitude error and in lo_p arrival. Code 0 windows are left out of the phase column. S3 stands for
an abstol of 1e-10 A with a vntol of 10 µV. Every run without gminsteps=0 used gmin stepping.

.. list-table::
   :header-rows: 1
   :widths: 7 31 12 8 10 10 10 12

   * - Run
     - Settings
     - Transient iterations
     - CPU (s)
     - Phase (°)
     - Error (LSB)
     - Arrival (ps)
     - Result
   * - S0
     - typical, 4 ps, reltol 1e-3, trtol 1
     - 41,866
     - 611
     -
     -
     -
     - reference
   * - S1
     - typical, 5 ps
     - 34,186
     - 512
     - +0.023
     - 0.004
     - -0.028
     - within
   * - S2
     - typical, xtrtol 7
     - 40,083
     - 599
     - -0.001
     - 0.001
     - -0.014
     - within
   * - S3
     - typical, abstol and vntol
     - 41,190
     - 614
     - +0.001
     - 0.000
     - -0.000
     - within
   * - S4
     - typical, 6 ps (648 points rejected)
     - 32,678
     - 508
     - +0.052
     - 0.010
     - -0.051
     - phase out
   * - S5
     - typical, trapezoidal, 6 ps (447 points rejected)
     - 31,157
     - 485
     - -0.022
     - 0.003
     - +0.057
     - arrival at its limit
   * - S6
     - typical, 5 ps, xtrtol 7, S3
     - 32,444
     - 439
     - +0.028
     - 0.003
     - -0.043
     - within
   * - S7
     - typical, 5.5 ps, xtrtol 7, S3
     - 30,727
     - 413
     - +0.039
     - 0.002
     - -0.073
     - arrival out
   * - S9
     - typical, 8 ps, trtol 0.3 (5,409 points rejected)
     - 58,189
     - 776
     - +0.031
     - 0.011
     - +0.134
     - arrival out, slower
   * - S10
     - typical, 4.5 ps, reltol 2e-3, xtrtol 7, S3
     - 35,402
     - 533
     - +0.013
     - 0.003
     - -0.022
     - within, chosen
   * - H0
     - slow_hot, 4 ps, reltol 1e-3, trtol 1
     - 40,592
     - 572
     -
     -
     -
     - reference
   * - H1
     - slow_hot, 5 ps, S3, gminsteps 0
     - 33,363
     - 485
     - -0.015
     - 0.023
     - -0.087
     - arrival out
   * - H2
     - slow_hot, 5 ps, xtrtol 7, S3, gminsteps 0
     - 32,055
     - 440
     - -0.013
     - 0.023
     - -0.080
     - arrival out
   * - H3
     - slow_hot, 4.5 ps, S3, gminsteps 0
     - 36,696
     - 544
     - -0.008
     - 0.024
     - -0.047
     - within
   * - H4
     - slow_hot, 4.5 ps, reltol 2e-3, S3, gminsteps 0
     - 35,799
     - 490
     - -0.007
     - 0.018
     - -0.041
     - within
   * - H5
     - slow_hot, gminsteps 0
     - 40,592
     - 540
     - +0.001
     - 0.023
     - +0.000
     - within
   * - H6
     - slow_hot, S3
     - 40,115
     - 547
     - -0.000
     - 0.003
     - +0.000
     - within
   * - H7
     - slow_hot, 4.5 ps, reltol 2e-3, xtrtol 7, S3
     - 35,348
     - 548
     - -0.006
     - 0.002
     - -0.029
     - within, chosen
   * - H8
     - as H7 with xtrtol 20
     - 35,348
     - 556
     - -0.006
     - 0.002
     - -0.029
     - same points as H7
   * - H9
     - slow_hot, 8 ps, trtol 0.3 (2,808 points rejected)
     - 39,934
     - 500
     - -0.003
     - 0.041
     - +0.164
     - arrival out

The lo_p arrival sets the limit. It is an absolute delay through the LO buffer, and the largest step moves it
about three times as much at slow_hot as at typical (S1 against H1), so a step that passes at typical can fail
at slow_hot. Full code entered from 0 moved by 0.023 LSB at slow_hot in every run with gminsteps=0, which H5
traces to the operating point alone. A tighter trtol with a larger step (S9, H9) put the points on the edges
where the 4 ps runs do not have them, and moved the arrival the other way by more than its tolerance.

6.8.2 The benches as committed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The staircase now runs with gear integration, a largest step of 5 ps, a reltol of 1e-3, an abstol of
1e-10 A with a vntol of 10 µV and xtrtol 7, and reads code 8 in its first sample (23 samples, 154.0 ns). Its
operating point stays with gmin stepping. The carrier runs with gear, a largest step of 6 ps, xtrtol 7 and the
operating point by source stepping, and its nineteen margin lines are now one loop over the cells.

Three whole staircases were run at four corners (`signoff sim -j 1 ... --corner C`, extracted core), each
against the same command on the bench of commit ffa924c (runs B, four corners at once):

- ST1: 4.5 ps with the reltol of 2e-3 of S10. Full code entered from 0 at fast_cold moved by 0.044 LSB,
  close to the 0.05 LSB allowed, so the reltol went back to 1e-3.
- ST2: 4.5 ps with a reltol of 1e-3 (three or four runs at a time beside other trials). It was the bench of
  the first timed CI run (section 6.9), where a staircase took 23.3 to 24.3 CPU minutes, over the 22 allowed.
- ST3: 5 ps with a reltol of 1e-3 (four runs at a time, nothing else on the machine). This is the bench now.
  The screening runs had set 5 ps aside because the absolute lo_p arrival at slow_hot moved by 0.08 ps (H1,
  H2). That arrival is no row and the tolerance of 0.05 ps was the screening's own; the R4 check is the
  arrival's spread over the steps, which moved by at most 0.013 ps.

CPU is the user and system time of the whole command, which includes one extraction of the core. Every corner
of ST2 and ST3 took 38,857 and 35,137 time points against 45,906 to 47,447 for B. The typical run of
ST2 ran after the others, beside other trials, and took 28.9 minutes for the same points that took the other
corners 22.3 to 22.7.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - CPU, B / ST2 / ST3 (min)
     - AM-PM, B (°)
     - AM-PM, ST2 (°)
     - AM-PM, ST3 (°)
     - Error, B (LSB)
     - Error, ST2 (LSB)
     - Error, ST3 (LSB)
   * - typical
     - 34.5 / 28.9 / 19.6
     - 3.700
     - 3.708
     - 3.723
     - 0.636
     - 0.638
     - 0.633
   * - slow_cold
     - 33.5 / 22.3 / 18.9
     - 3.140
     - 3.132
     - 3.127
     - 1.915
     - 1.918
     - 1.926
   * - slow_hot
     - 33.6 / 22.3 / 19.3
     - 2.194
     - 2.189
     - 2.182
     - 2.339
     - 2.339
     - 2.342
   * - fast_cold
     - 34.5 / 22.7 / 19.5
     - 3.034
     - 3.029
     - 3.049
     - 3.705
     - 3.694
     - 3.702

Over all 20 windows of the step table (every code of the rising staircase and the four entries after it)
ST3 moved from B by at most 0.011 LSB in amplitude error and 0.028° in phase, ST2 by at most 0.010 LSB and
0.012°. vddd's minimum did not move, the lo_p arrival moved by at most 0.10 ps (slow_cold) and its spread by
at most 0.013 ps. Runs C1 of the carrier took 5.1 to 5.7 CPU minutes a corner (7.6 at typical with the bench
of commit ffa924c), and read Pout -0.249, -0.117, -0.849 and -0.710 dBm and leakage -61.22, -61.92, -61.81
and -62.42 dBc at typical, slow_cold, slow_hot and fast_cold, within 0.011 dB of the ffa924c run, and
17.80 mW at typical against 17.79.

6.9 Length of the CI run
------------------------

The first whole CI run with the model bench (commit 7c7ea77, `make signoff` with `-j 8` on the whole
circuit) finished every row of the specification after 53 minutes: the four staircases ran 26 to 28 minutes
from the start, the 120 static samples filled the other cores, and the carrier and model benches ran last.
The planted faults started only once every row had finished, and each fault reran its row with a share of the
cores, two of eight for three faults, so the model bench's fault ran its four corners two at a time. That run
was stopped in its fault reruns. The whole circuit's configuration has since run with half as many jobs again
as there are cores.

The whole CI run on commit ffa924c then took 76 minutes, and one on commit 38761f2, with the same circuits
and benches, 90 minutes on a slower machine state. In the first the rows finished after 55 minutes, because
the staircases, sharing the cores with more jobs, took 48 minutes of wall time instead of 26 to 28, and the
fault reruns, with four cores each, took 21 minutes. The model bench took 15 to 17 CPU minutes a corner, and
its fault rerun as much again.

With the benches of sections 6.2 to 6.8 five clean-clone CI runs were timed: run 1 on commit dd331c1, with the
staircase steps of ST2 (4.5 ps), run 2 on commit 28af132, with those of ST3 (5 ps), and runs 3 to 5 on commits
3a72248, b2e2c02 and d12df3c, which change only the documents of run 2 and the comments of its decks. README
section 5 gives how they were run, their verdicts, the load seen, and the CPU minutes of each bench and the wall
time of each phase; this section gives only what those figures show.

Run 1's staircase took 1 to 2 CPU minutes a corner more than the same deck had taken with three or four runs on
the machine (ST2), because 12 jobs shared the 8 cores. Run 2's 5 ps steps brought it to 19.9 to 20.6, under the
budget of 22, against 18.9 to 19.6 for ST3 with four runs on the machine. The faults took 5.5 to 7.2 minutes,
because the model bench that one of them reruns at four corners is less than half as long as before. The rows
still took 33.9 to 40.0 minutes against 32: the 120 static samples took 128 to 145 CPU minutes, twice their
budget, and section 6.2 found no lever on them. With them the whole run took 304 to 363 CPU minutes against 320;
the rest of the simulations took 183 CPU minutes in run 2. Run 2 ran on a newly started machine of the same
kind, where the same static samples took 137 CPU minutes against 145 in run 1, and runs 3 and 4, on that
machine, took 336 and 304 CPU minutes for the work that took run 2 327: the same work varies by 10% from run to
run on one machine, so a budget met by less than that is not met reliably. Run 4 alone met the 320 CPU minutes,
with rows of 33.9 minutes, still over 32. A fifth run, on commit d12df3c (documents only), took 52.2 minutes and
384 CPU minutes for the same work and the same values: most benches took 20 to 40% more CPU time than in run 4,
with the load of the run's own jobs and 320 s of steal time counted since the machine started (under 2% of the
run's CPU time), so the machine itself ran slower. Over runs 2 to 5 the same work took 40.8 to 52.2 minutes and
304 to 384 CPU minutes; on this machine neither the 50 minutes nor the 320 CPU minutes holds reliably with the
static bench as it is.

The decks and waveforms of run 3 were read at slow_hot, the corner with the least margin. The staircase took
35,137 time points, its median and largest step at the 5 ps limit, and found its operating point by gmin
stepping after a first Newton attempt failed on a singular matrix; the carrier and the model decks found theirs
by source stepping. In that first attempt each rppd resistor printed once that its voltage to the body exceeded
vmax, which the kit's r3_cmc model leaves at its default of 9.9e9 V, so the warning comes from a diverging
iterate and not from the solution; it appears at slow_hot and fast_cold, whose resistor corner is best-case, and
not in the static bench. Over the 8 read cycles of each rising step the fundamental still drifts by up to 0.10
LSB and by 0.013 LSB in the last cycle, the tail of the bias memory. The memory entries move more: full code
entered from 0 moves by 0.70 LSB over its read window and by 0.09 LSB in its last cycle, which is the memory the
function row counts (R10, R13). Between read windows outp dips to 0.33 V for a moment when all cells turn on at
the step from 0 to 255, which the tails of the off cells, discharged while off, would explain (the deck does not
save the tails, so this was not checked), and vddd falls to 1.070 V at the step from 255 to 8, against 1.075 V
inside the read windows, where the R4 check reads it.


7 Switching redesign
====================

The architecture's second revision asks for switch gates with edges of at most 60 ps at slow_hot, a crossing
of at least 82% of vddd made by a lead of the rising phase, a settled cascode margin of at least +50 mV, a
switch of at most 1.0 µm per unit, and a charge compensation in two parts. This section keeps what was built
and measured on the way. Figures name the deck and say whether the core was schematic or extracted.

7.1 Driver topologies
---------------------

A block deck outside CI (sizing/driver_block.sp, run by sizing/driver_block.py) holds the LO buffer behind the
bench's LO interface, all 20 drivers with their bits from kit sg13g2_buf_2 cells, and the load of the 1.0 µm
switch: real switch pairs over their cascodes and units, biased by bias_gen, into the load pair, with the
extracted strap (about 2.9 fF per 16-unit gate net) and the 5 fF stub of the top. It reads the last three whole
LO cycles after five cycles of settling. The table compares the single gated NOR of the first revision at the
new load with the driver that was chosen, a gated NAND and a final inverter per slice fed by LO phases that the
LO buffer widens (schematic, full code).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - NOR slow_hot
     - NOR typical
     - NOR fast_cold
     - lead slow_hot
     - lead typical
     - lead fast_cold
   * - gp rise / fall, 20 to 80%
     - 85 / 73 ps
     - 53 / 46 ps
     - 34 / 32 ps
     - 78 / 76 ps
     - 45 / 42 ps
     - 29 / 28 ps
   * - crossing of gp and gn
     - 52.1%
     - 52.4%
     - 52.6%
     - 85.5%
     - 76.8%
     - 76.6%
   * - lead of the rising gate
     - 5 ps
     - 4 ps
     - 3 ps
     - 92 ps
     - 40 ps
     - 26 ps
   * - gate low / high
     - 2.7 / 97.0%
     - -0.3 / 102.1%
     - -0.4 / 102.0%
     - 17.2 / 105.2%
     - -3.3 / 104.9%
     - -3.2 / 104.0%
   * - vddd power, LO buffer and drivers
     - 7.55 mW
     - 10.36 mW
     - 12.90 mW
     - 7.20 mW
     - 10.49 mW
     - 13.04 mW
   * - skew of b1 against t1
     - 13.0 ps
     - 12.9 ps
     - 7.3 ps
     - 2.6 ps
     - -1.9 ps
     - -1.3 ps
   * - kick on an off cell (d1), peak to peak
     - 19.2 mV
     - 16.9 mV
     - 17.8 mV
     - 10.1 mV
     - 9.7 mV
     - 8.6 mV

At slow_cold the lead driver gave 71 / 73 ps and a crossing of 87.4%. The LO-pin charge of a 16-unit cell is
17.65 fC with the bit high and 14.07 fC with it low at typical (-20%), against 36.78 and 34.17 fC (-7%) for the
NOR, whose LO drives both series stages.

The chosen driver builds the OR of each LO phase and a copy one inverter later once, in the LO buffer: two
inverting stages, a delay inverter fed from the other chain, and an output NAND of the early and the late copy.
Each lo phase is then high for half a period plus the lead, so gp rises with the early copy and gn falls with
the late one, and the lead follows the inverter delay over the corners (26 ps at fast_cold, 92 ps at
slow_hot). The drivers' gated NAND has its LO devices next to the rails and its bit devices next to the output,
so the LO NMOS of an off cell sees no drain swing, and the final inverter drives 12.8 fF slices padded to whole
slices, so every cell size has the same delay.

These failures were met on the way (block deck, schematic):

- The OR was first built in every slice, with a delay inverter per slice on the other LO phase. At slow_hot the
  gates stayed between 80 and 100% of vddd, because the gated stage rose through two PMOS in series inside a
  window shortened by the lead, and the LO pin carried 35.6 fC per cell. The OR moved into the LO buffer.
- An LO buffer of 1/2 and 3/6 µm stages with a 16 µm NAND pull-up let lo_p fall only to 55%, then to 32%, at
  slow_hot, because the LO tree holds about 200 fF per phase and the widened phase's short low must reach the
  rail. The stages are 2/4 and 8/16 µm, the delay inverter 6/12 µm and the NAND 40 µm PMOS over 32 µm NMOS.
- The lead has a cliff at slow_hot. With a 4/8 or 3/6 µm delay inverter it passed 100 ps and the gates fell
  only to 24 to 58%. With 5/10 µm the crossing was 80.7%. The 6/12 µm inverter was kept.
- The kit's inverters are slower in ngspice than the slow Liberty that the review used (R20):
  sizing/inverter_delay.py at slow_hot gives 20 to 80% edges of 67 ps at fanout 2 and 101 ps at fanout 3.

A second round tried an LO inverter in every slice with the final stage fed through a bit-switched PMOS header
shared by the cell's slices, so that the gated stage swings whatever the bit. Its LO-pin charge matched within
1.1% at typical and 2.6% at slow_hot, and its LO buffer was scaled by 0.6 for the lighter load. Three final
stages were recorded at slow_hot, as the attempts at the 60 ps edge:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Final stage, fanout
     - Edges at slow_hot
     - Crossing
     - Gate low
     - vddd power at typical (LO buffer + drivers)
   * - 0.9/1.8 µm, 2.5
     - 92 / 74 ps
     - 76.4%
     - 12.6%
     - 9.09 mW (2.88 + 6.22)
   * - 1.1/2.2 µm, 2.0
     - 79 / 64 ps
     - 76.9%
     - 6.1%
     - 9.77 mW (3.03 + 6.76)
   * - 1.3/2.6 µm, 1.7
     - 71 / 59 ps
     - 79.1%
     - 3.6%
     - 10.45 mW (3.17 + 7.30)

None reached a 60 ps rise, and the header in series with the final PMOS slowed the rise and pulled the crossing
under 82%. In the whole circuit this driver raised the carrier leakage to -47.1 dBc at typical and -44.8 dBc at
slow_hot, with the cascode margin at -19 mV: in an off cell the final NMOS switches at the LO rate and pushes
the two switch gates by about ±20 to ±25 mV in opposite directions, so the kick reaches the output
differentially. A 0.9 µm NMOS capacitor from the opposite phase cut the kick only from 77 to 52 mV, because the
opposite edge arrives one lead later. The second round was dropped and the first-round driver kept.

The lead is a fixed inverter delay, so it eats into the low half period when the edges are slow: with it the
gates do not fall at 45% and 55% LO duty at slow_hot, nor swing at slow_cold with vddd at 1.02 V (section 7.5).
A lead set as a share of the period, or near 0.7 of the edge, is the next lever.

7.2 Switch and cascode
----------------------

The switch is 1.0 µm by 0.13 µm per unit and the cascode 6 µm by 0.2 µm per unit, in fingers of four and two
units as before. sizing/steering_cell.py holds one 16-unit cell over the bias_gen schematic with the gate at
vddd. The table gives its operating point (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - slow_cold, new
     - slow_hot, new
     - slow_cold, 8 µm and 1.2 µm
     - slow_hot, 8 µm and 1.2 µm
   * - settled cascode margin, gate at vddd
     - +63.9 mV
     - +62.6 mV
     - +81.9 mV
     - +78.7 mV
   * - tail / array drain
     - 368.9 / 192.9 mV
     - 421.5 / 201.0 mV
     -
     -
   * - V_DSAT of cascode / vcas replica / unit
     - 112.0 / 104.4 / 126.9 mV
     - 157.9 / 152.7 / 193.8 mV
     -
     -
   * - switch V_GS
     - 711.1 mV
     - 658.5 mV
     - 693.2 mV
     - 638.4 mV
   * - unit V_DS above its V_DSAT
     - 66.0 mV
     - 7.2 mV
     -
     - 15.2 mV

A cascode of 4 µm per unit cut the tail by a third and kept both cascode margins near 61 to 64 mV, but left the
unit 4 mV under its V_DSAT at slow_hot, where the headroom is the tail less both V_DSAT and shrinks as the
cascode's V_DSAT rises. The 6 µm cascode cuts the tail by 17% and keeps the unit 7 mV above it. The vcas
replica (xvcast) and the vbn branch's cascode (xcasb) of bias_gen moved to 6 µm with it, so both run at the
cascodes' current density. The replica runs as a diode at a V_DS near 0.5 V against 0.17 V for the array's
cascodes, so its V_DSAT reads 7.6 mV (slow_cold) and 5.2 mV (slow_hot) below theirs, and the carrier bench's
margin lines read high by that much.

layout/core.py draws the new sizes with the switch rows moved up so that the tail link is 1.6 µm shorter, and
the core's sign-off (signoff/core.toml, two cores) ends SIGNOFF PASS: DRC clean, LVS of 125 devices and 85 nets,
the group error 0.194, 0.239, 0.147 and 0.240 LSB at typical, slow_cold, slow_hot and fast_cold (0.174 to 0.214
before), and the planted layout fault caught. The core measures 217.4 µm by 113.6 µm. sizing/core_caps.py sums
each net's capacitance, the extracted wire plus the model's junction and overlap capacitance at the operating
point of full code (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net
     - slow_cold
     - typical
     - fast_cold
   * - tail of a 16-unit cell (old core at slow_cold: 170 to 182 fF)
     - 141 to 153 fF
     - 135 to 147 fF
     - 124 to 132 fF
   * - array drain of a 16-unit cell
     - 606 to 812 fF
     - 
     - 
   * - outp, the on side, with the bench's 50 fF (old core 423 fF)
     - 360 fF
     - 389 fF
     - 372 fF
   * - outn, the off side, with the bench's 50 fF (old core 316 fF)
     - 277 fF
     - 273 fF
     - 269 fF

The outputs are over the 0.27 pF per side of the Pout loss book (R21) on the side that conducts: 72 fF of it is
wire, of which 50 fF couples to the tails. Narrowing the output bars or moving them off the tails' Metal1 strips
was not tried. The array drains hold six to eight times the 100 fF that R22 assumed, because about 510 fF of each
is coupling between the drain tracks of neighbouring groups in the rows. b1 has the poorest margin of the cells:
its single cascode finger has two unshared end strips, so its tail holds 13.7 fF per unit against 8.9 fF for t1.

7.3 Charge compensation in two parts
------------------------------------

Each cell's charge_comp now steps three NMOS channels between vss and a level instead of 0 and vddd: one of unit
length on vbn and one of cascode length on vcas, both between 0 and the array-drain level, and one of cascode
length on vcas between 0 and the replica tail. The channels go to vss as the cell turns on and back to their
level as it turns off, so their channel and overlap charge follow the bias and the supply as the cell's own
charge does. A new block, comp_levels, holds the levels: 24 units, each a unit, a cascode and a switch at
array density with its gate at vddd, so the unit's drain is the array-drain level and the switch's source the
replica tail. Each level has 5 pF of MIM. The widths are formulas of the cell's units and of its extracted
couplings (array drain to vbn and to vcas, tail to vcas), which sokmix.sp passes on each instance from the
core's extraction. The pass gates to the levels break before they make, because an overlap would short the
shared levels to vss at every bit edge and kick the steps of every off cell.

sizing/charge.sp holds one 16-unit cell with its bias lines held by followers and clean gate drive, and reads
the share of the cell's turn-on charge that the compensation leaves over (schematic, first core).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - vbn, single step
     - vbn, two parts
     - vcas, single step
     - vcas, two parts
   * - fast_cold
     - -1.0%
     - +3.1%
     - +9.1%
     - +2.0%
   * - slow_cold
     - +8.0%
     - +2.5%
     - +0.5%
     - -1.5%
   * - slow_hot
     - +17.1%
     - +2.9%
     - +5.8%
     - -0.2%
   * - typical
     - +9.9%
     - +3.1%
     - +9.5%
     - +0.7%

The spread over the corners on vbn fell from 18 to 0.6 points, so the two parts track the bias and the supply.
These failures were met on the way:

- The held-line deck does not predict the whole circuit. With vbn balanced to ±0.7% there, full code entered
  from 0 still read 2 to 2.8 LSB low at both cold corners in the whole circuit, while code 128 entered from 0
  read about 0. The vbn share was therefore trimmed on the staircase bench itself (below).
- A full-code turn-off draws about 1.7 pC back from the levels. With 4 units and 2.5 pF a step from 255 to 8
  pulled vbn down 10 mV and vcas more than 15 mV, and vcas was still recovering 13 ns later. The source
  resistance of the branch sets the recovery, so the branch went to 24 units, which costs 0.48 mA from vdda.
- The compensation's charge came about 85 ps after the cell's at fast_cold with pass devices of 0.2 µm per
  unit to vss. They are 0.4 µm per unit (centroid 269 against 277 ps), and the pass devices to the levels
  0.1 µm per unit, so that the turn-off is slow like the cell's own.
- The assembled block moved 5.5% less charge on vbn and 17% less on vcas than the sum of its fitted parts,
  because of its fingers, so the shares were fitted again on the block.
- A cell puts 5 to 7 fC more onto vcas when it turns off than it takes when it turns on, while the
  compensation is symmetric. After a turn-off at slow_cold vcas stays about 4 mV high for more than 15 ns. The
  cause was not found.

7.4 Whole circuit: memory, compression and the lead
---------------------------------------------------

The staircase's tail now enters code 8 from the rising staircase's full code, full code from a 0 held for two
samples, and code 128 from 255 and from a settled 0 (24 samples, one more than before). The bench prints
memory_lsb, the largest distance of such an entry from the same code on the rising staircase, with code 128
compared against the staircase's error interpolated between 123 and 140. On the first revision's circuit the new
tail read full code entered from a settled 0 at +2.65 LSB at slow_hot and -3.37 LSB at fast_cold (staircase
bench, extracted core, commit b2f3081).

The table gives the staircase's amplitude error and memory on the way to the built design (staircase bench,
extracted redrawn core, one run a corner).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Design
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - lead driver (crossing 84%), single-step compensation
     -
     -
     - 3.03 (full code from 0 +3.03)
     - 4.22 (full code from 0 -4.22)
   * - two-part compensation, vbn share 0.434
     - 0.85 (memory 0.85)
     - 2.43 (memory 1.09)
     - 2.95 (memory 0.82)
     - 1.60 (memory 1.41)
   * - two-part compensation, vbn share 0.425
     -
     - 2.32 (memory 0.71)
     -
     - 1.46 (memory 0.62)
   * - built: share 0.429 and the 8/16 µm lead, CI run on commit 3aa5ac7
     - 0.78 (memory 0.33)
     - 2.33 (memory 0.78)
     - 2.75 (memory 0.84)
     - 1.52 (memory 0.95)

The two-part compensation took the memory at fast_cold from 4.2 to 0.6 LSB. A 2% lower vbn share moved full
code entered from 0 by about +0.8 LSB at both cold corners, so the share 0.429 of the built design sits between
the two runs, where slow_hot and fast_cold are expected near ±1 LSB. At slow_hot both entries of code 128
read +0.84 LSB, from 255 and from 0 alike, which a compensation cannot cause: code 128 holds no binary cell, and
the binary cells read about 0.5% per unit under the thermometer cells there (model bench, cells alone).

What remains is the rising staircase's own bow, +2.1 to +2.2 LSB at slow_hot and slow_cold and -1.4 LSB at
fast_cold. The model bench shows it as compression: at slow_hot each code delivers 1.400 mV per code near code
64 and 1.364 mV at 248, 2.6% less, while the cells alone add up to 1.410 mV per code, and the phase of every code
falls linearly with the code from about 5 degrees at code 8, the quadrature part of the same effect. The first
revision compressed as much (2.2% from 32 to 248 at slow_hot) but its low codes did not read low, so its INL
was 1.25 LSB. The model's INL grows with the gate crossing. These runs changed only the delay inverter of the
LO buffer, which sets the lead (model and carrier benches at slow_hot, extracted core, share 0.429):

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Delay inverter
     - Crossing
     - AM-AM INL (model)
     - Margin, worst
     - Margin below 0
     - Pout
   * - 6/12 µm
     - 83.8%
     - 2.89 LSB
     - +5.3 mV
     - 0%
     - -1.80 dBm
   * - 8/16 µm, built
     - 79.2%
     - 2.34 LSB
     - -8.6 mV
     - 17%
     - -1.58 dBm
   * - 10/20 µm
     - 77.0%
     - 2.17 LSB
     - -15.7 mV
     - 25%
     - -1.50 dBm
   * - 14/28 µm
     - 74.9%
     - 2.14 LSB
     - -22.7 mV
     - 28%
     - -1.42 dBm

With the 6/12 µm inverter, 10 pF instead of 5 pF on each compensation level gave 2.85 LSB, and the single-step
compensation of the first revision gave 2.07 LSB at slow_hot and 2.05 LSB at slow_cold, so the two-part
compensation adds about 0.3 to 0.8 LSB of INL at the slow corners in the model bench while it removes most of
the memory from the staircase. The model's segments are seven LO cycles long, so they read the compensation's
recovery as well as the compression. A high crossing keeps both switches on for a longer share of each half
period while the outputs swing, and the split of the cell's current between them then follows the outputs
through the short switches' drain-induced barrier lowering. This explains the trend but was not isolated in a
separate run. The 8/16 µm inverter was built, because it keeps the cascode margin within the plan's limits (at
least 0 over 80% of each cycle and at least -50 mV at its worst) at a lower INL, and misses the plan's 82%
crossing at slow_hot by 2.8 points. Neither the function row nor the AM-AM INL row is met at the slow corners,
and both stand in signoff/pending. The levers left are the switch's length (a longer switch lowers the DIBL and
raises V_GS, which takes from the cascode margin), a lead set as a share of the period, and the cells' output
admittance at 2.4 GHz, set by the tails.

7.5 Margin probes
-----------------

The probes below ran on the carrier bench on commit 3aa5ac7, the design of the final CI run, with the extracted
core, outside CI and during that run's last rows. Each changed one parameter of the bench with --at.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 20 18

   * - Case
     - Pout
     - Change from 50%
     - Gate low / high
     - Crossing
   * - slow_hot, lo_duty 0.50 (CI run)
     - -1.58 dBm
     -
     - 9.9 / 104.7%
     - 79.2%
   * - slow_hot, lo_duty 0.45
     - -4.86 dBm
     - -3.28 dB
     - -2.2 / 101.6%
     - 83.0%
   * - slow_hot, lo_duty 0.55
     - -4.84 dBm
     - -3.26 dB
     - 73.6 / 104.6%
     - 83.5%
   * - slow_cold, vddd 1.02 V
     - -10.29 dBm
     -
     - 90.6 / 104.9%
     - 99.2%

Every case fails. At 55% duty one pair of gates falls only to 73.6% of vddd, because the LO buffer widens each
phase by a fixed inverter delay and a duty error takes the narrow phase's low time down to less than the edges
need. At 45% the gates swing from rail to rail and Pout falls by as much; the waveforms of that run were not
read further, so its cause is not known. At 1.02 V the
slower inverters widen the phases until they never fall, and the gates stay above 90% of vddd, so the switches
never turn off and Pout falls by about 9 dB. The first revision's driver lost 1.43 and 1.44 dB at 45% and 55%
duty and still switched at 1.02 V (section 2.24), so the lead made the circuit less tolerant of the LO and of
the supply. The staircase at 45% duty was not run. A lead set as a share of the LO period, or limited by the
narrow phase's own width, is what these cases need.
