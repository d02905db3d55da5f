gadwall-phaser touchstone, all 64 codes from 55 to 66 ghz in 0.25 ghz steps
.include benches/fixture.spice
.include benches/ports.spice
.control
optran 1 1 1 0 1u 0
* every code, or the codes of one sign where benches/warm.py sets run_sign to 0 or 1
let run_sign = -1
setplot const
let all_codes = vector(64)
let k = 0
while k < length(all_codes)
  let n = all_codes[k]
  if (run_sign lt 0) | ((n ge 32) eq run_sign)
    alter vcode dc = $&n
    optran 1 1 1 0 1u 0
    sp lin 45 55e9 66e9
    wrdata sp_{$&n}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
    destroy
    setplot const
  end
  let k = k + 1
end
.endc
.end
