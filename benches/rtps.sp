rtps over the 32 codes into the buffer
.include models/inductor.spice
.include models/hybrid.spice
.include circuit/rtps.spice

vsup vdd 0 dc {vdd}
vdrv vdd_drv 0 dc {vdd_drv}
iref 0 iref dc 100u
xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail_sign bias
vtail itail_sign 0 dc {vdd-0.5}

* rtps from a 100 ohm source into the buffer, which drives the combiner port
xdut in_p in_n out_p out_n code0 code1 code2 code3 code4 vdd vdd_drv 0 rtps
xbuf out_p out_n bout_p bout_n vb_buf vcas vdd 0 buffer
vsource source_p source_n dc 0 ac 1
rsource_p source_p in_p 50
rsource_n source_n in_n 50
rfloat_p source_p 0 1g
rfloat_n source_n 0 1g
rterm_p bout_p 0 50
rterm_n bout_n 0 50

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

* dc at code 0, every control node at vdd_drv
op
let value = v(xdut.xloadthru.xbank.ctrl4)
echo "ctrl4_code0_v = $&value"
let value = v(xdut.gate_bias)
echo "gate_bias_v = $&value"
let value = -i(vdrv)
echo "vdd_drv_current_a = $&value"
let value = abs(l.xbuf.xlep.l1#branch)
echo "buffer_i_p_a = $&value"
let value = abs(l.xbuf.xlen.l1#branch)
echo "buffer_i_n_a = $&value"
let supply = v(vdd_drv)
set high = $&supply

* every code from 57 to 64 ghz
* 2 v(out) is the transmitted wave of a 1 v source into a matched 100 ohm load
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  foreach b 0 1 2 3 4
    let level = (bits - 2*floor(bits/2))*$high
    alter vc$b dc = $&level
    let bits = floor(bits/2)
  end
  ac lin 8 57e9 64e9
  let through = 2*(v(out_p) - v(out_n))
  let reflection = 2*(v(in_p) - v(in_n)) - 1
  wrdata rtps_{$code}.txt through reflection
  destroy
end

* code 31 leaves every control node low
op
let value = v(xdut.xloadthru.xbank.ctrl4)
echo "ctrl4_code31_v = $&value"
.endc
.end
