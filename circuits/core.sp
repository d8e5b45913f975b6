* ============================================================================
* core.sp  --  unit array and the 20 steering cells
* ============================================================================

.include source_array.sp
.include steer_cell.sp

.subckt core vbn vcas
+ gp_t1 gn_t1 gp_t2 gn_t2 gp_t3 gn_t3 gp_t4 gn_t4 gp_t5 gn_t5
+ gp_t6 gn_t6 gp_t7 gn_t7 gp_t8 gn_t8 gp_t9 gn_t9 gp_t10 gn_t10
+ gp_t11 gn_t11 gp_t12 gn_t12 gp_t13 gn_t13 gp_t14 gn_t14 gp_t15 gn_t15
+ gp_b8 gn_b8 gp_b4 gn_b4 gp_b2 gn_b2 gp_b1 gn_b1 gp_d1 gn_d1
+ outp outn vss

* unit sources
xarray  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b8 b4 b2 b1 d1 vbn vss  source_array

* steering cells
xcell_t1  t1  vcas  gp_t1  gn_t1  outp outn vss  steer_cell units=16
xcell_t2  t2  vcas  gp_t2  gn_t2  outp outn vss  steer_cell units=16
xcell_t3  t3  vcas  gp_t3  gn_t3  outp outn vss  steer_cell units=16
xcell_t4  t4  vcas  gp_t4  gn_t4  outp outn vss  steer_cell units=16
xcell_t5  t5  vcas  gp_t5  gn_t5  outp outn vss  steer_cell units=16
xcell_t6  t6  vcas  gp_t6  gn_t6  outp outn vss  steer_cell units=16
xcell_t7  t7  vcas  gp_t7  gn_t7  outp outn vss  steer_cell units=16
xcell_t8  t8  vcas  gp_t8  gn_t8  outp outn vss  steer_cell units=16
xcell_t9  t9  vcas  gp_t9  gn_t9  outp outn vss  steer_cell units=16
xcell_t10 t10 vcas  gp_t10 gn_t10 outp outn vss  steer_cell units=16
xcell_t11 t11 vcas  gp_t11 gn_t11 outp outn vss  steer_cell units=16
xcell_t12 t12 vcas  gp_t12 gn_t12 outp outn vss  steer_cell units=16
xcell_t13 t13 vcas  gp_t13 gn_t13 outp outn vss  steer_cell units=16
xcell_t14 t14 vcas  gp_t14 gn_t14 outp outn vss  steer_cell units=16
xcell_t15 t15 vcas  gp_t15 gn_t15 outp outn vss  steer_cell units=16
xcell_b8  b8  vcas  gp_b8  gn_b8  outp outn vss  steer_cell units=8
xcell_b4  b4  vcas  gp_b4  gn_b4  outp outn vss  steer_cell units=4
xcell_b2  b2  vcas  gp_b2  gn_b2  outp outn vss  steer_cell units=2
xcell_b1  b1  vcas  gp_b1  gn_b1  outp outn vss  steer_cell units=1
xcell_d1  d1  vcas  gp_d1  gn_d1  outp outn vss  steer_cell units=1

.ends core
