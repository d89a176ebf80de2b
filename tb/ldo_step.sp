LDO load steps on a held storage node
.param vdd=3.0 vref=1.2
.param iload=0 istep=500u

* SUPPLIES
Vstore STORE 0 pwl(0 0 1u 0 3u {vdd})
Rswitch STORE VSW 5
Von ON_SRC 0 pwl(0 0 10u 0 12u {vdd})
Ron ON_SRC SW_ON 10k
Vref REF_SRC 0 {vref}
Rref REF_SRC VREF 10k

XLDO VSW VREF SW_ON VOUT 0 ldo

* LOAD
* Full load is applied and removed once the soft start has settled, with 1 us edges.
Cload VOUT LOAD_ESR 1n
Resr LOAD_ESR 0 0.05
Iload VOUT 0 pwl(0 {iload} 400u {iload} 401u {iload+istep} 500u {iload+istep} 501u {iload})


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
