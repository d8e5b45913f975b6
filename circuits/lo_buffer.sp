* ============================================================================
* lo_buffer.sp  --  LO inverter chains with cross-coupled alignment
* ============================================================================

.subckt lo_buffer lo_in_p lo_in_n lo_p lo_n vddd vss

* Two inverting stages per phase and an output NAND. Each output is the OR of
* its phase and a copy one inverter later, taken from the other chain, so it
* rises with the early copy and falls with the late one. The drivers' gates
* follow it, so the rising gate leads the falling one by the inverter delay,
* which tracks the edges over the corners and lifts the crossing. lo_p is high
* while lo_in_p is high.
* The output stage carries no cross-coupling, because a latch there fights
* every edge.

* ----------------------------------------------------------------------------
* Positive chain
* ----------------------------------------------------------------------------
xp1n    p_a    lo_in_n vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xp1p    p_a    lo_in_n vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=2
xp2n    p_b    p_a     vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=3
xp2p    p_b    p_a     vddd  vddd sg13_lv_pmos w=12u  l=0.13u ng=6    $ fanout near 3 into the NAND and the other delay inverter
xp3d    q_p    n_b     vss   vss  sg13_lv_nmos w=8u   l=0.13u ng=4    $ sets the lead, kept short because a longer one compresses the output at slow_hot
xp3e    q_p    n_b     vddd  vddd sg13_lv_pmos w=16u  l=0.13u ng=8
xp4a    lo_p   p_b     vddd  vddd sg13_lv_pmos w=30u  l=0.13u ng=15   $ early input, sets the rise into about 200 fF of LO tree
xp4b    lo_p   q_p     vddd  vddd sg13_lv_pmos w=4.5u l=0.13u ng=2    $ holds lo_p high until q_p rises
xp4c    lo_p   q_p     p_m   vss  sg13_lv_nmos w=24u  l=0.13u ng=12   $ late input next to the output
xp4d    p_m    p_b     vss   vss  sg13_lv_nmos w=24u  l=0.13u ng=12

* ----------------------------------------------------------------------------
* Negative chain
* ----------------------------------------------------------------------------
xn1n    n_a    lo_in_p vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xn1p    n_a    lo_in_p vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=2
xn2n    n_b    n_a     vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=3
xn2p    n_b    n_a     vddd  vddd sg13_lv_pmos w=12u  l=0.13u ng=6
xn3d    q_n    p_b     vss   vss  sg13_lv_nmos w=8u   l=0.13u ng=4
xn3e    q_n    p_b     vddd  vddd sg13_lv_pmos w=16u  l=0.13u ng=8
xn4a    lo_n   n_b     vddd  vddd sg13_lv_pmos w=30u  l=0.13u ng=15
xn4b    lo_n   q_n     vddd  vddd sg13_lv_pmos w=4.5u l=0.13u ng=2
xn4c    lo_n   q_n     n_m   vss  sg13_lv_nmos w=24u  l=0.13u ng=12
xn4d    n_m    n_b     vss   vss  sg13_lv_nmos w=24u  l=0.13u ng=12

* ----------------------------------------------------------------------------
* Cross-coupled alignment
* ----------------------------------------------------------------------------
xa1n    p_a    n_a     vss   vss  sg13_lv_nmos w=0.3u l=0.13u        $ a seventh of the first stage
xa1p    p_a    n_a     vddd  vddd sg13_lv_pmos w=0.5u l=0.13u
xa2n    n_a    p_a     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xa2p    n_a    p_a     vddd  vddd sg13_lv_pmos w=0.5u l=0.13u
xb1n    p_b    n_b     vss   vss  sg13_lv_nmos w=0.6u l=0.13u        $ a thirteenth of the second stage
xb1p    p_b    n_b     vddd  vddd sg13_lv_pmos w=1.2u l=0.13u
xb2n    n_b    p_b     vss   vss  sg13_lv_nmos w=0.6u l=0.13u
xb2p    n_b    p_b     vddd  vddd sg13_lv_pmos w=1.2u l=0.13u

.ends lo_buffer
