two-way wilkinson and the four-way combiner tree between 50 ohm ports
.include models/wilkinson.spice
.include circuit/macro.spice

* two-way combiner, single-ended ports sum_p, sum_n, a_p, a_n, b_p, b_n
xpair sum_p sum_n a_p a_n b_p b_n 0 wilkinson
v1 sum_p 0 dc 0 ac 1 portnum 1 z0 50
v2 sum_n 0 dc 0 ac 1 portnum 2 z0 50
v3 a_p 0 dc 0 ac 1 portnum 3 z0 50
v4 a_n 0 dc 0 ac 1 portnum 4 z0 50
v5 b_p 0 dc 0 ac 1 portnum 5 z0 50
v6 b_n 0 dc 0 ac 1 portnum 6 z0 50

* tree, a 50 ohm source on each of its ten pins
xtree tsum_p tsum_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n 0 combiner4
vt1 drive1 0 dc 0 ac 0
vt2 drive2 0 dc 0 ac 0
vt3 drive3 0 dc 0 ac 0
vt4 drive4 0 dc 0 ac 0
vt5 drive5 0 dc 0 ac 0
vt6 drive6 0 dc 0 ac 0
vt7 drive7 0 dc 0 ac 0
vt8 drive8 0 dc 0 ac 0
vt9 drive9 0 dc 0 ac 0
vt10 drive10 0 dc 0 ac 0
rt1 drive1 tsum_p 50
rt2 drive2 tsum_n 50
rt3 drive3 t0_p 50
rt4 drive4 t0_n 50
rt5 drive5 t1_p 50
rt6 drive6 t1_n 50
rt7 drive7 t2_p 50
rt8 drive8 t2_n 50
rt9 drive9 t3_p 50
rt10 drive10 t3_n 50

.control
optran 1 1 1 0 1u 0

sp lin 29 57e9 64e9
wrdata pair.txt s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_1_6 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_2_6 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_3_6 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_4_6 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5 s_5_6 s_6_1 s_6_2 s_6_3 s_6_4 s_6_5 s_6_6
destroy

* ngspice 45 never returns from .sp with ten ports, so the tree is driven one pin at a time
* and gadwall.combiner forms its S-parameters from the source and pin voltages
foreach pin 1 2 3 4 5 6 7 8 9 10
  alter vt$pin acmag = 1
  ac lin 29 57e9 64e9
  wrdata tree_{$pin}.txt v(drive1) v(drive2) v(drive3) v(drive4) v(drive5) v(drive6) v(drive7) v(drive8) v(drive9) v(drive10) v(tsum_p) v(tsum_n) v(t0_p) v(t0_n) v(t1_p) v(t1_n) v(t2_p) v(t2_n) v(t3_p) v(t3_n)
  alter vt$pin acmag = 0
  destroy
end
.endc
.end
