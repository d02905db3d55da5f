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
`signoff run signoff/channel.toml` on commit f16a071. The hybrid and the inductors are lumped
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
| S21 at 60 GHz, lowest of 32 states | at least 6 dB | 15.0 dB | 10.2 dB | 15.1 dB | 17.9 dB |
| RMS phase error at 60 GHz | at most 7 deg | 2.50 deg | 4.91 deg | 4.05 deg | 3.43 deg |
| the same, 20 mismatch samples | at most 7 deg | 2.44 to 2.79 deg | 4.72 to 5.49 deg | 3.88 to 4.58 deg | 2.90 to 3.62 deg |
| RMS gain error at 60 GHz | at most 1.5 dB | 0.99 dB | 1.08 dB | 0.92 dB | 0.99 dB |
| drop below each state's own peak, 57 to 64 GHz | at most 3 dB | 2.94 dB | 1.44 dB | 1.73 dB | 3.91 dB, unmet |
| differential S11, 57 to 64 GHz | at most -8 dB | -14.9 dB | -13.8 dB | -15.7 dB | -12.4 dB |
| noise figure at 60 GHz, worst state | at most 8 dB | 3.82 dB | 5.94 dB | 3.74 dB | 2.61 dB |
| lowest S21 of the 64 codes, 57 to 64 GHz | at least 0 dB | 13.6 dB | 9.37 dB | 14.1 dB | 16.4 dB |
| lowest mu, 1 to 450 GHz, both modes | at least 1 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| RMS phase error 57 to 64 GHz, 60 GHz table (stretch) | at most 9 deg | 7.02 deg | 11.0 deg | 9.39 deg | 8.28 deg |
| power | at most 60 mW at tt | 54.0 mW | | | |
| widest gap of the 64 codes at 60 GHz | at most 11.25 deg at tt | 9.55 deg | | | |
| input P1dB at 60 GHz (stretch, schematic) | at least -25 dBm at tt | -18.0 dBm | | | |

S21 also holds in each of 20 mismatch samples at ss_hot (9.81 to 10.55 dB). The RTPS alone
between 50 ohm ports spans 170.8, 160.6, 163.8 and 179.5 degrees at tt, ss_hot, ss_cold and
ff_cold, short of the 180 degrees that the RTPS range rows ask, so the code table leans on the
sign stage to cover the circle. The flatness at ff_cold and the RTPS range are open items of
signoff/pending, with their attempts in doc/failures.rst.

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
| lna, sign stage at each sign, buffer | their differential S-parameters from 57 to 64 GHz and noise factor at 60 GHz, each with its own bias and the wire to the next block |
| channel | the cascade of the two-ports, and Friis for the noise figure with the RTPS at its own temperature |

Model against transistors, from the model bench of the sign-off run:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| RMS phase error, model | 2.52 deg | 4.99 deg | 4.12 deg | 3.34 deg |
| RMS phase error, transistors | 2.50 deg | 4.91 deg | 4.05 deg | 3.43 deg |
| agreement (limit 1.5 deg) | 0.02 deg | 0.08 deg | 0.07 deg | 0.09 deg |
| largest state phase difference | 0.21 deg | 0.22 deg | 0.22 deg | 0.22 deg |
| RMS gain error, model and transistors | 1.01 and 0.99 dB | 1.09 and 1.08 dB | 0.94 and 0.92 dB | 1.01 and 0.99 dB |
| lowest S21, model and transistors | 15.0 and 15.0 dB | 10.2 and 10.2 dB | 15.1 and 15.1 dB | 17.9 and 17.9 dB |
| worst noise figure, model and transistors | 3.73 and 3.82 dB | 5.98 and 5.94 dB | 3.72 and 3.74 dB | 2.47 and 2.61 dB |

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
sized from 20 mismatch samples of the same block runs at tt (`make array` on commit f16a071,
doc/array/spread.md). A unit's capacitance spreads by 26.5 aF at C_max and 3.6 aF at C_min.
The LNA's phase spreads by 2.8 degrees, the sign stage's by 2.2 degrees and the buffer's by
1.1 degrees. The two sign states share one draw, and the split between them takes a second
one of 1.0 degree, because they share the transconductor and its bias. Over 400 draws the
model's RMS phase error at tt spans 2.46 to 2.89 degrees, with a median of 2.55 degrees. The
20 transistor samples of the sign-off span 2.44 to 2.79 degrees, with a median of 2.56
degrees.

## Four-element array

gadwall/array.py steers four elements half a wavelength apart at 60 GHz from -60 to 60
degrees. Each element takes the state nearest its required phase from the 60 GHz table and
keeps it from 57 to 64 GHz. The beam-pointing error is taken against ideal phase shifters at
the same frequency, which squint as any phase shifter does, and the gain loss is the array's
SNR gain against ideal elements. From the model at tt with 100 draws of four elements
(`make array` on commit f16a071, doc/array/array.md):

| frequency | worst pointing error | mean pointing error | worst gain loss | mean gain loss |
|---|---|---|---|---|
| 57 GHz | 8.5 deg | 1.6 deg | 0.56 dB | 0.20 dB |
| 60 GHz | 4.2 deg | 0.74 deg | 0.28 dB | 0.09 dB |
| 64 GHz | 4.5 deg | 0.93 deg | 0.40 dB | 0.09 dB |

The 11.25-degree states alone, with no phase or gain error, give at most 1.0 degree of
pointing error and 0.02 dB of loss at 60 GHz in the same calculation. The rest comes from each
element's own phase offset, 3.7 degrees RMS from the mismatch of its three stages (no trim is
applied), and from the states' phase errors, which grow towards the band edges.

![pointing error](array/pointing.png)

![gain loss](array/loss.png)

## Curves

Transistors with the extracted rload at tt, from `make plots` on commit f16a071 (the codes,
band and states benches).

![codes](plots/channel_codes.png)

![band](plots/channel_band.png)

![state errors](plots/channel_errors.png)

## Files for system work

`make touchstone` writes a four-port Touchstone file (in_p, in_n, out_p, out_n at 50 ohm, 1 to
453 GHz) for each of the 64 codes at tt into build/touchstone, with an index of the table
states. The code table itself is tables/code_table.csv, and its state numbers, codes and
target phases are the ones every figure above uses.
