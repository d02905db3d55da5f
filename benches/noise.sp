gadwall-phaser noise at 60 ghz, table codes
.include benches/fixture.spice
.include tables/code_table.inc

* differential 100 ohm source and load, noiseless as the noise figure is defined
vin drive 0 dc 0 ac 1
esource_p source_p 0 drive 0 0.5
esource_n source_n 0 drive 0 -0.5
rsource_p source_p rfin_p 50 noisy=0
rsource_n source_n rfin_n 50 noisy=0
rload_p rfout_p 0 50 noisy=0
rload_n rfout_n 0 50 noisy=0

.control
optran 1 1 1 0 1u 0
* every code, or the codes of one sign where benches/warm.py sets run_sign to 0 or 1
let run_sign = -1
* the operating point at code 0, with the stage currents
if run_sign lt 1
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
end
setplot const
let k = 0
while k < length(table_codes)
  let n = table_codes[k]
  if (run_sign lt 0) | ((n ge 32) eq run_sign)
    alter vcode dc = $&n
    optran 1 1 1 0 1u 0
    noise v(rfout_p, rfout_n) vin lin 1 60e9 60e9
    wrdata noise_{$&const.n}.txt inoise_spectrum
    destroy
    setplot const
  end
  let k = k + 1
end
.endc
.end
