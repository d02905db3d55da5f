.subckt signdrv sign vdd vdd_drv vss itail qb_p qb_n

* sign inverter
* minimum length, p twice n for a mid-rail threshold
xinvp sign_b sign vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn sign_b sign vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail mirror
* long channel for an accurate copy of the 0.2 ma that bias sources into itail
xmref itail itail vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.76p ps=8.68u pd=8.76u
* twice the reference, so half the base resistance gives the same split with half the base current drop
xmtail tail itail vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.36p ad=1.52p ps=17.36u pd=17.52u
* about 4 ua keeps the off cascode conducting, which holds its emitter near 0.8 v instead of close to vdd
xmkeep_p drain_p itail vss vss sg13_lv_nmos w=0.4u l=5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
xmkeep_n drain_n itail vss vss sg13_lv_nmos w=0.4u l=5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u

* steering pair
* sign high pulls qb_p down and crosses the quad
* wide enough to carry 0.4 ma in triode with tens of mv across it
xmsp drain_p sign tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=8.68u pd=8.76u
xmsn drain_n sign_b tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=8.68u pd=8.76u

* cascodes
* bases at vdd take the supply off the lv pair, nx=1 is ample for 0.4 ma
xqcp qb_p vdd drain_p vss npn13G2 Nx=1
xqcn qb_n vdd drain_n vss npn13G2 Nx=1

* quad base resistors
* 1.2k times the 0.4 ma tail gives a split of about 0.39 v at tt and 0.29 v at ss_hot
xrqp vdd qb_p vss rppd w=0.5u l=2.1u
xrqn vdd qb_n vss rppd w=0.5u l=2.1u
.ends signdrv
