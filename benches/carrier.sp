* ============================================================================
* carrier.sp  --  full-code power and code-0 leakage
* ============================================================================

.include interface.inc
.include lo_running.inc
.include decoder.inc

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------
acode [rst_n_d code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0] code_source
.model code_source d_source(input_file = "$ROOT/tests/cases/carrier.vec")

* KLU factors this matrix about forty times faster than the default solver, which
* otherwise spends most of the run in factoring. Source stepping alone finds the
* operating point in far fewer iterations than the gmin stepping tried first.
* abstol and vntol, looser than the defaults, stay 200 and 100 times below an
* LSB (20 uA, 1 mV a side).
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 gminsteps=0 klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(xdut.vbn) v(xdut.vcas) v(vdda_src) i(vsup_a) v(vddd_src) i(vsup_d)
save v(replica_top) v(replica_p) v(replica_n) i(vreplica)
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9)
+ v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
save v(xdut.gp_t1) v(xdut.gp_t2) v(xdut.gp_t3) v(xdut.gp_t4) v(xdut.gp_t5) v(xdut.gp_t6) v(xdut.gp_t7)
+ v(xdut.gp_t8) v(xdut.gp_t9) v(xdut.gp_t10) v(xdut.gp_t11) v(xdut.gp_t12) v(xdut.gp_t13) v(xdut.gp_t14)
+ v(xdut.gp_t15) v(xdut.gp_b8) v(xdut.gp_b4) v(xdut.gp_b2) v(xdut.gp_b1) v(xdut.gp_d1)
save v(xdut.gn_t1) v(xdut.gn_t2) v(xdut.gn_t3) v(xdut.gn_t4) v(xdut.gn_t5) v(xdut.gn_t6) v(xdut.gn_t7)
+ v(xdut.gn_t8) v(xdut.gn_t9) v(xdut.gn_t10) v(xdut.gn_t11) v(xdut.gn_t12) v(xdut.gn_t13) v(xdut.gn_t14)
+ v(xdut.gn_t15) v(xdut.gn_b8) v(xdut.gn_b4) v(xdut.gn_b2) v(xdut.gn_b1) v(xdut.gn_d1)
save v(xdut.xcore.tail_t1) v(xdut.xcore.tail_t2) v(xdut.xcore.tail_t3) v(xdut.xcore.tail_t4) v(xdut.xcore.tail_t5)
+ v(xdut.xcore.tail_t6) v(xdut.xcore.tail_t7) v(xdut.xcore.tail_t8) v(xdut.xcore.tail_t9) v(xdut.xcore.tail_t10)
+ v(xdut.xcore.tail_t11) v(xdut.xcore.tail_t12) v(xdut.xcore.tail_t13) v(xdut.xcore.tail_t14) v(xdut.xcore.tail_t15)
+ v(xdut.xcore.tail_b8) v(xdut.xcore.tail_b4) v(xdut.xcore.tail_b2) v(xdut.xcore.tail_b1) v(xdut.xcore.tail_d1)
save v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3) v(xdut.xcore.t4) v(xdut.xcore.t5)
+ v(xdut.xcore.t6) v(xdut.xcore.t7) v(xdut.xcore.t8) v(xdut.xcore.t9) v(xdut.xcore.t10)
+ v(xdut.xcore.t11) v(xdut.xcore.t12) v(xdut.xcore.t13) v(xdut.xcore.t14) v(xdut.xcore.t15)
+ v(xdut.xcore.b8) v(xdut.xcore.b4) v(xdut.xcore.b2) v(xdut.xcore.b1) v(xdut.xcore.d1)
save @n.xdut.xbias.xvcast.nsg13_lv_nmos[vdss]
* ngspice cuts trtol to 1 when a circuit holds XSPICE devices, unless xtrtol is set.
* With these settings a 6 ps largest step reads Pout within 0.011 dB of the
* earlier bench with 4 ps steps and default tolerances.
set xtrtol=7
tran 1p 33.9656n 0 6p

* Largest drain-gate and drain-source voltage of any switch and cascode over the run
let switch_vdg_max_v = -10
let switch_vds_max_v = -10
let cascode_vdg_max_v = -10
let cascode_vds_max_v = -10
foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b8 b4 b2 b1 d1
  let tail = v(xdut.xcore.tail_{$cell})
  let stress = vecmax(v(outp) - v(xdut.gp_{$cell}))
  if stress > switch_vdg_max_v
    let switch_vdg_max_v = stress
  end
  let stress = vecmax(v(outn) - v(xdut.gn_{$cell}))
  if stress > switch_vdg_max_v
    let switch_vdg_max_v = stress
  end
  let stress = vecmax(v(outp) - tail)
  if stress > switch_vds_max_v
    let switch_vds_max_v = stress
  end
  let stress = vecmax(v(outn) - tail)
  if stress > switch_vds_max_v
    let switch_vds_max_v = stress
  end
  let stress = vecmax(tail - v(xdut.vcas))
  if stress > cascode_vdg_max_v
    let cascode_vdg_max_v = stress
  end
  let stress = vecmax(tail - v(xdut.xcore.{$cell}))
  if stress > cascode_vds_max_v
    let cascode_vds_max_v = stress
  end
end
echo "switch_vdg_max_v = $&switch_vdg_max_v"
echo "switch_vds_max_v = $&switch_vds_max_v"
echo "cascode_vdg_max_v = $&cascode_vdg_max_v"
echo "cascode_vds_max_v = $&cascode_vds_max_v"

* Cascode margin: tail above the array drain by more than the cascode's V_DSAT.
* The drawn core's devices are renumbered in extraction, so V_DSAT is read from
* bias_gen's vcas replica, which runs at the cascodes' current density and V_GS.
let vdsat = @n.xdut.xbias.xvcast.nsg13_lv_nmos[vdss]
foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b8 b4 b2 b1
  let margin_{$cell} = v(xdut.xcore.tail_{$cell}) - v(xdut.xcore.{$cell}) - vdsat
end

wrdata carrier.dat v(clk) v(outp) v(outn) v(xdut.vbn) v(vdda_src) i(vsup_a) v(vddd_src) i(vsup_d)
+ v(replica_top) v(replica_p) v(replica_n) i(vreplica) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3) v(xdut.gp_t1) v(xdut.gn_t1) v(xdut.gp_b8) v(xdut.gn_b8) v(xdut.gp_b1) v(xdut.gn_b1)
+ v(xdut.xcore.tail_t1) v(xdut.xcore.tail_b8) v(xdut.xcore.tail_b1)
+ margin_t1 margin_t2 margin_t3 margin_t4 margin_t5 margin_t6 margin_t7 margin_t8 margin_t9 margin_t10 margin_t11 margin_t12 margin_t13 margin_t14 margin_t15 margin_b8 margin_b4 margin_b2 margin_b1
.endc

.end
