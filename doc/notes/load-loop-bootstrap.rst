Load-loop margin with the large mirror devices
==============================================

The PMOS load and copy were enlarged to W 48 um L 6 um and W 64 um L 8 um to
hold the VCO pair's own offset, which put 6 to 9 pF of gate on each VP line.
The loop bench (schematic, tt) then gave 25.8 deg of phase margin with the
1.6 pF capacitor from IA to VP, and doubling that capacitor with twice the
follower current only reached 35 deg. The follower holds VP one Vgs below IA,
so it bootstraps the IA-to-VP capacitor, which then adds little to the IA
node, while the follower's own pole on the large VP load had fallen below the
crossover.

The follower tail now runs at 12 uA, and a second capacitor of about 5.8 pF
from IA to VDD sets the dominant pole below the follower's. The margin is
65.3, 68.4 and 68.6 deg at tt, ss and ff (loop bench, schematic, 2026-12-23).
The larger loop capacitance slows the loop's answer to a change of unit, so
the pair bench waits 450 to 1000 ns after each switch change.
