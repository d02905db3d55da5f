gadwall-phaser macro, four channels and the combiner tree
.include models/hybrid.spice
.include models/wilkinson.spice
.include circuit/rtps.spice
.include circuit/channel.spice
.include circuit/macro.spice

* channel codes, set by benches/macro.py for each steering angle
.param ch0=0 ch1=0 ch2=0 ch3=0

vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd_drv}
iref0 0 iref0 100u
iref1 0 iref1 100u
iref2 0 iref2 100u
iref3 0 iref3 100u
xmacro rfin0_p rfin0_n rfin1_p rfin1_n rfin2_p rfin2_n rfin3_p rfin3_n rfout_p rfout_n
+ ch0_code0 ch0_code1 ch0_code2 ch0_code3 ch0_code4 ch0_sign
+ ch1_code0 ch1_code1 ch1_code2 ch1_code3 ch1_code4 ch1_sign
+ ch2_code0 ch2_code1 ch2_code2 ch2_code3 ch2_code4 ch2_sign
+ ch3_code0 ch3_code1 ch3_code2 ch3_code3 ch3_code4 ch3_sign
+ iref0 iref1 iref2 iref3 vdd vdd_drv 0 macro

* code pins
xdrive0 ch0_code0 ch0_code1 ch0_code2 ch0_code3 ch0_code4 ch0_sign code_driver code={ch0}
xdrive1 ch1_code0 ch1_code1 ch1_code2 ch1_code3 ch1_code4 ch1_sign code_driver code={ch1}
xdrive2 ch2_code0 ch2_code1 ch2_code2 ch2_code3 ch2_code4 ch2_sign code_driver code={ch2}
xdrive3 ch3_code0 ch3_code1 ch3_code2 ch3_code3 ch3_code4 ch3_sign code_driver code={ch3}

* each pin at 0 or vdd_drv through 1k, as in the channel's fixture
.func bit(code, weight) {floor(code/weight + 1e-3) - 2*floor(code/(2*weight) + 1e-3)}
.subckt code_driver code0 code1 code2 code3 code4 sign code=0
vbit0 drive0 0 dc {vdd_drv*bit(code, 1)}
vbit1 drive1 0 dc {vdd_drv*bit(code, 2)}
vbit2 drive2 0 dc {vdd_drv*bit(code, 4)}
vbit3 drive3 0 dc {vdd_drv*bit(code, 8)}
vbit4 drive4 0 dc {vdd_drv*bit(code, 16)}
vbit5 drive5 0 dc {vdd_drv*bit(code, 32)}
rdrive0 drive0 code0 1k
rdrive1 drive1 code1 1k
rdrive2 drive2 code2 1k
rdrive3 drive3 code3 1k
rdrive4 drive4 code4 1k
rdrive5 drive5 sign 1k
.ends code_driver

* antenna ports, 50 ohm a side, the n side driven in antiphase
vs0_p src0_p 0 dc 0 ac 0
vs0_n src0_n 0 dc 0 ac 0 180
vs1_p src1_p 0 dc 0 ac 0
vs1_n src1_n 0 dc 0 ac 0 180
vs2_p src2_p 0 dc 0 ac 0
vs2_n src2_n 0 dc 0 ac 0 180
vs3_p src3_p 0 dc 0 ac 0
vs3_n src3_n 0 dc 0 ac 0 180
rs0_p src0_p rfin0_p 50
rs0_n src0_n rfin0_n 50
rs1_p src1_p rfin1_p 50
rs1_n src1_n rfin1_n 50
rs2_p src2_p rfin2_p 50
rs2_n src2_n rfin2_n 50
rs3_p src3_p rfin3_p 50
rs3_n src3_n rfin3_n 50

* combiner port
vsout_p srcout_p 0 dc 0 ac 0
vsout_n srcout_n 0 dc 0 ac 0 180
rsout_p srcout_p rfout_p 50
rsout_n srcout_n rfout_n 50

.control
set filetype=ascii
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 1u 0
* the steering angle's number, set by benches/macro.py
set steering = 0

* one port driven at a time, a differential source of 2 V behind 100 ohm, so each voltage
* across a 100 ohm port is its wave ratio
foreach port 0 1 2 3 out
  alter @vs{$port}_p[acmag] = 1
  alter @vs{$port}_n[acmag] = 1
  ac lin 8 57e9 64e9
  wrdata ac_{$steering}_{$port}.txt v(rfout_p, rfout_n) v(xmacro.out0_p, xmacro.out0_n) v(xmacro.out1_p, xmacro.out1_n) v(xmacro.out2_p, xmacro.out2_n) v(xmacro.out3_p, xmacro.out3_n)
  alter @vs{$port}_p[acmag] = 0
  alter @vs{$port}_n[acmag] = 0
  destroy
end
rusage everything
.endc
.end
