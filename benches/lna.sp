lna block testbench

vsup vdd 0 dc {vdd}
vdrv vdd_drv 0 dc {vdd_drv}
vsign sign_source 0 dc 0
rsign sign_source sign 1k

* matched copy, four 50 ohm ports
iref_match 0 iref_match dc 100u
xbias_match iref_match vdd 0 vb_match vb_sign_match vb_buf_match vcas_match itail_match bias
vtail_match itail_match 0 dc {vdd-0.5}
xlna_match in_p in_n out_p out_n vb_match vcas_match vdd 0 lna
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

* loaded copy, the lna drives the sign stage, ports at the lna input and the sign output
iref_load 0 iref_load dc 100u
xbias_load iref_load vdd 0 vb_load vb_sign_load vb_buf_load vcas_load itail_load bias
xdrv_load sign vdd vdd_drv 0 itail_load qb_p_load qb_n_load signdrv
xlna_load load_in_p load_in_n load_mid_p load_mid_n vb_load vcas_load vdd 0 lna
xwire_load_p load_mid_p 0 cparasitic c=4f
xwire_load_n load_mid_n 0 cparasitic c=4f
xsign_load load_mid_p load_mid_n load_out_p load_out_n vb_sign_load qb_p_load qb_n_load vdd 0 sign
v5 load_in_p 0 dc 0 ac 1 portnum 5 z0 50
v6 load_in_n 0 dc 0 ac 1 portnum 6 z0 50
v7 load_out_p 0 dc 0 ac 1 portnum 7 z0 50
v8 load_out_n 0 dc 0 ac 1 portnum 8 z0 50

* noise copy, loaded by the sign stage, noiseless source and load resistors
* zero-volt probes between the blocks give the power delivered into the sign input
iref_noise 0 iref_noise dc 100u
xbias_noise iref_noise vdd 0 vb_noise vb_sign_noise vb_buf_noise vcas_noise itail_noise bias
xdrv_noise sign vdd vdd_drv 0 itail_noise qb_p_noise qb_n_noise signdrv
xlna_noise noise_in_p noise_in_n noise_mid_p noise_mid_n vb_noise vcas_noise vdd 0 lna
xwire_noise_p noise_mid_p 0 cparasitic c=4f
xwire_noise_n noise_mid_n 0 cparasitic c=4f
vprobe_p noise_mid_p noise_sign_p dc 0
vprobe_n noise_mid_n noise_sign_n dc 0
xsign_noise noise_sign_p noise_sign_n noise_out_p noise_out_n vb_sign_noise qb_p_noise qb_n_noise vdd 0 sign
vsource source_p source_n dc 0 ac 1
rsource_p source_p noise_in_p 50 noisy=0
rsource_n source_n noise_in_n 50 noisy=0
rfloat_p source_p 0 1g noisy=0
rfloat_n source_n 0 1g noisy=0
rload_p noise_out_p 0 50 noisy=0
rload_n noise_out_n 0 50 noisy=0

.control
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 1u 0

* operating point of the loaded copy
op
* the emitter inductor carries the whole side, however many units the pair is split into
let lna_ic_p = abs(l.xlna_load.xlep.l1#branch)
let lna_ic_n = abs(l.xlna_load.xlen.l1#branch)
let lna_ic_cascode_p = @q.xlna_load.xq2p.qnpn13g2[ic]
let lna_ic_cascode_n = @q.xlna_load.xq2n.qnpn13g2[ic]
let lna_vce_min = min(v(xlna_load.c1p) - v(xlna_load.e1p), v(xlna_load.c1n) - v(xlna_load.e1n))
let lna_idc_in_p = i(v5)
let lna_idc_in_n = i(v6)
let lna_idc_out_p = i(vprobe_p)
let lna_idc_out_n = i(vprobe_n)
echo "lna_ic_p = $&lna_ic_p"
echo "lna_ic_n = $&lna_ic_n"
echo "lna_ic_cascode_p = $&lna_ic_cascode_p"
echo "lna_ic_cascode_n = $&lna_ic_cascode_n"
echo "lna_vce_min = $&lna_vce_min"
echo "lna_idc_in_p = $&lna_idc_in_p"
echo "lna_idc_in_n = $&lna_idc_in_n"
echo "lna_idc_out_p = $&lna_idc_out_p"
echo "lna_idc_out_n = $&lna_idc_out_n"

* wide sweep of the matched copy
sp lin 120 1e9 120e9
let gain_db = db((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2)
let lna_peak_db = vecmax(gain_db)
let lna_peak_ghz = vecmax((gain_db ge lna_peak_db) * real(frequency))/1e9
echo "lna_peak_db = $&lna_peak_db"
echo "lna_peak_ghz = $&lna_peak_ghz"

* band, 0.25 ghz steps so that index 12 is 60 ghz
sp lin 29 57e9 64e9
let gain_50_db = db((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2)
let s22_db = db((s_3_3 - s_3_4 - s_4_3 + s_4_4)/2)
let s11_db = db((s_5_5 - s_5_6 - s_6_5 + s_6_6)/2)
let chain_db = db((s_7_5 - s_7_6 - s_8_5 + s_8_6)/2)
let lna_gain_50_db = gain_50_db[12]
let lna_s22_max_db = vecmax(s22_db)
let lna_s11_max_db = vecmax(s11_db)
let lna_sign_gain_db = chain_db[12]
let lna_sign_gain_57_db = chain_db[0]
let lna_sign_gain_64_db = chain_db[28]
let lna_sign_gain_spread_db = vecmax(chain_db) - vecmin(chain_db)
echo "lna_gain_50_db = $&lna_gain_50_db"
echo "lna_s22_max_db = $&lna_s22_max_db"
echo "lna_s11_max_db = $&lna_s11_max_db"
echo "lna_sign_gain_db = $&lna_sign_gain_db"
echo "lna_sign_gain_57_db = $&lna_sign_gain_57_db"
echo "lna_sign_gain_64_db = $&lna_sign_gain_64_db"
echo "lna_sign_gain_spread_db = $&lna_sign_gain_spread_db"

* transducer gain into the sign input, the source has 1 v across 100 ohm
ac lin 29 57e9 64e9
let delivered = 0.5*real(v(noise_mid_p)*conj(i(vprobe_p)) + v(noise_mid_n)*conj(i(vprobe_n)))
let gain_db = 10*log10(delivered*8*100)
let lna_gain_db = gain_db[12]
let lna_gain_min_db = vecmin(gain_db)
let lna_gain_max_db = vecmax(gain_db)
let lna_gain_57_db = gain_db[0]
let lna_gain_60_db = gain_db[12]
let lna_gain_64_db = gain_db[28]
let lna_gain_spread_db = lna_gain_max_db - lna_gain_min_db
let lna_tilt_db = lna_gain_64_db - lna_gain_57_db
echo "lna_gain_db = $&lna_gain_db"
echo "lna_gain_min_db = $&lna_gain_min_db"
echo "lna_gain_max_db = $&lna_gain_max_db"
echo "lna_gain_57_db = $&lna_gain_57_db"
echo "lna_gain_60_db = $&lna_gain_60_db"
echo "lna_gain_64_db = $&lna_gain_64_db"
echo "lna_gain_spread_db = $&lna_gain_spread_db"
echo "lna_tilt_db = $&lna_tilt_db"

* noise at 60 ghz, at the sign input and at the sign output
noise v(noise_mid_p, noise_mid_n) vsource lin 1 60e9 60e9
let lna_nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
echo "lna_nf_db = $&lna_nf_db"
noise v(noise_out_p, noise_out_n) vsource lin 1 60e9 60e9
let lna_sign_nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
echo "lna_sign_nf_db = $&lna_sign_nf_db"
.endc

.end
