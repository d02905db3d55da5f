* the kick bench and the resonators of tests/test_kick.py both include this file

* a 2 ps kick of 20 mV into the p input through the antenna's 50 ohm
vkick kick 0 dc 0 pulse(0 20m 10p 1p 1p 2p 1)
rin_p kick rfin_p 50
rin_n rfin_n 0 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50

* trapezoidal, because second-order gear damps a 300 ghz ring numerically
.options method=trap
