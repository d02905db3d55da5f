gadwall-phaser power and stage currents from settled windows, four codes
.include benches/fixture.spice

* antenna and combiner terminations
rin_p rfin_p 0 50
rin_n rfin_n 0 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50

.options method=gear
.control
optran 1 1 1 0 1u 0
save v(code) v(vdd) i(vdd) v(vdd_drv) i(vdd_drv) v(iref) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
save l.xchannel.xlna.xlep.l1#branch l.xchannel.xlna.xlen.l1#branch
save l.xchannel.xsign.xle_p.l1#branch l.xchannel.xsign.xle_n.l1#branch
save l.xchannel.xbuffer.xlep.l1#branch l.xchannel.xbuffer.xlen.l1#branch

* design currents of each side, mA
let design_lna = 3.0
let design_sign = 4.0
let design_buffer = 4.0
echo "design_lna_ma = $&design_lna"
echo "design_sign_ma = $&design_sign"
echo "design_buffer_ma = $&design_buffer"

* codes 0, 31, 63 and 32, each held 15 ns after a 20 ps edge
* the gate bias and the dc blocks behind each edge settle within about 10 ns, so every figure
* comes from the last 2 ns of its code
alter @vcode[pwl] = [ 0 0 15n 0 15.02n 31 30n 31 30.02n 63 45n 63 45.02n 32 60n 32 ]
tran 5p 60n
let power = v(vdd) * (-i(vdd)) + v(vdd_drv) * (-i(vdd_drv)) + v(iref) * 100u
let supply = -i(vdd)
let driver = -i(vdd_drv)
let port_dc = abs(v(rfin_p)) + abs(v(rfin_n)) + abs(v(rfout_p)) + abs(v(rfout_n))

let codes = vector(4)
let codes[1] = 31
let codes[2] = 63
let codes[3] = 32
let worst_power = 0
let worst_supply = 0
let worst_driver = 0
let worst_drift = 0
let worst_error = 0
let worst_port = 0
let index = 0
while index lt 4
  let code = codes[index]
  let start = 15n * index + 13n
  let middle = start + 1n
  let stop = start + 2n

  * settled window and its drift over the last two ns
  meas tran window_power avg power from=$&start to=$&stop
  meas tran early_power avg power from=$&start to=$&middle
  meas tran late_power avg power from=$&middle to=$&stop
  meas tran window_supply avg supply from=$&start to=$&stop
  meas tran window_driver avg driver from=$&start to=$&stop
  meas tran window_port max port_dc from=$&start to=$&stop
  let window_mw = 1e3 * window_power
  let drift_mw = 1e3 * abs(late_power - early_power)
  echo "# code $&code power $&window_mw mW, drift over its last 2 ns $&drift_mw mW"
  let worst_power = max(worst_power, window_mw)
  let worst_supply = max(worst_supply, 1e3 * window_supply)
  let worst_driver = max(worst_driver, 1e3 * window_driver)
  let worst_drift = max(worst_drift, drift_mw)
  let worst_port = max(worst_port, 1e6 * window_port / 50)

  * stage currents against their design values
  meas tran lna_p avg l.xchannel.xlna.xlep.l1#branch from=$&start to=$&stop
  meas tran lna_n avg l.xchannel.xlna.xlen.l1#branch from=$&start to=$&stop
  meas tran sign_p avg l.xchannel.xsign.xle_p.l1#branch from=$&start to=$&stop
  meas tran sign_n avg l.xchannel.xsign.xle_n.l1#branch from=$&start to=$&stop
  meas tran buffer_p avg l.xchannel.xbuffer.xlep.l1#branch from=$&start to=$&stop
  meas tran buffer_n avg l.xchannel.xbuffer.xlen.l1#branch from=$&start to=$&stop
  let currents = 1e3 * abs(vector(6))
  let currents[0] = 1e3 * abs(lna_p)
  let currents[1] = 1e3 * abs(lna_n)
  let currents[2] = 1e3 * abs(sign_p)
  let currents[3] = 1e3 * abs(sign_n)
  let currents[4] = 1e3 * abs(buffer_p)
  let currents[5] = 1e3 * abs(buffer_n)
  let designs = vector(6)
  let designs[0] = design_lna
  let designs[1] = design_lna
  let designs[2] = design_sign
  let designs[3] = design_sign
  let designs[4] = design_buffer
  let designs[5] = design_buffer
  let errors = 100 * abs(currents / designs - 1)
  let worst_error = max(worst_error, vecmax(errors))
  if code eq 0
    let current = currents[0]
    echo "i_lna_p_ma = $&current"
    let current = currents[1]
    echo "i_lna_n_ma = $&current"
    let current = currents[2]
    echo "i_sign_p_ma = $&current"
    let current = currents[3]
    echo "i_sign_n_ma = $&current"
    let current = currents[4]
    echo "i_buffer_p_ma = $&current"
    let current = currents[5]
    echo "i_buffer_n_ma = $&current"
  end
  let index = index + 1
end

echo "power_mw = $&worst_power"
echo "power_drift_mw = $&worst_drift"
echo "idd_ma = $&worst_supply"
echo "idd_drv_ma = $&worst_driver"
echo "port_dc_ua = $&worst_port"
echo "stage_current_error_pct = $&worst_error"
.endc
.end
