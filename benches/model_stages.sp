model block runs, lna, sign stage at each sign, the two together and buffer from one bias
.param sign_level=0

vdd vdd 0 dc {vdd}
vdd_drv vdd_drv 0 dc {vdd_drv}
vsign sign_source 0 dc {sign_level*vdd_drv}
rsign sign_source sign 1k

* one bias for every stage, as in the channel, so that a draw of the bias moves them together
iref 0 iref dc 100u
xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail_sign bias

* lna with the wire to the sign stage
xlna lna_in_p lna_in_n lna_out_p lna_out_n vb_lna vcas vdd 0 lna
xwire_lna_p lna_out_p 0 cparasitic c=4f
xwire_lna_n lna_out_n 0 cparasitic c=4f

* sign stage with its driver and the wire to the rtps
xdrv sign vdd vdd_drv 0 itail_sign qb_p qb_n signdrv
xsign sign_in_p sign_in_n sign_out_p sign_out_n vb_sign qb_p qb_n vdd 0 sign
xwire_sign_p sign_out_p 0 cparasitic c=4f
xwire_sign_n sign_out_n 0 cparasitic c=4f

* buffer with the wire from the rtps
xbuffer buf_in_p buf_in_n buf_out_p buf_out_n vb_buf vcas vdd 0 buffer
xwire_buf_p buf_in_p 0 cparasitic c=4f
xwire_buf_n buf_in_n 0 cparasitic c=4f

* lna driving the sign stage for the noise, as in the channel
* the lna output is matched to the sign input and not to 100 ohm, so the two are measured together
* the pair has its own bias and driver, so that its base currents leave the shared bias alone
iref_pair 0 iref_pair dc 100u
xbias_pair iref_pair vdd 0 vb_lna_pair vb_sign_pair vb_buf_pair vcas_pair itail_pair bias
xdrv_pair sign vdd vdd_drv 0 itail_pair qb_p_pair qb_n_pair signdrv
xlna_pair pair_in_p pair_in_n pair_p pair_n vb_lna_pair vcas_pair vdd 0 lna
xwire_pair_p pair_p 0 cparasitic c=4f
xwire_pair_n pair_n 0 cparasitic c=4f
xsign_pair pair_p pair_n pair_out_p pair_out_n vb_sign_pair qb_p_pair qb_n_pair vdd 0 sign
xwire_pair_out_p pair_out_p 0 cparasitic c=4f
xwire_pair_out_n pair_out_n 0 cparasitic c=4f

* noiseless 100 ohm source and load, plain resistors to stay clear of the port limit
vpair pair_drive 0 dc 0 ac 1
epair_p pair_source_p 0 pair_drive 0 0.5
epair_n pair_source_n 0 pair_drive 0 -0.5
rpair_source_p pair_source_p pair_in_p 50 noisy=0
rpair_source_n pair_source_n pair_in_n 50 noisy=0
rpair_load_p pair_out_p 0 50 noisy=0
rpair_load_n pair_out_n 0 50 noisy=0

* one floating 100 ohm port across each pair, six in all
* ngspice 45 never returns from .sp with ten ports or more, and single-ended ports would need twelve
v1 lna_in_p lna_in_n dc 0 ac 1 portnum 1 z0 100
v2 lna_out_p lna_out_n dc 0 ac 0 portnum 2 z0 100
v3 sign_in_p sign_in_n dc 0 ac 0 portnum 3 z0 100
v4 sign_out_p sign_out_n dc 0 ac 0 portnum 4 z0 100
v5 buf_in_p buf_in_n dc 0 ac 0 portnum 5 z0 100
v6 buf_out_p buf_out_n dc 0 ac 0 portnum 6 z0 100

* dc paths for the pins behind coupling caps, which a floating port leaves open
rfloat_lna_p lna_in_p 0 1g noisy=0
rfloat_lna_n lna_in_n 0 1g noisy=0
rfloat_sign_in_p sign_in_p 0 1g noisy=0
rfloat_sign_in_n sign_in_n 0 1g noisy=0
rfloat_sign_out_p sign_out_p 0 1g noisy=0
rfloat_sign_out_n sign_out_n 0 1g noisy=0
rfloat_buf_p buf_out_p 0 1g noisy=0
rfloat_buf_n buf_out_n 0 1g noisy=0

.control
optran 1 1 1 0 1u 0
op
sp lin 8 57e9 64e9
wrdata stage_lna.txt s_1_1 s_1_2 s_2_1 s_2_2
wrdata stage_sign0.txt s_3_3 s_3_4 s_4_3 s_4_4
wrdata stage_buffer.txt s_5_5 s_5_6 s_6_5 s_6_6

* noise at 60 ghz, every source and load resistance noiseless
noise v(pair_out_p, pair_out_n) vpair lin 1 60e9 60e9
wrdata noise_lna_sign0.txt inoise_spectrum
noise v(buf_out_p, buf_out_n) v5 lin 1 60e9 60e9
wrdata noise_buffer.txt inoise_spectrum

alterparam sign_level=1
reset
op
sp lin 8 57e9 64e9
wrdata stage_sign1.txt s_3_3 s_3_4 s_4_3 s_4_4
noise v(pair_out_p, pair_out_n) vpair lin 1 60e9 60e9
wrdata noise_lna_sign1.txt inoise_spectrum
.endc
.end
