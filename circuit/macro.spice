* four channels into one 100 ohm differential output
* the deck includes models/inductor.spice, models/hybrid.spice, models/wilkinson.spice,
* circuit/rtps.spice and circuit/channel.spice first

.subckt macro rfin0_p rfin0_n rfin1_p rfin1_n rfin2_p rfin2_n rfin3_p rfin3_n rfout_p rfout_n
+ ch0_code0 ch0_code1 ch0_code2 ch0_code3 ch0_code4 ch0_sign
+ ch1_code0 ch1_code1 ch1_code2 ch1_code3 ch1_code4 ch1_sign
+ ch2_code0 ch2_code1 ch2_code2 ch2_code3 ch2_code4 ch2_sign
+ ch3_code0 ch3_code1 ch3_code2 ch3_code3 ch3_code4 ch3_sign
+ iref0 iref1 iref2 iref3 vdd vdd_drv vss

* channels, each with its own reference
xchannel0 rfin0_p rfin0_n out0_p out0_n ch0_code0 ch0_code1 ch0_code2 ch0_code3 ch0_code4 ch0_sign
+ iref0 vdd vdd_drv vss channel
xchannel1 rfin1_p rfin1_n out1_p out1_n ch1_code0 ch1_code1 ch1_code2 ch1_code3 ch1_code4 ch1_sign
+ iref1 vdd vdd_drv vss channel
xchannel2 rfin2_p rfin2_n out2_p out2_n ch2_code0 ch2_code1 ch2_code2 ch2_code3 ch2_code4 ch2_sign
+ iref2 vdd vdd_drv vss channel
xchannel3 rfin3_p rfin3_n out3_p out3_n ch3_code0 ch3_code1 ch3_code2 ch3_code3 ch3_code4 ch3_sign
+ iref3 vdd vdd_drv vss channel

xcombiner rfout_p rfout_n out0_p out0_n out1_p out1_n out2_p out2_n out3_p out3_n vss combiner4
.ends macro

* binary tree of two-way combiners, every branch port the same electrical length from the sum
.subckt combiner4 sum_p sum_n in0_p in0_n in1_p in1_n in2_p in2_n in3_p in3_n vss
xpair01 mid01_p mid01_n in0_p in0_n in1_p in1_n vss wilkinson
xpair23 mid23_p mid23_n in2_p in2_n in3_p in3_n vss wilkinson
xroot sum_p sum_n mid01_p mid01_n mid23_p mid23_n vss wilkinson
.ends combiner4
