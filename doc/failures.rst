Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and its fix.
Figures are from the schematic at tt unless a corner is named.

Varactor Q far below the budget
  Cause: the RF card of sg13_lv_nmos (rfmode=1) adds 40 ohm of gate resistance per instance,
  NQS and bulk resistance. A source-drain-tied unit at L = 0.3 um measures a Q of 3.2 at C_max
  and 6.7 at C_min at 60 GHz, against the 10 to 15 of the budget. The load conductance at
  resonance is then 0.6 to 1.0 of the port admittance, so the RTPS loses 4 to 11 dB and its
  loss swings with the code.
  Fix: none inside the topology. Longer and shorter units, more fingers and a series inductor
  in front of each load were tried and did no better. The rows that this limits (rms_gain, and
  flatness at the corners) stand in signoff/pending with their figures.

Series arm resistor nulls the load
  Cause: at C_max the bank reactance is only 12 to 18 ohm, so the planned 10 ohm of rsil
  nearly matches the load to 50 ohm at resonance and some codes drop to -20 to -48 dB.
  Fix: the rsil is a wide, short strap of about 0.6 ohm. It no longer equalizes the loss.

Phase step at resonance too coarse for the code table
  Cause: the load conductance steepens the reflection phase near resonance. With a 1.4 um unit
  and 65 pH the step there was 15.4 degrees, so the 64 codes left a gap wider than 11.25 degrees
  (function_tt).
  Fix: a 0.75 um unit and 74 pH per half. The largest RTPS step is 9.8 degrees and the range
  188 degrees, and the widest gap of the channel's 64 codes is 9.8 degrees.

Hybrid model drew supply current
  Cause: the shunt loss conductances of the lumped coupled lines sat between the biased ports
  and ground, so the model drew 1.7 mA from vdd_drv through the inductor centre taps.
  Fix: each shunt conductance sits behind 1 pF inside the model.

Singular operating point between two coupling caps
  Cause: the node between one block's output cap and the next block's input cap has no DC
  path, and the operating point failed with a singular matrix.
  Fix: a 20k rppd to vss at each lna output, each rtps input and each buffer input.

Inductor model missing from a cell
  Cause: a cell's schematic must define every subcircuit it uses, and an include in the
  configuration does not count.
  Fix: every cell that uses an inductor includes models/inductor.spice itself. Decks that
  include it again get a harmless redefinition warning.

LNA and buffer current low against the replica
  Cause: the RF devices run at a lower V_CE and a cooler junction than their replicas, so the
  Nx=6 LNA pair ran at 2.6 mA with a 5x pMOS copy.
  Fix: the lna and buffer replicas take 5.75x and 6x copies (0.53 and 0.55 mA).

Sign transconductor current low
  Cause: the lumped inductor keeps its 60 GHz series resistance at DC, so the 42 pH emitter
  inductor (about 1 ohm) degenerates the pair by a few mV that the replica does not see.
  Fix: Nx=10 with a 24k/10 base feed gives 4.1 mA at tt.

Sign output unmatched
  Cause: the quad collector is a current source, so an inductor-only load leaves S22 near
  -2 dB.
  Fix: a 270 ohm shunt at each collector and an L-match (125 pH shunt, 31 fF series).

Off cascode in signdrv near the lv limit
  Cause: with no current the off cascode's V_BE collapses and its emitter, the drain of the off
  lv pair device, rose to 1.25 V at ss_hot.
  Fix: a 4 uA keep-alive sink on each pair drain holds it at 0.66 to 0.82 V at every corner.

Transconductor headroom at ss_cold
  Cause: the quad base current dropped 47 mV across the 2.3k quad base resistor, leaving the
  transconductor 0.46 V of V_CE.
  Fix: a 0.4 mA tail and 1.2k resistors give the same split with half the drop, and 0.48 V.

LNA loaded Q against gain
  Cause: a 380 ohm collector shunt gave 11.0 dB but a loaded Q of 2.04.
  Fix: 340 ohm holds Q at 1.97 for 10.6 dB into the sign stage.

Transient operating point taken silently
  Cause: ngspice 45 falls back to a transient operating point when Newton, gmin and source
  stepping fail, and the later .sp and .noise runs write complete results.
  Fix: every bench calls ``optran 1 1 1 0 1u 0``, which removes the fallback, and
  ``gadwall.post`` fails a run whose log shows it.

Equalizer inside the tank
  Cause: the series rsil sat between the hybrid port and the varactors, with the shunt
  inductor on the hybrid side of it, so at 10 ohm it nulled the load at resonance and at
  0.6 ohm it equalized nothing. The loss swung from 3.7 to 11 dB over the codes.
  Fix: rload has tank ports. A 10 ohm rppd lies between each hybrid port and the whole tank
  (inductor and bank), and the unit is 0.75/0.18 um, chosen on F rather than on its
  capacitance ratio. The loss of the rtps between 50 ohm ports now runs from 6.1 to 10.8 dB at
  ss_hot (4.7 dB of swing, against 8.5 dB before).

Wiring capacitance before the equalizer
  Cause: the 5 fF wire estimate on the hybrid side of the equalizing resistor took 4.5 degrees
  of range that a run without it had shown (184 against 188.6 degrees at tt with 50 pH).
  Fix: 48 pH per half, which gave 188.6 degrees at tt and 181.3 degrees at ss_hot with the
  schematic's estimates.

Joint code table and the phase-only one
  Cause: with a range over 180 degrees a phase-only table picks low-loss end codes beside
  resonance codes that are 4 to 5 dB lossier, which costs RMS gain error.
  Fix: the table takes the lowest RMS gain error that keeps the RMS phase error at tt within
  2.5 degrees. On the RTPS alone it gave 1.0 to 1.1 dB at tt, ss_hot and ff_cold.

Drawn bank capacitance
  Cause: the first layout interleaved the p and n fingers and ran both arms' straps side by
  side, so each tank node had 32 fF to vss, 47 fF to the other arm and 27 fF to the control
  nodes. In the differential mode that is about 160 fF a half against the schematic's 15 fF,
  and the extracted rtps range fell to 39 degrees at 48 pH.
  Fix: each arm sits in a row of its own, the two rows mirrored about the centre line, with
  the tank straps on the outer sides and the control wiring on the inner side. Extracted, a
  tank node has 19 fF to vss, 1.8 fF to the other arm and 5.5 fF to the control nodes, about
  35 fF a half with the rf side. The range at 48 pH is 170.8 degrees at tt and 160.6 degrees
  at ss_hot. About 3.4 degrees of the loss against the schematic is the kit's post-layout
  device flag (pre_layout=0), which drops the fringe that the schematic card adds.

Extracted range over the inductance
  Cause: with the drawn bank the range peaks near 48 pH and falls on either side (150.9,
  166.7, 170.8, 168.8 and 163.2 degrees at tt for 40, 44, 48, 52 and 56 pH), so no inductor
  restores 180 degrees. More units per bit would raise the range but also the phase step at
  resonance, which the 11.25 degree gap of the 64 codes does not allow.
  Fix: none yet. The rtps_range rows stand in signoff/pending with their figures.

Latch-up distance in the split rows
  Cause: once the rows were split, the middle of each row lay more than 20 um from a pSD tie
  (LU.b, four places).
  Fix: a substrate tie along the centre line under the vss metal1.

Driver outputs open
  Cause: with the control buses moved between the rows, the metal2 riser of each driver
  stopped at the bus below the pMOS drain, and LVS found the control nets split.
  Fix: the riser runs up to the pMOS drain.

Design rule faults of the first layout
  Cause: the tap row of the drivers sat 0.22 um from the pMOS (pSD.e, Gat.d, Cnt.g1), the
  generator's pad on an unused gate contact was 0.042 um2 (M1.d), single-cut pads of 0.3 um
  broke M2.d and M3.d, and the two straps of a row were 1.60 um apart (TM1.b).
  Fix: the tap row moved 0.5 um away, the pads grew to 0.40 x 0.235 um and 0.4 um, and the
  straps are 1.70 um apart.

Kit Rparasitic in the extracted netlist
  Cause: signoff's pex check does not know the kit's Rparasitic subcircuit and cannot read its
  value expression (R=r*res_rpara).
  Fix: layout/tank.py writes the element that the subcircuit holds, a resistor of the
  estimate with tc1=0.00353. res_rpara is 1 at every corner of the kit, so it is the same.

Schematic wire loads and LVS
  Cause: the cparasitic wire estimates in rload are ideal elements, which LVS refuses.
  Fix: they left the schematic once rload was drawn, and the channel uses the extraction.

Stage currents spread with mismatch
  Cause: the kit draws a 10 % area mismatch for each npn13G2 instance whatever its Nx, so
  the single Nx=6 and Nx=10 input devices, the Nx=1 replicas and the undegenerated reference
  each added 10 %, and the stage currents moved -39 to +31 % over 20 samples at tt.
  Fix: the current-setting devices are Nx=1 units (six in the lna, ten in the sign stage and
  the buffer), each replica is six units with a 24k/6 base feed, and the reference is eight
  units with about 9.6k in each emitter. The spread is -10 to +11 % at tt and -8 to +9 % at
  ss_hot over the same 20 samples, from a DC deck of the bias and the three stages.

Reference npn saturated at ss_hot
  Cause: the w/l = 4 pMOS diode of the reference needed 1.24 V of V_SG at 100 uA, which left
  its npn 0.20 V of V_CE at ss_hot.
  Fix: w/l = 24, and the copies scale in width. The reference V_CE is 0.585 V at ss_hot.

Direct Newton fails at the operating point
  Cause: three things, found with scratch decks. At tt with sign=1 the signdrv cascodes start
  off, and drain_p, drain_n and tail sit near 0 V under the MOS stack. At 70 C and above a
  lone npn13G2 with the kit's self-heating fails direct Newton whatever its bias, because its
  thermal node is damped only about 100 K an iteration and the model's temperature terms give
  NaN below absolute zero. lv nMOS on current-driven nodes have no limiting.
  Fix: none in the circuit. Resistive keep-alives, a resistor tail, a 5k cascode base
  resistor, 200 ohm cascode emitter resistors, Nx=2 cascodes, both steering gates driven from
  inverters, grounded-source switches and a 24k sign base feed were each tried, and none
  converged directly at every corner. A start for Newton from .nodeset lines with every node
  of the channel outside the rtps set to the mean of its two sign states was tried as well:
  values from tt sent ss_hot, ss_cold and ff_cold into gmin stepping that took longer than
  from the simulator's own start, and at tt one mismatch sample gave NaN and another left the
  reference current oscillating between iterations, so it was dropped.
  The fix is in the benches, not the circuit: each sign starts from its own solution. A cold
  deck solves codes 0 and 63 by gmin stepping, and every code of that sign is then started
  from .nodeset lines on the pins, the nets of the active blocks and the HBT thermal nodes.
  Direct Newton then converges in about 20 iterations a code at all four corners, mismatch
  samples included. In one ss_hot mismatch sample of the three read, the 16 sign=1 codes fell
  back to gmin stepping and gave the same results. In the whole sign-off of commit a5e48c6,
  5 of the 20 ss_hot mismatch samples of the states bench fell back for one sign (for both in
  one sample); every other run of the channel benches solved every code directly. The
  circuit itself still needs gmin stepping from the simulator's own start, and
  signoff/pending says so.
  The cost of .nodeset grows with its lines: with the merged varactors an iteration took 18 ms
  with 782 lines, 8.2 ms with 337 and 5.2 ms with 163, against 0.7 ms in gmin stepping. The
  lines are therefore kept to the pins, the active nets and the thermal nodes; without the
  thermal nodes every code fell back to gmin stepping.

Flatness of the active stages
  Cause: the tuned loads of the lna, sign stage and buffer resonate near 59 GHz at tt and
  near 55 GHz at ss, because cap_cmim and cparasitic move 10 % over the corners and the
  slow HBTs add junction capacitance while the lumped inductors do not move. Any slope that
  cancels the fall of one stage therefore moves with the corner. The first cut's chain
  (lna, sign and buffer into matched ports) varied by 1.7 dB at tt and 3.9 dB at ss_hot over
  57 to 64 GHz.
  Attempt 1: a least-squares fit of 13 values (the inductors, shunt resistors and series caps
  of the three stages) at all four corners gave a spread of 0.35, 1.15, 0.73 and 0.74 dB at
  tt, ss_hot, ss_cold and ff_cold, but took 3.2 dB of gain at ss_hot, left the sign output at
  -5.2 dB of S22 and the lna input at -9.8 dB at ff_cold. Rejected.
  Attempt 2: 15 values with a gain floor of 19.2 dB at ss_hot, fitted at ss_hot and ff_cold,
  gave 0.74, 0.82, 0.45 and 1.29 dB, with 23.6 dB at tt and 19.1 dB at ss_hot.
  Attempt 3: the tilt of attempt 2 balanced between ss_hot and ff_cold by the lna load
  (136 to 146 pH), the sign load, the buffer load, the sign base inductor and the sign
  output cap. Every change that lowered one corner raised the other, and the best kept is
  0.60, 1.17, 0.72 and 1.23 dB (lna load 141 pH), 1.0 dB of gain below the first cut at
  ss_hot.
  Fix: the chain was kept as attempt 3 left it, and the flatness row stayed open at 3.91 dB
  at ff_cold. The later fix is under Flatness with a falling chain.

Gain traded away by the first fit
  Cause: the first least-squares fit had no gain floor and gave up 3.2 dB at ss_hot.
  Fix: a floor on the chain gain at ss_hot in the later fits.

Sign-off time
  Cause: with 248 varactors on the kit's RF card and 96 HBT units the channel's operating
  point costs about 25 ms an iteration, and gmin stepping takes about 630 iterations at ss_hot
  (100 of them the failed direct attempt). A states run took 2 minutes at tt and 6 minutes at
  ss_hot on an idle core, and from the first states runs of a sign-off on 8 cores the whole
  sign-off with its 80 mismatch samples was estimated at over 100 minutes. The kit's sparse solver KLU was 2.7 times faster an iteration but needed 3.5 times
  as many gmin steps, and .option bypass saved nothing.
  Fix: the channel benches send every code that direct Newton cannot solve straight to
  dynamic gmin stepping, which saves the 100 iterations of the failed attempt; finer gmin
  steps (a factor of 3) failed over to true gmin stepping at ss_cold and ff_cold, so the
  default factor of 10 stays. The stability sweep runs in 4 GHz steps from 1 to 453 GHz, and
  the P1dB bench takes seven levels of 20 cycles. With these alone the last sign-off took
  101 minutes in CI.
  Then the signing netlist of the loads writes the parallel rfmode=1 varactors of each bit and
  arm as one instance with m set to their count (124 units become 15 instances, the channel's
  unknowns fall from 12,107 to 2,733, and the rload figures are identical), and the channel
  benches start each sign from its own solution (above) with the KLU solver. Timed one bench
  at one corner on an idle core: states at ss_hot 116 s to about 10 s, codes 97 to 22 s,
  stability 114 to 29 s, and rload at tt 52 to 4.5 s. The noise bench keeps the default
  sparse solver, because the simulator does not support KLU for .noise.
  The whole sign-off then took 12 minutes in .ci/run on two cores.

Model loads from the lone unit varactor
  Cause: the first model built each load as the lone schematic unit's on and off admittance
  times an effective count of units per bit, fitted to each bit's capacitance in the
  extracted bank. The schematic unit's card keeps the fringe of pre_layout=1, and its
  conductance step is 29 % above the drawn bank's (a Q of the step of 3.6 against 4.6), so
  the model's load lost up to 1.3 dB more than the extracted one near resonance and its phase
  ran up to 4 degrees ahead. At tt the states differed from the transistors by up to
  2.4 degrees and the lowest S21 by 1.3 dB.
  Fix: each bit's admittance step, conductance and capacitance together, comes from the
  extracted bank's own run with that bit alone, and the lone unit sizes only the mismatch
  draws. The states then agree within 0.22 degrees at every corner, and the sum of the five
  bit steps matches the run with every bit set within 0.1 dB and 0.02 degrees.

Ten ports stop the simulator's .sp analysis
  Cause: ngspice 45 never returns from .sp with ten or more ports, even on ten resistors.
  The first model block deck, with the lna, the sign stage and the buffer on twelve ports,
  ran for 12 minutes before it was stopped.
  Fix: the sign stage has a block deck of its own, so that no deck has more than eight ports.

Sign states drawn apart
  Cause: the first mismatch draws gave each sign state of the sign stage its own gain and
  phase. The two states share the transconductor and its bias, so the draws put a split of
  about 2.9 degrees between the halves of the table, and the model's RMS phase error over 400
  draws at tt reached 4.73 degrees where 20 transistor samples reach 2.79 degrees.
  Fix: the sign stage takes one draw for both states and a second, smaller one for the split
  of sign 1 against sign 0, each sized from the same block runs. The model then spans 2.46 to
  2.89 degrees over 400 draws.

Model noise taken from stages matched to 100 ohm
  Cause: the model took each stage's noise factor from a .noise run with a 100 ohm source and
  combined the stages by Friis over their insertion gains. Once the lna collector was tuned
  through the sign stage's base inductor, the lna output and the sign input were matched to
  each other and no longer to 100 ohm, so neither run saw the impedances of the channel. The
  model's worst noise figure read 8.17 dB against the channel's 5.92 dB at ss_hot, and 4.51
  against 3.60 dB at tt.
  Fix: the model block deck adds a copy of the lna driving the sign stage, with the wire
  between them, and takes the noise of the two together at each sign from a noiseless 100 ohm
  source into a noiseless 100 ohm load. The copy has a bias and a driver of its own, because
  its base currents on the shared bias moved the sign stage's gain by 0.03 dB at tt. The pair
  is the first stage of Friis, with the gain of the cascade of the two stages' S-parameters,
  followed by the rtps and the buffer. The model's worst noise figure now reads 5.92 against
  5.92 dB at ss_hot, 3.60 against 3.60 dB at tt, 3.68 against 3.68 dB at ss_cold and 2.29
  against 2.30 dB at ff_cold.

Kick bench blind to a ring
  Cause: the kick bench integrated with second-order gear at a 0.2 ps step, which damps a
  300 GHz ring numerically by about 8e-9 over 1 ns. A series resonator at 300 GHz between the
  bench's 50 ohm terminations, with a decay time of 400 ps, read 8.7e-10 under those settings,
  against 0.053 over the same windows with trapezoidal integration at 0.05 ps, so the channel's
  2.9e-8 proved nothing. Only code 0 was kicked, so the sign 1 quad was never tried.
  Fix: trapezoidal integration at a step of 0.05 ps over 400 ps (early window 0 to 200 ps,
  late window 300 to 400 ps), codes 0 and 63 each from its own operating point, and the worse
  of the two. The kick source, the terminations, the method, the transient and the measurement
  lie in two include files that the bench and the tests share, and the tests run them on
  known resonators: the 400 ps one reads 0.303 against an exact 0.301, and one of 10 ps reads
  2.2e-13. The channel at ff_cold reads 2.4e-6 at code 0 and 3.2e-5 at code 63, and the bench
  takes 46 s on one core. Trapezoidal integration of the channel ran without a step failure
  at ff_cold.

Second kick from the first code's operating point
  Cause: the kick bench kicked both codes in one ngspice run and moved to code 63 by altering
  the pwl of vcode alone. The simulator takes a transient's operating point from a source's dc
  value, which stayed at 0, and only notes this in the log, so code 63 was kicked while its
  code pins were still switching from code 0. The second transient of the run also crashed
  ngspice 45 at tt in three runs of three, by a segmentation fault or a heap corruption abort,
  whether or not the dc value was altered as well and whether or not the first run's vectors
  were saved and destroyed in between. At ff_cold it happened to complete in two runs.
  Fix: the kick bench is a script that writes a deck for each code from the kick deck, with
  both the dc value and the pwl of vcode set to the code ahead of the operating point, and
  runs each in an ngspice process of its own. A run fails on a crash, an error line, a
  transient operating point, the simulator's note of a dc value used in place of the
  transient's start, or a ring ratio or early peak that is missing or not a number. The ring
  ratio at tt is 3.3e-6 at code 0 and 4.3e-5 at code 63, with early peaks of 17.0 and 10.0 mV.
  At ff_cold it is 2.4e-6 and 3.2e-5 with peaks of 27.5 and 16.5 mV, unchanged from the run in
  which code 63 started from code 0's operating point. Both corners took 45 s on two cores.

Kick spectrum with a null near 333 GHz
  Cause: the kick of 2 ps with 1 ps edges has the first null of its spectrum near 333 GHz,
  so a ring near that frequency was hardly excited.
  Fix: a kick of 0.5 ps with 0.5 ps edges, whose first null lies near 1 THz. With the retuned
  chain the ring ratio at ff_cold is 3.3e-5 at code 0 and 1.0e-4 at code 63.

Flatness with a falling chain
  Cause: the three attempts above aimed at a flat active chain, but the rtps tilt is not
  symmetric. Between 50 ohm ports it runs from about -0.6 dB (code 9) to +2.5 dB (code 27)
  over 57 to 64 GHz, so the chain must fall by about 1 dB, and above all its tilt must move
  less over the corners. The chain (lna, sign stage and buffer cascaded in the model) tilted
  -1.51, -0.08, -1.08 and +1.14 dB at ss_hot, tt, ss_cold and ff_cold. On the model's block
  runs at tt, each element raised by 10 % alone moved the chain's tilt by -0.39 dB for the
  19 fF series cap at the lna output, -0.95 dB for the lna load inductor, -0.24 dB for the
  sign load inductor and -0.05 dB for the lna collector's wire estimate, and by 0.05 dB or
  less for every other cap and inductor of the three stages. At ff_cold the cap corner set to
  wcs took the chain from +1.14 to +0.21 dB and the HBT corner set to wcs to -0.01 dB. The
  interstage resonance of the lna's collector, tuned by a small mim cap in series with the
  sign input, moved the most.
  Attempt 4: a Nelder-Mead fit of twelve values (the load and base inductors, the shunt
  resistors and the output caps of the three stages) on the model at all four corners, with
  a floor of 8.5 dB on the lowest state at ss_hot. It centred the tilt but did not shrink its
  movement (-2.60 dB at ss_hot to -0.13 dB at ff_cold), and the best flatness of the model was
  2.82 dB.
  Attempt 5: the lna's output cap enlarged to a dc block of about 110 fF, its load inductor
  raised to a feed of 200 to 450 pH, and the sign stage's base inductor raised to 150 to
  260 pH, so that the lna collector capacitance, that inductor and c_pi form a low-pass match
  whose series arm is an inductor. Over 18 points of that grid the chain's tilt moved only 0.6
  to 0.9 dB from ss_hot to ff_cold, but it sat at -2.1 to -3.7 dB, and the model's flatness
  was 2.5 to 3.6 dB.
  Attempt 6: from attempt 5, the sign load lowered to about 103 pH and the buffer load to
  127 pH to lift the mean tilt, and the twelve values refined by the same fit. The chain tilts
  -2.31, -1.67, -2.10 and -0.62 dB at ss_hot, tt, ss_cold and ff_cold (band bench's chain
  deck), a movement of 1.7 dB against 2.65 dB before.
  Fix: attempt 6, with the table remade at tt. On transistors with the extracted rload the
  flatness is 1.84, 1.66, 1.64 and 1.90 dB at ss_hot, tt, ss_cold and ff_cold (3.91 dB at
  ff_cold before). It cost 0.3 dB of the lowest S21 at ss_hot (9.93 against 10.19 dB), the
  nominal RMS phase error at ss_hot rose from 4.91 to 5.38 degrees, the RMS gain error is 0.99
  to 1.13 dB (0.92 to 1.08 before), the worst S11 is -11.3 dB at ff_cold (-12.4 before) and
  the worst noise figure 5.92 dB at ss_hot (5.94 before). The model's Friis noise figure,
  which takes each stage's noise factor from a 100 ohm source, read 8.17 dB at ss_hot against
  the channel's 5.92 dB once the lna and the sign stage were matched to each other and no
  longer each to 100 ohm (see the entry on the model's front-end noise).

Range blamed on the drawn capacitance
  Cause: the range shortfall of the extracted load was put down to the drawn bank's fixed
  capacitance. A what-if on the model at ss_hot and tt, with 20 fF less fixed capacitance on
  each tank node and the inductance searched again from 40 to 61 pH, changed the range by
  -0.6 and -0.7 degrees. The equalizer sweep (`make equalizer`, doc/equalizer.rst) shows what
  sets it: from 10 to 4 ohm the range at ss_hot rises from 160.6 to 172.0 degrees on the
  extracted load, because the resonant load comes nearer to 50 ohm. The drop from the
  schematic to the extraction is most likely the drawn bank's lower conductance under the
  kit's post-layout flag (pre_layout=0), but no run has separated it from the capacitance, so
  that part is a guess.
  Fix: none reaches 180 degrees at ss_hot. At 4 ohm the loss swing between 50 ohm ports is
  5.54 dB at ss_hot, the model's flatness 2.95 dB at ff_cold and its RMS gain error 1.31 dB at
  ss_hot, against 1.85 dB and 1.14 dB at 10 ohm. At 12 ohm the range at tt is 167.3 degrees,
  which leaves a gap of the 64 codes wider than 11.25 degrees at tt. The equalizer stays at
  10 ohm, chosen for flatness, rms_gain and s21 first, and the range rows are recorded as out
  of reach with the four records of the first layout, the low-capacitance layout, the
  inductance sweep and the equalizer sweep.

State phase errors split across the wrap
  Cause: the RMS phase error wrapped each state's error to plus or minus 180 degrees and then
  removed the plain mean. When the chain's phase put the common offset near 180 degrees, the
  errors split into two groups near +180 and -180 and the RMS error read about 180 degrees.
  A retuned chain read 167.8 degrees for the band's RMS phase error at ss_hot this way.
  Fix: the circular mean is removed first and the plain mean after it, and a unit test holds
  offsets of 179.5, -179.5, 180 and 90 degrees to the same answer.

Model's common phase wider than the transistors'
  Cause: not found. Over 400 draws at tt the model's common phase (the mean of the 32 states'
  phase errors before it is removed) spreads by 4.14 degrees with the stage terms drawn
  together and 3.15 degrees with them drawn alone, against 2.43 degrees over the 20
  transistor samples of the channel, while the RMS phase errors agree (2.41 to 2.72 against
  2.38 to 2.95 degrees). The stage phases of the block runs spread by 1.5, 2.3 and 1.5 degrees
  for the lna, the sign stage and the buffer, so even drawn alone they add to more than the
  channel shows. A guess is that the floating ports of the block runs leave each stage's
  common mode open, where the channel terminates it in the next stage, and that the mismatch
  then converts it differently; no run has tested that.
  Fix: none yet. The array prediction of `make array` is pessimistic on pointing error by
  about the ratio of the two spreads, and the datasheet says so.

Makefile tests inside make test
  Cause: the tests that run the Makefile against a stand-in for signoff passed under plain
  pytest but failed under `make test`, where their make is a child of another and prints
  "Entering directory" lines around its output, so the target list and the last line of
  `make channel` were read wrong.
  Fix: the tests run make with --no-print-directory and without the parent's MAKELEVEL and
  MAKEFLAGS.

Combiner tree runs written over one file
  Cause: the combiner bench drove the tree's ten pins in a loop and wrote each run with
  ``wrdata tree_$pin.txt``. ngspice took ``pin.txt`` as the name of the variable, reported
  "no such variable" on every pass and wrote each run over one file named ``tree_``, and
  signoff voided the run on the errors.
  Fix: the file name is written ``tree_{$pin}.txt``.

Noise sweep wrote no spectrum
  Cause: a .noise run over more than one frequency leaves the integrated noise as the current
  plot, so the noise_band deck's wrdata found no inoise_spectrum and every code stopped with
  an error. The 60 GHz deck never met it, because a one-point run leaves the spectrum current.
  Fix: the deck selects noise1 before wrdata and ends each code with destroy all, so the plot
  names start again at noise1.

Common-mode gain above the differential gain
  Cause, shown by block runs in both modes: the rtps, not the pseudo-differential stages.
  The benches of sweeps/modes.toml run the lna, the sign stage, the rtps and the buffer each
  alone between four single-ended 50 ohm ports (schematic stages, extracted rload) and cascade
  the four results. Alone, the lna, the sign stage and the buffer pass the common mode 0.17,
  0.67 and 0.32 dB below their differential gain at tt (0.16 to 0.68 dB at every corner), as
  stages with uncoupled halves should. The rtps loses 5.5, 8.8 and 8.3 dB in the differential
  mode at codes 0, 16 and 31, following its loads through resonance, but 6.1 to 6.8 dB in the
  common mode at every one of them, so at codes 16 and 31 the common mode passes it 2.4 and
  1.5 dB better (1.9 to 2.8 dB at code 16 over the corners). The cascade gives Scc21 over
  Sdd21 of -1.6, +1.5 and +0.4 dB at codes 0, 16 and 31 at tt, and the channel's worst table
  state reads +1.8 to +3.0 dB over the corners. A what-if with 100 pF from each control node
  of the drawn bank to vss moved the rtps's Sdd21 by less than 0.01 dB and its Scc21 at code
  31 from -6.8 to -24.4 dB, so the control nodes, which the two arms share, set the common-mode
  load and leave the differential one alone. That the varactors then hang from the inverters'
  output resistance in the common mode is read from the netlist.
  Fix: the rtps is left as it is, and each stage gets a common-mode tail (below). The lowest
  differential over common-mode S21 of the table states at 60 GHz is then 17.3, 13.8, 16.7
  and 20.4 dB at tt, ss_hot, ss_cold and ff_cold (cmrr row).

Macro start without the thermal nodes
  Cause: each steering run of the macro bench starts its four channels from .nodeset lines
  copied from the lone channel's operating point of each sign, 672 lines in all. ngspice scans
  its node list for every .nodeset at each load while a nodeset is active (read in the source
  of its CKTload, and borne out by the runs below, whose load time falls with the number of
  nodesets), so the macro, with
  four times the nodes and four times the nodesets, spent 14 of its 19 s at tt in matrix
  load for 96 iterations over six operating points.
  Attempts: with the 384 HBT thermal nodes left out, tt, ss_cold and ff_cold still solved
  every operating point directly and the five steering runs at tt took 40 s in place of 100 s,
  but at ss_hot 25 operating points fell back to dynamic gmin stepping and the runs took 393 s.
  With the thermal nodes alone, or with them and the channels' pin nets, tt fell back to gmin
  stepping too. Without KLU the full set took 29 s a run in place of 19 s.
  Fix: every channel keeps the full set, thermal nodes included, and the deck drops its own
  operating point before the AC runs, whose operating points are all it needs.

Code edge during the tone's start
  Cause: the switching bench first stepped the code at 300 ps, 300 ps after its 60 GHz tone
  began. At code 31 the output phase was still falling by about 0.3 degree per 100 ps at the
  edge, so neither the phase before the step nor the step itself was known to better than the
  settling tolerance of 1 degree.
  Fix: the tone rises over 200 ps with a raised-cosine envelope and the edge starts at 500 ps.
  A run at code 31 with no edge holds its phase within 0.01 degree from 400 ps to 3 ns, and the
  measurement fails a record whose phase moves more than 0.25 degree in the 100 ps before the
  edge.

Settling time shifted by the demodulation ripple
  Cause: the first demodulation averaged over a boxcar of two periods. While the phase moves,
  a boxcar leaves a ripple at twice the tone, which moved the settling time of a synthetic
  exponential (90 degrees, time constants of 50 to 400 ps) late by 1.4 to 2.2 ps.
  Fix: a triangular window of two periods, two boxcars of one period in a row. The same cases
  read late by 0.06 to 0.49 ps, the smoothing of the window itself.

Makefile targets on two .PHONY lines
  Cause: merging the macro, model-params and system-plots targets put them on a second .PHONY
  line, and the Makefile test, which reads the first .PHONY line as the list of targets, failed
  because plain `make` listed three targets that the line did not hold.
  Fix: every target stands on the one .PHONY line.

P1dB read before the base feeds settle
  Cause: the P1dB bench started its tone at full level and read the output from 200 to 333 ps,
  while the base feeds of the three stages recover from the tone's rectified base current with
  time constants of 0.8 to 1.5 ns. At -16 dBm and code 0 the output fell from 0.96 dBm in the
  window at 0.5 ns to 0.75 dBm from 2.5 ns on, so the early read was optimistic.
  Fix: the tone rises over 500 ps and each level runs 8 ns, five of the longest time constants
  after the ramp. A run whose last two windows of 0.5 ns differ by more than 0.1 dB fails. The
  levels are found by a search from a -40 dBm reference, and codes 0 and 31 both run. At tt the
  settled input P1dB is -19.71 dBm at code 0 and -18.40 dBm at code 31 (the p1db bench at tt).
  A step of a 40th of the period in place of an 80th moved the drop at -20 dBm by 0.12 dB, so
  the step stays at an 80th.

P1dB run at code 31 switched to code 0
  Cause: the first settled P1dB bench set the code by vcode's dc value alone. ngspice solves the
  operating point at the dc value and then drives the pins from the source's pwl, which still
  held code 0, so the run at code 31 gave the output of code 0 to the last digit.
  Fix: the deck sets the code in the pwl too, and a log that notes the dc value used for the
  operating point fails the run, as in the kick bench.

Code edges moved the buffer current
  Cause, shown by a transient at tt without a tone (10 ps steps, every code pin driven through
  1 kohm with a 25 ps edge): a code edge switches bank capacitance under the varactor gates and
  kicks the gate bias, and with it the hybrid and the rtps side of each output dc block. The
  edge 0 to 31, which turns every varactor to C_max at once, took the gate bias from 1.093 V
  down to 0.967 V, and 31 to 0 up to 1.246 V. The 20 kohm at each buffer input could not hold
  the node between the two dc blocks, so the kick reached the buffer bases, 53 mV down 0.2 ns
  after the edge and 12 mV up 1.5 to 2 ns after it. The buffer current fell to 1.2 mA and then
  averaged 5.81 mA from 1 to 5 ns after 0 to 31, against 5.07 mA settled, and 4.23 mA after
  31 to 0, after a peak of 13.3 mA. The table's widest step (35 to 63) gave 5.73 mA, and a
  sign step left the gate bias alone. Under a 60 GHz tone the gain settled within 0.1 dB
  4.68 ns after 0 to 31 and the phase within 1 degree after 2.13 ns.
  Attempt 1: 2 kohm in place of each 20 kohm. The buffer current still averaged 5.76 mA from 1 to
  5 ns after 0 to 31, because the kick passes the dc blocks as an edge, and a resistor small
  enough to hold it would load the 50 ohm interface.
  Attempt 2: the gate-bias divider at five times its current (0.4 mA). The buffer current
  averaged 5.74 mA, because the kick itself did not shrink, and the rppd end resistance moved the
  gate bias to 1.075 V.
  Attempt 3: four times the gate-bias bypass (5.4 pF). The kick fell to 53 mV and the buffer
  current averaged 5.31 mA.
  Attempt 4: 200 or 600 pH from each buffer input to vss in place of the 20 kohm. The buffer
  current averaged 5.08 mA and stayed within 1 % of its settled value from 0.2 to 1.1 ns after
  the edge.
  Fix: 400 pH from each buffer input to vss, and the gate-bias bypass doubled to 2.7 pF, which
  holds the kick to 69 mV down and 72 mV up. The buffer current stays within 1 % from 0.24 ns
  after the edge. Under the tone the step 0 to 31 settles in 1.16 ns in phase and 1.07 ns in
  gain, against 1.56 and 1.47 ns with the inductors and the old bypass. The divider at four times
  its current as well gave 1.19 and 1.09 ns, so it stays at 80 uA. The inductor costs the buffer
  0.08 dB of gain at 60 GHz and takes its input return loss from 15.4 to 13.5 dB, and the rtps
  into the buffer keeps its range (170.9 degrees) and its loss swing (3.77 dB) at tt. The
  gate_peak figure at ff_cold, whose windows start 100 ps after a code edge, carried part of the
  kick and falls from 1.284 V to 1.247 V.

Common-mode loop through the ground bump
  Cause, shown by runs at ff_cold behind the supply network (200 pH and 0.5 ohm in vdd and in
  vdd_drv, 20 pH and 0.1 ohm in vss, the rf ports on bench ground) without common-mode tails:
  the stability bench read a common-mode mu of -1.47 at 61 GHz, and a kick into both inputs
  grew instead of decaying, to a ring ratio of 2.98 at code 0 and 2.28 at code 63 (that kick
  run came before the lna and buffer had their local bypass). With ideal supplies the same
  channel gave mu of 1.08 to 1.11 above 20 GHz in the sign-off run that the README gives. The output's common-mode current returns
  through the ground bump, and the bump's voltage drives the lna in the common mode, so the
  loop closes outside the ports that the S-parameters of an ideally fed channel can show.
  Fix: the common-mode tails below. Behind the network the lowest mu above 20 GHz is then
  1.08 to 1.11, at 21 GHz, and the common-mode kick's ring ratio 1.05e-3 to 1.24e-3.

Common-mode tails and their DC drop
  Cause, shown by runs: the lumped inductor carries its Q resistance at DC (about 2.5 ohm for
  100 pH), and a tail carries the whole current of its stage, so every tail lowers its stage's
  current. In a what-if with a tenth of that resistance at DC and a parallel element holding
  Q at 15 at 60 GHz, the tails of 150, 40 and 120 pH gave 16.8, 12.9 and 20.2 dB of
  common-mode rejection at tt, ss_hot and ff_cold and cost only 0.17 to 0.33 dB of S21, so
  nearly all the loss of differential gain below is the tails' DC drop.
  Attempts, as lna, sign and buffer tails, with the lowest Sdd21 over Scc21 of the table states
  at 60 GHz (tt, ss_hot, ss_cold, ff_cold):

  - 50, 50 and 50 pH, block runs only: the chain's common-mode gain at code 16 fell by 11 dB
    at tt, short of the 13 dB that the worst corner needs, for 1.2 dB of differential gain.
  - 100, 40 and 80 pH: 12.9, 9.97, 12.5 and 15.6 dB, short at ss_hot.
  - 150, 40 and 120 pH: 15.4, 12.0, 14.7 and 18.3 dB, but behind the supply network the
    common-mode mu fell to 0.705 at 93 GHz at ff_cold. A buffer tail of 200 pH made it 0.637,
    a sign tail of 70 pH 1.066, and one of 100 pH moved the lowest mu back to 21 GHz.
  - 150, 100 and 120 pH, kept: 17.3, 13.8, 16.7 and 20.4 dB.
  - 120, 100 and 100 pH: 12.8 dB at ss_hot for 0.24 dB more S21 there. 220, 40 and 120 pH
    and 150, 60 and 100 pH left the common-mode mu at ff_cold near 93 GHz at 0.95 and 0.98,
    so the sign stage's tail, not the lna's, holds that loop.

  With the kept tails the stage currents at tt fall from 3.01, 4.13 and 5.07 mA a side to
  2.25, 3.11 and 3.55 mA, and at ff_cold from 2.96, 4.01 and 4.92 mA to 2.00, 2.77 and
  3.08 mA. Alone, the stages then pass the common mode 8.4, 2.4 and 6.7 dB below their
  differential gain at tt (lna, sign stage, buffer). The lowest S21 falls from
  15.6, 9.93, 14.9 and 20.1 dB to 12.8, 7.97, 12.6 and 16.7 dB, and the worst noise figure
  rises by 0.34 to 0.56 dB. Every binding row still holds at every corner.
  Fix: none in the stages. The drop goes when the inductor model carries a drawn line's DC
  resistance, and the stage currents are set again on that model. With both in place (the
  sign-off run on commit e9cf345) the stage currents at tt are 2.93, 3.86 and 3.88 mA a side,
  within 4.8 % of their design values at every corner, and the lowest S21 is 13.8, 7.71, 13.4
  and 18.7 dB at tt, ss_hot, ss_cold and ff_cold, where the stages' own cuts of current account
  for the rest of the fall from the earlier 15.6, 9.93, 14.9 and 20.1 dB.

Kick ratio divided by a zero peak
  Cause: the shared ring lines first computed the ratio of both kick modes in every run. A
  common-mode kick of the symmetric test resonator has no differential output, so ngspice
  stopped on a division by zero.
  Fix: the kick deck divides by its own mode's early peak, and the common-mode kick replaces
  that one line.

Chain tilt with the inductor's line resistance
  Cause: each lumped inductor now carries the DC resistance of its TopMetal2 line and a
  resistor across it for the rest of its loss, so the loss of a tuned node grows with
  frequency (Q falls about as 1/f near 60 GHz, where a series resistor let it rise as f).
  With the model alone changed, the band bench's chain fell by 2.88 dB from 57 to 64 GHz at
  ss_hot and 1.18 dB at ff_cold, against 2.31 and 0.62 dB before, and the flatness row read
  3.03 and 2.64 dB (limit 3 dB).
  Attempts, all with the new bias: the buffer's collector inductor at 120, 113 and 106 pH in
  place of 127 pH brought the flatness at ss_hot only to 3.03, 2.97 and 2.89 dB and took the
  chain's output return loss at ss_hot from 13.4 to 10.5 dB. The sign stage's collector
  inductor at 110 and 118 pH in place of 103 pH gave 3.31 and 3.52 dB, and at 96, 89 and
  82 pH 2.83, 2.56 and 2.29 dB at ss_hot with 2.32, 2.02 and 1.75 dB at ff_cold.
  Fix: the sign stage's collector inductor is 82 pH, with its quad widened from Nx=5 to Nx=6
  for the transconductor's headroom (0.497 V in place of 0.488 V at ss_cold), which alone
  steepened the fall by about 0.1 dB. The chain falls by 1.56, 2.44, 2.09 and 0.46 dB at tt,
  ss_hot, ss_cold and ff_cold, and the flatness row reads 2.12, 2.44, 2.15 and 1.84 dB. S21
  at ss_hot drops from 9.93 to 8.25 dB, with the buffer's cut included. With the common-mode
  tails and the 400 pH at the buffer inputs added (the sign-off run on commit e9cf345), the
  chain falls by 2.10, 2.90, 2.55 and 1.06 dB and the flatness row reads 2.33, 2.63, 2.33 and
  2.01 dB, 0.37 dB inside its limit at ss_hot. Which of the two added parts steepens the fall
  was not run apart.

Stage currents low against full-density replicas
  Cause, a guess that no run isolated: the replicas run at about 0.85 V of V_CE and the stage
  devices at 0.5 to 0.7 V, so the Early effect and the replica's warmer junction put the
  stages below the replica's current per unit, as in "LNA and buffer current low against the
  replica" above. With copy ratios equal to the unit ratios (15x, 12x and 15x into three
  units), the stages ran 3.1, 4.3 and 3.7 % below their design values at tt (lna, sign,
  buffer) and up to 6.4 % below at ss_cold.
  Fix: each pMOS copy is 4.2 % wider (125, 100 and 125 fingers), so the replicas run within
  5 % of their stages' current per unit. The stage currents then lie within 2.6 % of their
  design values at every corner, and ss_hot and ss_cold sit within 0.2 % of each other, so
  the replicas track their stages over temperature.
