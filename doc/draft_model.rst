4.6 Cost of the model bench
---------------------------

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
meets the 2 LSB row by 0.005 LSB, which is far inside the spread of the fit (section 4.4).

The bench took 7.4 to 9.0 CPU minutes a corner, so it met the budget of 8 minutes only at slow_hot. The four
runs went one after another while the machine carried a load average of 5 to 7. A corner takes about 36,000
Newton iterations (28,800 in the cells run and 7,100 in the reference at fast_cold, run B1, plus a few hundred
for the two operating points), against about 96,000 for the bench before, scaled from the first 14.6 and 14 ns
of its two decks. At the 13 to 14 ms per iteration of a partly loaded machine that is 7.8 to 8.4 minutes.

4.7 Transient settings of the model decks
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

4.8 Segment lengths of the cells run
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
section 4.4.

4.9 Length of the reference run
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

4.10 Attempts on the cost of the model bench
--------------------------------------------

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
     - see section 4.6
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

4.11 What was not run
---------------------

The planted fault binary_bits_swapped was applied to a copy of the project and run with this bench at
slow_hot only (`signoff sim`, extracted core). It read an AM-AM INL of 5.54 LSB, so amam_inl fails as it
should, and a full-code error of 0.014 dB (397.6 + 110.2 CPU seconds). The other three corners of the fault
were not run. The whole CI run was not repeated with this bench, so its wall time and that of the fault
reruns are not measured. The CPU times depend on the load of the shared machine. A Newton iteration took
from 11.8 to 16.5 ms over these runs, which is about ±15% on a corner's time.
