buffer block testbench

vsup vdd 0 dc {vdd}
iref 0 iref dc 100u
xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail_sign bias
vtail itail_sign 0 dc {vdd-0.5}

* s-parameter copy with four 50 ohm ports
xdut in_p in_n out_p out_n vb_buf vcas vdd 0 buffer
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

* noise copy with its own bias and noiseless terminations
iref_noise 0 iref_noise dc 100u
xbias_noise iref_noise vdd 0 vb_lna_noise vb_sign_noise vb_buf_noise vcas_noise itail_noise bias
vtail_noise itail_noise 0 dc {vdd-0.5}
xdut_noise noise_in_p noise_in_n noise_out_p noise_out_n vb_buf_noise vcas_noise vdd 0 buffer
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

* operating point
op
* the emitter inductor carries the whole side, however many units the pair is split into
let buffer_ic_p = abs(l.xdut.xlep.l1#branch)
let buffer_ic_n = abs(l.xdut.xlen.l1#branch)
let buffer_ic_cascode_p = @q.xdut.xq2p.qnpn13g2[ic]
let buffer_ic_cascode_n = @q.xdut.xq2n.qnpn13g2[ic]
let buffer_vce_min = min(v(xdut.c1p) - v(xdut.e1p), v(xdut.c1n) - v(xdut.e1n))
let buffer_idc_in_p = i(v1)
let buffer_idc_in_n = i(v2)
let buffer_idc_out_p = i(v3)
let buffer_idc_out_n = i(v4)
echo "buffer_ic_p = $&buffer_ic_p"
echo "buffer_ic_n = $&buffer_ic_n"
echo "buffer_ic_cascode_p = $&buffer_ic_cascode_p"
echo "buffer_ic_cascode_n = $&buffer_ic_cascode_n"
echo "buffer_vce_min = $&buffer_vce_min"
echo "buffer_idc_in_p = $&buffer_idc_in_p"
echo "buffer_idc_in_n = $&buffer_idc_in_n"
echo "buffer_idc_out_p = $&buffer_idc_out_p"
echo "buffer_idc_out_n = $&buffer_idc_out_n"

* wide sweep
sp lin 120 1e9 120e9
let gain_db = db((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2)
let buffer_peak_db = vecmax(gain_db)
let buffer_peak_ghz = vecmax((gain_db ge buffer_peak_db) * real(frequency))/1e9
echo "buffer_peak_db = $&buffer_peak_db"
echo "buffer_peak_ghz = $&buffer_peak_ghz"

* band
sp lin 29 57e9 64e9
let gain_db = db((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2)
let s11_db = db((s_1_1 - s_1_2 - s_2_1 + s_2_2)/2)
let s22_db = db((s_3_3 - s_3_4 - s_4_3 + s_4_4)/2)
let buffer_gain_db = gain_db[12]
let buffer_gain_min_db = vecmin(gain_db)
let buffer_s11_max_db = vecmax(s11_db)
let buffer_s22_max_db = vecmax(s22_db)
let buffer_gain_57_db = gain_db[0]
let buffer_gain_60_db = gain_db[12]
let buffer_gain_64_db = gain_db[28]
let buffer_gain_spread_db = vecmax(gain_db) - buffer_gain_min_db
let buffer_tilt_db = buffer_gain_64_db - buffer_gain_57_db
echo "buffer_gain_db = $&buffer_gain_db"
echo "buffer_gain_min_db = $&buffer_gain_min_db"
echo "buffer_gain_57_db = $&buffer_gain_57_db"
echo "buffer_gain_60_db = $&buffer_gain_60_db"
echo "buffer_gain_64_db = $&buffer_gain_64_db"
echo "buffer_gain_spread_db = $&buffer_gain_spread_db"
echo "buffer_tilt_db = $&buffer_tilt_db"
echo "buffer_s11_max_db = $&buffer_s11_max_db"
echo "buffer_s22_max_db = $&buffer_s22_max_db"

* noise at 60 ghz
noise v(noise_out_p, noise_out_n) vsource lin 1 60e9 60e9
let buffer_nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
echo "buffer_nf_db = $&buffer_nf_db"
.endc

.end
