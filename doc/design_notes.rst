Design notes
============

These notes keep each design failure met while building JUJAM, with its cause and fix. Figures are from the schematic unless a note says otherwise.

Slow final LO gates
-------------------

The first core had NOR2 gates with 8 um series PMOS driving the 42 um gate of a base source switch. Their output rose in 345 ps at tt, and the source nodes SA and SB switched in about 80 ps against the 60 ps budget. The NOR2 PMOS were doubled to 16 um (32 um in the segment) and the NMOS to 4 um, and the last LO buffer stage grew to 10/20 um to drive the 60 um of NOR2 gates. SA then rose in 59 ps and fell in 56 ps at tt (scratch run of the core with a stand-in load).

Unit current above ten times IREF
---------------------------------

The bias replica is one 2 um finger of a ten-finger unit, so each unit should carry 100 uA. It carries 118 uA at tt, because the single finger has no shared diffusion and runs at a higher Vds than the units. This is inside the 100 to 130 uA budget, so the ratio was kept. At that point gm is 1.46 mS, rds is 44 kohm and R_sw,on is 77 ohm, so g1 R_sw,on is 0.11 (operating point at tt, scratch run).

Source-node edge at ss_cold
---------------------------

At ss, 1.25 V, 0 C the source node rises in 126 ps and falls in 98 ps, against the 100 ps budget. The slow side is the PMOS of the source switch, whose gate is pulled down by the NOR2's NMOS. The cost is about 0.15 dB of sinc loss, so the first cut keeps the sizes. It is open.
