bias block testbench

vsup vdd 0 dc {vdd}
iref 0 iref dc 100u
xbias iref vdd 0 vb_lna vb_sign vb_buf vcas itail_sign bias

* signdrv holds the tail pin at least 0.35 v below vdd
vtail itail_sign 0 dc {vdd-0.5}

.control
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 1u 0
op

* pin and output voltages
let bias_v_iref = v(iref)
let bias_v_vb_lna = v(vb_lna)
let bias_v_vb_sign = v(vb_sign)
let bias_v_vb_buf = v(vb_buf)
let bias_v_vcas = v(vcas)
echo "bias_v_iref = $&bias_v_iref"
echo "bias_v_vb_lna = $&bias_v_vb_lna"
echo "bias_v_vb_sign = $&bias_v_vb_sign"
echo "bias_v_vb_buf = $&bias_v_vb_buf"
echo "bias_v_vcas = $&bias_v_vcas"

* lowest v_ce of the npn units under the pmos reference
let bias_vce_ref = min(min(min(min(min(min(min(v(xbias.pref) - v(xbias.em_1), v(xbias.pref) - v(xbias.em_2)), v(xbias.pref) - v(xbias.em_3)), v(xbias.pref) - v(xbias.em_4)), v(xbias.pref) - v(xbias.em_5)), v(xbias.pref) - v(xbias.em_6)), v(xbias.pref) - v(xbias.em_7)), v(xbias.pref) - v(xbias.em_8))
echo "bias_vce_ref = $&bias_vce_ref"

* mirror currents, each summed over its units
let bias_i_ref = @q.xbias.xqm_1.qnpn13g2[ic] + @q.xbias.xqm_2.qnpn13g2[ic] + @q.xbias.xqm_3.qnpn13g2[ic] + @q.xbias.xqm_4.qnpn13g2[ic] + @q.xbias.xqm_5.qnpn13g2[ic] + @q.xbias.xqm_6.qnpn13g2[ic] + @q.xbias.xqm_7.qnpn13g2[ic] + @q.xbias.xqm_8.qnpn13g2[ic]
let bias_i_lna = @q.xbias.xqlna_1.qnpn13g2[ic] + @q.xbias.xqlna_2.qnpn13g2[ic] + @q.xbias.xqlna_3.qnpn13g2[ic]
let bias_i_sign = @q.xbias.xqsig_1.qnpn13g2[ic] + @q.xbias.xqsig_2.qnpn13g2[ic] + @q.xbias.xqsig_3.qnpn13g2[ic]
let bias_i_buf = @q.xbias.xqbuf_1.qnpn13g2[ic] + @q.xbias.xqbuf_2.qnpn13g2[ic] + @q.xbias.xqbuf_3.qnpn13g2[ic]
let bias_i_tail = i(vtail)
let bias_i_supply = -i(vsup)
echo "bias_i_ref = $&bias_i_ref"
echo "bias_i_lna = $&bias_i_lna"
echo "bias_i_sign = $&bias_i_sign"
echo "bias_i_buf = $&bias_i_buf"
echo "bias_i_tail = $&bias_i_tail"
echo "bias_i_supply = $&bias_i_supply"
.endc

.end
