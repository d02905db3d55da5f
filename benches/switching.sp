gadwall-phaser code switching under a 60 GHz tone, real terminations
.include models/hybrid.spice
.include circuit/rtps.spice
.include circuit/channel.spice

vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd_drv}
iref 0 iref 100u
xchannel rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 code4 sign iref vdd vdd_drv 0 channel

* code pins
* vfrom and vto hold the channel codes before and after the edge (sign worth 32), and vedge moves
* every pin from its old level to its new one at the same time. A ramp on the fixture's vcode
* would walk the pins through every code in between instead.
* vedge rises in 25 ps (15 ps from 20 to 80 %), the transition of sg13g2_buf_2 into 1 fF in the
* kit's typical 1.2 V library, as from a buffer placed next to the channel
.func bit(code, weight) = floor(code / weight + 1e-3) - 2 * floor(code / (2 * weight) + 1e-3)
.func level(before, after, weight, share) = bit(before, weight) + share * (bit(after, weight) - bit(before, weight))
vfrom from 0 dc 0
vto to 0 dc 0
vedge edge 0 dc 0 pwl(0 0 500p 0 525p 1)
bbit0 drive0 0 v = v(vdd_drv) * level(v(from), v(to), 1, v(edge))
bbit1 drive1 0 v = v(vdd_drv) * level(v(from), v(to), 2, v(edge))
bbit2 drive2 0 v = v(vdd_drv) * level(v(from), v(to), 4, v(edge))
bbit3 drive3 0 v = v(vdd_drv) * level(v(from), v(to), 8, v(edge))
bbit4 drive4 0 v = v(vdd_drv) * level(v(from), v(to), 16, v(edge))
bbit5 drive5 0 v = v(vdd_drv) * level(v(from), v(to), 32, v(edge))
rdrive0 drive0 code0 1k
rdrive1 drive1 code1 1k
rdrive2 drive2 code2 1k
rdrive3 drive3 code3 1k
rdrive4 drive4 code4 1k
rdrive5 drive5 sign 1k

* tone and terminations
* 4.47 mV peak a side is -40 dBm available from 100 ohm, 21 dB under the input P1dB
* the tone rises over 200 ps and has settled at the output by 400 ps, ahead of the edge
.param tone = 4.47m
.func envelope(t) = t < 200p ? 0.5 * (1 - cos(pi * t / 200p)) : 1
btone_p tone_p 0 v = tone * envelope(time) * sin(2 * pi * 60g * time)
btone_n tone_n 0 v = -tone * envelope(time) * sin(2 * pi * 60g * time)
rsource_p tone_p rfin_p 50
rsource_n tone_n rfin_n 50
rload_p rfout_p 0 50
rload_n rfout_n 0 50

* trapezoidal, because gear damps rings numerically and would shorten the settling
* at 0.25 ps it warps the tone's frequency, which moves the phase of every code by about
* -0.8 degree and cancels in a step
.options method=trap

.control
optran 1 1 1 0 1u 0
save v(edge) v(tone_p) v(tone_n) v(rfout_p) v(rfout_n) v(xchannel.xrtps.gate_bias)
tran 0.25p $&stop_time 0 0.25p
let input = v(tone_p) - v(tone_n)
let output = v(rfout_p) - v(rfout_n)
let gate_bias = v(xchannel.xrtps.gate_bias)
set wr_singlescale
set wr_vecnames
wrdata step.txt edge input output gate_bias
.endc
.end
