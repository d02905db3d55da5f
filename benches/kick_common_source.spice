* the common-mode kick bench includes this file in place of kick_source.spice

* the same 1 ps kick of 20 mV into both inputs at once, each through the antenna's 50 ohm
vkick kick 0 dc 0 pulse(0 20m 10p 0.5p 0.5p 0.5p 1)
rin_p kick rfin_p 50
rin_n kick rfin_n 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50

* trapezoidal, because second-order gear damps a 300 ghz ring numerically
.options method=trap
