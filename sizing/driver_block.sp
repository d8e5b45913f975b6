* ============================================================================
* driver_block.sp  --  LO buffer and 20 drivers into their switch load
* ============================================================================

* The runner puts the corner's models, the case's bit parameters and the
* blocks under test ahead of this deck.

.param lo_period = {1/2.4e9}
.param lo_ramp   = 31.25p
.param clk_ramp  = 62.5p

* ----------------------------------------------------------------------------
* Switch load of one cell
* ----------------------------------------------------------------------------
* The switch pair at 1.0 um per unit in fingers of four units, over a cascode
* and unit sources of the drawn core's density. The strap runs from 1.7 fF for a
* 1-unit gate net to 2.9 fF for a 16-unit one.
.subckt cell_load gp gn outp outn vbn vcas vss units=16
.param fingers  = {max(1, floor(units/4))}
.param strap_fF = {1.7 + 1.2*(units - 1)/15}
xsrc    drain  vbn   vss   vss  sg13_lv_nmos w={units*10u} l=1.2u  ng={units}           $ the cell's unit sources, 20 uA each
xcas    tail   vcas  drain vss  sg13_lv_nmos w={units*8u}  l=0.2u  ng={max(1, units/2)}  $ cascode of the core
xswp    outp   gp    tail  vss  sg13_lv_nmos w={units*1u}  l=0.13u ng={fingers}
xswn    outn   gn    tail  vss  sg13_lv_nmos w={units*1u}  l=0.13u ng={fingers}
xstrap_p  gp   vss   cparasitic c={strap_fF*1f}
xstrap_n  gn   vss   cparasitic c={strap_fF*1f}
xstub_p   gp   vss   cparasitic c=5f
xstub_n   gn   vss   cparasitic c=5f
xcouple   gp   gn    cparasitic c=0.39f
xdrain_p  gp   outp  cparasitic c=0.39f
xdrain_n  gn   outn  cparasitic c=0.39f
.ends cell_load

* ----------------------------------------------------------------------------
* Supplies and reference, as on the bench interface
* ----------------------------------------------------------------------------
vsup_a    vdda_src  0        {vdd}
rsup_a    vdda_src  vdda_l   0.5
lsup_a    vdda_l    vdda     0.2n
vsup_d    vddd_src  0        {vddd}
rsup_d    vddd_src  vddd_l   0.5
lsup_d    vddd_l    vddd     0.2n
xdecap_a  vdda 0  cap_cmim w=70u l=70u m=7
xdecap_d  vddd 0  cap_cmim w=70u l=70u m=7

iref_src  vdda      iref     100u
rref_src  vdda      iref     1meg
cref_src  vdda      iref     0.5p
xbias     iref vbn vcas vdda 0  bias_gen

.include ../benches/lo_running.inc

* ----------------------------------------------------------------------------
* LO buffer and tree
* ----------------------------------------------------------------------------
xlo       lo_in_p lo_in_n lo_p lo_n vddd 0  lo_buffer
xwire_lo_p  lo_p  0  cparasitic c=50f
xwire_lo_n  lo_n  0  cparasitic c=50f

* ----------------------------------------------------------------------------
* Bits through kit buffers
* ----------------------------------------------------------------------------
.subckt bit_source bit vddd vss level=1
vset    set   vss  {level*vddd}
xbuffer bit   set  vddd  vss  sg13g2_buf_2  $ kit cell, the drive of one decoder output
.ends bit_source

xbit_t1   bit_t1  vddd 0  bit_source level={bit_t1}
xbit_t2   bit_t2  vddd 0  bit_source level={bit_t2}
xbit_t3   bit_t3  vddd 0  bit_source level={bit_t3}
xbit_t4   bit_t4  vddd 0  bit_source level={bit_t4}
xbit_t5   bit_t5  vddd 0  bit_source level={bit_t5}
xbit_t6   bit_t6  vddd 0  bit_source level={bit_t6}
xbit_t7   bit_t7  vddd 0  bit_source level={bit_t7}
xbit_t8   bit_t8  vddd 0  bit_source level={bit_t8}
xbit_t9   bit_t9  vddd 0  bit_source level={bit_t9}
xbit_t10  bit_t10 vddd 0  bit_source level={bit_t10}
xbit_t11  bit_t11 vddd 0  bit_source level={bit_t11}
xbit_t12  bit_t12 vddd 0  bit_source level={bit_t12}
xbit_t13  bit_t13 vddd 0  bit_source level={bit_t13}
xbit_t14  bit_t14 vddd 0  bit_source level={bit_t14}
xbit_t15  bit_t15 vddd 0  bit_source level={bit_t15}
xbit_b8   bit_b8  vddd 0  bit_source level={bit_b8}
xbit_b4   bit_b4  vddd 0  bit_source level={bit_b4}
xbit_b2   bit_b2  vddd 0  bit_source level={bit_b2}
xbit_b1   bit_b1  vddd 0  bit_source level={bit_b1}

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* t1 and t15 reach the LO through ammeters, so that the LO-pin charge of a
* 16-unit cell is read with its bit high and, in the mixed case, low.
vpin_p_t1   lo_p  lo_p_t1   0
vpin_n_t1   lo_n  lo_n_t1   0
vpin_p_t15  lo_p  lo_p_t15  0
vpin_n_t15  lo_n  lo_n_t15  0
xdrv_t1   bit_t1  lo_p_t1  lo_n_t1  gp_t1  gn_t1  vddd 0  cell_driver units=16
xdrv_t2   bit_t2  lo_p     lo_n     gp_t2  gn_t2  vddd 0  cell_driver units=16
xdrv_t3   bit_t3  lo_p     lo_n     gp_t3  gn_t3  vddd 0  cell_driver units=16
xdrv_t4   bit_t4  lo_p     lo_n     gp_t4  gn_t4  vddd 0  cell_driver units=16
xdrv_t5   bit_t5  lo_p     lo_n     gp_t5  gn_t5  vddd 0  cell_driver units=16
xdrv_t6   bit_t6  lo_p     lo_n     gp_t6  gn_t6  vddd 0  cell_driver units=16
xdrv_t7   bit_t7  lo_p     lo_n     gp_t7  gn_t7  vddd 0  cell_driver units=16
xdrv_t8   bit_t8  lo_p     lo_n     gp_t8  gn_t8  vddd 0  cell_driver units=16
xdrv_t9   bit_t9  lo_p     lo_n     gp_t9  gn_t9  vddd 0  cell_driver units=16
xdrv_t10  bit_t10 lo_p     lo_n     gp_t10 gn_t10 vddd 0  cell_driver units=16
xdrv_t11  bit_t11 lo_p     lo_n     gp_t11 gn_t11 vddd 0  cell_driver units=16
xdrv_t12  bit_t12 lo_p     lo_n     gp_t12 gn_t12 vddd 0  cell_driver units=16
xdrv_t13  bit_t13 lo_p     lo_n     gp_t13 gn_t13 vddd 0  cell_driver units=16
xdrv_t14  bit_t14 lo_p     lo_n     gp_t14 gn_t14 vddd 0  cell_driver units=16
xdrv_t15  bit_t15 lo_p_t15 lo_n_t15 gp_t15 gn_t15 vddd 0  cell_driver units=16
xdrv_b8   bit_b8  lo_p     lo_n     gp_b8  gn_b8  vddd 0  cell_driver units=8
xdrv_b4   bit_b4  lo_p     lo_n     gp_b4  gn_b4  vddd 0  cell_driver units=4
xdrv_b2   bit_b2  lo_p     lo_n     gp_b2  gn_b2  vddd 0  cell_driver units=2
xdrv_b1   bit_b1  lo_p     lo_n     gp_b1  gn_b1  vddd 0  cell_driver units=1
xdrv_d1   0       lo_p     lo_n     gp_d1  gn_d1  vddd 0  cell_driver units=1

* ----------------------------------------------------------------------------
* Switch loads
* ----------------------------------------------------------------------------
* The gate nets of t1, b8, b4, b2 and b1 reach their loads through ammeters, so
* that the load charge of each cell size is read.
vload_t1  gp_t1  gl_t1  0
vload_b8  gp_b8  gl_b8  0
vload_b4  gp_b4  gl_b4  0
vload_b2  gp_b2  gl_b2  0
vload_b1  gp_b1  gl_b1  0
xload_t1   gl_t1  gn_t1  outp outn vbn vcas 0  cell_load units=16
xload_t2   gp_t2  gn_t2  outp outn vbn vcas 0  cell_load units=16
xload_t3   gp_t3  gn_t3  outp outn vbn vcas 0  cell_load units=16
xload_t4   gp_t4  gn_t4  outp outn vbn vcas 0  cell_load units=16
xload_t5   gp_t5  gn_t5  outp outn vbn vcas 0  cell_load units=16
xload_t6   gp_t6  gn_t6  outp outn vbn vcas 0  cell_load units=16
xload_t7   gp_t7  gn_t7  outp outn vbn vcas 0  cell_load units=16
xload_t8   gp_t8  gn_t8  outp outn vbn vcas 0  cell_load units=16
xload_t9   gp_t9  gn_t9  outp outn vbn vcas 0  cell_load units=16
xload_t10  gp_t10 gn_t10 outp outn vbn vcas 0  cell_load units=16
xload_t11  gp_t11 gn_t11 outp outn vbn vcas 0  cell_load units=16
xload_t12  gp_t12 gn_t12 outp outn vbn vcas 0  cell_load units=16
xload_t13  gp_t13 gn_t13 outp outn vbn vcas 0  cell_load units=16
xload_t14  gp_t14 gn_t14 outp outn vbn vcas 0  cell_load units=16
xload_t15  gp_t15 gn_t15 outp outn vbn vcas 0  cell_load units=16
xload_b8   gl_b8  gn_b8  outp outn vbn vcas 0  cell_load units=8
xload_b4   gl_b4  gn_b4  outp outn vbn vcas 0  cell_load units=4
xload_b2   gl_b2  gn_b2  outp outn vbn vcas 0  cell_load units=2
xload_b1   gl_b1  gn_b1  outp outn vbn vcas 0  cell_load units=1
xload_d1   gp_d1  gn_d1  outp outn vbn vcas 0  cell_load units=1

xload     outp outn vdda 0  load_pair
xnext_p   outp 0  cparasitic c=50f
xnext_n   outn 0  cparasitic c=50f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 gminsteps=0 klu

.control
set wr_singlescale
set wr_vecnames
save v(vddd_src) i(vsup_d) v(lo_p) v(lo_n) i(vpin_p_t1) i(vpin_n_t1) i(vpin_p_t15) i(vpin_n_t15)
+ v(gp_t1) v(gn_t1) v(gp_t15) v(gn_t15) v(gp_b8) v(gn_b8) v(gp_b4) v(gn_b4) v(gp_b2) v(gn_b2)
+ v(gp_b1) v(gn_b1) v(gp_d1) v(gn_d1) i(vload_t1) i(vload_b8) i(vload_b4) i(vload_b2) i(vload_b1)
+ v(xload_t1.tail) v(xload_t1.drain) v(outp) v(outn) v(vbn) v(vcas)
tran 1p 4.16667n 0 2p
wrdata driver_block.dat v(vddd_src) i(vsup_d) v(lo_p) v(lo_n) i(vpin_p_t1) i(vpin_n_t1) i(vpin_p_t15) i(vpin_n_t15)
+ v(gp_t1) v(gn_t1) v(gp_t15) v(gn_t15) v(gp_b8) v(gn_b8) v(gp_b4) v(gn_b4) v(gp_b2) v(gn_b2)
+ v(gp_b1) v(gn_b1) v(gp_d1) v(gn_d1) i(vload_t1) i(vload_b8) i(vload_b4) i(vload_b2) i(vload_b1)
+ v(xload_t1.tail) v(xload_t1.drain) v(outp) v(outn) v(vbn) v(vcas)
.endc

.end
