* lumped inductors, q = 15 at 60 ghz
* the kit has no inductor model, so these stay outside every drawn cell

* drawn line
* a 5 um topmetal2 line with its return far away has about 1 ph/um, so the length in um
* is the inductance in ph. sheet resistance and its temperature coefficient are the kit's
* typical topmetal2 figures (SG13G2 Process Specification, section 2.13)
.param tm2_ph_per_um = 1e-12
.param tm2_width_um = 5
.param tm2_sheet = 11e-3
.param tm2_tc1 = 3800e-6

* loss
* rdc is the line's own resistance and carries the dc. rp across l takes up the rest of
* the loss, solved from im(z)/re(z) = q at f0 for z = rdc + j x rp / (rp + j x)
.subckt ind p n l=100p q=15 f0=60e9
.param x = {6.283185307 * f0 * l}
.param rdc = {tm2_sheet * (l / tm2_ph_per_um) / tm2_width_um}
.param rp = {(q * x * x + sqrt(q * q * x * x * x * x + 4 * q * rdc * x * x * (x - q * rdc)))
+ / (2 * (x - q * rdc))}
L1 p mid {l}
R1 mid n {rdc} tc1={tm2_tc1}
Rp1 p mid {rp}
.ends ind

* centre-tapped pair, l is each half, halves uncoupled
.subckt ind_ct p n ct l=50p q=15 f0=60e9
.param x = {6.283185307 * f0 * l}
.param rdc = {tm2_sheet * (l / tm2_ph_per_um) / tm2_width_um}
.param rp = {(q * x * x + sqrt(q * q * x * x * x * x + 4 * q * rdc * x * x * (x - q * rdc)))
+ / (2 * (x - q * rdc))}
L1 p mid_p {l}
R1 mid_p ct {rdc} tc1={tm2_tc1}
Rp1 p mid_p {rp}
L2 n mid_n {l}
R2 mid_n ct {rdc} tc1={tm2_tc1}
Rp2 n mid_n {rp}
.ends ind_ct
