Pair lines crossing the gate contacts of a narrow small pair
============================================================

The six metal2 lines that cross the pair wells were first placed 1 um apart, up to 2.5 um from the middle of the row.
In a retune check with small-pair fingers of 5 um (a copy of the script and of cells/vi_core.spice, not the design), the gate contacts of M3 and M4 lie only 2.82 um from the middle, so the metal2 lead from each gate bar to inp or inn ran into the outer s2p and s2n lines, and LVS found inp and inn shorted to the pair sources.

The line pitch now follows the narrowest finger, at most 1 um and never less than 0.55 um, and the script stops with an error for a small finger under 3.55 um.
The same check then matched its schematic and passed DRC, and the drawn design with 7.5 um fingers is unchanged.
