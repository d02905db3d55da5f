* lumped inductors, series loss set for q = 15 at 60 ghz
* the kit has no inductor model, so these stay outside every drawn cell

.subckt ind p n l=100p q=15 f0=60e9
L1 p mid {l}
R1 mid n {6.283185307*f0*l/q}
.ends ind

* centre-tapped pair, l is each half, halves uncoupled
.subckt ind_ct p n ct l=50p q=15 f0=60e9
L1 p mid_p {l}
R1 mid_p ct {6.283185307*f0*l/q}
L2 n mid_n {l}
R2 mid_n ct {6.283185307*f0*l/q}
.ends ind_ct
