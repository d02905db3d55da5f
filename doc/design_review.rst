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
       capacitance rise. The model row also covers it once the model is built.
   * - DR6
     - serious
     - sg13_lv varactors give a capacitance ratio of 1.5 at L = 0.13 um and need about
       0.3 um for 2.6, and the gate-resistance terms of the RF model cap Q near 10 to 15 at
       60 GHz.
     - rfmode=1 in every bench and in the model, the unit varactor characterized first and the
       budget redone on its figures.
     - The rload bench prints the unit C_max, C_min and Q at every corner.
   * - DR7
     - serious
     - At a varactor Q of 10 without equalization the RTPS loss swings 5.6 dB (1.7 dB RMS) and
       tilts 3.4 dB from 57 to 64 GHz, which fails rms_gain and flatness.
     - An rsil of about 10 ohm in series with each load arm, and the 3 dB flatness budget
       shared as 1.5 dB (RTPS), 1.0 dB (active stages) and 0.5 dB of margin.
     - The states and band benches at every corner, and the rload bench's loss swing and tilt.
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
     - Every bench has its log checked for the fallback, and the channel benches print the
       stage currents.
     - ``gadwall.post`` fails any run whose log shows the fallback, and a test holds it to
       that on a log that shows one.
   * - DR10
     - serious
     - A model built on the lossless RTPS equation disagrees with the exact network by 1.3 to
       1.5 degrees at a varactor Q of 15 and 2.7 degrees at Q 10, against a 1.5 degree row.
     - The model uses the hybrid's four-port and the load reflection from Y = G + jB.
     - The model row, with a unit test of the model against an analytic lossy RTPS. The model
       is not built yet and stands in signoff/pending.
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
     - The fault itself, caught by s21 and function. Not planted yet, and listed in
       signoff/pending.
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
