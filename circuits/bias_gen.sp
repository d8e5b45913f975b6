* ============================================================================
* bias_gen.sp  --  wide-swing cascode bias for the unit array
* ============================================================================

.subckt bias_gen iref vbn vcas vdda vss

* The reference, the feed and the PMOS mirror are cascoded by resistor drops
* rather than by separate bias branches: at slow_cold the kit's PMOS needs
* about 0.7 V of V_SG, which leaves no room for a second diode stack.

* reference and feed
xrref   iref   nref   vss    rppd         w=1u    l=7u     b=0      $ 0.19 V at 100 uA, gates the two NMOS cascodes
xrefc   nref   iref   yref   vss  sg13_lv_nmos w=8u    l=0.5u   m=4      $ 25 uA per copy, l=0.5u keeps DIBL off yref
xref    yref   nref   vss    vss  sg13_lv_nmos w=16u   l=4u     m=4      $ long for flat output current, 100 uA
xfeedc  pfeed  iref   yfeed  vss  sg13_lv_nmos w=8u    l=0.5u   m=2      $ matches xrefc, holds yfeed at yref
xfeed   yfeed  nref   vss    vss  sg13_lv_nmos w=16u   l=4u     m=2      $ half of xref, 50 uA

* PMOS mirror
xrpmos  pgate  pfeed  vss    rppd         w=1u    l=5.5u   b=0      $ 0.08 V at 50 uA, gates the PMOS cascodes
xpdioc  pgate  pfeed  pdio   vdda sg13_lv_pmos w=40u   l=0.3u   m=2      $ 25 uA per copy, wide for V_SG at slow_cold
xpdio   pdio   pgate  vdda   vdda sg13_lv_pmos w=40u   l=0.5u   m=2      $ 25 uA per copy, wide for V_SG at slow_cold
xpbnc   vbn    pfeed  pbn    vdda sg13_lv_pmos w=40u   l=0.3u   m=16     $ copies xpdioc, pbn within 3 mV of pdio
xpbn    pbn    pgate  vdda   vdda sg13_lv_pmos w=40u   l=0.5u   m=16     $ 8 times xpdio, 0.4 mA into 20 units
xpcasc  vcas   pfeed  pcas   vdda sg13_lv_pmos w=40u   l=0.3u   m=4      $ copies xpdioc
xpcas   pcas   pgate  vdda   vdda sg13_lv_pmos w=40u   l=0.5u   m=4      $ 2 times xpdio, 0.1 mA into 5 cascode copies

* vbn diode branch
xcasb   vbn    vcas   ybn    vss  sg13_lv_nmos w=6u    l=0.2u   m=20     $ array cascode density
xbotb   ybn    vbn    vss    vss  sg13_lv_nmos w=10u   l=1.2u   m=20     $ 20 array units at 20 uA, g_m 4.2 mS at slow_hot, 6.6 mS at slow_cold

* vcas diode
* The drain level is an rppd drop plus the PTAT drop of xvcasb, so that it
* rises toward hot with the unit V_DSAT.
xvcast  vcas   vcas   yvcas  vss  sg13_lv_nmos w=6u    l=0.2u   m=5      $ array cascode density, 20 uA per copy
xvcasb  yvcas  vcas   rvcas  vss  sg13_lv_nmos w=12u   l=2u     m=5      $ PTAT part of the drain level
xrvcas  rvcas  vss    vss    rppd         w=4u    l=24u    b=0      $ fixed part, array drain 0.19 V at slow_cold

* decoupling
xcbn    vbn    vss    cap_cmim     w=41u   l=41u    m=4                $ 10 pF beside the array gates
xccas   vcas   vss    cap_cmim     w=41u   l=41u    m=4                $ 10 pF

.ends bias_gen
