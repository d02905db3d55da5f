* channel with its supplies, reference current and code drivers
.include models/hybrid.spice
.include circuit/rtps.spice
.include circuit/channel.spice

vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd_drv}
iref 0 iref 100u
xchannel rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 code4 sign iref vdd vdd_drv 0 channel

.include benches/code_pins.spice
