Rings starting with several edges
=================================

To lower the VCO pair's own offset, the NMOS starving devices were tried at
W 8 um L 4 um and later W 6 um L 3 um, four and 2.25 times the area of
W 4 um L 2 um. Both rings then ran at 310 to 330 MHz instead of about 75 MHz
(scratch bench with two ideal 12 uA sources, tt, schematic). The waveforms
showed all five nodes switching within 5 ns of the RUN release. While a ring
is stopped, each starving device's drain charges to its rail, and when the
first node moves, the inner device of the next stage dumps that stored charge
onto its output faster than the starving current could. The edge races round
the ring, and the ring settles into a mode with three edges travelling.

The NMOS starving devices stay at W 4 um L 2 um, and both starving devices are
now drawn as two fingers with a shared drain, which halves the charge that
each stores. The pair bench rejects any window in which the crossings of a
ring do not follow one another node by node, so a ring in such a mode can
never pass as a fast one.
