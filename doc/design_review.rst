Design review
=============

The plan of the channel was reviewed before any circuit was drawn. The review worked concrete
cases through the plan at the worst corner (headroom, range, stability, the CPU time of the
longest run) and recomputed its budgets by hand and in Python. Nothing was simulated in the
review. Every fix below is part of the design, and no requirement was eased. The last column
names the bench or run that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - With DC-coupled RF ports the 50 ohm of an .sp port pulls the LNA base to 0 V, the
       stage-1 collector sits on the sign-stage base and each buffer collector drives about
       29 mA into its port, so the channel reads about 125 mW.
     - A cap_cmim on every RF port of every block.
     - Every channel bench prints ``port_dc_ua``, the DC current of the four ports, and the
       power bench gives the budget.
   * - DR2
     - serious
     - A beta-helper mirror puts the iref pin two V_BE up, 1.49 to 1.53 V at tt and 1.65 V at
       ss_cold, above vdd.
     - A diode-connected reference without a helper, so iref sits near 0.8 V and bias has no
       loop.
     - The bias bench prints V(iref) and each mirror current at every corner.
   * - DR3
     - serious
     - An npn steering pair in signdrv driven from vdd_drv leaves its tail 0.38 V of V_CE at
       tt and 0.21 V at ss_cold, and the quad stops commutating.
     - An lv nMOS pair with an nMOS tail under npn13G2 cascodes whose bases sit at vdd.
     - The sign bench prints the tail and transconductor V_CE and the qb_p - qb_n split.
   * - DR4
     - serious
     - With the quad at Nx 2 and 4 mA a side the sign transconductor has at most 0.445 V of
       V_CE at ss_cold.
     - Quad at Nx 4 or more, and every lower HBT of a stack keeps 0.45 V of V_CE.
     - The sign bench at ss_cold, and the crossing run at slow and cold.
   * - DR5
     - serious
     - Two inverters per bit give C_min for a code bit of 1, so a model written from the pin
       table maps code n onto 31 - n (106 degrees RMS).
     - One inverter per bit, and a code bit of 1 gives C_max.
     - The rtps bench prints the phase of each code, which falls steadily as the code and the
       capacitance rise. The model bench prints the capacitance step of each bit from the
       extracted bank, and its bank_weights row holds each step to its binary weight.
   * - DR6
     - serious
     - sg13_lv varactors give a capacitance ratio of 1.5 at L = 0.13 um and need about
       0.3 um for 2.6, and the gate-resistance terms of the RF model cap Q near 10 to 15 at
       60 GHz.
     - rfmode=1 in every bench and in the model, the unit varactor characterized first and the
       budget redone on its figures. The channel showed a lower Q than assumed: 3.2 at C_max
       and 6.5 at C_min at 0.30 um, and 4.7 and 9.3 at 0.18 um, so the unit is chosen on F
       (DR15).
     - The rload bench prints the unit C_max, C_min, Q and F at every corner.
   * - DR7
     - serious
     - At a varactor Q of 10 without equalization the RTPS loss swings 5.6 dB (1.7 dB RMS) and
       tilts 3.4 dB from 57 to 64 GHz, which fails rms_gain and flatness.
     - An equalizing resistor of about 10 ohm. The first channel put it in series with the
       varactors alone, where it nulls the load (DR16), so it now lies before the whole tank.
       The flatness budget shared 1.5 dB to the RTPS, but the equalized RTPS drops 2.7 to
       3.0 dB by itself (DR25).
     - The states and band benches at every corner, and the rload bench's loss swing and band
       drop.
   * - DR8
     - serious
     - A mu sweep to 150 GHz misses oscillation at 200 to 400 GHz, and .sp gives finite
       S-parameters for a circuit with an internal right-half-plane pole.
     - mu swept to 450 GHz, a transient kick at ff_cold with the real terminations, and no
       loop in bias.
     - The stability bench and the kick row.
   * - DR9
     - serious
     - A failed operating point silently becomes a transient one, and .sp and .noise then
       write complete results.
     - Every bench calls ``optran 1 1 1 0 1u 0``, which removes the fallback, every post checks
       the log for it, and the channel benches print the stage currents. The channel never
       fell back, but its sign=1 codes needed gmin stepping (DR22).
     - ``gadwall.post`` fails any run whose log shows the fallback, and a test holds it to
       that on a log that shows one.
   * - DR10
     - serious
     - A model built on the lossless RTPS equation disagrees with the exact network by 1.3 to
       1.5 degrees at a varactor Q of 15 and 2.7 degrees at Q 10, against a 1.5 degree row.
     - The model uses the hybrid's four-port and the load reflection from Y = G + jB.
     - The model row (0.02 to 0.09 degrees at the four corners), with unit tests of the model
       against the textbook phase of ideal loads, the loss of a known conductance and the
       lossy coupled lines.
   * - DR11
     - serious
     - A P1dB sweep of 20 levels in one transient deck needs about 250,000 steps, 0.7 to 2
       hours, beyond the run limit.
     - Tone levels as parallel short runs in a command bench, and the states bench on the 32
       table codes only.
     - The p1db bench, and the sign-off time that .ci/run prints.
   * - DR12
     - minor
     - A planted fault that swaps the quad bases adds exactly 180 degrees to every code, which
       the mean removal erases.
     - The planted fault ties qb_n to qb_p instead.
     - The planted fault tests/faults/quad_bases_tied.patch, which the s21 row catches. Its
       64 codes still leave no gap over 11.25 degrees, so function_tt alone would miss it.
   * - DR13
     - minor
     - A hybrid built as two 240/42 ohm couplers makes each half see 100 ohm, so the ports
       reflect 0.33.
     - 240/42 ohm differential, built as two halves of 120/21 ohm.
     - The hybrid and rtps benches at 50 ohm per half.
   * - DR14
     - minor
     - The gain line-up added to 22/18.5 dB but was stated as 18.5/15 dB, and the mismatch
       term was taken at 1 sigma although each of 20 samples must pass.
     - Line-up restated, mismatch budget taken at about 2 sigma (3 degrees).
     - None needed.

Review of the first channel
---------------------------

The landed schematic channel was reviewed by reading its netlists, benches and measurement
code and by short runs at one corner at a time. The amended RTPS was then reviewed again by
simulating it alone at the kit's corners. The findings and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR15
     - serious
     - The varactor unit was chosen on its capacitance ratio (0.75/0.30 um, ratio 3.5), but at a
       given range the deepest load loss scales as 1/F with F = w dC / G_mean, which is 4.0
       there against 4.8 at 0.18 um. The loss swung from 3.7 to 11 dB and rms_gain read
       1.79 dB at tt and 2.11 dB at ss_hot.
     - A 0.75/0.18 um unit (F of 4.7 at tt), two units in the LSB (62 an arm), 48 pH an arm,
       chosen from runs at ss_hot and ff_cold.
     - The rload bench prints F, the load loss of every code, the range, the loss swing and the
       band drop at every corner. The rms_gain and rtps_swing rows.
   * - DR16
     - serious
     - The equalizing rsil sat inside rload in series with the varactors alone. At 10 ohm it
       nulled the load at resonance, so it had been cut to a 0.6 ohm strap that equalized
       nothing.
     - rload has tank ports. Its 10 ohm rppd lies between each hybrid port and the complete
       tank, and the shunt inductor lands on the tank port.
     - The rload bench's loss swing, and the rms_gain and flatness rows.
   * - DR17
     - serious
     - The varactor gates sat at vdd_drv, 1.32 V at ff_cold, and the RF swing on the tanks adds
       0.08 to 0.17 V at -25 dBm in, so a unit would see up to 1.49 V across its oxide.
     - The gate bias is 0.73 vdd from an rppd divider in the rtps, which gives 1.10 V at tt and
       about 1.2 V at ff_cold, and keeps inversion at ss where a tap on vdd_drv would lose it.
     - The gate_peak row at ff_cold, from a transient at -25 dBm in at codes 31, 23 and 15.
   * - DR18
     - serious
     - The kit draws a 10 % area mismatch for each npn13G2 instance whatever its Nx, and the
       mirrors had no degeneration. Stage currents moved -30 to +35 % over 20 samples and one
       ss_hot sample gave S21 5.81 dB. The pMOS reference left its npn 0.20 V of V_CE at ss_hot.
     - The current-setting devices are Nx=1 units (6 in the lna, 10 in the sign stage and the
       buffer), each replica is six units, the reference is eight units with about 9.6k in
       each emitter, and the pMOS reference is w/l = 24. The stage currents move -10 to +11 %
       over the samples, and the reference keeps 0.585 V of V_CE at ss_hot.
     - The s21_mismatch row, which holds states.s21_min_db over the 20 samples at ss_hot. The
       bias bench prints the reference V_CE.
   * - DR19
     - serious
     - A capacitance-only extraction cannot see resistance in the bank's gate wiring, which near
       resonance costs about 0.3 dB a tenth of an ohm.
     - Arm and gate wiring in the top metals with via arrays. The resistance estimated from the
       drawn geometry is carried as the kit's Rparasitic in the netlist that signs off.
     - The tank_wire row of signoff/rload.toml, and every channel row with the estimate in
       place.
   * - DR20
     - serious
     - On a fresh clone ``make channel`` failed at every post with no scikit-rf, because only
       .ci/run made the Python environment.
     - The Makefile makes the virtual environment from requirements.txt as a prerequisite of
       every target that runs Python.
     - .ci/run, which calls the README's test command on a fresh clone.
   * - DR21
     - minor
     - The hybrid and rtps benches never ran in CI, because no row used them.
     - Rows of the project's own on each.
     - The hybrid_split, hybrid_coupling, rtps_range_loaded and rtps_swing rows.
   * - DR22
     - minor
     - In every sign=1 code Newton failed at the operating point with a NaN in the HBT
       self-heating, and gmin stepping took 0.4 to 3.8 s a code (17 s at ss_hot once the bank
       was doubled), so the sign-off did not fit a 2-core machine.
     - Mended in the benches, not in the circuit. The failures come from the signdrv cascodes
       starting off at sign=1 and from the kit's self-heating, which fails direct Newton for a
       lone npn13G2 at 70 C and above; nine circuit changes were tried and none converged
       directly at every corner (see the design failures). The channel benches now solve
       codes 0 and 63 once from a cold start and start every code of that sign from its own
       solution by .nodeset, so direct Newton takes about 20 iterations a code; the signing
       netlist merges the parallel varactors (2,733 unknowns instead of 12,107) and the
       benches use KLU. That the circuit still needs gmin stepping from the simulator's own
       start stays in signoff/pending. The whole sign-off took 12 minutes in .ci/run on two
       cores.
     - The "# sweeps" line of each channel bench log, which counts the operating points that
       fell back to gmin stepping, and the minutes that .ci/run prints.
   * - DR23
     - serious
     - An rsil equalizer moves +32 % at ss_hot and -24 % at ff_cold, which costs range and 2 to
       3 degrees of RMS phase error at ss_hot.
     - rppd, whose sheet resistance moves 10 % and whose contact resistance does not move.
     - The rms_phase row with its samples, and the rtps_range row at every corner.
   * - DR24
     - serious
     - The simulated equalized RTPS gave 1.42 to 1.80 dB of RMS gain error under a phase-only
       table, because the range exceeds 180 degrees and the table took a low-loss end code
       beside resonance codes 5 dB lossier.
     - ``make table`` chooses the offset and the code of each state for the lowest RMS gain
       error while the RMS phase error at tt stays within 2.5 degrees.
     - The rms_gain row at every corner, and unit tests of the table on cases where the
       phase-only and the joint choice differ.
   * - DR25
     - serious
     - At the equalized point the RTPS alone still drops 2.8 to 2.9 dB across 57 to 64 GHz, with
       a slope that changes sign across resonance, so the active stages have about 0.2 dB left.
     - The active stages staggered and flattened over the band, three recorded attempts. The
       active chain varies by 0.60 to 1.23 dB over the corners, and the channel meets 3 dB at
       tt, ss_hot and ss_cold but read 3.91 dB at ff_cold, where the row stayed open until the
       fix of DR26.
     - The flatness row, and each stage's gain at 57, 60 and 64 GHz printed by its block bench.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Magic extracts geometry and not the simulator's rfmode flag, so extracted varactors would
       fall back to the nearly lossless card and s21, nf, flatness and rms_gain would improve
       falsely.
     - Does not apply to this flow. signoff's extraction keeps rfmode=1 on all 124 varactors
       and sets pre_layout=0, and layout/tank.py, which makes the netlist that signs off, sets
       rfmode=1 on any varactor that lacks it and fails if an arm's count differs from the
       schematic's.
     - The rload bench runs on the extracted rload in both configurations, and ``make loads``
       prints the load loss of every code for the schematic and the extracted rload.
   * - P2
     - serious
     - With the equalizing resistor inside rload, the shunt inductor could only land on the
       hybrid side of it, and the range fell to about 51 degrees.
     - Tank ports on rload (DR16).
     - The rtps_range row.
   * - P3
     - serious
     - A 100 uA reference cannot bias 24 mA of HBTs through plain mirrors at equal current per
       emitter.
     - Does not apply as written. The bias uses pMOS copies of the reference into Nx=1 replicas
       whose base feeds scale with the RF devices' emitter count, so the stages run at about
       0.5 mA an emitter with no beta helper.
     - The bias bench prints each mirror current, and every channel bench prints the stage
       currents at every corner.

Review of the drawn loads, the model and the array
--------------------------------------------------

The channel with the extracted rload was reviewed by reading its netlists, benches and model,
by runs at one corner at a time, by what-ifs on the model that the model bench builds at each
corner, and by trying every make target on a fresh clone as a user would.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR26
     - serious
     - Flatness was tried with a flat active chain, but the rtps tilts from -0.6 dB (code 9) to
       +2.5 dB (code 27) over 57 to 64 GHz, and the chain's tilt moved from -1.5 dB at ss_hot to
       +1.1 dB at ff_cold, so every failing state at ff_cold was an rtps code of 23 to 31 rising
       towards 64 GHz (3.91 dB). The lna moved most, half with the cap_cmim corner and half
       with the HBT corner.
     - The lna collector is tuned through the sign stage's 290 pH base inductor behind a plain
       dc block, in place of a 19 fF series cap that moved the interstage resonance with the
       cap corner, and the sign and buffer loads set a chain that falls over the band. The
       chain tilts -2.31, -1.67, -2.10 and -0.62 dB at ss_hot, tt, ss_cold and ff_cold, a
       movement of 1.7 dB against the plan's budget of 1.4 dB, and the flatness is 1.84, 1.66,
       1.64 and 1.90 dB (three recorded attempts in the design failures).
     - The flatness row at every corner; the lna, sign and buffer benches print their own tilt
       with the next stage's load, and the band bench prints the active chain's tilt from its
       chain deck.
   * - DR27
     - serious
     - The cause given for the range shortfall was the drawn bank's fixed capacitance, but the
       range is set by how near the resonant load comes to 50 ohm. With 20 fF less on each tank
       node and the inductance searched again, the model's range moves by -0.6 degrees at
       ss_hot, while the equalizer from 10 to 4 ohm takes it from 160.6 to 172.0 degrees.
     - The cause is corrected in signoff/pending and the documents. ``make equalizer`` sweeps
       the equalizer from 4 to 12 ohm at every corner. 10 ohm is kept for flatness, rms_gain
       and s21, and the range rows are recorded as out of reach with four records. The widest
       gap of the 64 codes is printed at every corner.
     - The equalizer record (doc/equalizer.rst), the out_of_reach lists of the range rows, and
       the gap_corners row, a stretch row that prints the widest gap at every corner.
   * - DR28
     - serious
     - The stability row reads 1.0001 at every corner, which is the 1 GHz point, where the
       channel is an open behind its dc blocks and mu tends to 1. The figure says nothing of the
       margin where the channel has gain.
     - The stability bench also prints the lowest mu of both modes and every code at the 21 to
       449 GHz points of its sweep, with its frequency, and a row of the project's own holds it
       to 1. With the retuned chain it reads 1.097, 1.112, 1.109 and 1.082 at tt, ss_hot,
       ss_cold and ff_cold, each at 21 GHz, still on the skirt of the dc blocks.
     - The stability_above_20 row, and unit tests on a through of known mu with lower points at
       9 and 453 GHz, outside the window, and with a garbled or missing code.
   * - DR29
     - serious
     - The kick bench integrated with second-order gear at 0.2 ps, which damps a 300 GHz ring by
       about 8e-9 over 1 ns, so its ratio of 2.9e-8 proved nothing, and only code 0 was kicked,
       so the quad at sign 1 was never tried. A series resonator at 300 GHz with a decay time of
       400 ps read 8.7e-10 under those settings, against 0.053 over the same windows with
       trapezoidal integration.
     - Trapezoidal integration at a step of 0.05 ps over 400 ps, with the early window from 0 to
       200 ps and the late window from 300 to 400 ps, at codes 0 and 63, each in an ngspice run
       of its own from its own operating point, and the worse taken. A ring with a decay time
       above about 55 ps (a Q of about 50 at 300 GHz) now fails the 0.01 limit. The kick is 1 ps
       wide, so its spectrum has no null below 1 THz. With the retuned chain the ratio at
       ff_cold is 3.3e-5 at code 0 and 1.0e-4 at code 63.
     - The kick row, and tests that run the bench's own kick source, transient and measurement on
       300 GHz resonators: a decay time of 400 ps reads 0.303 against an exact 0.301, one of
       10 ps reads 2.2e-13, and the worse of the two codes is taken in both orders.
   * - DR30
     - serious
     - The model's block decks gave the lna, the sign stage and the buffer a bias instance each,
       and ``make array`` drew the stage terms independently. In the channel one bias sets every
       stage current, so a bias draw moves the three stages together, and the array's spread
       and gain loss rested on a correlation that was never drawn.
     - One block deck hangs the three stages from one bias and reads each stage through a
       floating 100 ohm port pair, six ports in all. At tt its stage S21 agrees with the
       four-port mixed-mode reading within 0.003 dB and 0.008 degrees, and the model row reads
       0.024 degrees either way. The draws take the stage gains and phases as one multivariate
       normal with their covariance over the mismatch samples.
     - ``make array``, whose spread summary gives the drawn correlations and the model's
       spread beside that of the 20 transistor samples, and the unit tests of the draws.
   * - DR31
     - minor
     - ``make touchstone`` took the stability bench's sweep (1 to 453 GHz in 4 GHz steps), so no
       file had a 60 GHz point. ``make channel`` printed no RMS phase error at tt, because the
       rms_phase row runs on mismatch samples only. ``python -m gadwall.post`` failed on the
       folders of the warm benches, which hold run_0.log and run_1.log in place of run.log.
       ``make array ARRAY_CORNER=typ`` emptied build/array before the corner was refused. Plain
       ``make`` started the whole sign-off, and layout/rload.py printed 62.4 um for a cell whose
       bounding box is 63.0 um wide. The README put the extracted range 18 degrees short of the
       schematic's where ``make loads`` shows 24.5 degrees, the pointing plot showed signed
       errors where the tables give magnitudes without saying so, and nothing said that signoff
       calls a row met on the schematic while any cell of the run is a schematic.
     - The touchstone bench runs the 64 codes from 55 to 66 GHz in 0.25 GHz steps through
       benches/warm.py at ``TOUCHSTONE_CORNER`` (tt by default), and gadwall.touchstone refuses
       any other grid. ``make touchstone`` and ``make array`` check the corner against
       signoff/corners.toml before anything runs. ``make channel`` prints the nominal RMS phase
       error of the states run under its table, gadwall.post checks the log of each sign, the
       default target lists the targets, and rload.py prints the drawn cell's bounding box. The
       README gives the 24.5 degrees with the corrected cause and says what "met on the
       schematic" means, and the array summary says which figures are signed.
     - Unit tests of the Touchstone grid, the sign logs, the corner check, the default target
       and the nominal line, the Makefile's targets run against a stand-in for signoff.
       ``make touchstone`` at tt wrote 64 files of 45 points in 20 s, and ``make channel``
       printed 2.50 deg.

Cases from the four-channel macro
---------------------------------

The macro and its combiner were checked by running their benches at one corner at a time while
they were built, and by planting the fault below in a copy. The macro's own rows are
macro_agreement, macro_output_rl and macro_combiner_loss (macro bench), and combiner_split_db,
combiner_split_deg, combiner_isolation, combiner_return_loss and tree_isolation (combiner
bench).

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR32
     - serious
     - The macro has five differential ports, ten single-ended pins, and ngspice 45 never
       returns from .sp with ten or more ports, even on plain resistors.
     - Each port is a real 50 ohm source a pin, one port is driven at a time in an AC run, and
       the beam is the sum of the four paths with the plane wave's phase. The combiner tree is
       measured the same way.
     - macro bench (every corner) and combiner bench (tree_isolation), each with unit tests of
       the wave ratios and of the pin order.
   * - DR33
     - serious
     - The model has no combiner and four equal elements, so its pointing error can only be
       held to the macro's if the combiner adds the same transfer to every path. An asymmetric
       tree would move the beam on transistors and not in the model.
     - The tree is binary and symmetric, so every channel sees the same electrical length to
       the output. The model is built from the macro bench's own block runs at each corner.
     - macro_agreement at every corner, and make macro over every degree at tt.
   * - DR34
     - minor
     - Two combiner stages of 620 um at 1.1 dB/mm lose 1.36 dB in their lines alone, so the
       combiner's loss beyond 6 dB sits 0.05 dB under its 1.5 dB budget at tt.
     - None. The line loss is the higher of the hybrid's mode figures and is not eased.
     - macro_combiner_loss at tt, and the macro bench's combiner_loss_db at every corner.
   * - DR35
     - minor
     - A missing isolation resistor in one combiner leaves the broadside beam and the output
       match untouched, because the even mode carries no current through the resistor, so
       only an isolation figure sees it.
     - The tree's isolation between every pair of channel ports has its own row.
     - tree_isolation at tt and the planted fault combiner_isolation_open.
   * - DR36
     - minor
     - Each steering run starts four channels from 672 .nodeset lines, and ngspice scans its
       node list for every one at each load, so a run took 19 s at tt, 14 s of it in matrix
       load. Leaving out the HBT thermal nodes sent ss_hot to gmin stepping (393 s for five
       runs).
     - The full set is kept and the deck drops its own operating point before the AC runs. The
       bench runs once for each distinct set of states and prints its own minutes.
     - The minutes line of the macro bench at every corner, which .ci/run prints.
   * - DR37
     - minor
     - A common-mode signal from the feed reaches the combiner port with 1.8 to 3.0 dB more
       gain than the differential one, and each half of the combiner, a single-ended
       Wilkinson, passes it. Block runs in both modes show the stages passing the common mode
       0.2 to 0.7 dB below their differential gain, and the rtps losing 6.1 to 6.8 dB in the
       common mode at every code while its differential loss follows the loads to 8.8 dB.
     - A common-mode tail in the lna, the sign transconductor and the buffer (DR49). The
       rtps is unchanged.
     - cmrr at every corner, the band bench's common-mode figures, and the block runs of
       sweeps/modes.toml.

Cases from the bias, supplies and switching
-------------------------------------------

The landed channel was reviewed by reading its netlists, benches and documents, by rerunning
the power bench with window measurements and with a tenth of the inductors' DC resistance, and
by trying the commands with bad inputs. The plan for the bias, the supplies and the modes was
reviewed after it, by hand calculation from the netlists and the kit's model cards. The cases
below belong to the bias, the supplies and the code switching. They were run on the schematic
channel with the extracted rload. The stability, kick and headroom figures are taken behind a
package and bump model (benches/supply.spice): vdd and vdd_drv each through 200 pH and 0.5 ohm,
vss through 20 pH and 0.1 ohm to bench ground, the rf ports and the code drivers on bench
ground. The cases of the modes (DR40, DR44, DR45, the turn-on of DR47 and the macro's pads of
DR48) are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR38
     - serious
     - RTPS code edges kick the varactor gate bias, whose divider (3.94 kohm on 1.35 pF)
       recovers in about 5 ns, and the kick reaches the buffer bases through the RTPS output dc
       block onto a node held by 20 kohm. At tt the buffer current averaged 5.81 mA over 1 to
       5 ns after the edge 0 to 31 and 4.23 mA after 63 to 32, against 5.07 mA settled. The
       switching record followed the phase only, and the power row was measured inside the
       disturbance.
     - 400 pH from each buffer input to vss holds the node between the two dc blocks, so the
       buffer current stays within 1 % of its settled value from 0.24 ns after the edge. The
       gate-bias bypass is doubled to 2.7 pF, which holds the kick to about 70 mV. The
       switching bench times the gain within 0.1 dB beside the phase within 1 degree. The
       power bench reads each code over the last 2 ns of a 15 ns hold (DR46).
     - The settling row at tt (the step 0 to 31 and the sign step 31 to 63), and the record of
       make switching at tt and ss_cold.
   * - DR39
     - serious
     - The cause given for the common-mode gain (pseudo-differential stages) was read, not run,
       and is wrong: alone, each stage passes the common mode 0.2 to 0.7 dB below its
       differential gain, and the rtps, whose shared control nodes set only its common-mode
       load, passes it 1.5 to 2.8 dB better than the differential mode at its lossy codes.
       Every stability and kick run fed vdd and vss from ideal sources, and the lna and buffer
       had no local bypass. Mode conversion came from nominal runs only.
     - The cause from block runs in both modes (doc/failures.rst). The stability and kick
       benches run behind the supply network, and the lna and buffer each get 2.7 pF from vdd
       to vss. The states bench prints Sdd21 over Sdc21 and over Scd21 in every sample.
     - stability, stability_above_20, kick and kick_common behind the network; the states
       bench's conversion_dc_db and conversion_cd_db in the rms_phase samples (nominal 64.7
       and 56.4 dB at tt, but 26.5 to 42.3 and 19.9 to 37.7 dB over 20 samples at tt, and
       24.7 to 41.4 and 18.9 to 36.7 dB at ss_hot); the block runs of sweeps/modes.toml.
   * - DR41
     - serious
     - The lumped inductor's Q resistance was also its DC resistance (12 ohm for each 480 pH
       half of the lna's collector inductor), and the sign stage's current was sized on its
       emitter inductor's resistance. With a tenth of that resistance the stage currents at tt
       rose 3.6, 7.7 and 6.8 % (lna, sign, buffer), and the replicas drew 9.35 mA of 34.8 mA.
     - Each inductor carries the DC resistance of a 5 um TopMetal2 line of its length at
       1 pH/um (the kit's 11 mohm/sq with its temperature coefficient) and a resistor across
       it that keeps Q at 15 at 60 GHz. Each stage's current is set by its replica alone, and
       the sign stage's collector inductor is retuned for the chain's tilt.
     - tests/test_inductor.py, and the stage_currents row at every corner from the power
       bench's settled windows.
   * - DR42
     - minor
     - The P1dB bench started its tone at full level and read the output 200 to 333 ps after,
       before the base feeds (0.8 to 1.5 ns) move, at code 0 only, so -18.9 dBm was not a
       steady-state figure.
     - The tone rises over 500 ps and each level runs 8 ns, five of the longest base-feed time
       constants. A run whose last two 0.5 ns windows differ by more than 0.1 dB fails. Codes 0
       and 31 run, and the lower point is the figure.
     - The p1db bench at tt, with unit tests of the window check, the level search and the
       choice of the lower code in both orders.
   * - DR43
     - minor
     - Bad inputs from a new user: an empty or unset SIGNOFF_DIR made the command benches write
       into the working folder or fail with a traceback, the model example needed the
       project's environment, took state -1 as 31 and printed before refusing 90 degrees, an
       empty corner variable was reported as '.o', an equalizer of 0 ohm or less was accepted,
       gadwall.table accepted a blank source, the kick row named a 2 ps kick, doc/array and
       the plots named no commit, the macro plot's title was cut, and every target redrew rload.
     - Each is fixed: the benches refuse the run folder and include files in one line before
       writing, `make example` runs the example on a fresh clone and the example checks its
       arguments first, the corner checks name an empty variable, the equalizer and table
       writers refuse their bad inputs, the sources and title name the commit and fit, and
       rload is redrawn only when one of its sources is newer.
     - tests/test_benches.py, test_params.py, test_make.py, test_equalizer.py, test_table.py
       and test_macro.py, each case failing on the earlier code.
   * - DR46
     - moderate
     - Replicas at a quarter of the stage current save only 3.3 mA (47.5 mW), and the modes
       will add loads. A replica at reduced density drifts about 18 % against its stage over
       temperature, because of emitter resistance.
     - Full-density replicas of three Nx=1 units with 24k/3 base feeds (a quarter of the lna,
       about a seventh of the sign stage and a fifth of the buffer), and the buffer cut to
       eight units a side at 4 mA with its base inductor scaled to 158 pH. The channel takes
       40.7 mW at tt from settled windows, and 39.7 mW with the common-mode tails (sign-off
       run on commit e9cf345). Before the tails, over 20 mismatch samples at tt and at ss_hot each
       stage current spreads by 3.2 to 6.0 % (one standard deviation), and the largest
       deviation of a sample from the design values reaches 15.8 %.
     - The power_target row at tt, the stage_currents row at every corner, and s21_mismatch
       and rms_phase with their mismatch samples.
   * - DR47
     - serious
     - Turn-on within 50 ns is out of reach: the pMOS copy gates (about 22 pF) are slewed by
       100 uA with a time constant of 66 ns, and the dc nodes held by 20 kohm between blocks
       recover over 12 to 24 ns, so 0.5 dB takes 70 to 150 ns.
     - In part. The copies shrink with the three-unit replicas from 2292 um of gate width to
       1098 um, which halves the gate capacitance on the reference node (read from the
       netlist, not run), and the buffer inputs are held by 400 pH in place of 20 kohm. The
       enable pin, the faster reference branch and the 100 ns turn-on row come with the modes.
     - Not yet: the turn_on row is built with the enable pin (signoff/pending, modes).
   * - DR48
     - serious
     - The network drops about 17 mV (16.7 mV at tt, 16.6 mV at ss_cold) off the channel's
       supply, and the tails below raise each stage's emitters, so the lowest V_CE of 0.480 V
       at ss_cold could fall below 0.45 V.
     - The headroom rows read V_CE from the channel's operating point behind the network
       (stability bench, code 0), which carries the channel's own current through it. vcas
       keeps following vdd: the lowest V_CE is the sign transconductor's, whose quad bases hang
       from vdd through signdrv and not from vcas, and the lna and buffer keep 50 mV over the
       limit.
     - headroom_lna, headroom_sign and headroom_buffer at every corner: 0.505, 0.468 and
       0.501 V at ss_cold.
   * - DR49
     - serious
     - Behind the network a common-mode loop closes through the ground bump. Without tails
       mu of the common mode is -1.47 at 61 GHz at ff_cold and a common-mode kick grows to a
       ring ratio of 2.98, which the S-parameter rows of an ideally fed channel cannot see.
     - A tail inductor from the joined emitter inductors to vss in each stage (150, 100 and
       120 pH in the lna, the sign transconductor and the buffer), which the differential mode
       does not see. Sdd21 over Scc21 of the table states is then 13.9 dB or more at 60 GHz
       (sign-off run on commit e9cf345). With the inductor model's Q resistance at DC the
       tails lowered the stage currents and S21 by up to 3.4 dB, and with a drawn line's DC
       resistance the stage currents stay within 4.8 % of their design values
       (doc/failures.rst).
     - cmrr at every corner, and kick_common at ff_cold behind the network.
