gadwall-phaser stability behind the supply network, all 64 codes from 1 to 453 ghz in 4 ghz steps
.include benches/supply.spice
.include benches/ports.spice
.control
optran 1 1 1 0 1u 0
* every code, or the codes of one sign where benches/warm.py sets run_sign to 0 or 1
let run_sign = -1
* the operating point at code 0, with the stage currents
if run_sign lt 1
  op
  let port_dc = 1e6 * vecmax(abs(vport1#branch) + abs(vport2#branch) + abs(vport3#branch) + abs(vport4#branch))
  echo "port_dc_ua = $&port_dc"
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
  * headroom behind the supply network
  let drop = 1e3 * (v(vdd) - v(vdd_chip) + v(vss_chip))
  echo "supply_drop_mv = $&drop"
  let lna_vce_min = min(v(xchannel.xlna.c1p) - v(xchannel.xlna.e1p), v(xchannel.xlna.c1n) - v(xchannel.xlna.e1n))
  echo "lna_vce_min = $&lna_vce_min"
  let sign_vce_gm_min_v = min(v(xchannel.xsign.tail_p) - v(xchannel.xsign.emitter_p), v(xchannel.xsign.tail_n) - v(xchannel.xsign.emitter_n))
  echo "sign_vce_gm_min_v = $&sign_vce_gm_min_v"
  let buffer_vce_min = min(v(xchannel.xbuffer.c1p) - v(xchannel.xbuffer.e1p), v(xchannel.xbuffer.c1n) - v(xchannel.xbuffer.e1n))
  echo "buffer_vce_min = $&buffer_vce_min"
end
setplot const
let all_codes = vector(64)
let k = 0
while k < length(all_codes)
  let n = all_codes[k]
  if (run_sign lt 0) | ((n ge 32) eq run_sign)
    alter vcode dc = $&n
    optran 1 1 1 0 1u 0
    sp lin 114 1e9 453e9
    wrdata sp_{$&n}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
    destroy
    setplot const
  end
  let k = k + 1
end
.endc
.end
