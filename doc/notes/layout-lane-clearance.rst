Starving drain lanes beside the stage drops
===========================================

The starving devices at L 1 um made the stack rows half as wide, and the
drain lanes that are placed beside the rows moved in among the stage
columns. The lane of a later stage then ran 0.1 um from the metal 2 drop
of an earlier stage over the same height (met2.2), and LVS merged SAP
nets. At the same time the 2.3 um node capacitors stood 0.4 um apart at
the 2.7 um column pitch (capm.2a).

The lanes are now placed outside the outermost stage column as well as
outside the rows, and the column pitch is 3.2 um, so the capacitors stand
0.9 um apart.
