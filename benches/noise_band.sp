gadwall-phaser noise from 55 to 66 ghz, table codes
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
setplot const
let k = 0
while k < length(table_codes)
  let n = table_codes[k]
  if (run_sign lt 0) | ((n ge 32) eq run_sign)
    alter vcode dc = $&n
    optran 1 1 1 0 1u 0
    noise v(rfout_p, rfout_n) vin lin 23 55e9 66e9
    * a sweep leaves the integrated noise as the current plot, and destroy all restarts the
    * plot names, so the spectrum is noise1 on every pass
    setplot noise1
    wrdata noise_{$&const.n}.txt inoise_spectrum
    destroy all
    setplot const
  end
  let k = k + 1
end
.endc
.end
