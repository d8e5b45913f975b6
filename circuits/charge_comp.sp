* ============================================================================
* charge_comp.sp  --  bias-line charge cancellation for one cell
* ============================================================================

.subckt charge_comp bit vbn vcas vddd vss units=16

* shares of the cell's own gate area
* Fingers keep the unit's 10 um and the cascode's 8 um width. Near threshold
* a 2.5 um finger holds about 15 % less charge per area than a 10 um one, and
* by a different amount at each corner. Only the 2-unit and 1-unit cells are
* left with narrower fingers.
.param unit_share      = 0.24
.param cascode_share   = 0.414
.param unit_fingers    = {max(1, floor(units*unit_share + 0.5))}
.param cascode_fingers = {max(1, floor(units*cascode_share + 0.5))}

* bit complement
* The long gates slow bit_n on purpose, so the channels form while the cell's
* own charge comes out. With 0.13 um gates they formed about 150 ps early.
xinv_n     bit_n  bit   vss    vss   sg13_lv_nmos w={units*0.15u}              l=0.3u   ng={units}            $ bit_n fall 0.29 ns at slow_cold, 16 units
xinv_p     bit_n  bit   vddd   vddd  sg13_lv_pmos w={units*0.3u}               l=0.3u   ng={units}            $ bit_n rise 0.42 ns at slow_cold, 16 units

* compensation channels
xcomp_bn   bit_n  vbn   bit_n  vss   sg13_lv_nmos w={units*unit_share*10u}    l=1.2u   ng={unit_fingers}     $ unit W/L, balances the units' triode-to-saturation charge
xcomp_cas  bit_n  vcas  bit_n  vss   sg13_lv_nmos w={units*cascode_share*8u}  l=0.2u   ng={cascode_fingers}  $ cascode W/L, balances the cascode's triode charge

.ends charge_comp
