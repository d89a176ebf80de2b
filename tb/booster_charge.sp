Booster charging from empty storage
.param vamp=1.2 fgen=100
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
let period = 1/fgen
let tmax = period/200
let tstop = 45*period
stop when v(vstore) > 3.3
tran $&tmax $&tstop 0 $&tmax uic
let points = length(time)

* CROSSING
meas tran t33 when v(vstore)=3.3 cross=1
if t33 > 0
  let cycles = t33*fgen
  echo "cycles_to_3v3 = $&cycles"
else
  echo "cycles_to_3v3 not reached within 45 cycles"
end

* NODE FLOOR
let vmin = 100
foreach node genp genn ca1t ca2b ca2t ca3b ca3t ca4b ca4t cb1t cb2b cb2t cb3b cb3t cb4b cb4t vstore xbooster.charge_a xbooster.gate_a xbooster.upper_a xbooster.mid_a xbooster.series_a xbooster.out_a xbooster.xcompa.sense xbooster.xdiodea.sense xbooster.charge_b xbooster.gate_b xbooster.upper_b xbooster.mid_b xbooster.series_b xbooster.out_b xbooster.xcompb.sense xbooster.xdiodeb.sense
  let vnode = vecmin(v($node))
  if vnode < vmin
    let vmin = vnode
  end
end
echo "vmin_v = $&vmin"
echo "points = $&points"
quit
.endc
.end
