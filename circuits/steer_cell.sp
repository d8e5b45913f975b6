* ============================================================================
* steer_cell.sp  --  cascode under an NMOS switch pair
* ============================================================================

.subckt steer_cell src vcas gp gn outp outn vss units=16

* cascode
xcas  tail  vcas  src   vss  sg13_lv_nmos w={units*8u}   l=0.2u  ng={units}  $ V_DSAT near 0.1 V at 20 uA slow_cold, l=0.2u for low DIBL

* switch pair
xswp  outp  gp    tail  vss  sg13_lv_nmos w={units*1.2u} l=0.13u ng={units}  $ 20 uA per 1.2 um, the current density that gave V_GS 0.722 V at slow_cold
xswn  outn  gn    tail  vss  sg13_lv_nmos w={units*1.2u} l=0.13u ng={units}  $ matches xswp

.ends steer_cell
