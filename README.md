# gadwall-phaser

gadwall-phaser is the per-antenna receive slice of a four-element 60 GHz phased array on IHP
SG13G2. A two-stage differential HBT LNA amplifies the antenna signal, and its second stage
commutates the output current for 0 or 180 degrees. A differential reflection-type phase
shifter (RTPS) then adds 0 to about 190 degrees, and a cascode buffer drives the 100 ohm
differential port of the array combiner. Five code bits and a sign bit select 64 codes, and a
fixed table picks the 32 codes nearest to 32 states spaced 11.25 degrees apart.

The RTPS loads are the distinctive part. Each load is a 5-bit binary-weighted bank of
sg13_lv_nmos varactors, and every bit has its own inverter that drives its varactors rail to
rail, so each varactor sits at a flat end of its C-V curve. The phase then does not move with
noise or drift on the control lines.

```
 rfin_p/n --> lna --> sign --> rtps --> buffer --> rfout_p/n     (every arrow AC-coupled)
 (100 ohm)   stage 1  stage 2  hybrid + 2 x rload   (100 ohm)
               ^        ^  ^              ^
 iref ---> bias --------+--+-- signdrv <-- sign    +-- code0..code4 (0 / vdd_drv)
```

## Results at typical

Every figure below comes from the schematic, simulated by `signoff run signoff/channel.toml`
(no block is drawn yet). The tt column is the typical corner without mismatch, and the last
column is the worst corner of tt, ss_hot, ss_cold and ff_cold. RMS phase error includes 20
fixed-seed mismatch samples at each corner.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| S21 at 60 GHz, lowest of 32 states | at least 6 dB | 15.3 dB | 7.8 dB (ss_hot) | met |
| RMS phase error at 60 GHz, with mismatch | at most 7 deg | 1.9 to 2.1 deg | 4.2 deg (ss_hot) | met |
| RMS gain error at 60 GHz | at most 1.5 dB | 1.79 dB | 2.11 dB (ss_hot) | unmet |
| drop below each state's peak, 57 to 64 GHz | at most 3 dB | 2.92 dB | 5.44 dB (ss_hot) | unmet |
| differential S11, 57 to 64 GHz | at most -8 dB | -17.4 dB | -13.5 dB (ff_cold) | met |
| noise figure at 60 GHz, worst state | at most 8 dB | 3.6 dB | 6.4 dB (ss_hot) | met |
| power | at most 60 mW | 39.7 mW | tt only | met |
| widest gap of the 64 codes at 60 GHz | at most 11.25 deg | 9.8 deg | tt only | met |
| lowest S21 of the 64 codes, 57 to 64 GHz | at least 0 dB | 14.4 dB | 6.5 dB (ss_hot) | met |
| lowest mu, 1 to 450 GHz, both modes | at least 1 | 1.0001 | 1.0001 | met |
| RMS phase error 57 to 64 GHz (stretch) | at most 9 deg | 7.7 deg | 9.7 deg (ss_hot) | unmet |
| input P1dB at 60 GHz (stretch) | at least -25 dBm | -21.9 dBm | tt only | met |
| model against transistors | at most 1.5 deg | | | not built |

The project's own rows in signoff/channel.toml are met at every corner. The lowest V_CE of a
lower HBT is 0.48 V (sign transconductor, ss_cold) against 0.45 V. The RTPS range is at least
184 degrees (ss_cold) against 180 degrees, the iref pin stays at or below 0.84 V, and the
ringing ratio after an input kick at ff_cold is 1.8e-8. The hybrid and rtps benches are not
used by any row, so signoff does not run them. They run by hand with
`signoff sim signoff/channel.toml hybrid` (or rtps).

The lowest mu lies at 1 GHz, where the coupling caps leave the channel close to an open at
both ports. From 200 to 451 GHz mu stays at 1.17 or more at every corner (1.175 at ff_cold), from the
stability runs of the same sign-off.

The RTPS limits two rows. The sg13_lv_nmos varactors of the kit's RF model have a Q of only 3
to 7 at 60 GHz, so the RTPS loss ranges from about 3.7 dB to 11 dB over the codes and the gain
error and flatness rows are not met. doc/failures.rst gives the cause, and signoff/pending
lists every row and part that is still open.

## Commands

The main job runs the channel at typical over the 64 codes and prints its results table:

    make channel

The tests (the measurement package's unit tests, then the whole sign-off at every corner with
its mismatch samples) run with:

    make test

`make table` remakes the code table in tables/ from the codes bench at typical. The table is a
generated file and is committed with its generator (gadwall/table.py).

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages
of requirements.txt (scikit-rf for the S-parameters), and `signoff`, the sign-off command of
this machine. `signoff run signoff/channel.toml` runs every bench at the corners of
signoff/corners.toml and holds each figure to the rows of signoff/channel.limits.toml. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending, which .ci/run prints.

## Repository

| path | contents |
|---|---|
| circuit/ | one hand-written subcircuit a block: bias, lna, sign, signdrv, rload, buffer, and the levels above (rtps, channel) |
| models/ | lumped models outside the drawn core: the coupled-line hybrid and the inductors (Q of 15 at 60 GHz) |
| benches/ | ngspice testbenches, one a bench of signoff/channel.toml, and the P1dB command bench |
| gadwall/ | measurements on scikit-rf: four-port reading, mixed mode, code table, phase and gain errors, flatness, mu, noise figure |
| tables/ | the code table (generated) |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| tests/ | unit tests of gadwall, with their cases in tests/cases/ |
| doc/ | the design review and the design failures |
