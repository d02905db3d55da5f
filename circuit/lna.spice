* inductors come from the lumped models, the kit has none
.include ../models/inductor.spice

.subckt lna in_p in_n out_p out_n vb vcas vdd vss

* input coupling and base feed
* 220 ff blocks dc and is small against the match
xcinp in_p nip cap_cmim w=12u l=12u
xcinn in_n nin cap_cmim w=12u l=12u
* 4.1k is the 24k unit feed over six units, as in the replica, so base current errors cancel
xrbp vb nip vss rppd w=0.5u l=7.67u
xrbn vb nin vss rppd w=0.5u l=7.67u
* resonates c_pi with the emitter inductor near 62 ghz, above the band centre
xlbp nip bp ind l=147p
xlbn nin bn ind l=147p

* input pair
* six nx=1 units a side carry 3 ma at the replica density of 0.5 ma per emitter
* each unit draws its own area spread, so six of them spread the current 2.4 times less than one nx=6
xq1p c1p bp e1p vss npn13G2 Nx=1
xq1p_2 c1p bp e1p vss npn13G2 Nx=1
xq1p_3 c1p bp e1p vss npn13G2 Nx=1
xq1p_4 c1p bp e1p vss npn13G2 Nx=1
xq1p_5 c1p bp e1p vss npn13G2 Nx=1
xq1p_6 c1p bp e1p vss npn13G2 Nx=1
xq1n c1n bn e1n vss npn13G2 Nx=1
xq1n_2 c1n bn e1n vss npn13G2 Nx=1
xq1n_3 c1n bn e1n vss npn13G2 Nx=1
xq1n_4 c1n bn e1n vss npn13G2 Nx=1
xq1n_5 c1n bn e1n vss npn13G2 Nx=1
xq1n_6 c1n bn e1n vss npn13G2 Nx=1
* omega_t times le gives the 50 ohm input resistance
xlep e1p vss ind l=32p
xlen e1n vss ind l=32p

* cascode
* low current density in the upper device keeps v_ce of the lower one at ss_cold
xq2p colp vcas c1p vss npn13G2 Nx=6
xq2n coln vcas c1n vss npn13G2 Nx=6

* collector load
* tuned above the band, so its rising slope offsets the falling transconductance
xlc colp coln vdd ind_ct l=141p
* 320 ohm shunt sets the output resistance and lowers the loaded q, so the slope moves less over the corners
xrcp vdd colp vss rppd w=1u l=0.95u
xrcn vdd coln vss rppd w=1u l=0.95u
* 19 ff series cap with the shunt inductor drives the sign input and peaks above the band,
* so the lna alone is not matched to 50 ohm (s22 of -2 to -5 db)
xcoutp colp out_p cap_cmim w=3.6u l=3.6u
xcoutn coln out_n cap_cmim w=3.6u l=3.6u
* 20k holds each output at 0 v dc, because the node between this cap and the next
* stage's coupling cap has no other dc path and leaves the operating point singular
xrdcp out_p vss vss rppd w=0.5u l=38u
xrdcn out_n vss vss rppd w=0.5u l=38u

* local bypass
xccas vcas vss cap_cmim w=20u l=20u
xcvb vb vss cap_cmim w=10u l=10u

* wiring estimate
xwbp bp vss cparasitic c=3f
xwbn bn vss cparasitic c=3f
xwcp colp vss cparasitic c=5f
xwcn coln vss cparasitic c=5f
.ends lna
