Scratch runs draw another die
=============================

A deck copied from a sign-off run folder and run with ngspice by hand drew a
different mismatch die from the same seed. On the whole-circuit die 1 at tt,
unit B's delvto read -0.237 mV by hand and 0.237 mV with the sign-off's
initialisation file, and the rings ran 1.1% faster and 0.2% apart by hand
against 0.73% apart under signoff. signoff runs ngspice
with its own initialisation file (``ngbehavior=hsa`` and others), which
changes how the device parameters are evaluated, and a hand run in another
folder does not read it.

A deck run by hand must therefore be run in a folder that holds the
initialisation file of the sign-off output (``spice/.spiceinit``), or through
``signoff sim``. Comparisons of two decks by hand stay valid between
themselves: the whole-circuit deck and the agreement's die deck read the
same delvto on every device checked, by hand and under the initialisation
file alike.
