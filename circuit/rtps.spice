.subckt rtps in_p in_n out_p out_n code0 code1 code2 code3 code4 vdd vdd_drv vss

* dc blocks
* about 1 pF, 2.7 ohm of reactance at 60 GHz
xcin_p in_p hyb_in_p cap_cmim w=26u l=26u
xcin_n in_n hyb_in_n cap_cmim w=26u l=26u
xcout_p hyb_iso_p out_p cap_cmim w=26u l=26u
xcout_n hyb_iso_n out_n cap_cmim w=26u l=26u
* 20k holds each input at 0 v dc, because the node between this cap and the sign
* stage's output cap has no other dc path
xrdc_p in_p vss vss rppd w=0.5u l=38u
xrdc_n in_n vss vss rppd w=0.5u l=38u

* quadrature hybrid, output at the isolated port
xhyb hyb_in_p hyb_in_n thru_p thru_n cpl_p cpl_n hyb_iso_p hyb_iso_n hybrid

* reflective loads
xloadthru thru_p thru_n code0 code1 code2 code3 code4 gate_bias vdd_drv vss tank
xloadcpl cpl_p cpl_n code0 code1 code2 code3 code4 gate_bias vdd_drv vss tank

* varactor gate bias
* about 0.73 vdd gives 1.15, 1.10 and 1.04 V at ff_cold, tt and ss_hot, so the gate oxide keeps
* the rf swing within 1.32 V at ff while ss keeps its inversion, which a tap on vdd_drv would lose
xrtap_top vdd gate_bias vss rppd w=0.5u l=10.1u
xrtap_bottom gate_bias vss vss rppd w=0.5u l=27.8u
* about 2.7 pF, so that the code edge 0 to 31, which switches every varactor at once, moves
* the gate bias by 70 mV at most. The centre taps see common-mode current only.
xcbyp gate_bias vss cap_cmim w=42u l=42u
.ends rtps

* one reflective load, the drawn bank with its shunt inductor
* 48 pH per half gives the widest range with the drawn bank, 171 deg at tt
.subckt tank rf_p rf_n code0 code1 code2 code3 code4 gate_bias vdd_drv vss
xind tank_p tank_n gate_bias ind_ct l=48p
xbank rf_p rf_n tank_p tank_n code0 code1 code2 code3 code4 vdd_drv vss rload
.ends tank
