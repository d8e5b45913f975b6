* ============================================================================
* lo_buffer.sp  --  LO inverter chains with cross-coupled alignment
* ============================================================================

.subckt lo_buffer lo_in_p lo_in_n lo_p lo_n vddd vss

* ----------------------------------------------------------------------------
* Positive chain
* ----------------------------------------------------------------------------
xp1n    mid_n  lo_in_p vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=2   $ 11 fF input, 1 ps behind 100 ohm
xp1p    mid_n  lo_in_p vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=4   $ 11 fF input, 1 ps behind 100 ohm
xp2n    lo_p   mid_n   vss   vss  sg13_lv_nmos w=10u  l=0.13u ng=10  $ fanout 4.4 into 0.24 pF of drivers and wire
xp2p    lo_p   mid_n   vddd  vddd sg13_lv_pmos w=20u  l=0.13u ng=20  $ fanout 4.4 into 0.24 pF of drivers and wire

* ----------------------------------------------------------------------------
* Negative chain
* ----------------------------------------------------------------------------
xn1n    mid_p  lo_in_n vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=2   $ 11 fF input, 1 ps behind 100 ohm
xn1p    mid_p  lo_in_n vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=4   $ 11 fF input, 1 ps behind 100 ohm
xn2n    lo_n   mid_p   vss   vss  sg13_lv_nmos w=10u  l=0.13u ng=10  $ fanout 4.4 into 0.24 pF of drivers and wire
xn2p    lo_n   mid_p   vddd  vddd sg13_lv_pmos w=20u  l=0.13u ng=20  $ fanout 4.4 into 0.24 pF of drivers and wire

* ----------------------------------------------------------------------------
* Cross-coupled alignment
* ----------------------------------------------------------------------------
* middle nodes
xa1n    mid_p  mid_n   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ half of first stage
xa1p    mid_p  mid_n   vddd  vddd sg13_lv_pmos w=2u   l=0.13u ng=2   $ half of first stage
xa2n    mid_n  mid_p   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ half of first stage
xa2p    mid_n  mid_p   vddd  vddd sg13_lv_pmos w=2u   l=0.13u ng=2   $ half of first stage

* outputs
xb1n    lo_n   lo_p    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ quarter of output stage
xb1p    lo_n   lo_p    vddd  vddd sg13_lv_pmos w=5u   l=0.13u ng=5   $ quarter of output stage
xb2n    lo_p   lo_n    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ quarter of output stage
xb2p    lo_p   lo_n    vddd  vddd sg13_lv_pmos w=5u   l=0.13u ng=5   $ quarter of output stage

.ends lo_buffer
