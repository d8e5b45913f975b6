* ============================================================================
* core.sp  --  unit array, cascodes and switch pairs
* ============================================================================

.include source_array.sp

.subckt core vbn vcas
+ gp_t1 gn_t1 gp_t2 gn_t2 gp_t3 gn_t3 gp_t4 gn_t4 gp_t5 gn_t5
+ gp_t6 gn_t6 gp_t7 gn_t7 gp_t8 gn_t8 gp_t9 gn_t9 gp_t10 gn_t10
+ gp_t11 gn_t11 gp_t12 gn_t12 gp_t13 gn_t13 gp_t14 gn_t14 gp_t15 gn_t15
+ gp_b8 gn_b8 gp_b4 gn_b4 gp_b2 gn_b2 gp_b1 gn_b1 gp_d1 gn_d1
+ outp outn vss

* unit sources
xarray  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b8 b4 b2 b1 d1 vbn vss  source_array

* ----------------------------------------------------------------------------
* Steering cells
* ----------------------------------------------------------------------------
* Each cell is a cascode under an NMOS switch pair, scaled by its units. The
* devices sit here rather than in a subcircuit, so that the tail nets keep the
* same names in the schematic and in the extracted netlist.

* t1, 16 units
xcas_t1   tail_t1   vcas    t1       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8   $ 6 um a unit for less tail area, V_DSAT 112 mV and 64 mV margin at slow_cold
xswp_t1   outp      gp_t1   tail_t1  vss  sg13_lv_nmos w=16u   l=0.13u ng=4   $ 1 um a unit for less gate charge, V_GS 0.71 V at slow_cold
xswn_t1   outn      gn_t1   tail_t1  vss  sg13_lv_nmos w=16u   l=0.13u ng=4   $ matches xswp

* t2, 16 units
xcas_t2   tail_t2   vcas    t2       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t2   outp      gp_t2   tail_t2  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t2   outn      gn_t2   tail_t2  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t3, 16 units
xcas_t3   tail_t3   vcas    t3       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t3   outp      gp_t3   tail_t3  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t3   outn      gn_t3   tail_t3  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t4, 16 units
xcas_t4   tail_t4   vcas    t4       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t4   outp      gp_t4   tail_t4  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t4   outn      gn_t4   tail_t4  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t5, 16 units
xcas_t5   tail_t5   vcas    t5       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t5   outp      gp_t5   tail_t5  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t5   outn      gn_t5   tail_t5  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t6, 16 units
xcas_t6   tail_t6   vcas    t6       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t6   outp      gp_t6   tail_t6  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t6   outn      gn_t6   tail_t6  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t7, 16 units
xcas_t7   tail_t7   vcas    t7       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t7   outp      gp_t7   tail_t7  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t7   outn      gn_t7   tail_t7  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t8, 16 units
xcas_t8   tail_t8   vcas    t8       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t8   outp      gp_t8   tail_t8  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t8   outn      gn_t8   tail_t8  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t9, 16 units
xcas_t9   tail_t9   vcas    t9       vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t9   outp      gp_t9   tail_t9  vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t9   outn      gn_t9   tail_t9  vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t10, 16 units
xcas_t10  tail_t10  vcas    t10      vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t10  outp      gp_t10  tail_t10 vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t10  outn      gn_t10  tail_t10 vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t11, 16 units
xcas_t11  tail_t11  vcas    t11      vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t11  outp      gp_t11  tail_t11 vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t11  outn      gn_t11  tail_t11 vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t12, 16 units
xcas_t12  tail_t12  vcas    t12      vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t12  outp      gp_t12  tail_t12 vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t12  outn      gn_t12  tail_t12 vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t13, 16 units
xcas_t13  tail_t13  vcas    t13      vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t13  outp      gp_t13  tail_t13 vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t13  outn      gn_t13  tail_t13 vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t14, 16 units
xcas_t14  tail_t14  vcas    t14      vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t14  outp      gp_t14  tail_t14 vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t14  outn      gn_t14  tail_t14 vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* t15, 16 units
xcas_t15  tail_t15  vcas    t15      vss  sg13_lv_nmos w=96u   l=0.2u  ng=8
xswp_t15  outp      gp_t15  tail_t15 vss  sg13_lv_nmos w=16u   l=0.13u ng=4
xswn_t15  outn      gn_t15  tail_t15 vss  sg13_lv_nmos w=16u   l=0.13u ng=4

* b8, 8 units
xcas_b8   tail_b8   vcas    b8       vss  sg13_lv_nmos w=48u   l=0.2u  ng=4
xswp_b8   outp      gp_b8   tail_b8  vss  sg13_lv_nmos w=8u    l=0.13u ng=2
xswn_b8   outn      gn_b8   tail_b8  vss  sg13_lv_nmos w=8u    l=0.13u ng=2

* b4, 4 units
xcas_b4   tail_b4   vcas    b4       vss  sg13_lv_nmos w=24u   l=0.2u  ng=2
xswp_b4   outp      gp_b4   tail_b4  vss  sg13_lv_nmos w=4u    l=0.13u ng=1
xswn_b4   outn      gn_b4   tail_b4  vss  sg13_lv_nmos w=4u    l=0.13u ng=1

* b2, 2 units
xcas_b2   tail_b2   vcas    b2       vss  sg13_lv_nmos w=12u   l=0.2u  ng=1
xswp_b2   outp      gp_b2   tail_b2  vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xswn_b2   outn      gn_b2   tail_b2  vss  sg13_lv_nmos w=2u    l=0.13u ng=1

* b1, 1 unit
xcas_b1   tail_b1   vcas    b1       vss  sg13_lv_nmos w=6u    l=0.2u  ng=1
xswp_b1   outp      gp_b1   tail_b1  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xswn_b1   outn      gn_b1   tail_b1  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* d1, 1 unit
xcas_d1   tail_d1   vcas    d1       vss  sg13_lv_nmos w=6u    l=0.2u  ng=1
xswp_d1   outp      gp_d1   tail_d1  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xswn_d1   outn      gn_d1   tail_d1  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

.ends core
