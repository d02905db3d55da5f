model block runs, sign stage at each sign with its driver and bias
.param sign_level=0

vdd vdd 0 dc {vdd}
vdd_drv vdd_drv 0 dc {vdd_drv}
vsign sign_source 0 dc {sign_level*vdd_drv}
rsign sign_source sign 1k

* sign stage with its driver and the wire to the rtps
iref_sign 0 iref_sign dc 100u
xbias_sign iref_sign vdd 0 vb_lna_sign vb_sign vb_buf_sign vcas_sign itail_sign bias
xdrv sign vdd vdd_drv 0 itail_sign qb_p qb_n signdrv
xsign sign_in_p sign_in_n sign_out_p sign_out_n vb_sign qb_p qb_n vdd 0 sign
xwire_sign_p sign_out_p 0 cparasitic c=4f
xwire_sign_n sign_out_n 0 cparasitic c=4f
v1 sign_in_p 0 dc 0 ac 0 portnum 1 z0 50
v2 sign_in_n 0 dc 0 ac 0 portnum 2 z0 50
v3 sign_out_p 0 dc 0 ac 0 portnum 3 z0 50
v4 sign_out_n 0 dc 0 ac 0 portnum 4 z0 50

.control
optran 1 1 1 0 1u 0
op
sp lin 8 57e9 64e9
wrdata stage_sign0.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
noise v(sign_out_p, sign_out_n) v1 lin 1 60e9 60e9
wrdata noise_sign0.txt inoise_spectrum

alterparam sign_level=1
reset
op
sp lin 8 57e9 64e9
wrdata stage_sign1.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
noise v(sign_out_p, sign_out_n) v1 lin 1 60e9 60e9
wrdata noise_sign1.txt inoise_spectrum
.endc
.end
