.subckt rtps in_p in_n out_p out_n code0 code1 code2 code3 code4 vdd_drv vss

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

* shunt inductors
* 74 pH per half gives about 188 deg over the codes at tt, and the centre tap holds
* every varactor gate at vdd_drv
xlthru thru_p thru_n vdd_drv ind_ct l=74p
xlcpl cpl_p cpl_n vdd_drv ind_ct l=74p

* reflective loads
xloadthru thru_p thru_n code0 code1 code2 code3 code4 vdd_drv vss rload
xloadcpl cpl_p cpl_n code0 code1 code2 code3 code4 vdd_drv vss rload

* centre tap bypass
* about 1.3 pF, the centre taps see common-mode current only
xcbyp vdd_drv vss cap_cmim w=30u l=30u
.ends rtps
