gadwall-phaser varactor gate voltage at -25 dbm in
.include benches/fixture.spice

* differential tone of -25 dbm available from 100 ohm, 25.2 mv peak
vtone tone 0 dc 0 sin(0 25.2m 60e9)
esource_p source_p 0 tone 0 0.5
esource_n source_n 0 tone 0 -0.5
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50
rload_p rfout_p 0 50
rload_n rfout_n 0 50

.options method=gear
.control
optran 1 1 1 0 1u 0

* codes 31, 23 and 15 for 300 ps each, the codes with most units on and the resonance codes
alter @vcode[pwl] = [ 0 31 300p 31 301p 23 600p 23 601p 15 900p 15 ]
tran 0.25p 900p
let gate = max(max(v(xchannel.xrtps.xloadthru.tank_p), v(xchannel.xrtps.xloadthru.tank_n)), max(v(xchannel.xrtps.xloadcpl.tank_p), v(xchannel.xrtps.xloadcpl.tank_n)))
meas tran peak31 max gate from=100p to=300p
meas tran peak23 max gate from=400p to=600p
meas tran peak15 max gate from=700p to=900p
let worst = max(peak31, max(peak23, peak15))
echo "gate_peak_code31_v = $&peak31"
echo "gate_peak_code23_v = $&peak23"
echo "gate_peak_code15_v = $&peak15"
echo "gate_peak_v = $&worst"
let bias = v(xchannel.xrtps.gate_bias)
meas tran bias_dc avg bias from=100p to=900p
echo "gate_bias_v = $&bias_dc"
.endc
.end
