* the kick bench and the resonators of tests/test_kick.py both include this file
* the step stays at 0.05 ps or less, because a coarser step hides a ring above 200 ghz
tran 0.05p 400p 0 0.05p
let early_end = 200p
let late_start = 300p
let out = abs(v(rfout_p) - v(rfout_n))
let common = abs(v(rfout_p) + v(rfout_n)) / 2
let early = vecmax(out * (time le early_end))
let late = vecmax(out * (time ge late_start))
let late_common = vecmax(common * (time ge late_start))
let early_common = vecmax(common * (time le early_end))
