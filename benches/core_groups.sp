* ============================================================================
* core_groups.sp  --  current of each steering cell switched on alone
* ============================================================================

.include ../circuits/bias_gen.sp
.include ../circuits/load_pair.sp
.include ../circuits/core.sp

* ----------------------------------------------------------------------------
* Supplies and reference, as in the bench interface
* ----------------------------------------------------------------------------
vsup_a    vdda_src  0        {vdd}
rsup_a    vdda_src  vdda_l   0.5
lsup_a    vdda_l    vdda     0.2n
iref_src  vdda      iref     100u
rref_src  vdda      iref     1meg
cref_src  vdda      iref     0.5p

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias     iref vbn vcas vdda 0  bias_gen
xload     outp outn vdda 0      load_pair
xdut      vbn vcas
+ gp_t1 gn_t1 gp_t2 gn_t2 gp_t3 gn_t3 gp_t4 gn_t4 gp_t5 gn_t5
+ gp_t6 gn_t6 gp_t7 gn_t7 gp_t8 gn_t8 gp_t9 gn_t9 gp_t10 gn_t10
+ gp_t11 gn_t11 gp_t12 gn_t12 gp_t13 gn_t13 gp_t14 gn_t14 gp_t15 gn_t15
+ gp_b8 gn_b8 gp_b4 gn_b4 gp_b2 gn_b2 gp_b1 gn_b1 gp_d1 gn_d1
+ outp outn 0  core

* ----------------------------------------------------------------------------
* Switch gates
* ----------------------------------------------------------------------------
* Step k of the sweep holds the gp of the k-th switching cell at vddd through
* 100 Ohm and leaves every other gate low, so step 0 has every cell off. The
* dummy cell's bit is tied low in the product, so it stays off here too.
vstep     step      0        0
bgp_t1   gpsrc_t1   0  v = {vddd} * (abs(v(step) -  1) < 0.25 ? 1 : 0)
bgp_t2   gpsrc_t2   0  v = {vddd} * (abs(v(step) -  2) < 0.25 ? 1 : 0)
bgp_t3   gpsrc_t3   0  v = {vddd} * (abs(v(step) -  3) < 0.25 ? 1 : 0)
bgp_t4   gpsrc_t4   0  v = {vddd} * (abs(v(step) -  4) < 0.25 ? 1 : 0)
bgp_t5   gpsrc_t5   0  v = {vddd} * (abs(v(step) -  5) < 0.25 ? 1 : 0)
bgp_t6   gpsrc_t6   0  v = {vddd} * (abs(v(step) -  6) < 0.25 ? 1 : 0)
bgp_t7   gpsrc_t7   0  v = {vddd} * (abs(v(step) -  7) < 0.25 ? 1 : 0)
bgp_t8   gpsrc_t8   0  v = {vddd} * (abs(v(step) -  8) < 0.25 ? 1 : 0)
bgp_t9   gpsrc_t9   0  v = {vddd} * (abs(v(step) -  9) < 0.25 ? 1 : 0)
bgp_t10  gpsrc_t10  0  v = {vddd} * (abs(v(step) - 10) < 0.25 ? 1 : 0)
bgp_t11  gpsrc_t11  0  v = {vddd} * (abs(v(step) - 11) < 0.25 ? 1 : 0)
bgp_t12  gpsrc_t12  0  v = {vddd} * (abs(v(step) - 12) < 0.25 ? 1 : 0)
bgp_t13  gpsrc_t13  0  v = {vddd} * (abs(v(step) - 13) < 0.25 ? 1 : 0)
bgp_t14  gpsrc_t14  0  v = {vddd} * (abs(v(step) - 14) < 0.25 ? 1 : 0)
bgp_t15  gpsrc_t15  0  v = {vddd} * (abs(v(step) - 15) < 0.25 ? 1 : 0)
bgp_b8   gpsrc_b8   0  v = {vddd} * (abs(v(step) - 16) < 0.25 ? 1 : 0)
bgp_b4   gpsrc_b4   0  v = {vddd} * (abs(v(step) - 17) < 0.25 ? 1 : 0)
bgp_b2   gpsrc_b2   0  v = {vddd} * (abs(v(step) - 18) < 0.25 ? 1 : 0)
bgp_b1   gpsrc_b1   0  v = {vddd} * (abs(v(step) - 19) < 0.25 ? 1 : 0)

rgp_t1   gpsrc_t1   gp_t1   100
rgp_t2   gpsrc_t2   gp_t2   100
rgp_t3   gpsrc_t3   gp_t3   100
rgp_t4   gpsrc_t4   gp_t4   100
rgp_t5   gpsrc_t5   gp_t5   100
rgp_t6   gpsrc_t6   gp_t6   100
rgp_t7   gpsrc_t7   gp_t7   100
rgp_t8   gpsrc_t8   gp_t8   100
rgp_t9   gpsrc_t9   gp_t9   100
rgp_t10  gpsrc_t10  gp_t10  100
rgp_t11  gpsrc_t11  gp_t11  100
rgp_t12  gpsrc_t12  gp_t12  100
rgp_t13  gpsrc_t13  gp_t13  100
rgp_t14  gpsrc_t14  gp_t14  100
rgp_t15  gpsrc_t15  gp_t15  100
rgp_b8   gpsrc_b8   gp_b8   100
rgp_b4   gpsrc_b4   gp_b4   100
rgp_b2   gpsrc_b2   gp_b2   100
rgp_b1   gpsrc_b1   gp_b1   100

rgn_t1   gn_t1   0  100
rgn_t2   gn_t2   0  100
rgn_t3   gn_t3   0  100
rgn_t4   gn_t4   0  100
rgn_t5   gn_t5   0  100
rgn_t6   gn_t6   0  100
rgn_t7   gn_t7   0  100
rgn_t8   gn_t8   0  100
rgn_t9   gn_t9   0  100
rgn_t10  gn_t10  0  100
rgn_t11  gn_t11  0  100
rgn_t12  gn_t12  0  100
rgn_t13  gn_t13  0  100
rgn_t14  gn_t14  0  100
rgn_t15  gn_t15  0  100
rgn_b8   gn_b8   0  100
rgn_b4   gn_b4   0  100
rgn_b2   gn_b2   0  100
rgn_b1   gn_b1   0  100
rgn_d1   gn_d1   0  100
rgp_d1   gp_d1    0  100

* The tails of the off cells have no DC path but through off devices, and two
* mismatch samples hung in the sweep's gmin stepping. A 10 MOhm shunt from every
* node let both finish in about 10 s. The shunts on an on cell's group node and
* tail take about 55 nA of its current (0.003 LSB at typical).
.option reltol=1e-5 rshunt=1e7 noopiter

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(outp)
dc vstep 0 19 1

* The outp side's current is (V(vdda) - V(outp))/R, and R cancels in LSB.
let level = v(vdda) - v(outp)
wrdata core_groups.dat level
.endc

.end
