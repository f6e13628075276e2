Device names built from a loop index
====================================

The first full-array pair bench summed the off units' cascode currents with
``@m.xdut.xaa.xu$&k.xmc.msky130_fd_pr__nfet_01v8[id]`` and printed a leakage
of zero. ngspice read everything after the ``$`` up to the bracket as one
variable name, failed on every unit, and left the sum at its start value
without stopping the run.

The name is now built in a string variable with the index in braces
(``xu{$&k}``).
