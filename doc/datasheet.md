# gadwall-phaser datasheet

gadwall-phaser is one receive channel of a four-element 60 GHz phased array on IHP SG13G2. A
two-stage differential HBT LNA amplifies the antenna signal, and its second stage commutates
its output current for 0 or 180 degrees. A differential reflection-type phase shifter (RTPS)
with two 5-bit digital varactor loads adds up to about 170 degrees, and a cascode buffer drives
the 100 ohm differential port of the array combiner. A fixed code table maps 32 states, 11.25
degrees apart, onto the 64 codes of the five code bits and the sign bit.

Every figure below names the run that made it and whether it comes from the transistors or
the model. Transistor figures are from the channel with the extracted rload (both loads of the
RTPS) and the other blocks as schematics with estimated wire loads. The sign-off run is
`signoff sim signoff/channel.toml` with every channel bench at every corner and the rows' own
mismatch samples, on commit 016c445. The hybrid and the inductors are lumped
models (coupled lines of 240 and 42 ohm even and odd mode, 620 um, and a Q of 15).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin_p, rfin_n | input | AC | antenna side, 100 ohm differential |
| rfout_p, rfout_n | output | AC | combiner side, 100 ohm differential |
| code0 to code4 | input | 0 or vdd_drv | RTPS code, code4 is the MSB, a 1 sets its varactors to C_max |
| sign | input | 0 or vdd_drv | a 1 adds 180 degrees |
| iref | input | 100 uA into the pin | reference current, the pin sits at 0.80 to 0.92 V |
| vdd | supply | 1.5 V +-5 % | HBT stages and bias |
| vdd_drv | supply | 1.2 V +-10 % | varactor drivers, sign steering and the varactor gate bias |
| vss | supply | 0 V | ground and substrate |

The code pins are static. Each was driven through 1 kohm in every bench.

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
| S21 at 60 GHz, lowest of 32 states | at least 6 dB | 15.6 dB | 9.93 dB | 14.9 dB | 20.1 dB |
| RMS phase error at 60 GHz | at most 7 deg | 2.46 deg | 5.38 deg | 4.30 deg | 3.33 deg |
| the same, 20 mismatch samples | at most 7 deg | 2.38 to 2.95 deg | 5.18 to 6.05 deg | 4.11 to 4.97 deg | 2.78 to 3.54 deg |
| RMS gain error at 60 GHz | at most 1.5 dB | 1.08 dB | 1.13 dB | 0.99 dB | 1.07 dB |
| drop below each state's own peak, 57 to 64 GHz | at most 3 dB | 1.66 dB | 1.84 dB | 1.64 dB | 1.90 dB |
| differential S11, 57 to 64 GHz | at most -8 dB | -13.6 dB | -15.0 dB | -14.6 dB | -11.3 dB |
| noise figure at 60 GHz, worst state | at most 8 dB | 3.60 dB | 5.92 dB | 3.68 dB | 2.30 dB |
| lowest S21 of the 64 codes, 57 to 64 GHz | at least 0 dB | 15.1 dB | 9.53 dB | 14.5 dB | 19.6 dB |
| widest gap of the 64 codes at 60 GHz | at most 11.25 deg at tt | 9.17 deg | 19.8 deg | 16.6 deg | 7.52 deg |
| lowest mu, 1 to 450 GHz, both modes | at least 1 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| lowest mu, 21 to 449 GHz, both modes | at least 1 | 1.097 | 1.112 | 1.109 | 1.082 |
| RMS phase error 57 to 64 GHz, 60 GHz table (stretch) | at most 9 deg | 6.66 deg | 11.0 deg | 9.24 deg | 7.14 deg |
| power | at most 60 mW at tt | 54.0 mW | | | |
| input P1dB at 60 GHz (stretch, schematic) | at least -25 dBm at tt | -18.9 dBm | | | |
| active chain, gain at 64 GHz less gain at 57 GHz | | -1.67 dB | -2.31 dB | -2.10 dB | -0.62 dB |

S21 also holds in each of 20 mismatch samples at ss_hot (9.66 to 10.31 dB). The widest gap of
the 64 codes is held to 11.25 degrees at tt, where the table is made; at ss_hot and ss_cold it
follows the shorter RTPS range. The lowest mu over the whole sweep is the 1 GHz point, where
the channel is an open behind its dc blocks, and from 21 to 449 GHz the lowest lies at 21 GHz at
every corner. The RTPS alone between 50 ohm ports spans 170.8, 160.6, 163.8 and 179.5 degrees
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
| RMS phase error, model | 2.51 deg | 5.46 deg | 4.38 deg | 3.26 deg |
| RMS phase error, transistors | 2.46 deg | 5.38 deg | 4.30 deg | 3.33 deg |
| agreement (limit 1.5 deg) | 0.05 deg | 0.08 deg | 0.07 deg | 0.07 deg |
| largest state phase difference | 0.20 deg | 0.20 deg | 0.20 deg | 0.22 deg |
| RMS gain error, model and transistors | 1.09 and 1.08 dB | 1.14 and 1.13 dB | 1.01 and 0.99 dB | 1.09 and 1.07 dB |
| lowest S21, model and transistors | 15.6 and 15.6 dB | 9.93 and 9.93 dB | 14.9 and 14.9 dB | 20.1 and 20.1 dB |
| worst noise figure, model and transistors | 3.60 and 3.60 dB | 5.92 and 5.92 dB | 3.68 and 3.68 dB | 2.29 and 2.30 dB |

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
sized from 20 mismatch samples of the same block runs at tt (`make array` on commit fbef008,
doc/array/spread.md). A unit's capacitance spreads by 26.5 aF at C_max and 3.6 aF at C_min.
The LNA's phase spreads by 1.5 degrees, the sign stage's by 2.3 degrees and the buffer's by
1.5 degrees. The block runs hang the three stages from one bias, as the channel does, and the
stage terms are drawn as one multivariate normal with their covariance over the samples. The
phase correlations drawn are +0.41 between the lna and the sign stage, +0.19 between the lna
and the buffer and +0.25 between the sign stage and the buffer, and the gain correlations
+0.03, -0.03 and -0.33. With 20 samples a coefficient within 0.44 of zero cannot be told from
chance. The two sign states share one draw, and the split between them takes a second one of
0.65 degree, because they share the transconductor and its bias.

| RMS phase error at 60 GHz, tt | least | median | greatest | common phase, standard deviation |
|---|---|---|---|---|
| model, stage terms drawn together, 400 draws | 2.41 deg | 2.53 deg | 2.72 deg | 4.14 deg |
| model, stage terms drawn alone, 400 draws | 2.40 deg | 2.53 deg | 2.73 deg | 3.15 deg |
| transistors, 20 samples | 2.38 deg | 2.53 deg | 2.95 deg | 2.43 deg |

The model's RMS phase error follows the transistors', but its common phase, which sets the
pointing error between elements, spreads by 4.1 degrees against the transistors' 2.4 degrees,
so the array prediction below is pessimistic. Drawing the stages together widens it, because
the drawn correlations are positive; the cause of the wider spread is not found.

## Four-element array

gadwall/array.py steers four elements half a wavelength apart at 60 GHz from -60 to 60
degrees. Each element takes the state nearest its required phase from the 60 GHz table and
keeps it from 57 to 64 GHz. The beam-pointing error is taken against ideal phase shifters at
the same frequency, which squint as any phase shifter does. The gain loss is the array's gain
against ideal elements of the same total power, so it counts the phase errors and gain
differences between the four elements and leaves out the state-to-state gain error (the RMS
gain error of the states) as a change of the array's gain with the steering angle. From the
model at tt with 100 draws of four elements (`make array` on commit fbef008,
doc/array/array.md):

| frequency | worst pointing error | mean pointing error | worst gain loss | mean gain loss |
|---|---|---|---|---|
| 57 GHz | 12.8 deg | 1.8 deg | 0.60 dB | 0.20 dB |
| 60 GHz | 5.6 deg | 0.90 deg | 0.30 dB | 0.10 dB |
| 64 GHz | 5.2 deg | 0.88 deg | 0.39 dB | 0.07 dB |

The tables take the pointing error as a magnitude, and the pointing plot shows it signed, as
the draw of largest magnitude and the mean over the draws at each steering angle.

![pointing error](array/pointing.png)

![gain loss](array/loss.png)

## Curves

Transistors with the extracted rload at tt, from `make plots` on commit fbef008 (the codes,
band and states benches).

![codes](plots/channel_codes.png)

![band](plots/channel_band.png)

![state errors](plots/channel_errors.png)

## Files for system work

`make touchstone` writes a four-port Touchstone file (in_p, in_n, out_p, out_n at 50 ohm, 55 to
66 GHz in 0.25 GHz steps, with a point at 60 GHz) for each of the 64 codes at the corner given
by `TOUCHSTONE_CORNER` (tt by default) into build/touchstone/CORNER, with an index of the table
states. Its bench starts each sign from its own operating point, as the channel benches do. The code table itself is tables/code_table.csv, and its state numbers, codes and
target phases are the ones every figure above uses.
