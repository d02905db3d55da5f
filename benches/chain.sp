gadwall-phaser active chain, lna, sign stage and buffer with the rtps left out
.param sign_level=0

vdd vdd 0 dc {vdd}
vdd_drv vdd_drv 0 dc {vdd_drv}
vsign sign_source 0 dc {sign_level*vdd_drv}
rsign sign_source sign 1k
iref 0 iref dc 100u
xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail_sign bias
xdrv sign vdd vdd_drv 0 itail_sign qb_p qb_n signdrv

* the channel's blocks and wires, the sign stage straight into the buffer
xlna in_p in_n lna_p lna_n vb_lna vcas vdd 0 lna
xwire_lna_p lna_p 0 cparasitic c=4f
xwire_lna_n lna_n 0 cparasitic c=4f
xsign lna_p lna_n sign_p sign_n vb_sign qb_p qb_n vdd 0 sign
xwire_sign_p sign_p 0 cparasitic c=8f
xwire_sign_n sign_n 0 cparasitic c=8f
xbuffer sign_p sign_n out_p out_n vb_buf vcas vdd 0 buffer

v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 0 portnum 2 z0 50
v3 out_p 0 dc 0 ac 0 portnum 3 z0 50
v4 out_n 0 dc 0 ac 0 portnum 4 z0 50

.control
optran 1 1 1 0 1u 0
let state = 0
while state < 2
  if state = 1
    alterparam sign_level=1
    reset
  end
  op
  sp lin 8 57e9 64e9
  let gain_db = db((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2)
  let tilt = gain_db[7] - gain_db[0]
  let gain_60 = gain_db[3]
  if state = 0
    echo "chain_tilt0_db = $&tilt"
    echo "chain_gain0_db = $&gain_60"
  else
    echo "chain_tilt1_db = $&tilt"
    echo "chain_gain1_db = $&gain_60"
  end
  let state = state + 1
end
.endc
.end
