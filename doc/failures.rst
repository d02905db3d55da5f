Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and its fix.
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
