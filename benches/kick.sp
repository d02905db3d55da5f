gadwall-phaser kick at the input, real terminations, behind the supply network
.include benches/supply.spice
.include benches/kick_source.spice

.control
optran 1 1 1 0 1u 0

* stage currents at the run's code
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

* kick
.include benches/kick_ring.spice
let ring = max(late, late_common) / early
echo "ring_ratio = $&ring"
let peak = 1e3 * early
echo "kick_peak_mv = $&peak"
.endc
.end
