* code pins
* vcode holds the channel code (0 to 63, sign worth 32) and each pin is driven to 0 or vdd_drv
* through 1k, so a pin sees a real source impedance and real edges
vcode code 0 dc 0 pwl(0 0 1 0)
bbit0 drive0 0 v = v(vdd_drv) * (floor(v(code) / 1 + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
bbit1 drive1 0 v = v(vdd_drv) * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
bbit2 drive2 0 v = v(vdd_drv) * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
bbit3 drive3 0 v = v(vdd_drv) * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
bbit4 drive4 0 v = v(vdd_drv) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
bbit5 drive5 0 v = v(vdd_drv) * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
rdrive0 drive0 code0 1k
rdrive1 drive1 code1 1k
rdrive2 drive2 code2 1k
rdrive3 drive3 code3 1k
rdrive4 drive4 code4 1k
rdrive5 drive5 sign 1k
