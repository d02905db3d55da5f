rtps over the 32 codes with 50 ohm ports
.include models/inductor.spice
.include models/hybrid.spice
.include circuit/rtps.spice

vdrv vdd_drv 0 dc {vdd_drv}
xdut in_p in_n out_p out_n code0 code1 code2 code3 code4 vdd_drv 0 rtps

* single-ended 50 ohm ports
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

* loaded copy, the rtps drives the buffer
vsup vdd 0 dc {vdd}
iref 0 iref dc 100u
xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail_sign bias
vtail itail_sign 0 dc {vdd-0.5}
xloaded lin_p lin_n lout_p lout_n code0 code1 code2 code3 code4 vdd_drv 0 rtps
xbuf lout_p lout_n bout_p bout_n vb_buf vcas vdd 0 buffer
vsource source_p source_n dc 0 ac 1
rsource_p source_p lin_p 50
rsource_n source_n lin_n 50
rfloat_p source_p 0 1g
rfloat_n source_n 0 1g
rterm_p bout_p 0 50
rterm_n bout_n 0 50

.control
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 1u 0

* dc at code 0, every control node must sit at vdd_drv and every port must carry no current
op
let supply = v(vdd_drv)
set high = $&supply
let value = i(v1)
echo "port_in_p_dc_a = $&value"
let value = i(v2)
echo "port_in_n_dc_a = $&value"
let value = i(v3)
echo "port_out_p_dc_a = $&value"
let value = i(v4)
echo "port_out_n_dc_a = $&value"
let value = -i(vdrv)
echo "vdd_drv_current_a = $&value"
let value = v(xdut.xloadthru.ctrl4)
echo "ctrl4_code0_v = $&value"
let value = v(xdut.thru_p)
echo "gate_bias_v = $&value"
let value = @q.xbuf.xq1p.qnpn13g2[ic]
echo "buffer_ic_p_a = $&value"
let value = @q.xbuf.xq1n.qnpn13g2[ic]
echo "buffer_ic_n_a = $&value"

* every code, 57 to 64 ghz in 1 ghz steps, 60 ghz is point 3
* the phase is unwrapped code by code from code 0
set phase = 0
set phmin = 1000
set phmax = -1000
set gainlow = 1000
set gainhigh = -1000
set tilt = 0
set s11max = -1000
set s22max = -1000
set stepmax = 0
set prevre = 1
set previm = 0
set lphase = 0
set lprevre = 1
set lprevim = 0
set dphmin = 1000
set dphmax = -1000
set dgmin = 1000
set dgmax = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  foreach b 0 1 2 3 4
    let level = (bits - 2*floor(bits/2))*$high
    alter vc$b dc=$&level
    let bits = floor(bits/2)
  end
  sp lin 8 57e9 64e9
  let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
  let gain = db(sdd21)
  let band = vecmax(gain) - vecmin(gain)
  let level60 = gain[3]
  let s11 = vecmax(db(sdd11))
  let s22 = vecmax(db(sdd22))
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
  let s11max = ($s11max + s11 + abs($s11max - s11))/2
  let s22max = ($s22max + s22 + abs($s22max - s22))/2
  let stepmax = ($stepmax + abs(step) + abs($stepmax - abs(step)))/2
  echo "rtps_phase_deg_code$code = $&phase"
  set portphase = $&phase
  set portgain = $&level60
  echo "rtps_gain_db_code$code = $&level60"
  echo "rtps_tilt_db_code$code = $&band"
  let refre = real(sdd21[3])
  let refim = imag(sdd21[3])
  set phase = $&phase
  set phmin = $&phmin
  set phmax = $&phmax
  set gainlow = $&gainlow
  set gainhigh = $&gainhigh
  set tilt = $&tilt
  set s11max = $&s11max
  set s22max = $&s22max
  set stepmax = $&stepmax
  set prevre = $&refre
  set previm = $&refim
  destroy

  * same code with the buffer as load, 2 v(out) is the transmitted wave of a 1 v source
  ac lin 8 57e9 64e9
  let tl = 2*(v(lout_p) - v(lout_n))
  let lgain = db(tl[3])
  let lstep = 180/pi*cph(tl[3]/($lprevre + j($lprevim)))
  if $code = 0
    let lstep = 0
  end
  let lphase = $lphase + lstep
  let dphase = lphase - $portphase
  let dgain = lgain - $portgain
  let dphmin = ($dphmin + dphase - abs($dphmin - dphase))/2
  let dphmax = ($dphmax + dphase + abs($dphmax - dphase))/2
  let dgmin = ($dgmin + dgain - abs($dgmin - dgain))/2
  let dgmax = ($dgmax + dgain + abs($dgmax - dgain))/2
  let lrefre = real(tl[3])
  let lrefim = imag(tl[3])
  set lphase = $&lphase
  set dphmin = $&dphmin
  set dphmax = $&dphmax
  set dgmin = $&dgmin
  set dgmax = $&dgmax
  set lprevre = $&lrefre
  set lprevim = $&lrefim
  destroy
end

* code 31 leaves every control node low
op
let value = v(xdut.xloadthru.ctrl4)
echo "ctrl4_code31_v = $&value"

let range = $phmax - $phmin
let swing = $gainhigh - $gainlow
echo "rtps_range_deg = $&range"
echo "rtps_loss_max_db = $gainlow"
echo "rtps_loss_min_db = $gainhigh"
echo "rtps_loss_swing_db = $&swing"
echo "rtps_tilt_db = $tilt"
echo "rtps_s11_max_db = $s11max"
echo "rtps_s22_max_db = $s22max"
echo "rtps_step_max_deg = $stepmax"

* change of shape with the buffer as load, the spread over the codes of the loaded minus port figures
let value = $dphmax - $dphmin
echo "rtps_buffer_phase_spread_deg = $&value"
let value = $dgmax - $dgmin
echo "rtps_buffer_gain_spread_db = $&value"
echo "rtps_buffer_gain_offset_db = $dgmin"
.endc
.end
