Stage capacitors split in ABBA across the axis
==============================================

In the ABBA stage rows each ring's node has one capacitor half on either
side of the axis, so every node needs a strap from its island across the
axis to the far half. A first channel of 0.7 um pitch, each strap between
two VSS shields, added about 54 fF of wiring to each ring (extracted core,
75.8 fF against 21.1 fF on the five nodes of ring A) and slowed the pair
bench at tt from 116 to 79 MHz. Most of it was the shields 0.4 um from each
strap and the metal 4 drops through the whole channel.

The capacitors now stand in a block near the axis, one row a stage, with
ring A's strap on metal 4 above the row and ring B's below it. That cuts
the added wiring to about 13.5 fF a ring (34.6 fF on ring A's nodes), which
still slows the rings, so the halves are 1.12 um and not the 1.335 um that
matches the former 1.95 um capacitor at tt. With them the pair bench reads 119.4, 83.3
and 114.5 MHz at tt, ss and ff with both rings running (signoff sim,
2026-12-24, extracted core).

The one-ring-at-a-time offset is not met. It reads 0.138%, 0.108% and
0.179% at tt, ss and ff against the row's 0.05%, with ring A slower. Placing
the ABBA cell mirrored, which swaps the two rings' roles in every stage row
and leaves the rest of the core alone, gives exactly the opposite sign, so
the whole offset comes from the stage rows. Ring A's halves are the outer
ones, and their wiring does not see the same neighbours as ring B's. At tt
(1.06 um halves) swapping the rings' places in the capacitor rows alone
moved the offset by 0.68%, and swapping the sides of the starving drain
straps by 0.27%. The sides now drawn are the better ones. One femtofarad over a ring's
five nodes moves it by about 0.8%, so the two rings' nodes must match to about 0.06 fF in all.

The block also couples the rings. A strap runs past the other ring's halves
of its own row and faces the other ring's strap of the next row, 3.5 fF
between the two rings' nodes in all against 0.04 fF in the mirrored core,
and the starving drain straps of a row couple the rings by about 1.1 fF
each. Running together, the two rings of the pair bench read within 0.04%
of each other, below their own offset, so they pull. With the layout fault
(24 um of metal 5 on PA0) the rings alone differ by 2.01% at tt but by only
0.145% running together, where the mirrored core with the same fault reads
1.89% and 1.83% (signoff sim, 2026-12-24, extracted core). Both the
matching and the coupling remain open, and the ABBA rows cannot replace
the mirrored ones until the rings stop pulling.

The draw described here was not adopted. The core keeps its mirrored stage
rows, with ABBA fingers only in the load, copy, diode, follower and tail
rows, and the interdigitated stage rows stay on the pending list.
