* port pairs in order: sum, branch a, branch b
* the p and n halves are two single-ended wilkinsons, not coupled to each other
.subckt wilkinson sum_p sum_n a_p a_n b_p b_n vss z=70.7 len=620u f0=60e9 att=1.1
xhalf_p sum_p a_p b_p vss wilkinson_half z={z} len={len} f0={f0} att={att}
xhalf_n sum_n a_n b_n vss wilkinson_half z={z} len={len} f0={f0} att={att}
.ends wilkinson

* two quarter-wave branches from the sum port and the isolation resistor between their ends
.subckt wilkinson_half sum a b vss z=70.7 len=620u f0=60e9 att=1.1
xline_a sum a line z={z} len={len} f0={f0} att={att}
xline_b sum b line z={z} len={len} f0={f0} att={att}
* 100 ohm at tt, 260 ohm a square and 35 ohm um at each head
xriso a b vss rppd w=2u l=0.5u
.ends wilkinson_half

* one line from a0 to a20
* twenty cells keep each cell below a fortieth of a wavelength at 110 ghz
.subckt line a0 a20 z=70.7 len=620u f0=60e9 att=1.1
.param cell={len/20}
x1 a0 a1 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x2 a1 a2 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x3 a2 a3 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x4 a3 a4 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x5 a4 a5 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x6 a5 a6 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x7 a6 a7 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x8 a7 a8 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x9 a8 a9 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x10 a9 a10 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x11 a10 a11 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x12 a11 a12 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x13 a12 a13 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x14 a13 a14 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x15 a14 a15 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x16 a15 a16 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x17 a16 a17 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x18 a17 a18 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x19 a18 a19 line_cell z={z} d={cell} f0={f0} len={len} att={att}
x20 a19 a20 line_cell z={z} d={cell} f0={f0} len={len} att={att}
.ends line

* symmetric pi cell of length d
* the hybrid's phase velocity 4 len f0 makes the line a quarter wave at f0
* half the loss is series resistance and half shunt conductance, which keeps the impedance
* real, and each shunt conductance sits behind 1 pF so that no dc current flows to ground
.subckt line_cell a1 a2 z=70.7 d=31u f0=60e9 len=620u att=1.1
.param vel={4*len*f0}
.param alpha={att*1000/8.685889638}
l1 a1 ma {z*d/vel}
r1 ma a2 {alpha*z*d}
c1 a1 0 {d/(2*z*vel)}
c2 a2 0 {d/(2*z*vel)}
rg1 a1 g1 {2*z/(alpha*d)}
rg2 a2 g2 {2*z/(alpha*d)}
cg1 g1 0 1p
cg2 g2 0 1p
.ends line_cell
