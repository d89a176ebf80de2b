LDO load steps on a held storage node
.param vdd=3.0 vref=1.2
.param iload=0 istep=500u tedge=1u

* SUPPLIES
Vstore STORE 0 pwl(0 0 1u 0 3u {vdd})
Rswitch STORE VSW 5
Von ON_SRC 0 pwl(0 0 10u 0 12u {vdd})
Ron ON_SRC SW_ON 10k
Vref REF_SRC 0 {vref}
Rref REF_SRC VREF 10k

XLDO VSW VREF SW_ON VOUT 0 ldo

* LOAD
* The step istep is applied at 400 us, once the soft start has settled, and removed at 500 us, with
* 1 us edges. tedge lengthens both edges and the hold with them, so tedge=100u ramps the load up
* over 400 to 500 us and holds it to the end of the run.
Cload VOUT LOAD_ESR 1n
Resr LOAD_ESR 0 0.05
Iload VOUT 0 pwl(0 {iload} 400u {iload} {400u+tedge} {iload+istep} {499u+tedge} {iload+istep} {499u+2*tedge} {iload})


.save V(VOUT)
.control
tran 0.1u 600u
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata ldo_step.txt v(vout)
.endc
.end
