* ============================================================================
* lo_buffer.sp  --  LO inverter chains with cross-coupled alignment
* ============================================================================

.subckt lo_buffer lo_in_p lo_in_n lo_p lo_n vddd vss

* Three inverting stages per phase, so each output chain starts from the
* opposite input. lo_p is in phase with lo_in_p, and the drivers' single NOR
* stage takes the opposite phase, so gp is high while lo_in_p is high.
* The output stage carries no cross-coupling, because a latch there fights
* every edge. Its PMOS is not made weaker for a higher gate crossing, because a
* slow LO rise left the switch gates at 20% of vddd at slow_hot.

* ----------------------------------------------------------------------------
* Positive chain
* ----------------------------------------------------------------------------
xp1n    p_a    lo_in_n vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xp1p    p_a    lo_in_n vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=2
xp2n    p_b    p_a     vss   vss  sg13_lv_nmos w=7u   l=0.13u ng=4
xp2p    p_b    p_a     vddd  vddd sg13_lv_pmos w=14u  l=0.13u ng=7
xp3n    lo_p   p_b     vss   vss  sg13_lv_nmos w=28u  l=0.13u ng=14  $ 0.37 pF of driver LO pins and wire
xp3p    lo_p   p_b     vddd  vddd sg13_lv_pmos w=56u  l=0.13u ng=28  $ twice the NMOS, so the LO keeps its duty

* ----------------------------------------------------------------------------
* Negative chain
* ----------------------------------------------------------------------------
xn1n    n_a    lo_in_p vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xn1p    n_a    lo_in_p vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=2
xn2n    n_b    n_a     vss   vss  sg13_lv_nmos w=7u   l=0.13u ng=4
xn2p    n_b    n_a     vddd  vddd sg13_lv_pmos w=14u  l=0.13u ng=7
xn3n    lo_n   n_b     vss   vss  sg13_lv_nmos w=28u  l=0.13u ng=14
xn3p    lo_n   n_b     vddd  vddd sg13_lv_pmos w=56u  l=0.13u ng=28

* ----------------------------------------------------------------------------
* Cross-coupled alignment
* ----------------------------------------------------------------------------
xa1n    p_a    n_a     vss   vss  sg13_lv_nmos w=0.5u l=0.13u        $ quarter of first stage
xa1p    p_a    n_a     vddd  vddd sg13_lv_pmos w=1u   l=0.13u
xa2n    n_a    p_a     vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xa2p    n_a    p_a     vddd  vddd sg13_lv_pmos w=1u   l=0.13u
xb1n    p_b    n_b     vss   vss  sg13_lv_nmos w=1.4u l=0.13u        $ fifth of second stage
xb1p    p_b    n_b     vddd  vddd sg13_lv_pmos w=2.8u l=0.13u
xb2n    n_b    p_b     vss   vss  sg13_lv_nmos w=1.4u l=0.13u
xb2p    n_b    p_b     vddd  vddd sg13_lv_pmos w=2.8u l=0.13u

.ends lo_buffer
