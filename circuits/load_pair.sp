* ============================================================================
* load_pair.sp  --  rppd output loads to the analog supply
* ============================================================================

.subckt load_pair outp outn vdda vss

xloadp  vdda  outp  vss  rppd w=20u l=3.58u b=0  $ 50 Ohm with heads, 0.26 mA/um at 5.1 mA
xloadn  vdda  outn  vss  rppd w=20u l=3.58u b=0  $ matches xloadp

.ends load_pair
