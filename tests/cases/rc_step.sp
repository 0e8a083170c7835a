RC step response for the raw file reader tests
* Run from a scratch folder, then copy rc_step_binary.ngraw and rc_step_ascii.ngraw into tests/cases.
Vin in 0 PULSE(0 1 1n 10p 10p 1 2)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 50p 5n
write rc_step_binary.ngraw v(in) v(out)
set filetype=ascii
write rc_step_ascii.ngraw v(in) v(out)
.endc
.end
