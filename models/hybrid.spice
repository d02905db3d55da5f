* port pairs in order: in, thru, cpl, iso
* cpl is at the same end as in and iso at the same end as thru, the p and n halves are not coupled
.subckt hybrid in_p in_n thru_p thru_n cpl_p cpl_n iso_p iso_n
+ ze=120 zo=21 len=620u f0=60e9 atte=0.4 atto=1.1
xhalf_p in_p thru_p cpl_p iso_p cpl_pair ze={ze} zo={zo} len={len} f0={f0} atte={atte} atto={atto}
xhalf_n in_n thru_n cpl_n iso_n cpl_pair ze={ze} zo={zo} len={len} f0={f0} atte={atte} atto={atto}
.ends hybrid

* one coupled pair, line a from a0 to a20, line b from b0 to b20
* twenty cells keep each cell below a fortieth of a wavelength at 110 ghz
.subckt cpl_pair a0 a20 b0 b20 ze=120 zo=21 len=620u f0=60e9 atte=0.4 atto=1.1
.param cell={len/20}
x1 a0 b0 a1 b1 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x2 a1 b1 a2 b2 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x3 a2 b2 a3 b3 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x4 a3 b3 a4 b4 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x5 a4 b4 a5 b5 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x6 a5 b5 a6 b6 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x7 a6 b6 a7 b7 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x8 a7 b7 a8 b8 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x9 a8 b8 a9 b9 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x10 a9 b9 a10 b10 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x11 a10 b10 a11 b11 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x12 a11 b11 a12 b12 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x13 a12 b12 a13 b13 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x14 a13 b13 a14 b14 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x15 a14 b14 a15 b15 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x16 a15 b15 a16 b16 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x17 a16 b16 a17 b17 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x18 a17 b17 a18 b18 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x19 a18 b18 a19 b19 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
x20 a19 b19 a20 b20 cpl_cell ze={ze} zo={zo} d={cell} f0={f0} len={len} atte={atte} atto={atto}
.ends cpl_pair

* symmetric pi cell of length d
* both modes share the phase velocity 4 len f0, so each mode is a quarter wave at f0
* the odd mode takes its loss half from the series resistance and half from the shunt
* conductance, which keeps its impedance real, and the even mode takes the rest from shunt
* conductance, so every loss element is a plain resistor and the ladder stays passive
* each shunt conductance sits behind 1 pF so that the model draws no dc current from a biased port
.subckt cpl_cell a1 b1 a2 b2 ze=120 zo=21 d=31u f0=60e9 len=620u atte=0.4 atto=1.1
.param vel={4*len*f0}
.param lself={(ze+zo)/(2*vel)}
.param kmut={(ze-zo)/(ze+zo)}
.param cgnd={1/(ze*vel)}
.param cmut={(1/zo-1/ze)/(2*vel)}
.param alpe={atte*1000/8.685889638}
.param alpo={atto*1000/8.685889638}
.param rser={alpo*zo}
.param geven={2*(alpe-rser/(2*ze))/ze}
.param godd={alpo/zo}
.param gmut={(godd-geven)/2}

* series branches
l1 a1 ma {lself*d}
r1 ma a2 {rser*d}
l2 b1 mb {lself*d}
r2 mb b2 {rser*d}
k12 l1 l2 {kmut}

* shunt halves at each end
ca1 a1 0 {cgnd*d/2}
ca2 a2 0 {cgnd*d/2}
cb1 b1 0 {cgnd*d/2}
cb2 b2 0 {cgnd*d/2}
cm1 a1 b1 {cmut*d/2}
cm2 a2 b2 {cmut*d/2}
rga1 a1 da1 {2/(geven*d)}
rga2 a2 da2 {2/(geven*d)}
rgb1 b1 db1 {2/(geven*d)}
rgb2 b2 db2 {2/(geven*d)}
rgm1 a1 dm1 {2/(gmut*d)}
rgm2 a2 dm2 {2/(gmut*d)}
cda1 da1 0 1p
cda2 da2 0 1p
cdb1 db1 0 1p
cdb2 db2 0 1p
cdm1 dm1 b1 1p
cdm2 dm2 b2 1p
.ends cpl_cell
