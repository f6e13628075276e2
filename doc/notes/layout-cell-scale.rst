Kit cells saved at the coarse scale
===================================

With the starving NMOS at W 5 um L 1 um, the core had metal 1, poly and
contact spacing errors at the NMOS stack rows, and LVS found VSS on NMOS
gates. The one-finger dummy of that stack (W 1.25 um, L 1 um) has every
coordinate on the 0.01 um grid, so Magic saved it without its half-unit
scale. The layout script read every cell at 0.005 um a unit, took that
dummy at half its size, and placed it and its rail metal wrongly.

The script now reads the scale from each saved cell.
