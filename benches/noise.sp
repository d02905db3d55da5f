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
* direct newton fails at ss, ff and every sign=1 code (doc/failures.rst), so those codes go
* straight to gmin stepping, which saves the 100 iterations of the failed attempt
setplot const
let supply = @vdd[dc]
let k = 0
while k < length(table_codes)
  let n = table_codes[k]
  alter vcode dc = $&n
  let skip = (n ge 32) | (abs(supply - 1.5) gt 0.001)
  if skip
    optran 0 1 1 0 1u 0
  else
    optran 1 1 1 0 1u 0
  end
  noise v(rfout_p, rfout_n) vin lin 1 60e9 60e9
  wrdata noise_{$&const.n}.txt inoise_spectrum
  destroy
  setplot const
  let k = k + 1
end
.endc
.end
