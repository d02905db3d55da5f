Inductance sweep of the loads
=============================

The shunt inductor of each load was swept with the low-capacitance layout, the 10 ohm
equalizers and the extracted bank, on the rload bench at tt (50 ohm ports, 60 GHz).

.. list-table::
   :header-rows: 1

   * - Inductance a half (pH)
     - RTPS range (deg)
   * - 40
     - 150.9
   * - 44
     - 166.7
   * - 48
     - 170.8
   * - 52
     - 168.8
   * - 56
     - 163.2

The range peaks near 48 pH and falls on either side, so no inductance reaches 180 degrees. The
loads keep 48 pH.
