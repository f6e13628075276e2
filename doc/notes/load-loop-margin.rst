Load-loop phase margin after the stage resize
=============================================

Raising the starving devices to W 16 um L 2 um, equal to the PMOS load, put
seven such gates on each VP line instead of one load and six half-size copies.
The loop bench (schematic) then gave 58.5, 61.5 and 57.6 deg at tt, ss and ff,
against the 60 deg row. The follower pole had moved down toward the 12 MHz
crossover, because the IA-to-VP capacitor was no longer large against the gate
load of VP.

The compensation capacitor was raised from 22 um to 28 um on a side (about
1.6 pF), and the margin is now 68.2, 71.2 and 67.1 deg with the crossover near
11 MHz.
