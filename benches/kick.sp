gadwall-phaser kick at the input, real terminations
.include benches/fixture.spice

* a 2 ps kick of 20 mV into the p input through the antenna's 50 ohm
vkick kick 0 dc 0 pulse(0 20m 10p 1p 1p 2p 1)
rin_p kick rfin_p 50
rin_n rfin_n 0 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50

.options method=gear
.control
optran 1 1 1 0 1u 0

* stage currents at code 0
op
let stage = 1e3 * abs(l.xchannel.xlna.xlep.l1#branch)
echo "i_lna_p_ma = $&stage"
let stage = 1e3 * abs(l.xchannel.xlna.xlen.l1#branch)
echo "i_lna_n_ma = $&stage"
let stage = 1e3 * abs(l.xchannel.xsign.xle_p.l1#branch)
echo "i_sign_p_ma = $&stage"
let stage = 1e3 * abs(l.xchannel.xsign.xle_n.l1#branch)
echo "i_sign_n_ma = $&stage"
let stage = 1e3 * abs(l.xchannel.xbuffer.xlep.l1#branch)
echo "i_buffer_p_ma = $&stage"
let stage = 1e3 * abs(l.xchannel.xbuffer.xlen.l1#branch)
echo "i_buffer_n_ma = $&stage"
let port_dc = 1e6 * vecmax(abs(v(rfin_p)) + abs(v(rfin_n)) + abs(v(rfout_p)) + abs(v(rfout_n))) / 50
echo "port_dc_ua = $&port_dc"

tran 0.2p 1.5n
let out = abs(v(rfout_p) - v(rfout_n))
let common = abs(v(rfout_p) + v(rfout_n)) / 2
meas tran early max out from=0 to=200p
meas tran late max out from=1n to=1.5n
meas tran early_common max common from=0 to=200p
meas tran late_common max common from=1n to=1.5n
let ratio = max(late / early, late_common / early)
echo "ring_ratio = $&ratio"
let peak = 1e3 * early
echo "kick_peak_mv = $&peak"
.endc
.end
