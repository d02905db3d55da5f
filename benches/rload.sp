rload unit varactor and the load in the rtps
.include models/inductor.spice
.include models/hybrid.spice
.include circuit/rtps.spice

* unit varactor, same geometry as one rload unit
vugate ugate 0 dc {vdd_drv} ac 1
vuctrl uctrl 0 dc 0
xunit uctrl ugate uctrl 0 sg13_lv_nmos w=0.75u l=0.3u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* rtps with 50 ohm ports
vdrv vdd_drv 0 dc {vdd_drv}
xdut in_p in_n out_p out_n code0 code1 code2 code3 code4 vdd_drv 0 rtps
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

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
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 1u 0

op
let supply = v(vdd_drv)
set high = $&supply

* unit at c_max (control low) and c_min (control at vdd_drv)
ac lin 1 60e9 60e9
let zunit = 1/(-i(vugate))
let cap = -1e15/(2*pi*60e9*imag(zunit))
let qual = -imag(zunit)/real(zunit)
echo "unit_cmax_ff = $&cap"
echo "unit_q = $&qual"
alter vuctrl dc=$high
ac lin 1 60e9 60e9
let zunit = 1/(-i(vugate))
let cap = -1e15/(2*pi*60e9*imag(zunit))
let qual = -imag(zunit)/real(zunit)
echo "unit_cmin_ff = $&cap"
echo "unit_q_cmin = $&qual"

* every code, 57 to 64 ghz in 1 ghz steps, 60 ghz is point 3
* the phase is unwrapped code by code from code 0
set phase = 0
set phmin = 1000
set phmax = -1000
set gainlow = 1000
set gainhigh = -1000
set tilt = 0
set prevre = 1
set previm = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  foreach b 0 1 2 3 4
    let level = (bits - 2*floor(bits/2))*$high
    alter vc$b dc=$&level
    let bits = floor(bits/2)
  end
  sp lin 8 57e9 64e9
  let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let gain = db(sdd21)
  let band = vecmax(gain) - vecmin(gain)
  let level60 = gain[3]
  let step = 180/pi*cph(sdd21[3]/($prevre + j($previm)))
  if $code = 0
    let step = 0
  end
  let phase = $phase + step
  let phmin = ($phmin + phase - abs($phmin - phase))/2
  let phmax = ($phmax + phase + abs($phmax - phase))/2
  let gainlow = ($gainlow + level60 - abs($gainlow - level60))/2
  let gainhigh = ($gainhigh + level60 + abs($gainhigh - level60))/2
  let tilt = ($tilt + band + abs($tilt - band))/2
  let refre = real(sdd21[3])
  let refim = imag(sdd21[3])
  set phase = $&phase
  set phmin = $&phmin
  set phmax = $&phmax
  set gainlow = $&gainlow
  set gainhigh = $&gainhigh
  set tilt = $&tilt
  set prevre = $&refre
  set previm = $&refim
  destroy
end
let range = $phmax - $phmin
let swing = $gainhigh - $gainlow
echo "rtps_range_deg = $&range"
echo "rtps_loss_max_db = $gainlow"
echo "rtps_loss_min_db = $gainhigh"
echo "rtps_loss_swing_db = $&swing"
echo "rtps_tilt_db = $tilt"
.endc
.end
