First layout of the loads
=========================

The first drawn rload interleaved the p and n varactor fingers and ran the straps of both arms
side by side. Extracted, each tank node had 32 fF to vss, 47 fF to the other arm and 27 fF to the
control nodes, about 160 fF a half in the differential mode against the schematic's 15 fF. With
48 pH a half the rtps range on the extracted load was 39 degrees (rload bench, 50 ohm
ports), against the 180 degrees of the rtps_range row. The layout was redrawn with one mirrored
row per arm (see Low-capacitance layout of the loads).
