model block runs, lna and buffer, each with its own bias

vdd vdd 0 dc {vdd}

* lna with the wire to the sign stage
iref_lna 0 iref_lna dc 100u
xbias_lna iref_lna vdd 0 vb_lna vb_sign_lna vb_buf_lna vcas_lna itail_lna bias
vtail_lna itail_lna 0 dc {vdd-0.5}
xlna lna_in_p lna_in_n lna_out_p lna_out_n vb_lna vcas_lna vdd 0 lna
xwire_lna_p lna_out_p 0 cparasitic c=4f
xwire_lna_n lna_out_n 0 cparasitic c=4f
v1 lna_in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 lna_in_n 0 dc 0 ac 0 portnum 2 z0 50
v3 lna_out_p 0 dc 0 ac 0 portnum 3 z0 50
v4 lna_out_n 0 dc 0 ac 0 portnum 4 z0 50

* buffer with the wire from the rtps
iref_buf 0 iref_buf dc 100u
xbias_buf iref_buf vdd 0 vb_lna_buf vb_sign_buf vb_buf vcas_buf itail_buf bias
vtail_buf itail_buf 0 dc {vdd-0.5}
xbuffer buf_in_p buf_in_n buf_out_p buf_out_n vb_buf vcas_buf vdd 0 buffer
xwire_buf_p buf_in_p 0 cparasitic c=4f
xwire_buf_n buf_in_n 0 cparasitic c=4f
v5 buf_in_p 0 dc 0 ac 0 portnum 5 z0 50
v6 buf_in_n 0 dc 0 ac 0 portnum 6 z0 50
v7 buf_out_p 0 dc 0 ac 0 portnum 7 z0 50
v8 buf_out_n 0 dc 0 ac 0 portnum 8 z0 50

* ngspice 45 stops in .sp with ten ports or more, so the sign stage has a deck of its own
.control
optran 1 1 1 0 1u 0
op
sp lin 8 57e9 64e9
wrdata stage_lna.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
wrdata stage_buffer.txt s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8

* noise at 60 ghz, the port resistances are noiseless and the input port is the source
noise v(lna_out_p, lna_out_n) v1 lin 1 60e9 60e9
wrdata noise_lna.txt inoise_spectrum
noise v(buf_out_p, buf_out_n) v5 lin 1 60e9 60e9
wrdata noise_buffer.txt inoise_spectrum
.endc
.end
