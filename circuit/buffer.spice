* inductors come from the lumped models, the kit has none
.include ../models/inductor.spice

.subckt buffer in_p in_n out_p out_n vb vcas vdd vss

* input coupling and base feed
* 220 ff blocks dc and is small against the match
xcinp in_p nip cap_cmim w=12u l=12u
xcinn in_n nin cap_cmim w=12u l=12u
* 400 ph holds each input at 0 v dc and shorts the common-mode kick that a code edge puts on
* the rtps side of the dc block. a resistor here would pass the kick on to the bases and move
* the stage current by 15 % for several ns. the inductor shunts 150 ohm at 60 ghz
xldcp in_p vss ind l=400p
xldcn in_n vss ind l=400p
* 3k is the 24k unit feed over eight units, as in the replica, so base current errors cancel
xrbp vb nip vss rppd w=0.5u l=5.75u
xrbn vb nin vss rppd w=0.5u l=5.75u
* resonates c_pi of the eight units with the emitter inductor above the band centre
xlbp nip bp ind l=158p
xlbn nin bn ind l=158p

* input pair
* eight nx=1 units a side carry 4 ma at the replica's 0.5 ma per unit, and spread their area one by one
xq1p c1p bp e1p vss npn13G2 Nx=1
xq1p_2 c1p bp e1p vss npn13G2 Nx=1
xq1p_3 c1p bp e1p vss npn13G2 Nx=1
xq1p_4 c1p bp e1p vss npn13G2 Nx=1
xq1p_5 c1p bp e1p vss npn13G2 Nx=1
xq1p_6 c1p bp e1p vss npn13G2 Nx=1
xq1p_7 c1p bp e1p vss npn13G2 Nx=1
xq1p_8 c1p bp e1p vss npn13G2 Nx=1
xq1n c1n bn e1n vss npn13G2 Nx=1
xq1n_2 c1n bn e1n vss npn13G2 Nx=1
xq1n_3 c1n bn e1n vss npn13G2 Nx=1
xq1n_4 c1n bn e1n vss npn13G2 Nx=1
xq1n_5 c1n bn e1n vss npn13G2 Nx=1
xq1n_6 c1n bn e1n vss npn13G2 Nx=1
xq1n_7 c1n bn e1n vss npn13G2 Nx=1
xq1n_8 c1n bn e1n vss npn13G2 Nx=1
* omega_t times le gives the 50 ohm input resistance
xlep e1p tail ind l=36p
xlen e1n tail ind l=36p
* the joined emitters reach vss through a tail that only the common mode sees
xltail tail vss ind l=120p

* cascode
xq2p colp vcas c1p vss npn13G2 Nx=10
xq2n coln vcas c1n vss npn13G2 Nx=10

* collector load
* tunes the collector with the output cap, below the band so that the chain falls by about 1.7 db at tt
xlc colp coln vdd ind_ct l=127p
* 110 ohm shunt holds the gain near 7 db and matches the output
xrcp vdd colp vss rppd w=2u l=0.59u
xrcn vdd coln vss rppd w=2u l=0.59u
* 95 ff series cap completes the output match
xcoutp colp out_p cap_cmim w=7.9u l=7.9u
xcoutn coln out_n cap_cmim w=7.9u l=7.9u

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
.ends buffer
