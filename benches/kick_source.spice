* the kick bench and the resonators of tests/test_kick.py both include this file

* a 1 ps kick of 20 mV into the p input through the antenna's 50 ohm
* its spectrum has its first null near 1 thz, so every ring up to 450 ghz is excited
vkick kick 0 dc 0 pulse(0 20m 10p 0.5p 0.5p 0.5p 1)
rin_p kick rfin_p 50
rin_n rfin_n 0 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50

* trapezoidal, because second-order gear damps a 300 ghz ring numerically
.options method=trap
