rload unit varactor, one reflective load and the rtps with 50 ohm ports
.include models/inductor.spice
.include models/hybrid.spice
.include circuit/rtps.spice

vsup vdd 0 dc {vdd}
vdrv vdd_drv 0 dc {vdd_drv}

* rtps between 50 ohm ports
xdut in_p in_n out_p out_n code0 code1 code2 code3 code4 vdd vdd_drv 0 rtps
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

* one load alone, 50 ohm per half
* the ports sit at the gate bias, so that no dc current flows through the tank
xload load_p load_n code0 code1 code2 code3 code4 load_bias vdd_drv 0 tank
vbias load_bias 0 dc 1
v5 load_p 0 dc 1 ac 1 portnum 5 z0 50
v6 load_n 0 dc 1 ac 1 portnum 6 z0 50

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

* gate bias of the rtps, copied to the lone load and the unit
op
let bias = v(xdut.gate_bias)
echo "gate_bias_v = $&bias"
alter vbias dc = $&bias
alter v5 dc = $&bias
alter v6 dc = $&bias
alter vugate dc = $&bias
let supply = v(vdd_drv)
set high = $&supply

* unit at c_max (control low) and c_min (control at vdd_drv)
ac lin 1 60e9 60e9
let admittance = -i(vugate)
let value = imag(admittance)
set b_on = $&value
let value = real(admittance)
set g_on = $&value
alter vuctrl dc = $high
ac lin 1 60e9 60e9
let admittance = -i(vugate)
let value = imag(admittance)
set b_off = $&value
let value = real(admittance)
set g_off = $&value
let value = 1e15*$b_on/(2*pi*60e9)
echo "unit_cmax_ff = $&value"
let value = 1e15*$b_off/(2*pi*60e9)
echo "unit_cmin_ff = $&value"
let value = $b_on/$g_on
echo "unit_q_cmax = $&value"
let value = $b_off/$g_off
echo "unit_q_cmin = $&value"
let value = 2*($b_on - $b_off)/($g_on + $g_off)
echo "unit_merit = $&value"

* every code from 57 to 64 ghz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  foreach b 0 1 2 3 4
    let level = (bits - 2*floor(bits/2))*$high
    alter vc$b dc = $&level
    let bits = floor(bits/2)
  end
  sp lin 8 57e9 64e9
  let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let reflection = (s_5_5 - s_5_6 - s_6_5 + s_6_6)/2
  wrdata rtps_{$code}.txt sdd21 reflection
  destroy
end
.endc
.end
