* ============================================================================
* steer_cell.sp  --  cascode under an NMOS switch pair
* ============================================================================

.subckt steer_cell src vcas gp gn outp outn vss units=16

* cascode
xcas  tail  vcas  src   vss  sg13_lv_nmos w={units*8u}   l=0.2u  ng={units}  $ V_DSAT 0.111 V at slow_cold, l=0.2u for low DIBL

* switch pair
xswp  outp  gp    tail  vss  sg13_lv_nmos w={units*1.5u} l=0.13u ng={units}  $ V_GS 0.722 V at 400 uA slow_cold, tail 0.358 V
xswn  outn  gn    tail  vss  sg13_lv_nmos w={units*1.5u} l=0.13u ng={units}  $ matches xswp

.ends steer_cell
