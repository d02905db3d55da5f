.subckt bias iref vdd vss vb_lna vb_sign vb_buf vcas itail_sign

* reference diode
* the kit draws its area spread per instance, so the reference is eight units that average it,
* and 0.12 v across each emitter resistor cuts what is left about five times
xqref_1 iref iref eref_1 vss npn13G2 Nx=1
xqref_2 iref iref eref_2 vss npn13G2 Nx=1
xqref_3 iref iref eref_3 vss npn13G2 Nx=1
xqref_4 iref iref eref_4 vss npn13G2 Nx=1
xqref_5 iref iref eref_5 vss npn13G2 Nx=1
xqref_6 iref iref eref_6 vss npn13G2 Nx=1
xqref_7 iref iref eref_7 vss npn13G2 Nx=1
xqref_8 iref iref eref_8 vss npn13G2 Nx=1
xrref_1 eref_1 vss vss rppd w=0.5u l=18.4u
xrref_2 eref_2 vss vss rppd w=0.5u l=18.4u
xrref_3 eref_3 vss vss rppd w=0.5u l=18.4u
xrref_4 eref_4 vss vss rppd w=0.5u l=18.4u
xrref_5 eref_5 vss vss rppd w=0.5u l=18.4u
xrref_6 eref_6 vss vss rppd w=0.5u l=18.4u
xrref_7 eref_7 vss vss rppd w=0.5u l=18.4u
xrref_8 eref_8 vss vss rppd w=0.5u l=18.4u

* pmos reference
* same units and resistors as the diode, 1:1
xqm_1 pref iref em_1 vss npn13G2 Nx=1
xqm_2 pref iref em_2 vss npn13G2 Nx=1
xqm_3 pref iref em_3 vss npn13G2 Nx=1
xqm_4 pref iref em_4 vss npn13G2 Nx=1
xqm_5 pref iref em_5 vss npn13G2 Nx=1
xqm_6 pref iref em_6 vss npn13G2 Nx=1
xqm_7 pref iref em_7 vss npn13G2 Nx=1
xqm_8 pref iref em_8 vss npn13G2 Nx=1
xrm_1 em_1 vss vss rppd w=0.5u l=18.4u
xrm_2 em_2 vss vss rppd w=0.5u l=18.4u
xrm_3 em_3 vss vss rppd w=0.5u l=18.4u
xrm_4 em_4 vss vss rppd w=0.5u l=18.4u
xrm_5 em_5 vss vss rppd w=0.5u l=18.4u
xrm_6 em_6 vss vss rppd w=0.5u l=18.4u
xrm_7 em_7 vss vss rppd w=0.5u l=18.4u
xrm_8 em_8 vss vss rppd w=0.5u l=18.4u
* w/l of 24 leaves xqm 0.6 v of v_ce at ss_hot, the copies below scale width only
xpref pref pref vdd vdd sg13_lv_pmos w=24u l=1u ng=8 as=4.08p ad=4.56p ps=52.08u pd=52.56u

* pmos copies
* each replica runs at its stage's current per unit. the copies are 4 % above the unit ratio
* because the stage devices sit at a lower v_ce than their replicas and run about that much lower
* 15.6x into three lna units, a quarter of the lna's 6 ma
xplna1 vb_lna pref vdd vdd sg13_lv_pmos w=375u l=1u ng=125 as=63.75p ad=71.25p ps=813.75u pd=821.25u
* 12.5x into three sign units, about a seventh of the sign stage's 8 ma
xpsig1 vb_sign pref vdd vdd sg13_lv_pmos w=300u l=1u ng=100 as=51.00p ad=57.00p ps=651.00u pd=657.00u
* 15.6x into three buffer units, about a fifth of the buffer's 8 ma
xpbuf1 vb_buf pref vdd vdd sg13_lv_pmos w=375u l=1u ng=125 as=63.75p ad=71.25p ps=813.75u pd=821.25u
* 2x into the sign steering tail
xptail itail_sign pref vdd vdd sg13_lv_pmos w=48u l=1u ng=16 as=8.16p ad=9.12p ps=104.16u pd=105.12u

* replicas
* full density, so each tracks its stage over temperature. three units spread a stage by 3 to 6 %
* 3 nx=1 units share a 24k/3 base feed, as the lna units share 24k over their count
xqlna_1 vb_lna blna vss vss npn13G2 Nx=1
xqlna_2 vb_lna blna vss vss npn13G2 Nx=1
xqlna_3 vb_lna blna vss vss npn13G2 Nx=1
xrlna vb_lna blna vss rppd w=0.5u l=15.35u
* 3 nx=1 units share a 24k/3 base feed, as the sign units share 24k over their count
xqsig_1 vb_sign bsig vss vss npn13G2 Nx=1
xqsig_2 vb_sign bsig vss vss npn13G2 Nx=1
xqsig_3 vb_sign bsig vss vss npn13G2 Nx=1
xrsig vb_sign bsig vss rppd w=0.5u l=15.35u
* 3 nx=1 units share a 24k/3 base feed, as the buffer units share 24k over their count
xqbuf_1 vb_buf bbuf vss vss npn13G2 Nx=1
xqbuf_2 vb_buf bbuf vss vss npn13G2 Nx=1
xqbuf_3 vb_buf bbuf vss vss npn13G2 Nx=1
xrbuf vb_buf bbuf vss rppd w=0.5u l=15.35u

* cascode bases
* vcas follows vdd, 165 ohm keeps the cascode base current drop below 10 mv
xrcas vdd vcas vss rppd w=2u l=1u
xccas vcas vss cap_cmim w=20u l=20u
.ends bias
