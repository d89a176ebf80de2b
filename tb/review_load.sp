BOULT with 300 uA drawn from the turn-on crossing or from READY
.param vamp=1.2 fgen=100 iload=300u from_ready=0
.param vdd=3.0 vref=1.2 rstn=1
.csparam vref={vref}
.include ../spice/boult.spice
.include external.spice

XDUT GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T
+ VSTORE VREF VOUT CLK RST_N READY 0 boult

* PRECHARGE
* A bench switch brings the storage node to 3.2 V in 50 us and lets go at 100 us, so the
* macro turns on near 3.15 V with the full hysteresis window in the 470 nF and the run skips
* the 60 ms of charging.
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12
VPRE PRE 0 pwl(0 0 50u 3.2)
VPREON PREON 0 pwl(0 1 100u 1 101u 0)
SPRE PRE STORE PREON 0 precharge

* LOAD
* The enable reads SW_ON or READY without loading it and brings the load up over about 100 us.
BENABLE ENABLE_SRC 0 V = {from_ready} > 0.5 ? 0.5 * (1 + tanh(50 * (v(ready) - 0.6))) : 0.5 * (1 + tanh(10 * (v(xdut.sw_on) - 1.5)))
RENABLE ENABLE_SRC ENABLE 1k
CENABLE ENABLE 0 100n
BLOAD VOUT 0 I = {iload} * v(enable)

.control
save v(vstore) v(vout) v(ready) v(xdut.sw_on) v(enable)
let clock_period = 1 / 32768
let half = clock_period / 2 - 20n
alter @vclk[pulse] = [ 0 $&vref 45u 20n 20n $&half $&clock_period ]
tran 2u 3m 0 5u uic
let points = length(time)
echo "points = $&points"

* FIGURES
let t_on = -1
let t_ready = -1
let t_off = -1
let v_off = -1
meas tran t_on when v(xdut.sw_on)=1.5 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_off when v(xdut.sw_on)=1.5 fall=1
meas tran v_off find v(vstore) when v(xdut.sw_on)=1.5 fall=1
let vstore_min = -1
meas tran vstore_min min v(vstore) from=100u
if t_on > 0
  let t_on_ms = 1e3 * t_on
  echo "t_on_ms = $&t_on_ms"
end
if t_ready > 0
  echo "ready = 1"
  let ready_ms = 1e3 * (t_ready - t_on)
  echo "ready_ms = $&ready_ms"
else
  echo "ready = 0"
end
if t_off > 0
  echo "v_off_v = $&v_off"
end
echo "vstore_min_v = $&vstore_min"
.endc
.end
