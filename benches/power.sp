gadwall-phaser power from a transient, four codes
.include benches/fixture.spice

* antenna and combiner terminations
rin_p rfin_p 0 50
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

* codes 0, 31, 63 and 32 for 5 ns each, changed with 20 ps edges
alter @vcode[pwl] = [ 0 0 5n 0 5.02n 31 10n 31 10.02n 63 15n 63 15.02n 32 20n 32 ]
tran 5p 20n
let power = v(vdd) * (-i(vdd)) + v(vdd_drv) * (-i(vdd_drv)) + v(iref) * 100u
meas tran power0 avg power from=1n to=5n
meas tran power1 avg power from=6n to=10n
meas tran power2 avg power from=11n to=15n
meas tran power3 avg power from=16n to=20n
let worst = 1e3 * max(max(power0, power1), max(power2, power3))
let supply = 1e3 * mean(-i(vdd))
let driver = 1e3 * mean(-i(vdd_drv))
echo "power_mw = $&worst"
echo "idd_ma = $&supply"
echo "idd_drv_ma = $&driver"
.endc
.end
