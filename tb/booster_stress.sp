Booster device stress with the limiter holding the storage node
.param vamp=1.5 fgen=100
.csparam fgen={fgen}

* A tight truncation tolerance and a 1 TOhm shunt on every node keep the PSP devices from
* stopping on a timestep error when the stacks switch near a zero crossing.

* GENERATOR
* The coil floats, so one source with its 1 kOhm sits between the pins and the booster's
* clamps set the common mode. The 100 MOhm only gives the solver a DC path.
Vgen gsrc GENN dc 0 sin(0 {vamp} {fgen})
Rgen gsrc GENP 1k
Rfloat GENN 0 100Meg
Cpadp GENP 0 5p
Cpadn GENN 0 5p

* FLYING CAPACITORS
Ra1 CA1T a1 0.1
Ca1 a1 GENN 1u
Ra2 CA2T a2 0.1
Ca2 a2 CA2B 1u
Ra3 CA3T a3 0.1
Ca3 a3 CA3B 1u
Ra4 CA4T a4 0.1
Ca4 a4 CA4B 1u
Rb1 CB1T b1 0.1
Cb1 b1 GENP 1u
Rb2 CB2T b2 0.1
Cb2 b2 CB2B 1u
Rb3 CB3T b3 0.1
Cb3 b3 CB3B 1u
Rb4 CB4T b4 0.1
Cb4 b4 CB4B 1u

* STORAGE AND MACRO LOAD
Rstore VSTORE s1 0.1
Cstore s1 0 470n
Cload VSTORE 0 10p
Iload VSTORE 0 1u

* PRECHARGE
* The run powers up from 0 V with uic, and a switched ramp brings the storage node to 3.45 V in
* 50 us, then lets go at 100 us. The flying capacitors start empty, and the limiter takes over
* within the first cycle.
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vpre pre 0 pwl(0 0 50u 3.45)
Vpreon preon 0 pwl(0 1 100u 1 101u 0)
Spre pre VSTORE preon 0 precharge

* REFERENCE
Vref vrefsrc 0 {vref}
Rref vrefsrc VREF 10k

Xbooster GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T VSTORE 0 booster
Xlimiter VSTORE VREF 0 limiter

.control
* Every net of every booster device, for the stress and floor figures.
save v(vstore) v(genp) v(genn) v(ca1t) v(ca2b) v(ca2t) v(ca3b) v(ca3t) v(ca4b) v(ca4t) v(cb1t)
+ v(cb2b) v(cb2t) v(cb3b) v(cb3t) v(cb4b) v(cb4t) v(xbooster.charge_a) v(xbooster.gate_a)
+ v(xbooster.upper_a) v(xbooster.lower_a) v(xbooster.mid_a) v(xbooster.series_a)
+ v(xbooster.out_a) v(xbooster.xcompa.sense) v(xbooster.xdiodea.sense) v(xbooster.charge_b)
+ v(xbooster.gate_b) v(xbooster.upper_b) v(xbooster.lower_b) v(xbooster.mid_b)
+ v(xbooster.series_b) v(xbooster.out_b) v(xbooster.xcompb.sense) v(xbooster.xdiodeb.sense)
+ v(xbooster.xdiodea.sink) v(xbooster.xdiodeb.sink)
let period = 1/fgen
let tmax = period/200
let tstop = 5*period
tran $&tmax $&tstop 0 $&tmax uic
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata booster_stress.txt v(vstore) v(genp) v(genn) v(ca1t) v(ca2b) v(ca2t) v(ca3b) v(ca3t)
+ v(ca4b) v(ca4t) v(cb1t) v(cb2b) v(cb2t) v(cb3b) v(cb3t) v(cb4b) v(cb4t) v(xbooster.charge_a)
+ v(xbooster.gate_a) v(xbooster.upper_a) v(xbooster.lower_a) v(xbooster.mid_a)
+ v(xbooster.series_a) v(xbooster.out_a) v(xbooster.xcompa.sense) v(xbooster.xdiodea.sense)
+ v(xbooster.charge_b) v(xbooster.gate_b) v(xbooster.upper_b) v(xbooster.lower_b)
+ v(xbooster.mid_b) v(xbooster.series_b) v(xbooster.out_b) v(xbooster.xcompb.sense)
+ v(xbooster.xdiodeb.sense) v(xbooster.xdiodea.sink) v(xbooster.xdiodeb.sink)
quit
.endc
.end
