sign stage testbench
.include models/inductor.spice
.include models/hybrid.spice
.include circuit/rtps.spice

.param sign_level=0

* supplies and reference
vdd vdd 0 dc {vdd}
vdd_sign vdd_sign 0 dc {vdd}
vdd_drv vdd_drv 0 dc {vdd_drv}
iref 0 iref dc 100u

* sign control through a 1k driver resistance
vsign sign_source 0 dc {sign_level*vdd_drv}
rsign sign_source sign 1k

xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail bias
xdrv sign vdd vdd_drv 0 itail qb_p qb_n signdrv
xdut in_p in_n out_p out_n vb_sign qb_p qb_n vdd_sign 0 sign

* four 50 ohm ports
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 0 portnum 2 z0 50
v3 out_p 0 dc 0 ac 0 portnum 3 z0 50
v4 out_n 0 dc 0 ac 0 portnum 4 z0 50

* loaded copy, the sign stage drives the rtps at code 0, ports at the sign input and the rtps output
iref_load 0 iref_load dc 100u
xbias_load iref_load vdd 0 vb_lna_load vb_sign_load vb_buf_load vcas_load itail_load bias
xdrv_load sign vdd vdd_drv 0 itail_load qb_p_load qb_n_load signdrv
xsign_load load_in_p load_in_n load_mid_p load_mid_n vb_sign_load qb_p_load qb_n_load vdd 0 sign
xwire_load_p load_mid_p 0 cparasitic c=4f
xwire_load_n load_mid_n 0 cparasitic c=4f
* zero-volt probes give the power delivered into the rtps
vprobe_p load_mid_p load_rtps_p dc 0
vprobe_n load_mid_n load_rtps_n dc 0
xrtps_load load_rtps_p load_rtps_n load_out_p load_out_n code code code code code vdd vdd_drv 0 rtps
vcode code_source 0 dc 0
rcode code_source code 1k
* in an ac run the ports drive 1 v across 100 ohm between them
v5 load_in_p 0 dc 0 ac 0.5 portnum 5 z0 50
v6 load_in_n 0 dc 0 ac 0.5 180 portnum 6 z0 50
v7 load_out_p 0 dc 0 ac 0 portnum 7 z0 50
v8 load_out_n 0 dc 0 ac 0 portnum 8 z0 50

.control
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 1u 0

let state = 0
while state < 2
  if state = 1
    alterparam sign_level=1
    reset
  end

  * operating point
  op
  let qb_split = v(qb_p) - v(qb_n)
  if state = 0
    * the emitter inductor carries the whole side, however many units the pair is split into
    let sign_ic_gm_p_ma = 1e3*abs(l.xdut.xle_p.l1#branch)
    let sign_ic_gm_n_ma = 1e3*abs(l.xdut.xle_n.l1#branch)
    let sign_ic_quad_p_ma = 1e3*(@q.xdut.xqa_p.qnpn13g2[ic] + @q.xdut.xqb_n.qnpn13g2[ic])
    let sign_ic_quad_n_ma = 1e3*(@q.xdut.xqa_n.qnpn13g2[ic] + @q.xdut.xqb_p.qnpn13g2[ic])
    let sign_supply_ma = -1e3*i(vdd_sign)
    let sign_vce_gm_min_v = min(v(xdut.tail_p) - v(xdut.emitter_p), v(xdut.tail_n) - v(xdut.emitter_n))
    let sign_vce_quad_min_v = min(v(xdut.load_p) - v(xdut.tail_p), v(xdut.load_n) - v(xdut.tail_n))
    let sign_idc_in_p_ua = 1e6*i(v1)
    let sign_idc_in_n_ua = 1e6*i(v2)
    let sign_idc_out_p_ua = 1e6*i(v3)
    let sign_idc_out_n_ua = 1e6*i(v4)
    let itail_pin_v = v(itail)
    let drain_off = v(xdrv.drain_p)
    echo "sign_ic_gm_p_ma = $&sign_ic_gm_p_ma"
    echo "sign_ic_gm_n_ma = $&sign_ic_gm_n_ma"
    echo "sign_ic_quad_p_ma = $&sign_ic_quad_p_ma"
    echo "sign_ic_quad_n_ma = $&sign_ic_quad_n_ma"
    echo "sign_supply_ma = $&sign_supply_ma"
    echo "sign_vce_gm_min_v = $&sign_vce_gm_min_v"
    echo "sign_vce_quad_min_v = $&sign_vce_quad_min_v"
    echo "sign_idc_in_p_ua = $&sign_idc_in_p_ua"
    echo "sign_idc_in_n_ua = $&sign_idc_in_n_ua"
    echo "sign_idc_out_p_ua = $&sign_idc_out_p_ua"
    echo "sign_idc_out_n_ua = $&sign_idc_out_n_ua"
    echo "itail_pin_v = $&itail_pin_v"
    echo "qb_split0_v = $&qb_split"
  else
    let drain_off = v(xdrv.drain_n)
    echo "qb_split1_v = $&qb_split"
  end
  * the off pair drain sees the most voltage in signdrv
  echo "signdrv_off_drain_v = $&drain_off"

  * s-parameters, 1 ghz steps so that index 59 is 60 ghz
  sp lin 120 1e9 120e9
  let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let gain_db = db(sdd21)
  let s11_db = db((s_1_1 - s_1_2 - s_2_1 + s_2_2)/2)
  let s22_db = db((s_3_3 - s_3_4 - s_4_3 + s_4_4)/2)
  let gain_60 = gain_db[59]
  let phase_60 = 180/pi*cph(sdd21)[59]
  let gain_band = gain_db[56,63]
  let s11_band = s11_db[56,63]
  let s22_band = s22_db[56,63]
  let gain_min = vecmin(gain_band)
  let gain_57 = gain_db[56]
  let gain_64 = gain_db[63]
  let gain_spread = vecmax(gain_band) - gain_min
  let gain_peak = vecmax(gain_db)
  let peak_ghz = vecmax((gain_db ge gain_peak) * real(frequency))/1e9
  let s11_max = vecmax(s11_band)
  let s22_max = vecmax(s22_band)
  let loaded_db = db((s_7_5 - s_7_6 - s_8_5 + s_8_6)/2)
  let loaded_s11_db = db((s_5_5 - s_5_6 - s_6_5 + s_6_6)/2)
  let loaded_60 = loaded_db[59]
  let loaded_s11_max = vecmax(loaded_s11_db[56,63])

  if state = 0
    echo "sign_gain0_db = $&gain_60"
    echo "sign_gain_min0_db = $&gain_min"
    echo "sign_gain0_57_db = $&gain_57"
    echo "sign_gain0_64_db = $&gain_64"
    echo "sign_gain0_spread_db = $&gain_spread"
    echo "sign_peak0_db = $&gain_peak"
    echo "sign_peak0_ghz = $&peak_ghz"
    echo "sign_rtps_gain0_db = $&loaded_60"
    echo "sign_loaded_s11_max0_db = $&loaded_s11_max"
    set gain0 = "$&gain_60"
    set spread0 = "$&gain_spread"
    set phase0 = "$&phase_60"
    set s11_0 = "$&s11_max"
    set s22_0 = "$&s22_max"
  else
    echo "sign_gain1_db = $&gain_60"
    echo "sign_gain_min1_db = $&gain_min"
    echo "sign_gain1_57_db = $&gain_57"
    echo "sign_gain1_64_db = $&gain_64"
    echo "sign_gain1_spread_db = $&gain_spread"
    echo "sign_peak1_db = $&gain_peak"
    echo "sign_peak1_ghz = $&peak_ghz"
    echo "sign_rtps_gain1_db = $&loaded_60"
    echo "sign_loaded_s11_max1_db = $&loaded_s11_max"
    set gain1 = "$&gain_60"
    set spread1 = "$&gain_spread"
    set phase1 = "$&phase_60"
    set s11_1 = "$&s11_max"
    set s22_1 = "$&s22_max"
  end

  * transducer gain into the rtps, 57 to 64 ghz
  ac lin 29 57e9 64e9
  let delivered = 0.5*real(v(load_rtps_p)*conj(i(vprobe_p)) + v(load_rtps_n)*conj(i(vprobe_n)))
  let into_rtps_db = 10*log10(delivered*8*100)
  let tilt = into_rtps_db[28] - into_rtps_db[0]
  if state = 0
    echo "sign_tilt0_db = $&tilt"
  else
    echo "sign_tilt1_db = $&tilt"
  end

  * noise at 60 ghz, port 1 is the source and the port resistances are noiseless
  noise v(out_p, out_n) v1 lin 1 60e9 60e9
  let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
  if state = 0
    echo "sign_nf0_db = $&nf"
    set nf0 = "$&nf"
  else
    echo "sign_nf1_db = $&nf"
    set nf1 = "$&nf"
  end
  let state = state + 1
end

* state comparison
let sign_gain_split_db = $gain1 - $gain0
let phase_split = $phase1 - $phase0
let sign_phase_split_deg = phase_split - 360*floor(phase_split/360)
let sign_s11_max_db = max($s11_0, $s11_1)
let sign_s22_max_db = max($s22_0, $s22_1)
let sign_nf_db = max($nf0, $nf1)
let sign_gain_spread_db = max($spread0, $spread1)
echo "sign_gain_split_db = $&sign_gain_split_db"
echo "sign_phase_split_deg = $&sign_phase_split_deg"
echo "sign_s11_max_db = $&sign_s11_max_db"
echo "sign_s22_max_db = $&sign_s22_max_db"
echo "sign_nf_db = $&sign_nf_db"
echo "sign_gain_spread_db = $&sign_gain_spread_db"
.endc

.end
