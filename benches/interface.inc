* ============================================================================
* interface.inc  --  bench interface around the analog top
* ============================================================================

.include ../circuits/sokmix.sp

.param lo_period = {1/2.4e9}
.param lo_ramp   = 31.25p
.param clk_ramp  = 62.5p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsup_a    vdda_src  0        {vdd}
rsup_a    vdda_src  vdda_l   0.5
lsup_a    vdda_l    vdda     0.2n
vsup_d    vddd_src  0        {vddd}
rsup_d    vddd_src  vddd_l   0.5
lsup_d    vddd_l    vddd     0.2n

* ----------------------------------------------------------------------------
* Reference current into the pin, returned to vdda
* ----------------------------------------------------------------------------
iref_src  vdda      iref     100u
rref_src  vdda      iref     1meg
cref_src  vdda      iref     0.5p

* ----------------------------------------------------------------------------
* Next stage on each output
* ----------------------------------------------------------------------------
xnext_p   outp      0        cparasitic c=50f
xnext_n   outn      0        cparasitic c=50f

* ----------------------------------------------------------------------------
* Replica load pair for the corner's rppd value
* ----------------------------------------------------------------------------
vreplica  replica_top 0      {vdd}
xreplica  replica_p replica_n replica_top 0  load_pair
ireplica_p replica_p 0       2.55m
ireplica_n replica_n 0       2.55m

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0
+ lo_in_p lo_in_n iref outp outn vdda vddd 0  sokmix
