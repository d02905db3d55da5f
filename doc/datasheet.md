# gadwall-phaser datasheet

gadwall-phaser is one receive channel of a four-element 60 GHz phased array on IHP SG13G2. A
two-stage differential HBT LNA amplifies the antenna signal, and its second stage commutates
its output current for 0 or 180 degrees. A differential reflection-type phase shifter (RTPS)
with two 5-bit digital varactor loads adds up to about 170 degrees, and a cascode buffer drives
the 100 ohm differential port of the array combiner. A fixed code table maps 32 states, 11.25
degrees apart, onto the 64 codes of the five code bits and the sign bit. Four channels and a
tree of Wilkinson combiners form the four-channel macro.

Every figure below names the run that made it and whether it comes from the transistors or
the model. Transistor figures are from the channel with the extracted rload (both loads of the
RTPS) and the other blocks as schematics with estimated wire loads. The sign-off run is the
whole sign-off that .ci/run ran on a clean clone of commit e9cf345 (`signoff run
signoff/channel.toml`, every bench at every corner with the rows' own mismatch samples). The
hybrid, the inductors and the
combiner's lines are lumped models (coupled lines of 240 and 42 ohm even and odd mode, 620 um,
a Q of 15, and 70.7 ohm lines of 620 um at 1.1 dB/mm).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin_p, rfin_n | input | AC | antenna side, 100 ohm differential |
| rfout_p, rfout_n | output | AC | combiner side, 100 ohm differential |
| code0 to code4 | input | 0 or vdd_drv | RTPS code, code4 is the MSB, a 1 sets its varactors to C_max |
| sign | input | 0 or vdd_drv | a 1 adds 180 degrees |
| iref | input | 100 uA into the pin | reference current, the pin sits at 0.80 to 0.92 V |
| vdd | supply | 1.5 V +-5 % | HBT stages, bias and the varactor gate bias (0.73 vdd), 26.0 to 26.5 mA |
| vdd_drv | supply | 1.2 V +-10 % | varactor drivers and sign steering |
| vss | supply | 0 V | ground and substrate |

The code pins are static in every bench but the switching and settling benches, and each was
driven through 1 kohm. The gain settles within 0.1 dB and the phase within 1 degree 2.34 ns
after a code edge at tt (System use).

## Operating conditions

| corner | process | vdd | vdd_drv | temperature | passives and HBTs |
|---|---|---|---|---|---|
| tt | typical | 1.5 V | 1.2 V | 27 C | typical |
| ss_hot | slow | 1.425 V | 1.08 V | 85 C | worst case |
| ss_cold | slow | 1.425 V | 1.08 V | -20 C | worst case |
| ff_cold | fast | 1.575 V | 1.32 V | -20 C | best case |

## Performance

Transistors, extracted rload, nominal runs at each corner of the sign-off run. The RMS errors
are taken after the code table with the mean phase and gain of the 32 states removed, with no
trim.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 60 GHz, lowest of 32 states | at least 6 dB | 13.8 dB | 7.71 dB | 13.4 dB | 18.7 dB |
| RMS phase error at 60 GHz | at most 7 deg | 2.48 deg | 4.89 deg | 3.92 deg | 4.16 deg |
| the same, 20 mismatch samples | at most 7 deg | 2.45 to 2.97 deg | 4.49 to 6.04 deg | 3.61 to 4.98 deg | 3.21 to 4.52 deg |
| RMS gain error at 60 GHz | at most 1.5 dB | 1.03 dB | 1.10 dB | 0.94 dB | 0.98 dB |
| drop below each state's own peak, 57 to 64 GHz | at most 3 dB | 2.33 dB | 2.63 dB | 2.33 dB | 2.01 dB |
| differential S11, 57 to 64 GHz | at most -8 dB | -13.4 dB | -14.7 dB | -14.4 dB | -11.3 dB |
| noise figure at 60 GHz, worst state | at most 8 dB | 3.83 dB | 6.43 dB | 3.84 dB | 2.40 dB |
| lowest S21 of the 64 codes, 57 to 64 GHz | at least 0 dB | 13.7 dB | 7.36 dB | 13.2 dB | 18.6 dB |
| widest gap of the 64 codes at 60 GHz | at most 11.25 deg at tt | 9.54 deg | 20.4 deg | 17.1 deg | 7.58 deg |
| lowest mu, 1 to 450 GHz, both modes, supply network | at least 1 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| lowest mu, 21 to 449 GHz, both modes, supply network | at least 1 | 1.057 | 1.065 | 1.062 | 1.048 |
| differential over common-mode S21 at 60 GHz, lowest state | at least 10 dB | 18.4 dB | 13.9 dB | 17.5 dB | 22.4 dB |
| RMS phase error 57 to 64 GHz, 60 GHz table (stretch) | at most 9 deg | 7.16 deg | 10.6 deg | 8.83 deg | 8.88 deg |
| power from settled windows | at most 60 mW, and 48 mW, at tt | 39.7 mW | | | |
| largest stage-current deviation from its design value | at most 10 % | 3.46 % | 4.52 % | 4.82 % | 3.06 % |
| gain within 0.1 dB and phase within 1 deg after a code edge | at most 5 ns at tt | 2.34 ns | | | |
| input P1dB at 60 GHz, lower of codes 0 and 31 (stretch, schematic) | at least -25 dBm at tt | -20.7 dBm | | | |
| active chain, gain at 64 GHz less gain at 57 GHz | | -2.10 dB | -2.90 dB | -2.55 dB | -1.06 dB |

S21 also holds in each of 20 mismatch samples at ss_hot (7.14 to 8.03 dB). The mu rows, the
kick rows and the headroom rows run the channel behind a supply network: vdd and vdd_drv each
through 200 pH and 0.5 ohm, and vss through 20 pH and 0.1 ohm to the ground of the rf ports.
The ring ratio after a 1 ps kick at ff_cold is 7.8e-4 into the p input and 2.3e-3 into both
inputs together (limit 0.01 each), and the lowest V_CE of a lower HBT is 0.482 V at ss_cold
(limit 0.45 V). The input P1dB is -20.7 dBm at code 0 and -19.4 dBm at code 31, each level
held for 8 ns after a 500 ps ramp, with the last two 0.5 ns windows within 0.0002 dB.

The widest gap of the 64 codes is held to 11.25 degrees at tt, where the table is made. At
ss_hot and ss_cold it follows the shorter RTPS range. The lowest mu over the whole sweep is the 1 GHz point, where
the channel is an open behind its dc blocks, and from 21 to 449 GHz the lowest lies at 21 GHz at
every corner. The RTPS alone between 50 ohm ports spans 170.8, 160.6, 163.6 and 179.5 degrees
at tt, ss_hot, ss_cold and ff_cold, short of the 180 degrees that the RTPS range rows ask, so
the code table leans on the sign stage to cover the circle. The range is set by how near the
resonant load comes to 50 ohm, that is by the bank's conductance and the equalizer, and the
equalizer sweep (doc/equalizer.rst) reaches 180 degrees at tt and ff_cold near 4 to 6 ohm but
not at ss_hot before the loss swing and the RMS gain error bind. The equalizer stays at 10 ohm,
and the range rows stand in signoff/pending as out of reach, with four records. The active
chain's tilt is the band bench's chain deck (lna, sign stage and buffer with the RTPS left out).

## Model

gadwall/model.py predicts the phase, gain and noise figure of every code from block runs at
the same corner, and never from the channel's own results. The model bench
(benches/model.py) simulates the blocks, builds the model, runs the 32 table states of the
channel on transistors at that corner and compares the two.

| term | from |
|---|---|
| hybrid | its even- and odd-mode coupled lines (impedance, loss and length from models/hybrid.spice) |
| load | the extracted rload between its rf and tank pins with no bit set and with each bit alone (rf shunt, series resistor, tank node and each bit's admittance step), and the tank inductor with its Q |
| dc blocks | a cap_cmim of the rtps's size in series |
| lna, sign stage at each sign, buffer | their differential S-parameters from 57 to 64 GHz, all from one shared bias, each with the wire to the next block |
| noise | the lna driving the sign stage, measured together at each sign, and the buffer, each at 60 GHz from a 100 ohm source |
| channel | the cascade of the two-ports, and Friis over the lna with the sign stage, the RTPS at its own temperature and the buffer |

Model against transistors, from the model bench of the sign-off run:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| RMS phase error, model | 2.51 deg | 4.92 deg | 3.90 deg | 4.17 deg |
| RMS phase error, transistors | 2.48 deg | 4.89 deg | 3.92 deg | 4.16 deg |
| agreement (limit 1.5 deg) | 0.03 deg | 0.03 deg | 0.03 deg | 0.01 deg |
| largest state phase difference | 0.18 deg | 0.15 deg | 0.12 deg | 0.25 deg |
| RMS gain error, model and transistors | 1.01 and 1.03 dB | 1.08 and 1.10 dB | 0.94 and 0.94 dB | 0.98 and 0.98 dB |
| lowest S21, model and transistors | 13.9 and 13.8 dB | 7.84 and 7.71 dB | 13.5 and 13.4 dB | 18.8 and 18.7 dB |
| worst noise figure, model and transistors | 3.81 and 3.83 dB | 6.41 and 6.43 dB | 3.85 and 3.84 dB | 2.39 and 2.40 dB |

The capacitance step of each bit of the drawn bank, per half, from the same runs:

| bit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 3.13 fF | 2.91 fF | 3.00 fF | 3.35 fF |
| 1 | 6.26 fF | 5.82 fF | 6.00 fF | 6.70 fF |
| 2 | 12.52 fF | 11.64 fF | 12.01 fF | 13.40 fF |
| 3 | 25.05 fF | 23.27 fF | 24.01 fF | 26.80 fF |
| 4 | 50.08 fF | 46.52 fF | 48.01 fF | 53.57 fF |
| largest error against binary weights (bank_weights, limit 0.05) | 0.0009 | 0.0010 | 0.0008 | 0.0008 |

A drawn unit switches 1.57 fF at tt, where the lone schematic unit switches 1.82 fF (3.06 fF
at C_max and 1.24 fF at C_min), because the post-layout card drops the schematic card's
fringe.

### Mismatch

The model draws every unit of each load and each active stage apart, with standard deviations
sized from 20 mismatch samples of the same block runs at tt (`make array` on commit ca66b3e,
doc/array/spread.md). A unit's capacitance spreads by 26.5 aF at C_max and 3.6 aF at C_min.
The LNA's phase spreads by 1.3 degrees, the sign stage's by 1.9 degrees and the buffer's by
1.6 degrees. The block runs hang the three stages from one bias, as the channel does, and the
stage terms are drawn as one multivariate normal with their covariance over the samples. The
phase correlations drawn are +0.10 between the lna and the sign stage, +0.17 between the lna
and the buffer and +0.31 between the sign stage and the buffer, and the gain correlations
+0.33, +0.31 and -0.15. With 20 samples a coefficient within 0.44 of zero cannot be told from
chance. The two sign states share one draw, and the split between them takes a second one of
0.62 degree, because they share the transconductor and its bias.

| RMS phase error at 60 GHz, tt | least | median | greatest | common phase, standard deviation |
|---|---|---|---|---|
| model, stage terms drawn together, 400 draws | 2.46 deg | 2.52 deg | 2.70 deg | 3.20 deg |
| model, stage terms drawn alone, 400 draws | 2.46 deg | 2.52 deg | 2.77 deg | 2.83 deg |
| transistors, 20 samples | 2.45 deg | 2.53 deg | 2.97 deg | 3.41 deg |

The model's RMS phase error follows the transistors', and its common phase, which sets the
pointing error between elements, spreads by 3.20 degrees against the transistors' 3.41
degrees. Before the bias was settled the model's common phase spread by 4.1 degrees against
2.4 degrees on transistors, and the cause of that difference was not found.

## Four-element array

gadwall/array.py steers four elements half a wavelength apart at 60 GHz from -60 to 60
degrees. Each element takes the state nearest its required phase from the 60 GHz table and
keeps it from 57 to 64 GHz. The beam-pointing error is taken against ideal phase shifters at
the same frequency, which squint as any phase shifter does. The gain loss is the array's gain
against ideal elements of the same total power, so it counts the phase errors and gain
differences between the four elements and leaves out the state-to-state gain error (the RMS
gain error of the states) as a change of the array's gain with the steering angle. From the
model at tt with 100 draws of four elements (`make array` on commit ca66b3e,
doc/array/array.md):

| frequency | worst pointing error | mean pointing error | worst gain loss | mean gain loss |
|---|---|---|---|---|
| 57 GHz | 7.5 deg | 1.0 deg | 0.53 dB | 0.15 dB |
| 60 GHz | 4.1 deg | 0.60 deg | 0.30 dB | 0.07 dB |
| 64 GHz | 5.9 deg | 0.97 deg | 0.41 dB | 0.09 dB |

The tables take the pointing error as a magnitude, and the pointing plot shows it signed, as
the draw of largest magnitude and the mean over the draws at each steering angle.

![pointing error](array/pointing.png)

![gain loss](array/loss.png)

## Four-channel macro

circuit/macro.spice holds four channels and a binary tree of three two-way differential
Wilkinson combiners (combiner4), so every channel port sees the same electrical length to the
100 ohm output. Each channel keeps its own reference pin and its own code and sign pins.

```
 rfin0 --> channel0 --+
                      +-- wilkinson --+
 rfin1 --> channel1 --+               |
                                      +-- wilkinson --> rfout_p/n (100 ohm)
 rfin2 --> channel2 --+               |
                      +-- wilkinson --+
 rfin3 --> channel3 --+
```

| pin | function |
|---|---|
| rfin0_p/n to rfin3_p/n | antenna inputs, 100 ohm differential, element 0 to 3 at half a wavelength |
| rfout_p, rfout_n | combiner port, 100 ohm differential |
| chK_code0 to chK_code4, chK_sign | code and sign pins of channel K, as the channel's |
| iref0 to iref3 | reference current of each channel, 100 uA |
| vdd, vdd_drv, vss | shared supplies |

Each half of a two-way combiner is a single-ended Wilkinson of two quarter-wave 70.7 ohm lines
(620 um at the hybrid's phase velocity, 1.1 dB/mm, the higher of the hybrid's mode losses)
with the kit's rppd (w 2 um, l 0.5 um, about 100 ohm) as the isolation resistor. The lines are
the lumped model of models/wilkinson.spice. The combiner bench measures the two-way combiner
by .sp between six 50 ohm ports and holds it to the closed-form Wilkinson with the same lossy
lines and an ideal resistor. The tree has ten pins, more than .sp takes, so it is driven
through a 50 ohm source a pin, one pin an AC run. From the sign-off run (tt, lumped lines with
the kit's rppd):

| figure | limit | tt |
|---|---|---|
| split at 60 GHz, sum to each branch | | -3.731 dB, -90.14 deg |
| closed-form lossy Wilkinson at 60 GHz | | -3.731 dB, -90.00 deg |
| split against the closed form, worse branch | at most 0.1 dB and 1 deg | 0.0006 dB, 0.14 deg |
| isolation between the branch ports, 57 to 64 GHz | at least 15 dB | 27.1 dB (31.2 dB at 60 GHz) |
| return loss, lowest of the three ports, 57 to 64 GHz | at least 10 dB | 27.8 dB |
| tree, isolation between channel ports, lowest pair, 57 to 64 GHz | at least 15 dB | 26.8 dB |
| tree, loss beyond the ideal 6.02 dB at 60 GHz | | 1.45 dB |

The macro is small-signal linear, so its beam comes from superposition. The macro bench
(benches/macro.py) sets the four channels to the states of a steering angle, chosen from the
60 GHz table by the rule of gadwall.array, and drives each antenna port in turn through its
100 ohm source in an AC run from 57 to 64 GHz, then the combiner port. The four transfers to
the combiner port, weighted with a plane wave's phase at half-wavelength spacing, give the
array factor at any arrival angle. The same bench builds the model from its own block runs at
that corner and predicts the pointing error of the same states with four equal elements. Each
channel starts from the lone channel's operating point of its sign. From the sign-off run, at
steering -60, -30, 0, 30 and 60 degrees (transistors, extracted rload):

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pointing error at 60 GHz, worst | | 0.87 deg | 2.22 deg | 1.79 deg | 1.19 deg |
| the model's prediction of it | | 0.84 deg | 2.23 deg | 1.77 deg | 1.12 deg |
| model against transistors, largest difference at 60 GHz | at most 0.5 deg | 0.049 deg | 0.046 deg | 0.021 deg | 0.068 deg |
| the same, 57 to 64 GHz | | 0.14 deg | 0.12 deg | 0.19 deg | 0.16 deg |
| pointing error 57 to 64 GHz, worst | | 3.80 deg | 6.66 deg | 5.53 deg | 3.38 deg |
| gain loss against ideal elements at 60 GHz, worst | | 0.06 dB | 0.10 dB | 0.07 dB | 0.06 dB |
| the same, 57 to 64 GHz | | 0.15 dB | 0.26 dB | 0.19 dB | 0.11 dB |
| coherent gain at broadside, 60 GHz | | 19.7 dB | 13.8 dB | 19.3 dB | 24.4 dB |
| channel S21 of the broadside state, 60 GHz | | 15.1 dB | 9.26 dB | 14.7 dB | 19.8 dB |
| combiner loss beyond the ideal 6 dB | at most 1.5 dB at tt | 1.45 dB | 1.44 dB | 1.44 dB | 1.45 dB |
| isolation between channel outputs through the combiner | | 25.8 dB | 26.9 dB | 27.1 dB | 24.2 dB |
| combiner port return loss, 57 to 64 GHz | at least 10 dB | 16.6 dB | 16.0 dB | 15.3 dB | 17.3 dB |

The pointing errors here are those of four equal channels, so they come from the table's
quantisation and the states' own phase and gain errors, with no mismatch. The coherent gain is
the combiner port's output with all four ports driven in phase, against the power of one port.
The isolation between channel outputs is the voltage at another channel's output against the
driven channel's own, so it includes the load that each channel's output presents.

`make macro` steers the macro over every degree from -60 to 60 degrees at tt on transistors
(24 minutes of ngspice) and writes doc/macro. Its worst pointing error is 2.04 degrees at
60 GHz against the model's 2.08 degrees, and the two differ by at most 0.049 degrees at 60 GHz
and 0.18 degrees from 57 to 64 GHz (doc/macro/macro.md, `make macro` on commit ca66b3e). The
macro's channels share one ideal supply in this bench. The plot shows the pattern at five steering angles at 60 GHz,
each normalised to its own broadside peak, transistors solid and model dashed. The two overlap
within the line width.

![macro pattern](macro/pattern.png)

## System use

### Supplies

Supply currents of one channel from the power bench of the sign-off run, the worst of codes 0,
31, 63 and 32, each taken over the last 2 ns of a 15 ns hold after its code edge, where the
power moves by less than 0.1 mW (transistors with the extracted rload). The power rows hold tt
only. The macro draws four times these.

| supply | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vdd | 26.4 mA | 26.1 mA | 26.0 mA | 26.5 mA |
| vdd_drv, settled | 0.05 uA | 0.06 uA | 0.06 uA | 0.05 uA |
| iref (into the pin) | 0.1 mA | 0.1 mA | 0.1 mA | 0.1 mA |
| power, worst code | 39.7 mW | 37.2 mW | 37.1 mW | 41.9 mW |
| stage currents a side, lna, sign, buffer (design 3.0, 4.0, 4.0 mA) | 2.93, 3.86, 3.88 mA | 2.92, 3.82, 3.85 mA | 2.89, 3.81, 3.83 mA | 2.93, 3.88, 3.88 mA |

vdd_drv draws current only while the code pins change, to charge the varactor banks and the
inverters. The bias takes about 4.6 mA of the vdd current, the stages the rest.

### Combiner port

The band bench prints the channel's output match, reverse isolation and common-mode response at
every corner from the 32 table states, in mixed mode with the differential port at 100 ohm and
the common-mode port at 25 ohm (sign-off run, transistors). No row gates them.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output return loss, lowest over 57 to 64 GHz | 14.1 dB | 13.4 dB | 12.8 dB | 14.8 dB |
| reverse isolation, lowest -20 log\|Sdd12\| over 57 to 64 GHz (schematic) | 136.5 dB | 127.6 dB | 131.2 dB | 146.2 dB |
| common-mode rejection at 60 GHz, lowest 20 log\|Sdd21/Scc21\| (cmrr row) | 18.4 dB | 13.9 dB | 17.5 dB | 22.4 dB |
| mode conversion at 60 GHz, lowest 20 log\|Sdd21/Sdc21\|, nominal | 64.9 dB | 62.4 dB | 64.8 dB | 67.0 dB |
| the same, 20 mismatch samples | 30.2 to 44.6 dB | 28.8 to 44.4 dB | 29.7 to 44.3 dB | 30.9 to 45.4 dB |
| lowest 20 log\|Sdd21/Scd21\|, 20 mismatch samples | 23.8 to 41.5 dB | 21.9 to 37.5 dB | 23.4 to 40.4 dB | 25.6 to 43.3 dB |

Each stage has a tail inductor from its joined emitter inductors to vss (150, 100 and 120 pH in
the lna, the sign transconductor and the buffer), which only the common mode sees, so the
common mode is degenerated and the differential mode is not. Without the tails the common
mode passed the channel 1.8 to 3.0 dB better than the differential mode. Block runs in both
modes (`make modes`) showed the cause in the RTPS and not in the stages: alone, each stage
passes the common mode 0.2 to 0.7 dB below its differential gain, while the RTPS loses 6.1 to
6.8 dB in the common mode at every code and up to 8.8 dB in the differential mode. A what-if
with 100 pF from each control node of the bank to vss moved only the common-mode loss, so the
control nodes, which the two arms share, keep the varactors out of the common-mode load. Each
half of the combiner is a
single-ended Wilkinson and passes the common mode too. The mode conversion of the nominal
channel is that of a mirror-symmetric schematic, and the mismatch samples of the states bench
give the figures an array can expect. The reverse isolation is a schematic figure, with no
substrate or supply coupling.

### Code switching

The output phase settles within 1 degree and the gain within 0.1 dB of their new values 0.5 to
2.4 ns after a code edge (`make switching` on commit ca66b3e, doc/switching.rst, transients at
tt and ss_cold on the schematic channel with the extracted rload). A 60 GHz tone of -40 dBm
came from the 100 ohm differential source, and every code pin was driven through 1 kohm from a
25 ps ramp, the transition of the kit's sg13g2_buf_2 into 1 fF at 1.2 V. The time is counted
from the 50 % point of the code edge. The RTPS step joins the two table states of one sign
whose target phases lie furthest apart, and the sign step toggles the sign bit with the RTPS
code held.

| step | states | codes | phase step at tt | phase settling, tt and ss_cold | gain settling, tt and ss_cold |
|---|---|---|---|---|---|
| RTPS | 4 to 21 | 35 to 63 | -159.4 deg | 1.23 and 1.47 ns | 1.23 and 1.69 ns |
| RTPS | 21 to 4 | 63 to 35 | 159.6 deg | 0.63 and 0.79 ns | 0.48 and 0.61 ns |
| sign | 4 to 20 | 35 to 3 | 180.1 deg | 0.98 and 1.25 ns | 2.36 and 2.08 ns |
| sign | 20 to 4 | 3 to 35 | 180.1 deg | 0.99 and 1.27 ns | 2.39 and 2.18 ns |

The settling row of the sign-off holds the slower of gain and phase after the RTPS step 0 to
31, which switches every varactor at once, and the sign step 31 to 63 to 5 ns at tt: 2.34 ns,
set by the sign step's gain. The RTPS edge kicks the varactors' shared gate bias by about
70 mV, which recovers through the bias divider (3.9 kohm on 2.7 pF) over about 10 ns and
moves the phase by about 0.2 degree and the gain by 0.02 dB. The kick reaches the RTPS output
as a common-mode step, which the 400 pH at each buffer input shorts, so the buffer's current
stays within 1 % of its settled value from 0.24 ns after the edge. The sign step is set by the
quad's base nodes, which slew through their feed resistors, and by the sign stage's current,
which dips by about 20 % and recovers over about 2 ns.

### Curves from 55 to 66 GHz

Transistors with the extracted rload at tt, from `make system-plots` on commit e9cf345. The
S-parameters are those of the touchstone bench (0.25 GHz steps) and the noise figure comes from
the noise_band bench (0.5 GHz steps), both run from sweeps/plots.toml, which holds the tt
corner only and is not part of the sign-off. Each table state keeps its 60 GHz code over the
sweep.

![input match](plots/wideband_s11.png)

![noise figure](plots/wideband_noise.png)

![phase](plots/wideband_phase.png)

| figure, tt | 55 GHz | 57 GHz | 60 GHz | 64 GHz | 66 GHz |
|---|---|---|---|---|---|
| differential S11, worst state | -12.2 dB | -13.4 dB | -15.5 dB | -18.1 dB | -18.9 dB |
| RMS phase error with the 60 GHz table | 10.8 deg | 6.06 deg | 2.48 deg | 7.16 deg | 10.3 deg |
| lowest S21 of the 32 states | 13.6 dB | 13.7 dB | 13.8 dB | 13.7 dB | 13.5 dB |
| noise figure, worst state | 3.84 dB | 3.82 dB | 3.83 dB | 3.92 dB | 4.01 dB |

The input match hardly depends on the state, and the 32 curves lie within 0.003 dB of each
other. The phase plot shows each state against state 0, so the channel's common delay drops
out. The macro's pattern is under Four-channel macro.

### Absolute maximum ratings

These are the kit's own limits of the devices that the channel uses, from its process
specification (SG13G2 Process Specification, Rev. 1.2) and the header comments and
safe-operating-area parameters of its ngspice model cards. They are the kit's figures, not
ratings measured on the channel.

| device and limit | kit figure | where the kit gives it | pins of the channel it limits |
|---|---|---|---|
| npn13G2, collector-emitter breakdown, base open (BVCEO) | 1.4 V minimum, 1.6 V target | process specification, section 3.1 | vdd, and rfout_p/n, whose swing appears on the buffer collectors |
| npn13G2, collector-base breakdown (BVCBO) | 3.8 V minimum, 4.8 V target | process specification, section 3.1 | vdd |
| npn13G2, emitter-base breakdown (BVEBO) | 1.0 V minimum, 1.6 V target | process specification, section 3.1 | rfin_p/n, whose negative peaks reverse-bias the lna input junctions through the dc blocks, and iref |
| npn13G2, collector current | 3.5 mA for each 0.07 x 0.9 um emitter | process specification, section 3.1 | iref, which sets every stage current in proportion (0.41 to 0.51 mA an emitter at 100 uA, tt) |
| npn13G2 model card | vce_max 1.6 V, vbe_max 1.6 V, vbc_max 5.1 V, valid from 0.4 to 2.0 V of V_CE and -40 to 125 C | ngspice model card of the npn13G2 | vdd |
| sg13_lv nMOS and pMOS, gate voltage | V_GS at most 1.65 V at 125 C | process specification, sections 2.1 and 2.2 | code0 to code4, sign, vdd_drv, and vdd through the varactor gate bias (0.73 vdd), whose sum with the RF swing the gate_peak row holds to 1.32 V |
| sg13_lv nMOS, drain-source breakdown (BVDSS) | 2.0 V minimum, 2.7 V target | process specification, section 2.1 | vdd_drv, and vdd on the bias mirrors |
| sg13_lv pMOS, drain-source breakdown (BVDSS) | 2.2 V minimum, 2.9 V target | process specification, section 2.2 | vdd_drv, and vdd on the bias mirrors |
| sg13_lv model cards | 1.5 V drain-source in the header, 1.6 V between every terminal pair | ngspice model cards of the lv MOS | vdd_drv, the code pins, and vdd on the bias mirrors and the varactor gates |
| cap_cmim, breakdown (BVMIM) | 15 V minimum, 23 V target | process specification, section 2.12 | every rf pin, each behind a MIM dc block, and vdd through its decoupling |
| rppd, current density | 1.2 mA per um of width, 11 years at 105 C | process specification, section 2.8 | vdd and iref, through the bias, load and gate-bias resistors (no voltage limit is documented on this machine) |
| temperature | coefficients extracted from -40 to 125 C, HBT model valid over the same range | process specification, section 1.2, and the npn13G2 model card | the whole channel (no junction or storage limit is documented on this machine) |
| electrostatic discharge | not rated | the layout rules (SG13G2 Layout Rules, Rev. 0.4, section 6.8) refer to ESD documents that are not on this machine | every pin, because the channel has no ESD protection |

At ff_cold vdd reaches 1.575 V, above the lowest BVCEO (1.4 V) and the 1.5 V of the lv MOS
model header, so no npn13G2 with an open base and no lv MOS may take the whole of vdd. No bench
of the project compares the operating voltages of the devices with these ratings. The closest
figures are the gate_peak row (1.240 V at -25 dBm in at ff_cold against 1.32 V) and the
headroom rows, which bound V_CE from below only. The kit gives no input power rating.

### The model from Python

The model's parameters at every corner are committed in models/params (tt.json, ss_hot.json,
ss_cold.json and ff_cold.json, about 9 kB each), so that the model and the array prediction
run without the sign-off. `make model-params` runs the model bench at the four corners and
writes each corner's saved model with every number rounded to six significant digits, which
moves the phase of any code by at most 0.0005 degree and its gain by 0.0001 dB (block runs with
the extracted rload, `make model-params` on commit d3f3a8b). The parameters load with
`gadwall.model.load_saved`. doc/model_example.py builds the model of a corner, prints one table
state at 60 GHz and steers four such channels with gadwall.array. `make example` makes the
Python environment first, so the command works on a fresh clone; with the environment made,
`.venv/bin/python doc/model_example.py tt 5 30` prints the same. The state must be 0 to 31 and the
angle -60 to 60 degrees.

    $ make example ARGS="tt 5 30"
    tt, state 5 (target 56.90 deg) is code 31 (sign 0, rtps code 31)
    phase 64.71 deg, gain 14.95 dB, noise figure 3.66 dB at 60 GHz
    steered to 30 deg on states 0 24 16 8: pointing error +0.10 deg, gain loss 0.01 dB

The phase printed is the absolute phase of S21, which differs from the state's target by the
channel's common phase. The four elements of the example are alike, so the pointing error and
gain loss come from the states' own errors, as in the macro bench.

## Curves

Transistors with the extracted rload at tt, from `make plots` on commit db444ca (the codes,
band and states benches).

![codes](plots/channel_codes.png)

![band](plots/channel_band.png)

![state errors](plots/channel_errors.png)

## Files for system work

`make touchstone` writes a four-port Touchstone file (in_p, in_n, out_p, out_n at 50 ohm, 55 to
66 GHz in 0.25 GHz steps, with a point at 60 GHz) for each of the 64 codes at the corner given
by `TOUCHSTONE_CORNER` (tt by default) into build/touchstone/CORNER, with an index of the table
states. Its bench starts each sign from its own operating point, as the channel benches do.
The code table itself is tables/code_table.csv, and its state numbers, codes and target phases
are the ones every figure above uses. The model's parameters of every corner are in
models/params, and doc/macro/pointing.csv gives the macro's pointing error and gain loss at
every steering degree, transistors beside the model.
