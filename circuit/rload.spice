.subckt rload rf_p rf_n tank_p tank_n code0 code1 code2 code3 code4 vdd_drv vss

* equalizing resistors
* 10 ohm between each hybrid port and its whole tank flattens the loss over the codes
* rppd moves about 6 % over the corners, where an rsil would move +32 % and -24 %
xreq_p rf_p tank_p vss rppd w=20u l=0.5u
xreq_n rf_n tank_n vss rppd w=20u l=0.5u

* bit drivers
* a code bit of 1 pulls its control node low, so the varactors of that bit see the full gate bias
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

* varactor bank, arm p
* l of 0.18 um gives the best swing over conductance (f of 4.8), which sets the deepest load loss
* two units in the lsb hold the phase step at resonance under 10 deg
* each unit is its own instance, so each draws its own mismatch
xvp0_0 ctrl0 tank_p ctrl0 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp0_1 ctrl0 tank_p ctrl0 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp1_0 ctrl1 tank_p ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp1_1 ctrl1 tank_p ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp1_2 ctrl1 tank_p ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp1_3 ctrl1 tank_p ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_0 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_1 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_2 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_3 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_4 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_5 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_6 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp2_7 ctrl2 tank_p ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_0 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_1 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_2 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_3 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_4 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_5 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_6 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_7 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_8 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_9 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_10 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_11 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_12 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_13 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_14 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp3_15 ctrl3 tank_p ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_0 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_1 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_2 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_3 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_4 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_5 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_6 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_7 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_8 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_9 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_10 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_11 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_12 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_13 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_14 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_15 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_16 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_17 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_18 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_19 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_20 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_21 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_22 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_23 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_24 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_25 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_26 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_27 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_28 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_29 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_30 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvp4_31 ctrl4 tank_p ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* varactor bank, arm n
xvn0_0 ctrl0 tank_n ctrl0 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn0_1 ctrl0 tank_n ctrl0 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn1_0 ctrl1 tank_n ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn1_1 ctrl1 tank_n ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn1_2 ctrl1 tank_n ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn1_3 ctrl1 tank_n ctrl1 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_0 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_1 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_2 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_3 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_4 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_5 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_6 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn2_7 ctrl2 tank_n ctrl2 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_0 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_1 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_2 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_3 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_4 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_5 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_6 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_7 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_8 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_9 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_10 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_11 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_12 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_13 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_14 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn3_15 ctrl3 tank_n ctrl3 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_0 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_1 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_2 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_3 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_4 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_5 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_6 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_7 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_8 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_9 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_10 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_11 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_12 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_13 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_14 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_15 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_16 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_17 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_18 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_19 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_20 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_21 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_22 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_23 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_24 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_25 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_26 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_27 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_28 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_29 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_30 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvn4_31 ctrl4 tank_n ctrl4 vss sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
.ends rload
