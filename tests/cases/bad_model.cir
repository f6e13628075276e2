deck that names a missing model, for the run helper's failure test
* ----------------------------------------------------------------------------
* bad_model.cir  Resistor divider with an undefined transistor model
* ----------------------------------------------------------------------------

VIN  in   0  1.8
R1   in   out  1k
M1   out  in  0  0  nokit_nfet W=1u L=1u

.control
set num_threads=1
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata table.txt v(in) out
.endc

.end
