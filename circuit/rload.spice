.subckt rload rf_p rf_n code0 code1 code2 code3 code4 vdd_drv vss

* series arm resistors
* a short wide strap of about 0.6 ohm, because at a varactor q of 3 to 7 every
* 0.1 ohm here costs about 0.3 dB at the codes near resonance
xrsp rf_p gate_p vss rsil w=30u l=0.5u
xrsn rf_n gate_n vss rsil w=30u l=0.5u

* bit drivers
* minimum length, the control nodes carry only dc and common-mode current
xdrvn0 ctrl0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp0 ctrl0 code0 vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvn1 ctrl1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp1 ctrl1 code1 vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvn2 ctrl2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp2 ctrl2 code2 vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvn3 ctrl3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp3 ctrl3 code3 vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvn4 ctrl4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp4 ctrl4 code4 vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* varactor arm p
* l of 0.3 um gives a c_max/c_min ratio near 3.7 and one finger keeps q up in the rf card
* w of 0.75 um gives about 3.7 fF of swing per unit, which holds the phase step at resonance
* under 10 deg, since the load conductance there steepens the phase slope
xvp0_0 ctrl0 gate_p ctrl0 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp1_0 ctrl1 gate_p ctrl1 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp1_1 ctrl1 gate_p ctrl1 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_0 ctrl2 gate_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_1 ctrl2 gate_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_2 ctrl2 gate_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_3 ctrl2 gate_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_0 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_1 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_2 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_3 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_4 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_5 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_6 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_7 ctrl3 gate_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_0 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_1 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_2 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_3 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_4 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_5 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_6 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_7 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_8 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_9 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_10 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_11 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_12 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_13 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_14 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_15 ctrl4 gate_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* varactor arm n
xvn0_0 ctrl0 gate_n ctrl0 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn1_0 ctrl1 gate_n ctrl1 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn1_1 ctrl1 gate_n ctrl1 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_0 ctrl2 gate_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_1 ctrl2 gate_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_2 ctrl2 gate_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_3 ctrl2 gate_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_0 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_1 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_2 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_3 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_4 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_5 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_6 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_7 ctrl3 gate_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_0 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_1 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_2 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_3 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_4 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_5 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_6 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_7 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_8 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_9 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_10 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_11 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_12 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_13 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_14 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_15 ctrl4 gate_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* wire loads
xcwp rf_p vss cparasitic c=5f
xcwn rf_n vss cparasitic c=5f
xcgp gate_p vss cparasitic c=10f
xcgn gate_n vss cparasitic c=10f
.ends rload
