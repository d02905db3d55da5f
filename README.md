# gadwall-phaser

gadwall-phaser is the per-antenna receive slice of a four-element 60 GHz phased array on IHP
SG13G2. A two-stage differential HBT LNA amplifies the antenna signal, and its second stage
commutates the output current for 0 or 180 degrees. A differential reflection-type phase
shifter (RTPS) then adds 0 to about 170 degrees, and a cascode buffer drives the 100 ohm
differential port of the array combiner. Five code bits and a sign bit select 64 codes, and a
fixed table picks one code for each of 32 states spaced 11.25 degrees apart.

The RTPS loads are the distinctive part. Each load is a 5-bit binary-weighted bank of
sg13_lv_nmos varactors, and every bit has its own inverter that drives its varactors rail to
rail, so each varactor sits at a flat end of its C-V curve. The phase then does not move with
noise or drift on the control lines. A 10 ohm rppd between each hybrid port and its tank
(the shunt inductor and the bank) evens out the load loss over the codes, and the gate bias is
0.73 vdd from a divider, so that the gate oxide keeps the RF swing within 1.32 V.

```
 rfin_p/n --> lna --> sign --> rtps --> buffer --> rfout_p/n     (every arrow AC-coupled)
 (100 ohm)   stage 1  stage 2  hybrid + 2 x rload   (100 ohm)
               ^        ^  ^              ^
 iref ---> bias --------+--+-- signdrv <-- sign    +-- code0..code4 (0 / vdd_drv)
```

## Results

Every figure below comes from `signoff run signoff/channel.toml` and `signoff run
signoff/rload.toml` on commit f16a071, run with six cores: the channel with the extracted
rload (its signing netlist from `make layout`) and the other blocks as schematics, on the
committed table. The channel rows give the same figures as the whole sign-off that .ci/run ran
on a clean clone of commit a5e48c6, whose circuits are the same. The rows at each corner are
nominal runs; the RMS phase error also ran on 20 mismatch samples a corner, and S21 on 20
mismatch samples at ss_hot (row s21_mismatch, 9.81 to 10.55 dB against 6 dB). An empty cell
marks a row that the sign-off runs at tt only. doc/datasheet.md gives the same figures with
the model's and the array prediction's.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 60 GHz, lowest of 32 states | at least 6 dB | 15.0 dB | 10.2 dB | 15.1 dB | 17.9 dB |
| RMS phase error at 60 GHz | at most 7 deg | 2.50 deg | 4.91 deg | 4.05 deg | 3.43 deg |
| the same, 20 mismatch samples | at most 7 deg | 2.44 to 2.79 deg | 4.72 to 5.49 deg | 3.88 to 4.58 deg | 2.90 to 3.62 deg |
| RMS gain error at 60 GHz | at most 1.5 dB | 0.99 dB | 1.08 dB | 0.92 dB | 0.99 dB |
| drop below each state's peak, 57 to 64 GHz | at most 3 dB | 2.94 dB | 1.44 dB | 1.73 dB | 3.91 dB (unmet) |
| differential S11, 57 to 64 GHz | at most -8 dB | -14.9 dB | -13.8 dB | -15.7 dB | -12.4 dB |
| noise figure at 60 GHz, worst state | at most 8 dB | 3.82 dB | 5.94 dB | 3.74 dB | 2.61 dB |
| power at typical | at most 60 mW | 54.0 mW | | | |
| widest gap of the 64 codes at 60 GHz | at most 11.25 deg | 9.55 deg | | | |
| lowest S21 of the 64 codes, 57 to 64 GHz | at least 0 dB | 13.6 dB | 9.37 dB | 14.1 dB | 16.4 dB |
| lowest mu, 1 to 450 GHz, both modes | at least 1 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| RMS phase error 57 to 64 GHz (stretch) | at most 9 deg | 7.02 deg | 11.0 deg | 9.39 deg | 8.28 deg |
| input P1dB at 60 GHz (stretch) | at least -25 dBm | -18.0 dBm | | | |
| model against transistors, RMS phase error | at most 1.5 deg | 0.02 deg | 0.08 deg | 0.07 deg | 0.09 deg |

The project's own rows give these figures on the same runs. The RTPS range of the extracted
load between 50 ohm ports is 170.8, 160.6, 163.8 and 179.5 degrees at tt, ss_hot, ss_cold and
ff_cold (signoff run signoff/rload.toml), short of the 180 degrees of the rtps_range row, and
171.0 degrees into the buffer at tt. The loss of the rtps spreads over 3.7 dB of its codes at
tt against 5.5 dB. The peak varactor gate voltage at -25 dBm in at ff_cold is 1.274 V
against 1.32 V, and the ringing ratio after an input kick at ff_cold is 2.9e-8. The lowest
V_CE of a lower HBT is 0.480 V (sign transconductor, ss_cold) against 0.45 V, the reference
npn keeps 0.585 V at ss_hot, the iref pin stays at or below 0.92 V, and the tank wiring
estimate is 0.134 ohm an arm against 0.2 ohm. The hybrid's split at 60 GHz is 0.39 degrees
from the analytic coupled line, and its coupled port 0.0006 dB. The bank_weights row holds
each bit's capacitance step in the drawn bank within 0.05 of its binary weight, and reads
0.0008 to 0.0010 at the four corners.

The model (gadwall/model.py) cascades the hybrid's coupled lines, the two loads built from the
extracted bank's runs bit by bit, and the measured two-ports of the lna, the sign stage at
each sign and the buffer, with Friis for the noise. Its parameters come from the block runs
of benches/model.py at the same corner, never from the channel's results. It gives the RMS
phase error of the 32 states within 0.09 degrees of the transistors, each state within 0.22
degrees, and the worst noise figure within 0.14 dB. `make array` sizes its mismatch from 20
samples of the block runs and predicts a four-element array from it: at tt the beam points
within 4.2 degrees at 60 GHz and 8.5 degrees at 57 GHz over -60 to 60 degrees of steering, and
loses at most 0.28 dB and 0.56 dB of array gain against ideal elements (doc/array, made on
commit f16a071).

signoff run signoff/rload.toml gives SIGNOFF OPEN: DRC, LVS, the extraction and the wiring
row pass, and the rtps_range row stands in signoff/pending. The planted faults of
tests/faults are caught: the quad bases tied in signdrv (s21 at -25.1 dB at ss_hot), bit 4 of
rload on bit 3's driver, drawn and in the schematic alike so that LVS still matches
(function_tt at 107.6 degrees, and bank_weights at 2.0), and an unconnected unit varactor in
the layout (LVS of signoff/rload.toml). The table comes from the codes
bench at tt with the extracted rload (`make table`): RMS phase error 2.50 degrees and RMS gain
error 0.99 dB at tt.

The RTPS limits the range. The drawn bank adds about 35 fF a half, and the kit's post-layout
varactor card drops the fringe that the schematic card adds, so the extracted range is about
18 degrees short of the schematic's at 48 pH, and no inductance restores it. The table
absorbs the shortfall at tt, and the nominal RMS phase error at the other corners stays within
the specification's 7 degrees. The flatness row is missed at ff_cold (3.91 dB), where the
active chain's gain rises towards 64 GHz while the RTPS still drops about 2.5 dB by itself.
doc/failures.rst gives each cause and the attempts, and signoff/pending lists every row and
part that is still open.


## Layout

rload is the drawn core, and both loads of the RTPS are this one cell (63.0 x 22.4 um).
layout/rload.py places the kit's device generators in Magic and writes build/layout/rload.gds.

![rload layout](doc/rload_layout.png)

Each arm holds its own row of 62 varactor fingers. Row p lies above the centre line and row n
is its mirror image below it. Within a row every bit is split into two equal segments placed
symmetrically about the vertical centre line, with bit 4 outermost and bit 0 in the middle,
and two dummy fingers tied to vss close each row end. Each finger is contacted at its outer
end, so the tank metal stays on the outer side: a metal1 to metal5 via wall under a TopMetal1
strap, fed at its middle. The control diffusions are collected on the inner side, and the
control bar of every segment drops on metal2 to the centre line, where it meets the mirrored
segment of the other arm, so the RF current of one arm closes into the other through a short
column. The inverters sit at the left end and the equalizing resistors along the straps.

Extracted, each tank node has 19 fF to vss, 1.8 fF to the other arm and 5.5 fF to the control
nodes, and each rf pin 6.9 fF to vss, about 35 fF a half in the differential mode. The
extraction is capacitance only, so the tank wiring resistance is estimated from the drawn
geometry (0.134 ohm an arm: via walls, strap, stubs and the one-ended gate contact) and
layout/tank.py writes it into the netlist that signs off as the kit's Rparasitic element,
together with rfmode=1 on every varactor. The tank_wire row of signoff/rload.toml holds the
estimate to 0.2 ohm.

## Commands

The main job runs the channel at typical over the 64 codes and prints its results table:

    make channel

The tests (the measurement package's unit tests, the layout, then the whole sign-off of
signoff/rload.toml and signoff/channel.toml at every corner with the mismatch samples) run
with:

    make test

Both make the Python environment in .venv from requirements.txt first. Other targets:

| target | what it does |
|---|---|
| `make layout` | draws rload, extracts it and writes the netlist that signs off into build/layout |
| `make table` | remakes the code table in tables/ from the codes bench at tt with the extracted rload |
| `make loads` | prints the load loss of every code at tt for the schematic and the extracted rload |
| `make crossings` | runs the block benches at the crossings of sweeps/crossings.toml and writes doc/crossings.rst |
| `make picture` | redraws doc/rload_layout.png |
| `make array` | runs the model bench at tt with 20 mismatch samples and writes the mismatch spread and the array prediction into doc/array |
| `make plots` | runs `make channel` and draws the datasheet's curves into doc/plots |
| `make touchstone` | writes a Touchstone file of each of the 64 codes at tt into build/touchstone |

The code table, doc/crossings.rst, doc/array, doc/plots and the layout picture are generated
files, committed with their generators (gadwall/table.py, gadwall/crossings.py,
gadwall/elements.py with gadwall/array.py, gadwall/plots.py, layout/picture.py).

## Tools

The project needs ngspice 45, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`,
a Python with the klayout module in `$PYTHON_EXE` for the layout, Python 3 with venv for the
packages of requirements.txt (scikit-rf for the S-parameters), and `signoff`, the sign-off
command of this machine. `signoff run signoff/channel.toml` runs every bench at the corners of
signoff/corners.toml and holds each figure to the rows of signoff/channel.limits.toml and the
project's own rows. `signoff run signoff/rload.toml` checks the drawn load alone: DRC, LVS,
the extraction and its rows. The last line of each run is the verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending,
which .ci/run prints.

Two things keep the sign-off short. The signing netlist of rload writes the parallel rfmode=1
varactors of each bit and arm as one instance with m set to their count (124 units as 15
instances), which takes the channel from 12,107 unknowns to 2,733 with the same rload figures.
The channel cannot be solved by direct Newton from the simulator's own start at ss_hot,
ss_cold, ff_cold or any sign=1 code, so benches/warm.py solves codes 0 and 63 once by gmin
stepping, writes their operating points as .nodeset lines on the pins, the nets of the active
blocks and the HBT thermal nodes, and starts every code of that sign from them, with the KLU
solver except in the noise bench. Each bench log says how many operating points fell back to
gmin stepping. In the sign-off of commit a5e48c6, 5 of the 20 mismatch samples of
the states bench at ss_hot fell back to gmin stepping for the operating points of one sign (of
both signs in one sample), and every other run solved every code directly. That sign-off took
12 minutes on two cores.

## Repository

| path | contents |
|---|---|
| circuit/ | one hand-written subcircuit a block: bias, lna, sign, signdrv, rload, buffer, and the levels above (rtps with its tank, channel) |
| models/ | lumped models outside the drawn core: the coupled-line hybrid and the inductors (Q of 15 at 60 GHz) |
| benches/ | ngspice testbenches, one a bench of signoff/channel.toml, the P1dB command bench, warm.py, which runs the states, codes, band, noise and stability decks with each sign started from its own solution, and the model bench (model.py) with its block decks (model_bank.sp, model_stages.sp, model_sign.sp) |
| layout/ | the rload layout script, the netlist it signs off with, the wiring row's bench and the picture |
| gadwall/ | measurements on scikit-rf: four-port reading, mixed mode, code table, phase and gain errors, flatness, mu, noise figure, rtps figures, the crossings table, the operating-point starts; the channel model (model.py), its mismatch draws (elements.py), the array prediction (array.py), the plots and the Touchstone writer |
| tables/ | the code table (generated) |
| signoff/ | the two sign-off configurations, the locked limits and corners, and the pending list |
| sweeps/ | the configuration of the crossing runs, which the sign-off does not run |
| tests/ | unit tests of gadwall with their cases in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design failures, the crossings, the array prediction, the curves and the layout picture |
