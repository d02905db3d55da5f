* receive channel, one slice of the four-element array
* the deck includes models/inductor.spice, models/hybrid.spice and circuit/rtps.spice first

.subckt channel rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 code4 sign iref vdd vdd_drv vss
xbias iref vdd vss vb_lna vb_sign vb_buf vcas itail_sign bias

* signal path
xlna rfin_p rfin_n lna_p lna_n vb_lna vcas vdd vss lna
xsign lna_p lna_n sign_p sign_n vb_sign qb_p qb_n vdd vss sign
xrtps sign_p sign_n rtps_p rtps_n code0 code1 code2 code3 code4 vdd vdd_drv vss rtps
xbuffer rtps_p rtps_n rfout_p rfout_n vb_buf vcas vdd vss buffer

* sign steering
xsigndrv sign vdd vdd_drv vss itail_sign qb_p qb_n signdrv

* wires between blocks, about 40 um each
xwlna_p lna_p vss cparasitic c=4f
xwlna_n lna_n vss cparasitic c=4f
xwsign_p sign_p vss cparasitic c=4f
xwsign_n sign_n vss cparasitic c=4f
xwrtps_p rtps_p vss cparasitic c=4f
xwrtps_n rtps_n vss cparasitic c=4f
.ends channel
