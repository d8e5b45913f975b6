* ============================================================================
* lo_buffer.sp  --  LO inverter chains with cross-coupled alignment
* ============================================================================

.subckt lo_buffer lo_in_p lo_in_n lo_p lo_n vddd vss

* Three inverting stages per phase, so each output chain starts from the
* opposite input. The output stage carries no cross-coupling, because a latch
* there fights every edge and left the outputs short of the rails at slow_hot.

* ----------------------------------------------------------------------------
* Positive chain
* ----------------------------------------------------------------------------
xp1n    p_a    lo_in_n vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=2   $ 15 fF input, 1.5 ps behind 100 ohm
xp1p    p_a    lo_in_n vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=4   $ 15 fF input, 1.5 ps behind 100 ohm
xp2n    p_b    p_a     vss   vss  sg13_lv_nmos w=7u   l=0.13u ng=7   $ fanout 3.5
xp2p    p_b    p_a     vddd  vddd sg13_lv_pmos w=14u  l=0.13u ng=14  $ fanout 3.5
xp3n    lo_p   p_b     vss   vss  sg13_lv_nmos w=24u  l=0.13u ng=24  $ fanout 3 into 0.5 pF of drivers and wire
xp3p    lo_p   p_b     vddd  vddd sg13_lv_pmos w=48u  l=0.13u ng=48  $ fanout 3 into 0.5 pF of drivers and wire

* ----------------------------------------------------------------------------
* Negative chain
* ----------------------------------------------------------------------------
xn1n    n_a    lo_in_p vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=2   $ matches positive chain
xn1p    n_a    lo_in_p vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=4   $ matches positive chain
xn2n    n_b    n_a     vss   vss  sg13_lv_nmos w=7u   l=0.13u ng=7   $ matches positive chain
xn2p    n_b    n_a     vddd  vddd sg13_lv_pmos w=14u  l=0.13u ng=14  $ matches positive chain
xn3n    lo_n   n_b     vss   vss  sg13_lv_nmos w=24u  l=0.13u ng=24  $ matches positive chain
xn3p    lo_n   n_b     vddd  vddd sg13_lv_pmos w=48u  l=0.13u ng=48  $ matches positive chain

* ----------------------------------------------------------------------------
* Cross-coupled alignment
* ----------------------------------------------------------------------------
xa1n    p_a    n_a     vss   vss  sg13_lv_nmos w=0.5u l=0.13u        $ quarter of first stage
xa1p    p_a    n_a     vddd  vddd sg13_lv_pmos w=1u   l=0.13u        $ quarter of first stage
xa2n    n_a    p_a     vss   vss  sg13_lv_nmos w=0.5u l=0.13u        $ quarter of first stage
xa2p    n_a    p_a     vddd  vddd sg13_lv_pmos w=1u   l=0.13u        $ quarter of first stage
xb1n    p_b    n_b     vss   vss  sg13_lv_nmos w=1.5u l=0.13u        $ fifth of second stage
xb1p    p_b    n_b     vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=3   $ fifth of second stage
xb2n    n_b    p_b     vss   vss  sg13_lv_nmos w=1.5u l=0.13u        $ fifth of second stage
xb2p    n_b    p_b     vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=3   $ fifth of second stage

.ends lo_buffer
