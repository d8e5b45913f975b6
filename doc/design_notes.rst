====================
sokmix design notes
====================

1 Failures met and their fixes
==============================

Each entry gives a failure met while building the first cut, its cause and the fix taken. Figures are from
schematic runs of the block benches named, unless a run of the whole circuit is named.

1.1 Switch gate drive at slow_cold
----------------------------------

With a unit switch of 0.6 µm, V_GS at 400 µA was 0.825 V at slow_cold, because the switch's source sits
near 0.3 V and the body effect raises its threshold. The switch was widened to 1.5 µm per unit per side,
which gives 0.722 V. The gate load grew to about 1.7 fC per unit per side at a 1.2 V swing.

1.2 Headroom of the stack at slow_cold
--------------------------------------

The first cut left the cascode 13 mV out of saturation at slow_cold, because the unit's V_DSAT (0.163 V) and
the cascode's V_DSAT (0.130 V) did not fit under a tail of 0.345 V. The unit was made wider at a larger area
(10 µm by 1.2 µm, 12 µm²), which lowers its V_DSAT to 0.134 V and keeps σ(ΔI/I) near 1.65% at -40 °C, and
vcas now comes from a replica diode over an rppd drop that places the array drain at the unit's V_DSAT plus
about 55 mV. At slow_hot the unit keeps only 1 mV over V_DSAT + 50 mV while the cascode keeps 52 mV. Both
margins cannot be met there with the switch at its width limit, and this stays open.

1.3 Bias mirror gain error
--------------------------

The first cut's full-scale current was 9% low at slow_cold after a mirror ratio had been trimmed at typical.
The reference, the feed and the PMOS mirror ran at unequal V_DS, and short devices moved 13% per 0.3 V. The
mirrors are now cascoded by resistor drops, with 4 µm reference devices, and no ratio is trimmed. A residual
of +2.9% at typical and +4.7% at fast_cold remains from millivolt-level V_DS differences in the feed, the
PMOS mirror and the vbn replica.

1.4 Bias memory of code steps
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

1.5 Driver skew at slow_hot
---------------------------

A NAND and inverter driver whose slow fall came from one weak PMOS let the fall run past half an LO period
at slow_hot, where the PMOS is weakest, so gp never finished falling. The driver is now a NAND and three
inverters in which the rising edge passes only strong devices and the falling edge only weak ones, two NMOS
and two PMOS on each path, so the skew tracks over the corners.

1.6 Driver delay against cell size
----------------------------------

Driver widths scaled directly with the units made the 1-unit cell 7 ps late with a crossing at 79%, because
devices under 0.2 µm suffer narrow-width effects and the fixed wire load does not scale. Each driver is now
built from identical slices, each sized for 7.1 fF of switch gate and wire, and each gate net is padded to a
whole number of slices. The spread of the delay over the cell sizes is below 1 ps.

1.7 Dummy load of the constant-load gating
------------------------------------------

A dummy load sized from one switch's gate charge made the vddd current at code 0 6% lower than at full code.
It was resized from the measured currents, which leaves 0.4% at typical.

1.8 Driver power
----------------

The drivers draw 13 mW at typical against a plan of 6 mW. The plan assumed 0.9 pF of switch gates and no
wire, and 60 ps edges at slow_hot force an output fanout near 2 per slice. A leaner two-stage driver reached
about 6 mW at typical, but with it the switch gate did not fall far enough at slow_hot and slow_cold, so it
was not taken. The supply power row stays open.

1.9 Simulation time of the static bench
---------------------------------------

256 separate operating points took about 6.6 s each, so one sample took half an hour. The bench now runs one
DC sweep that starts each code from the last solution. It walks the codes so that each step switches exactly
one cell (binary bits in Gray order, reversed in every other block of 16), and a 1 GΩ shunt on every node
helps the Newton steps across the floating nodes of off cells. A sample still takes 2 to 7 CPU minutes,
because each step that flips a driver takes 40 to 90 Newton iterations, some mismatch samples fall back to
gmin stepping at several codes, and every iteration evaluates about 1,500 PSP devices, 880 of them in the
drivers. Option changes (gmin, itl2, abstol, vntol, KLU, sub-stepped bits) were tried on 32 and 64 codes and
none cut the iterations by more than 15%. A NAND-and-inverter driver of 30 devices instead of 44 ran the same
32-code sweep only 25% faster, so a leaner driver alone will not bring a CI run near its aim. In small DC
sweeps a flip of a plain four-inverter chain of kit devices took 12.5 Newton iterations, a flip of one
cell_driver alone 24 (and its own operating point 379, through gmin stepping), and a step of the whole circuit
40 to 90. A driver that converges in few iterations, or a static bench that flips fewer devices, is needed.
This is open.

1.10 Transient solver
---------------------

In the whole-circuit transient the default sparse solver spent 60% of the run factoring a matrix of 4,657
equations. KLU factors it about forty times faster.

1.11 Supply current at the LO rate
----------------------------------

The LO-path bench showed vddd swinging from 1.150 to 1.228 V at full code behind the bench's 0.5 Ω and
0.2 nH. The top now carries 51 pF of MIM decoupling on vdda and on vddd, which puts the resonance with the
bond wire near 1.6 GHz.

The whole-circuit carrier run still shows outp and outn swinging to 1.36 V, above vdda, and 0.55 V
differential peak against R·I of 0.33 V, so the full-code Pout at typical (+0.28 dBm) lies 0.9 dB above the
ideal square wave of the DC current. A block deck of one steering cell of 256 units, fed from an ideal
current source with 0.5 pF and driven by 30 ps gate edges into the load pair, shows the same swing (0.67 to
1.27 V at outp) with three solver settings, so it is not a solver artefact. The cause, most likely charge
moved through the switches from the tail and source nodes at each crossing, was not isolated.

1.12 Decoder in Icarus
----------------------

Icarus rejected a constant part-select of code inside always_comb. The thermometer is built with generate
loops of continuous assignments.

1.13 Kit selection in scripts
-----------------------------

The machine's default kit variable names another kit, so a shell without PDK set loaded no models. The
Makefile and the sizing scripts set PDK themselves.

1.14 Switch gates at the slow corners
-------------------------------------

In the whole-circuit carrier runs at slow_cold and slow_hot the switch gates fall only to 34% and 24% of
vddd, so each cell conducts on both sides for part of the cycle, the gates cross at 96 to 98%, and their
20 to 80% edges are not defined. The delayed, slow fall that lifts the crossing no longer fits in half an LO
period at the ss corners. Pout still meets its row there and the tail margin stays positive, but the driver's
skew must track better over the corners. This is open.

1.15 Early event of the code source
-----------------------------------

A reset release at 40 ps was dropped by ngspice's d_source, whose outputs then held their first values for the
whole run, so every code read 0. The clock's first edge now comes one LO cycle later and reset is released at
0.3 ns. The post scripts read each sample's code back from the decoder's outputs, so such a run fails instead
of giving a figure.
