1.31 CPU time of the static bench
---------------------------------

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
  the rail (to -6.6 V for a rising input at slow_cold, worked out from the I-V curve of a 4-unit charge_comp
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
