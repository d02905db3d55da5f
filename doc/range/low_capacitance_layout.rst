Low-capacitance layout of the loads
===================================

The loads were redrawn with each arm in a row of its own, the two rows mirrored about the
centre line, the tank straps on the outer sides and the control wiring on the inner side.
Extracted, a tank node has 19 fF to vss, 1.8 fF to the other arm and 5.5 fF to the control
nodes, about 35 fF a half. With 48 pH a half and the 10 ohm equalizers, the rload bench gives
these ranges of the 32 rtps codes at 60 GHz between 50 ohm ports on the extracted load.

.. list-table::
   :header-rows: 1

   * - Corner
     - RTPS range (deg)
   * - tt
     - 170.8
   * - ss_hot
     - 160.6
   * - ss_cold
     - 163.8
   * - ff_cold
     - 179.5

Every corner misses 180 degrees. The range did not follow the fixed capacitance: a what-if on the
model that the model bench builds at ss_hot and tt, with 20 fF less fixed capacitance on each
tank node and the inductance searched again from 40 to 61 pH, gave 160.7 against 161.3 degrees at
ss_hot and 169.9 against 170.6 degrees at tt.
