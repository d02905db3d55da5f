* channel behind its package and bump model, with its reference current and code drivers
.include models/hybrid.spice
.include circuit/rtps.spice
.include circuit/channel.spice

vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd_drv}
iref 0 iref 100u

* supply bumps and package
* the rf ports and the code drivers stay on bench ground, so every supply and ground current
* of the channel returns through these
lvdd vdd vdd_package 200p
rvdd vdd_package vdd_chip 0.5
lvdd_drv vdd_drv vdd_drv_package 200p
rvdd_drv vdd_drv_package vdd_drv_chip 0.5
lvss vss_chip vss_package 20p
rvss vss_package 0 0.1

xchannel rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 code4 sign iref vdd_chip vdd_drv_chip vss_chip channel
.include benches/code_pins.spice
