BOULT limiter current against a held storage node
VHOLD VSTORE 0 dc 3.0
VREFS REFS 0 {vref}
RREF REFS VREF 10k
XLIMIT VSTORE VREF 0 limiter

.control
set num_threads=1
dc vhold 2.4 3.8 0.005
let ilimit = -i(vhold)
set wr_singlescale
set wr_vecnames
wrdata model_limiter.txt ilimit
quit
.endc
.end
