RC low-pass driven by one pulse, for the waveform reader tests
V1 IN 0 pulse(0 1 1u 1n 1n 5u 20u)
R1 IN OUT 1k
C1 OUT 0 1n

.control
tran 50n 10u 0 50n
set wr_singlescale
set wr_vecnames
wrdata rc_pulse.txt v(in) v(out)
.endc
.end
