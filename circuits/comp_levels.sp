* ============================================================================
* comp_levels.sp  --  array-drain and replica-tail levels
* ============================================================================

.subckt comp_levels vbn vcas level_drain level_tail vdda vddd vss units=24 switch_width=1.0u decap=2

* ----------------------------------------------------------------------------
* Replica branch at unit density
* ----------------------------------------------------------------------------
* level_drain sits where an on cell holds its array drain, and level_tail where
* its tail sits with the switch gate at vddd, so both follow the bias and the
* supply at every corner.
xunit     level_drain  vbn   vss          vss  sg13_lv_nmos w={units*10u}   l=1.2u   ng={units}   $ array unit, 20 uA each, 0.48 mA in all
xcascode  level_tail   vcas  level_drain  vss  sg13_lv_nmos w={units*6u}    l=0.2u   ng={units}   $ array cascode density
xswitch   vdda         vddd  level_tail   vss  sg13_lv_nmos w={units*switch_width}  l=0.13u  ng={units}   $ the core's switch per unit, gate at the top of its swing

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
* A full-code turn-off draws about 1.7 pC from level_drain and 0.6 pC from
* level_tail, which pulls them down by 0.1 to 0.2 V. The branch current, not the
* MIM, sets how far they have recovered when the next turn-on samples them: with
* 24 units both are within 0.3% 6.7 ns later, one sample (sizing/level_load.sp).
xcdrain   level_drain  vss  cap_cmim  w=41u  l=41u  m={decap}   $ 5 pF
xctail    level_tail   vss  cap_cmim  w=41u  l=41u  m={decap}   $ 5 pF

.ends comp_levels
