model block runs, varactor unit and the drawn bank bit by bit
.include models/inductor.spice
.include models/hybrid.spice
.include circuit/rtps.spice

vsup vdd 0 dc {vdd}
vdrv vdd_drv 0 dc {vdd_drv}

* rtps for its gate bias, dc only
xrtps rtps_in_p rtps_in_n rtps_out_p rtps_out_n 0 0 0 0 0 vdd vdd_drv 0 rtps
rrtps_p rtps_out_p 0 50
rrtps_n rtps_out_n 0 50

* bank between its rf and tank pins, no inductor
* the ports sit at the gate bias, so that no dc current flows through the bank
xbank rf_p rf_n tank_p tank_n code0 code1 code2 code3 code4 vdd_drv 0 rload
v1 rf_p 0 dc 1 ac 1 portnum 1 z0 50
v2 rf_n 0 dc 1 ac 1 portnum 2 z0 50
v3 tank_p 0 dc 1 ac 1 portnum 3 z0 50
v4 tank_n 0 dc 1 ac 1 portnum 4 z0 50

* dc block of the rtps, a cap_cmim in series on each half
xblock_p block_in_p block_out_p cap_cmim w=26u l=26u
xblock_n block_in_n block_out_n cap_cmim w=26u l=26u
v5 block_in_p 0 dc 0 ac 1 portnum 5 z0 50
v6 block_in_n 0 dc 0 ac 1 portnum 6 z0 50
v7 block_out_p 0 dc 0 ac 1 portnum 7 z0 50
v8 block_out_n 0 dc 0 ac 1 portnum 8 z0 50

* unit varactor, the geometry of one rload unit
vugate ugate 0 dc 1 ac 1
vuctrl uctrl 0 dc 0
xunit uctrl ugate uctrl 0 sg13_lv_nmos w=0.75u l=0.18u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* code sources through 1 kohm
vc0 src0 0 dc 0
vc1 src1 0 dc 0
vc2 src2 0 dc 0
vc3 src3 0 dc 0
vc4 src4 0 dc 0
rc0 src0 code0 1k
rc1 src1 code1 1k
rc2 src2 code2 1k
rc3 src3 code3 1k
rc4 src4 code4 1k

.control
optran 1 1 1 0 1u 0

* gate bias of the rtps
op
let bias = v(xrtps.gate_bias)
echo "gate_bias_v = $&bias"
alter v1 dc = $&bias
alter v2 dc = $&bias
alter v3 dc = $&bias
alter v4 dc = $&bias
alter vugate dc = $&bias
let supply = v(vdd_drv)
set high = $&supply

* unit at c_max (control low) and c_min (control at vdd_drv)
ac lin 8 57e9 64e9
let admittance = -i(vugate)
wrdata unit_on.txt admittance
destroy
alter vuctrl dc = $high
ac lin 8 57e9 64e9
let admittance = -i(vugate)
wrdata unit_off.txt admittance
destroy

* bank with no bit, each bit alone and every bit
foreach code 0 1 2 4 8 16 31
  let bits = $code
  foreach b 0 1 2 3 4
    let level = (bits - 2*floor(bits/2))*$high
    alter vc$b dc = $&level
    let bits = floor(bits/2)
  end
  sp lin 8 57e9 64e9
  wrdata bank_{$code}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  if $code = 0
    wrdata dc_block.txt s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8
  end
  destroy
end
.endc
.end
