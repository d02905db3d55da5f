* inductors come from the lumped models, the kit has none
.include ../models/inductor.spice

.subckt sign in_p in_n out_p out_n vb qb_p qb_n vdd vss

* input coupling and base feed
* 490 ff blocks dc and adds only 5 ohm of reactance at 60 ghz
xcin_p in_p feed_p cap_cmim w=18u l=18u
xcin_n in_n feed_n cap_cmim w=18u l=18u
* 2.4k is the 24k unit feed over ten units, as in the replica, so base current errors cancel
xrb_p vb feed_p vss rppd w=0.5u l=4.6u
xrb_n vb feed_n vss rppd w=0.5u l=4.6u
* series arm of the low-pass interstage match, with the lna collector and c_pi as its shunt arms,
* so an inductor, which holds its value over the corners, tunes the lna output
xlb_p feed_p base_p ind l=290p
xlb_n feed_n base_n ind l=290p

* transconductor
* ten nx=1 units a side at the replica's 0.4 ma per unit give 4 ma
* the units draw their area spread one by one, so the side current spreads about 3 % instead of 10 %
xqg_p tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_2 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_3 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_4 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_5 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_6 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_7 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_8 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_9 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_p_10 tail_p base_p emitter_p vss npn13G2 Nx=1
xqg_n tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_2 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_3 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_4 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_5 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_6 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_7 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_8 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_9 tail_n base_n emitter_n vss npn13G2 Nx=1
xqg_n_10 tail_n base_n emitter_n vss npn13G2 Nx=1
* omega_t times le sets the input resistance near 50 ohm
xle_p emitter_p emitter_tail ind l=44p
xle_n emitter_n emitter_tail ind l=44p
* the joined emitters reach vss through a tail that only the common mode sees
* the stage is driven from the lna collector, so the tail does little at 60 ghz, but below
* 100 ph the common-mode loop through the ground bump leaves mu under 1 near 93 ghz at ff_cold
xltail emitter_tail vss ind l=100p

* commutating quad
* nx=6 keeps the quad's v_be low, so the transconductor keeps about 0.5 v of v_ce at ss_cold
xqa_p load_p qb_p tail_p vss npn13G2 Nx=6
xqa_n load_n qb_p tail_n vss npn13G2 Nx=6
xqb_p load_n qb_n tail_p vss npn13G2 Nx=6
xqb_n load_p qb_n tail_n vss npn13G2 Nx=6
* 600 ff holds the quad bases at rf ground
xcqb_p qb_p vss cap_cmim w=20u l=20u
xcqb_n qb_n vss cap_cmim w=20u l=20u

* collector load and output match
* tunes the collector above the band and sets the chain's mean tilt, which the inductors' loss steepens
xlc_p load_p vdd ind l=82p
xlc_n load_n vdd ind l=82p
* 260 ohm shunt sets the output resistance for the match and a loaded q near 2
xrl_p load_p vdd vss rppd w=2u l=1.75u
xrl_n load_n vdd vss rppd w=2u l=1.75u
* 60 ff series cap with the shunt inductor forms the 50 ohm output l-match
xcout_p load_p out_p cap_cmim w=6.3u l=6.3u
xcout_n load_n out_n cap_cmim w=6.3u l=6.3u

* local bypass
* 150 ff keeps replica noise off the bases
xcvb vb vss cap_cmim w=10u l=10u
* 2.7 pf returns the load current at the cell
xcdd1 vdd vss cap_cmim w=30u l=30u
xcdd2 vdd vss cap_cmim w=30u l=30u

* wiring estimate
xwb_p base_p vss cparasitic c=3f
xwb_n base_n vss cparasitic c=3f
xwt_p tail_p vss cparasitic c=4f
xwt_n tail_n vss cparasitic c=4f
xwc_p load_p vss cparasitic c=6f
xwc_n load_n vss cparasitic c=6f
.ends sign
