pulse divider for the table reader test
* ----------------------------------------------------------------------------
* pulse_divider.cir  Pulse into a resistive divider
* ----------------------------------------------------------------------------

VIN  in   0  PULSE(0 1.8 1n 100p 100p 5n 10n)
R1   in   out  1k
R2   out  0    1k

.control
set num_threads=1
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata table.txt v(in) out i(vin)
.endc

.end
