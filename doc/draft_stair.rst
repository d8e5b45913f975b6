2.5 Run time of the staircase and carrier benches
-------------------------------------------------

The staircase and carrier benches are each one transient of the whole circuit with the decoder in
co-simulation. At typical on the extracted core ngspice spends about 90% of such a run loading the matrix,
about 14 ms per Newton iteration on the shared machine, and takes three iterations per time point, so the CPU
time follows the number of time points. With the 4 ps largest step of the CI run on commit ffa924c an LO cycle
holds about 120 points: 104 steps of 4 ps and about 16 more after the four corners of the LO sources, because
ngspice restarts at first order with a tenth of the step after every breakpoint. On that circuit the staircase
took 33.4 to 34.5 CPU minutes a corner on the shared machine (2,005 to 2,072 s with one extraction of the core,
one run at each corner through `signoff sim`, extracted core), and the carrier took 6.9 CPU minutes of ngspice
at typical.

The trtol of 14 tried in section 2.4 changed nothing. ngspice sets trtol to 1 in any circuit that holds XSPICE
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

2.5.1 Settings tried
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

TODO-FINAL
