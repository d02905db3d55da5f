.subckt bias iref vdd vss vb_lna vb_sign vb_buf vcas itail_sign

* reference diode
* no beta helper, so iref sits one v_be up and bias has no loop
xqref iref iref vss vss npn13G2 Nx=1

* pmos reference
xqm pref iref vss vss npn13G2 Nx=1
* long channel for matching, the copies below scale width only
xpref pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.76p ps=8.68u pd=8.76u

* pmos copies
* 5.75x gives 0.53 ma, which puts the lna at 3 ma with its lower v_ce and cooler junction
xplna1 vb_lna pref vdd vdd sg13_lv_pmos w=23u l=1u ng=10 as=3.91p ad=4.37p ps=49.91u pd=50.37u
* 5x for the sign replica, 0.47 ma
xpsig1 vb_sign pref vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=3.4p ad=3.8p ps=43.4u pd=43.8u
* 6x gives 0.55 ma, which puts the buffer at 5 ma
xpbuf1 vb_buf pref vdd vdd sg13_lv_pmos w=24u l=1u ng=10 as=4.08p ad=4.56p ps=52.08u pd=52.56u
* 2x into the sign steering tail
xptail itail_sign pref vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.36p ad=1.52p ps=17.36u pd=17.52u

* replicas
* nx=1 with a 24k base feed, an rf device of nx=n takes 24k/n
xqlna vb_lna blna vss vss npn13G2 Nx=1
xrlna vb_lna blna vss rppd w=0.5u l=46u
xqsig vb_sign bsig vss vss npn13G2 Nx=1
xrsig vb_sign bsig vss rppd w=0.5u l=46u
xqbuf vb_buf bbuf vss vss npn13G2 Nx=1
xrbuf vb_buf bbuf vss rppd w=0.5u l=46u

* cascode bases
* vcas follows vdd, 165 ohm keeps the cascode base current drop below 10 mv
xrcas vdd vcas vss rppd w=2u l=1u
xccas vcas vss cap_cmim w=20u l=20u
.ends bias
