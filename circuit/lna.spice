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
* resonates c_pi with the emitter inductor above the band centre
xlbp nip bp ind l=134p
xlbn nin bn ind l=134p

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
xlep e1p tail ind l=32p
xlen e1n tail ind l=32p
* the joined emitters reach vss through a tail that only the common mode sees
* 150 ph lowers the common-mode gain about 8 db, and its 0.33 ohm of line drops 2 mv of dc
xltail tail vss ind l=150p

* cascode
* low current density in the upper device keeps v_ce of the lower one at ss_cold
xq2p colp vcas c1p vss npn13G2 Nx=6
xq2n coln vcas c1n vss npn13G2 Nx=6

* collector load
* 480 ph only feeds the collector, the sign stage's base inductor tunes this node
xlc colp coln vdd ind_ct l=480p
* 340 ohm shunt sets the collector resistance and the loaded q of the interstage match
xrcp vdd colp vss rppd w=1u l=1.05u
xrcn vdd coln vss rppd w=1u l=1.05u
* about 110 ff only blocks dc. a small series cap here would set the interstage resonance
* and move it 10 % with the cap corner. the lna alone is not matched to 50 ohm (s22 near -2.5 db)
xcoutp colp out_p cap_cmim w=8.4u l=8.4u
xcoutn coln out_n cap_cmim w=8.4u l=8.4u
* 20k holds each output at 0 v dc, because the node between this cap and the next
* stage's coupling cap has no other dc path and leaves the operating point singular
xrdcp out_p vss vss rppd w=0.5u l=38u
xrdcn out_n vss vss rppd w=0.5u l=38u

* local bypass
* 2.7 pf returns the load current at the cell
xcdd1 vdd vss cap_cmim w=30u l=30u
xcdd2 vdd vss cap_cmim w=30u l=30u
xccas vcas vss cap_cmim w=20u l=20u
xcvb vb vss cap_cmim w=10u l=10u

* wiring estimate
xwbp bp vss cparasitic c=3f
xwbn bn vss cparasitic c=3f
xwcp colp vss cparasitic c=5f
xwcn coln vss cparasitic c=5f
.ends lna
