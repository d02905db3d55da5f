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
0.73 vdd from a divider with 2.7 pF of bypass, so that the gate oxide keeps the RF swing within
1.32 V.

The active chain falls by about 2.1 dB from 57 to 64 GHz at tt, because the RTPS tilts from
about -0.6 dB at its low codes to +2.5 dB at its high codes, and a falling chain centres the
channel's worst states on both sides. The lna collector is tuned through the sign stage's
290 pH base inductor behind a plain dc block, so the interstage match is a low-pass section
whose series arm is an inductor, and no small MIM cap sets a resonance that would move with
the cap corner. The chain's tilt then moves 1.8 dB from ss_hot to ff_cold.

Each stage's current is set by a replica of three Nx=1 units at the stage's own current per
unit, fed from a pMOS copy of the reference, so that replica and stage track over temperature
(3.0, 4.0 and 4.0 mA a side in the lna, the sign transconductor and the buffer). The lumped
inductors carry the DC resistance of a drawn 5 um TopMetal2 line of their length (about 1 pH/um,
1.06 ohm for 480 pH) and a resistor across them that holds Q at 15 at 60 GHz, so no stage
current rests on an inductor's loss. Each stage also has a tail inductor from its joined
emitter inductors to vss, which the differential mode does not see, and the lna and the buffer
have 2.7 pF of local decoupling each. The channel's differential gain then stands 13.9 dB or
more above its common-mode gain, and no common-mode loop closes through the supply and ground
bumps. The buffer inputs are held at 0 V DC by 400 pH to vss, which shorts the common-mode kick
that a code edge puts on the RTPS output, so the gain and phase settle within 2.3 ns of a code
edge. These figures come from the sign-off run of Results (schematic stages with the extracted
rload).

```
 rfin_p/n --> lna --> sign --> rtps --> buffer --> rfout_p/n     (every arrow AC-coupled)
 (100 ohm)   stage 1  stage 2  hybrid + 2 x rload   (100 ohm)
               ^        ^  ^              ^
 iref ---> bias --------+--+-- signdrv <-- sign    +-- code0..code4 (0 / vdd_drv)
```

Four channels and a symmetric tree of three two-way Wilkinson combiners form the four-channel
macro (circuit/macro.spice), with one 100 ohm differential output and the code, sign and
reference pins of every channel brought out. Each half of a combiner is a single-ended
Wilkinson of two quarter-wave 70.7 ohm lumped lines with the kit's rppd as its isolation
resistor (models/wilkinson.spice).

```
 rfin0 --> channel0 --+
                      +-- wilkinson --+
 rfin1 --> channel1 --+               |
                                      +-- wilkinson --> rfout_p/n (100 ohm)
 rfin2 --> channel2 --+               |
                      +-- wilkinson --+
 rfin3 --> channel3 --+
```

## Results

Every figure below comes from the whole sign-off that .ci/run ran on a clean clone of commit
e9cf345 with an empty HOME on eight cores (`signoff run signoff/channel.toml`, every bench at
every corner with the rows' own mismatch samples): the channel with the extracted rload (its
signing netlist from `make layout`) and the other blocks as schematics, on the committed
table. signoff calls such a row "met on the schematic", because some cells of the run are
schematics. The rows at each corner are nominal runs, and the RMS phase error also ran on 20
mismatch samples a corner, and S21 on 20 samples at ss_hot (row s21_mismatch, 7.14 to 8.03 dB
against 6 dB). An empty cell marks a row that runs at one corner only. The run took 10.8
minutes and 51 minutes of CPU, of which the macro bench took 1.5 to 1.7 minutes a corner. The
same .ci/run on a clean clone of commit 14de3d8, pinned to two cores, gave the same worst
figure of every row and took 29.8 minutes.
doc/datasheet.md gives the same figures with the model's, the array prediction's and the
macro's.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 60 GHz, lowest of 32 states | at least 6 dB | 13.8 dB | 7.71 dB | 13.4 dB | 18.7 dB |
| RMS phase error at 60 GHz, nominal | at most 7 deg | 2.48 deg | 4.89 deg | 3.92 deg | 4.16 deg |
| the same, 20 mismatch samples | at most 7 deg | 2.45 to 2.97 deg | 4.49 to 6.04 deg | 3.61 to 4.98 deg | 3.21 to 4.52 deg |
| RMS gain error at 60 GHz | at most 1.5 dB | 1.03 dB | 1.10 dB | 0.94 dB | 0.98 dB |
| drop below each state's peak, 57 to 64 GHz | at most 3 dB | 2.33 dB | 2.63 dB | 2.33 dB | 2.01 dB |
| differential S11, 57 to 64 GHz | at most -8 dB | -13.4 dB | -14.7 dB | -14.4 dB | -11.3 dB |
| noise figure at 60 GHz, worst state | at most 8 dB | 3.83 dB | 6.43 dB | 3.84 dB | 2.40 dB |
| power at typical | at most 60 mW | 39.7 mW | | | |
| widest gap of the 64 codes at 60 GHz | at most 11.25 deg at tt | 9.54 deg | 20.4 deg | 17.1 deg | 7.58 deg |
| lowest S21 of the 64 codes, 57 to 64 GHz | at least 0 dB | 13.7 dB | 7.36 dB | 13.2 dB | 18.6 dB |
| lowest mu, 1 to 450 GHz, both modes, supply network | at least 1 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| lowest mu, 21 to 449 GHz (21 GHz at every corner) | at least 1 | 1.057 | 1.065 | 1.062 | 1.048 |
| RMS phase error 57 to 64 GHz (stretch) | at most 9 deg | 7.16 deg | 10.6 deg | 8.83 deg | 8.88 deg |
| input P1dB at 60 GHz, lower of codes 0 and 31 (stretch) | at least -25 dBm | -20.7 dBm | | | |
| model against transistors, RMS phase error | at most 1.5 deg | 0.03 deg | 0.03 deg | 0.03 deg | 0.01 deg |
| power from settled windows | at most 48 mW at tt | 39.7 mW | | | |
| largest stage-current deviation from its design value | at most 10 % | 3.46 % | 4.52 % | 4.82 % | 3.06 % |
| differential over common-mode S21 at 60 GHz, lowest state | at least 10 dB | 18.4 dB | 13.9 dB | 17.5 dB | 22.4 dB |
| gain within 0.1 dB and phase within 1 deg after a code edge | at most 5 ns at tt | 2.34 ns | | | |
| lowest V_CE of a lower HBT, supply network | at least 0.45 V | 0.609 V | 0.545 V | 0.482 V | 0.666 V |
| macro, model against transistors on pointing error at 60 GHz | at most 0.5 deg | 0.049 deg | 0.046 deg | 0.021 deg | 0.068 deg |
| macro, combiner port return loss, 57 to 64 GHz | at least 10 dB | 16.6 dB | 16.0 dB | 15.3 dB | 17.3 dB |
| macro, combiner loss beyond the ideal 6 dB at 60 GHz | at most 1.5 dB at tt | 1.45 dB | | | |
| macro, pointing error at 60 GHz, worst of five angles | | 0.87 deg | 2.22 deg | 1.79 deg | 1.19 deg |
| macro, coherent gain at broadside, 60 GHz | | 19.7 dB | 13.8 dB | 19.3 dB | 24.4 dB |

The widest gap of the 64 codes is held to 11.25 degrees at tt only (function_tt), where the
table is made. The other corners are printed by the gap_corners row, a stretch row of the
project's own, and their gaps follow the shorter RTPS range at ss_hot and ss_cold. The lowest
mu over the whole sweep is the 1 GHz point, where the channel is an open behind its dc blocks.
Above that, the lowest mu from 21 to 449 GHz lies at 21 GHz, still on the skirt of the dc
blocks, at every corner.

The active chain (lna, sign stage and buffer with the RTPS left out, the band bench's chain
deck) falls by 2.10 dB from 57 to 64 GHz at tt, 2.90 dB at ss_hot, 2.55 dB at ss_cold and
1.06 dB at ff_cold. The lna, sign and buffer benches print each stage's own tilt with the next
stage's load, and no row reads them.

The project's own rows give these figures on the same runs. The RTPS range of the extracted
load between 50 ohm ports is 170.8, 160.6, 163.6 and 179.5 degrees at tt, ss_hot, ss_cold and
ff_cold, short of the 180 degrees of the rtps_range row, and 170.9, 160.8, 163.7 and 179.6
degrees into the buffer. Both rows are recorded as out of reach (below). The loss of the rtps
spreads over 3.53 to 4.03 dB of its codes against 5.5 dB. The peak varactor gate voltage at
-25 dBm in at ff_cold is 1.240 V against 1.32 V. The stability, kick and headroom rows run the
channel behind a supply network (benches/supply.spice): vdd and vdd_drv each through 200 pH
and 0.5 ohm, vss through 20 pH and 0.1 ohm to bench ground, which drops 15.6 to 15.9 mV. The
ring ratio after a 1 ps kick into the p input at ff_cold, with trapezoidal integration at
0.05 ps, is 7.8e-4 against 0.01, and with both inputs kicked together 2.3e-3 (the worse of codes
0 and 63, each in an ngspice run of its own). The lowest V_CE of a lower HBT is 0.482 V (sign
transconductor, ss_cold) against 0.45 V, the stage currents stay within 4.8 % of their design
values, the iref pin stays at or below 0.92 V, and the tank wiring estimate is 0.134 ohm an
arm against 0.2 ohm. The hybrid's split at 60 GHz is 0.39
degrees from the analytic coupled line, and its coupled port 0.0006 dB. The bank_weights row
holds each bit's capacitance step in the drawn bank within 0.05 of its binary weight, and
reads 0.0008 to 0.0010 at the four corners.

The model (gadwall/model.py) cascades the hybrid's coupled lines, the two loads built from the
extracted bank's runs bit by bit, and the measured two-ports of the lna, the sign stage at
each sign and the buffer, all hung from one bias as in the channel. Its noise comes from the
lna and the sign stage measured together, because the two are matched to each other and not
to 100 ohm, followed by the RTPS and the buffer in Friis. Its parameters come from the block
runs of benches/model.py at the same corner, never from the channel's results. It gives the
RMS phase error of the 32 states within 0.03 degrees of the transistors, each state within
0.25 degrees, and the worst noise figure within 0.03 dB. `make array` sizes its mismatch from
20 samples of the block runs, with the correlation of the stages that share the bias, and
predicts a four-element array: at tt the beam points within 4.1 degrees at 60 GHz and 7.5
degrees at 57 GHz over -60 to 60 degrees of steering, and loses at most 0.30 dB and 0.53 dB of
array gain against ideal elements (doc/array, `make array` on commit ca66b3e). The model's
common phase, which sets the pointing error between elements, spreads by 3.20 degrees over its
draws against 3.41 degrees over the 20 transistor samples. Before the bias was settled it
spread by 4.1 against 2.4 degrees, and the cause of that difference was not found.

The macro bench steers the four-channel macro on transistors at -60, -30, 0, 30 and 60 degrees
at every corner. It drives each antenna port in turn in an AC run and forms the beam from the
four paths to the combiner port, because ngspice's .sp analysis never returns with ten or more
ports, and builds the model from its own block runs at the same corner. The model's pointing
error agrees with the transistors' within 0.07 degrees at 60 GHz at every corner and within
0.19 degrees from 57 to 64 GHz. The combiner loses 1.45 dB beyond the ideal 6 dB, almost all of
it in its two stages of 620 um lines at 1.1 dB/mm, and its port returns at least 15.3 dB. `make
macro` steers it over every degree at tt (doc/macro, `make macro` on commit ca66b3e): the worst
pointing error of four equal channels is 2.04 degrees at 60 GHz on transistors and 2.08 in the
model. The macro bench still feeds its four channels from one ideal supply.

The RTPS range is set by how near the resonant load comes to 50 ohm, that is by the bank's
conductance and the equalizer, and not by the drawn bank's fixed capacitance. The schematic
load spans 195.3 degrees at tt with a loss swing of 7.6 dB, and the extracted one 170.8
degrees with 3.8 dB (`make loads`), 24.5 degrees less. A what-if on the model with 20 fF less
fixed capacitance a tank and the inductance searched again moved the range by -0.6 degrees at
ss_hot. `make equalizer` sweeps the equalizer from 4 to 12 ohm at every corner
(doc/equalizer.rst). 4 ohm reaches 180.2 degrees at tt and 187.1 at ff_cold but only 172.0 at
ss_hot, with a loss swing of 5.54 dB, a flatness of 2.95 dB at ff_cold and an RMS gain error
of 1.31 dB in the model. 12 ohm leaves a gap wider than 11.25 degrees at tt. The equalizer
stays at 10 ohm, chosen for flatness, rms_gain and s21 first, and the rtps_range rows are
recorded as out of reach with the records of the first layout, the low-capacitance layout,
the inductance sweep and the equalizer sweep (doc/range, doc/equalizer.rst). They stay
printed as unmet in signoff/pending.

The planted faults of tests/faults are caught in that sign-off: the quad bases tied in
signdrv (s21 at -25.6 dB at ss_hot), bit 4 of rload on bit 3's driver, drawn and in the
schematic alike so that LVS still matches (function_tt at 106.6 degrees, and bank_weights at
2.0), an unconnected unit varactor in the layout (LVS of signoff/rload.toml), and one
first-level combiner of the macro built without its isolation resistors (tree_isolation at
7.23 dB against 15 dB). The table comes from the codes bench at tt with the extracted rload
(`make table` on commit dc9eb83): RMS phase error 2.48 degrees and RMS gain error 1.03 dB at
tt.
doc/failures.rst gives each design failure with its cause and the attempts, and
signoff/pending lists every row and part that is still open.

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
| `make layout` | draws rload, extracts it and writes the netlist that signs off into build/layout, only when one of its sources is newer than that netlist |
| `make table` | remakes the code table in tables/ from the codes bench at tt with the extracted rload |
| `make loads` | prints the load loss of every code at tt for the schematic and the extracted rload |
| `make crossings` | runs the block benches at the crossings of sweeps/crossings.toml and writes doc/crossings.rst (4 minutes of CPU) |
| `make equalizer` | sweeps the equalizing resistor of rload over 4 to 12 ohm at every corner and writes doc/equalizer.rst (long: about 3 minutes on 6 cores) |
| `make picture` | redraws doc/rload_layout.png |
| `make array` | runs the model bench with 20 mismatch samples at `ARRAY_CORNER` (tt by default) and writes the mismatch spread and the array prediction into doc/array (long: about 8 minutes with 2 jobs) |
| `make plots` | runs `make channel` and draws the datasheet's curves into doc/plots |
| `make macro` | steers the four-channel macro over every degree from -60 to 60 at tt on transistors, beside the model, and writes doc/macro (long: 24 minutes of ngspice, 8.3 minutes with 3 jobs) |
| `make switching` | times the phase and gain settling after the largest RTPS step and the sign step at tt and ss_cold and writes doc/switching.rst (long: about 7 minutes of ngspice a corner) |
| `make system-plots` | draws S11, the noise figure and the phase of the 32 states from 55 to 66 GHz at tt into doc/plots |
| `make model-params` | runs the model bench at every corner and writes the model's parameters into models/params (long: about 6 minutes with 1 job) |
| `make touchstone` | writes a four-port Touchstone file of each of the 64 codes, 55 to 66 GHz in 0.25 GHz steps, at `TOUCHSTONE_CORNER` (tt by default) into build/touchstone/CORNER |
| `make example` | prints one table state of the model at 60 GHz and steers four such channels, `ARGS="CORNER STATE ANGLE_DEG"` (tt 5 30 by default) |
| `make modes` | runs the lna, the sign stage, the rtps and the buffer alone in the differential and common mode at every corner and prints them beside their cascade (sweeps/modes.toml) |

Plain `make` lists the targets and marks the long ones. `make test` took 10.8 minutes on eight
cores and 29.8 minutes on two, and uses about 52 minutes of CPU. `make channel` prints, under its table, the nominal RMS phase
error of the states bench at tt, because the rms_phase row runs on mismatch samples only.
`make array` and `make touchstone` refuse a corner that signoff/corners.toml does not name,
or an empty one, before anything runs or is emptied.

The code table, doc/crossings.rst, doc/equalizer.rst, doc/array, doc/plots, doc/macro,
doc/switching.rst, models/params and the layout picture are generated files, committed with
their generators (gadwall/table.py, gadwall/crossings.py, gadwall/equalizer.py,
gadwall/elements.py with gadwall/array.py, gadwall/plots.py and gadwall/wideband.py,
gadwall/macro.py, gadwall/switching.py, gadwall/params.py, layout/picture.py).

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
gmin stepping. In the run of the Results, 5 of the 20 mismatch samples of the states bench at
ss_hot fell back to gmin stepping for the operating points of one sign (of both signs in two
samples), and every other states run solved every code directly. The kick and kick_common
benches run each of their two codes in an ngspice process of their own, because a second
transient in one run crashed the simulator at tt. The P1dB bench holds each tone level for
8 ns, five of the longest base-feed time constants after a 500 ps ramp, and finds the 1 dB
point of codes 0 and 31 with three levels each, about 13 minutes of CPU at tt.

## Repository

| path | contents |
|---|---|
| circuit/ | one hand-written subcircuit a block: bias, lna, sign, signdrv, rload, buffer, and the levels above (rtps with its tank, channel, and the macro with its combiner tree) |
| models/ | lumped models outside the drawn core: the coupled-line hybrid, the inductors (Q of 15 at 60 GHz) and the Wilkinson combiner; the model's parameters of every corner (params/, generated) |
| benches/ | ngspice testbenches, one a bench of signoff/channel.toml; the channel's fixture (fixture.spice) and the same behind its supply network (supply.spice), both with the code drivers of code_pins.spice; warm.py, which runs the states, codes, band, noise, stability and touchstone decks with each sign started from its own solution, and the band bench's chain deck (chain.sp); the kick and kick_common benches (kick.py with its deck and includes), the P1dB command bench, the settling bench (switching.py settling), the block runs in both modes (modes.py), and the model bench (model.py) with its block decks (model_bank.sp, and model_stages.sp, whose lna, sign stage and buffer share one bias); the macro bench (macro.py with macro.sp), the combiner bench, the switching bench (switching.py with its deck) and the noise_band deck |
| layout/ | the rload layout script, the netlist it signs off with, the wiring row's bench and the picture |
| gadwall/ | measurements on scikit-rf: four-port reading, mixed mode, code table, phase and gain errors, flatness, mu, noise figure, rtps figures, the crossings table, the operating-point starts; the channel model (model.py), its mismatch draws (elements.py), the array prediction (array.py), the equalizer record (equalizer.py), the plots, the Touchstone writer and the corner check; the macro's figures and record (macro.py), the closed-form Wilkinson (wilkinson.py) and the combiner figures (combiner.py), the settling time (switching.py), the wideband curves (wideband.py), the parameter files (params.py) and the block mode figures (modes.py) |
| tables/ | the code table (generated) |
| signoff/ | the two sign-off configurations, the locked limits and corners, and the pending list |
| sweeps/ | configurations that the sign-off does not run: the crossings, the wideband curves (plots.toml), the switching bench and the block runs in both modes (modes.toml), each at its own corners |
| tests/ | unit tests of gadwall with their cases in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design failures, the crossings, the equalizer sweep, the records of the range attempts (doc/range), the array prediction, the macro's record, the switching record, the curves, the model example and the layout picture |
