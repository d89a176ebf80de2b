BOULT booster charge per cycle into a held storage node
.param vamp=1.2 fgen=100 vhold=1.5
.csparam fgen={fgen}

* GENERATOR
Vgen gsrc GENN dc 0 sin(0 {vamp} {fgen})
Rgen gsrc GENP 1k
Rfloat GENN 0 100Meg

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

* HELD STORAGE
Vhold VSTORE 0 dc {vhold}

Xbooster GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T VSTORE 0 booster

.control
set num_threads=1
save i(vhold) v(gsrc) v(genp) v(genn)
let period = 1 / fgen
let tmax = period / 200
let tstop = 4 * period
tran $&tmax $&tstop 0 $&tmax

let points = length(time)
echo "points = $&points"
let istore = i(vhold)
let pgen = (v(genp) - v(genn)) * (v(gsrc) - v(genp)) / 1k
set wr_singlescale
set wr_vecnames
wrdata model_booster.txt istore pgen
quit
.endc
.end
