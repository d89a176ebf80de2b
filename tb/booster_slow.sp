Booster charging from empty storage at 5 Hz
.param vamp=1.2 fgen=5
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

Xbooster GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T VSTORE 0 booster

.control
save v(gsrc) v(genn) v(vstore)
let period = 1/fgen
let tmax = period/1000
let tstop = 10*period
tran $&tmax $&tstop 0 $&tmax uic
let points = length(time)
echo "points = $&points"
let gen = v(gsrc) - v(genn)
set wr_singlescale
set wr_vecnames
wrdata booster_slow.txt gen v(vstore)
quit
.endc
.end
