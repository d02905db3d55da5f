hybrid alone against the analytic lossy coupled-line result
.include models/hybrid.spice

xhyb in_p in_n thru_p thru_n cpl_p cpl_n iso_p iso_n hybrid

* single-ended 50 ohm ports
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 thru_p 0 dc 0 ac 1 portnum 3 z0 50
v4 thru_n 0 dc 0 ac 1 portnum 4 z0 50
v5 cpl_p 0 dc 0 ac 1 portnum 5 z0 50
v6 cpl_n 0 dc 0 ac 1 portnum 6 z0 50
v7 iso_p 0 dc 0 ac 1 portnum 7 z0 50
v8 iso_n 0 dc 0 ac 1 portnum 8 z0 50

.control
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 1u 0

sp lin 54 57e9 110e9

* mixed mode from the in pair
let sdd_in = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd_thru = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd_cpl = (s_5_1 - s_5_2 - s_6_1 + s_6_2)/2
let sdd_iso = (s_7_1 - s_7_2 - s_8_1 + s_8_2)/2

* analytic even and odd mode lines, 50 ohm reference
* gamma = alpha + j beta with alpha from the dB/mm figures and beta = w / (4 len f0)
* line s11 = (z - 1/z) sinh / den and s21 = 2 / den, den = 2 cosh + (z + 1/z) sinh, z = zmode / 50
* coupler: in = (s11e + s11o)/2, thru = (s21e + s21o)/2, cpl = (s11e - s11o)/2, iso = (s21e - s21o)/2
let freq = real(frequency)
let beta = 2*pi*freq/(4*620e-6*60e9)
let gle = (0.4e3/8.685889638 + j(beta))*620e-6
let glo = (1.1e3/8.685889638 + j(beta))*620e-6
let zen = 120/50
let zon = 21/50
let she = (exp(gle) - exp(-gle))/2
let che = (exp(gle) + exp(-gle))/2
let sho = (exp(glo) - exp(-glo))/2
let cho = (exp(glo) + exp(-glo))/2
let dene = 2*che + (zen + 1/zen)*she
let deno = 2*cho + (zon + 1/zon)*sho
let s11e = (zen - 1/zen)*she/dene
let s11o = (zon - 1/zon)*sho/deno
let s21e = 2/dene
let s21o = 2/deno
let ref_in = (s11e + s11o)/2
let ref_thru = (s21e + s21o)/2
let ref_cpl = (s11e - s11o)/2
let ref_iso = (s21e - s21o)/2

* figures in dB and degrees
let thru_db = db(sdd_thru)
let cpl_db = db(sdd_cpl)
let iso_db = db(sdd_iso)
let rl_db = -db(sdd_in)
let split_deg = 180/pi*cph(sdd_cpl/sdd_thru)
let athru_db = db(ref_thru)
let acpl_db = db(ref_cpl)
let aiso_db = db(ref_iso)
let arl_db = -db(ref_in)
let asplit_deg = 180/pi*cph(ref_cpl/ref_thru)
let thru_err = thru_db - athru_db
let cpl_err = cpl_db - acpl_db
let iso_err = iso_db - aiso_db
let rl_err = rl_db - arl_db
let split_err = split_deg - asplit_deg
let thru_ph_err = 180/pi*cph(sdd_thru/ref_thru)

* 57, 60, 64 and 110 ghz
foreach point 0 3 7 53
  let fg = floor(freq[$point]/1e9 + 0.5)
  set tag = $&fg
  let value = thru_db[$point]
  echo "hybrid_thru_db_$tag = $&value"
  let value = cpl_db[$point]
  echo "hybrid_cpl_db_$tag = $&value"
  let value = iso_db[$point]
  echo "hybrid_iso_db_$tag = $&value"
  let value = rl_db[$point]
  echo "hybrid_rl_db_$tag = $&value"
  let value = split_deg[$point]
  echo "hybrid_split_deg_$tag = $&value"
  let value = athru_db[$point]
  echo "analytic_thru_db_$tag = $&value"
  let value = acpl_db[$point]
  echo "analytic_cpl_db_$tag = $&value"
  let value = aiso_db[$point]
  echo "analytic_iso_db_$tag = $&value"
  let value = arl_db[$point]
  echo "analytic_rl_db_$tag = $&value"
  let value = asplit_deg[$point]
  echo "analytic_split_deg_$tag = $&value"
  let value = thru_err[$point]
  echo "delta_thru_db_$tag = $&value"
  let value = cpl_err[$point]
  echo "delta_cpl_db_$tag = $&value"
  let value = iso_err[$point]
  echo "delta_iso_db_$tag = $&value"
  let value = rl_err[$point]
  echo "delta_rl_db_$tag = $&value"
  let value = split_err[$point]
  echo "delta_split_deg_$tag = $&value"
  let value = thru_ph_err[$point]
  echo "delta_thru_phase_deg_$tag = $&value"
end

* errors at 60 ghz, held by rows of the project's own
let value = abs(split_err[3])
echo "hybrid_split_error_deg = $&value"
let value = abs(cpl_err[3])
echo "hybrid_coupling_error_db = $&value"
let value = abs(thru_err[3])
echo "hybrid_through_error_db = $&value"
.endc
.end
