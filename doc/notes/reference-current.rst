Reference current beside the 1 Mohm
===================================

Every testbench feeds IREF from an ideal 10 uA source with 1 Mohm from VDD
beside it, so the pin takes the resistor's current as well, 10.90, 10.69 and
11.10 uA at tt, ss and ff (operating point of the pair bench's deck without
mismatch, extracted core, 2026-12-25). The ring frequency follows the pin
current nearly in proportion, and the documents gave the ring and power
figures without stating that condition. The port allows a source of at
least 1 Mohm output resistance, and the benches hold it at that limit.

With exactly 10 uA into the pin (the same deck with the 1 Mohm raised to
1 Tohm, straight phase, clock running) the rings ran at 106.74, 76.44 and
100.10 MHz, so at ss they sit below the 80 MHz lower bound of the ring
window, which the benches meet at 81.68 MHz.

The README and the power record now state the reference as the benches apply
it and the pin current at each corner. The circuit is unchanged: the bias is
not sized for exactly 10 uA into the pin, and the ring window at that current
is an open point of the design.
