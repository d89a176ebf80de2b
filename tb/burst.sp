BOULT whole macro from empty storage, two bursts of 200 uA load
.param vamp=1.2 fgen=100 iload=200u
.param vdd=3.0 vref=1.2 rstn=1
.csparam fgen={fgen}
.csparam vref={vref}
.include ../spice/boult.spice
.include external.spice

XDUT GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T
+ VSTORE VREF VOUT CLK RST_N READY 0 boult

* LOAD
* The system enables its 200 uA load from READY over about 100 us, as a sensor front end brings
* up its bias, and draws it as a resistance so a dead VOUT is not pulled below ground. The enable
* RC hangs on a copy of READY, so READY's rail buffer drives no current into it.
BREADY READY_COPY 0 V = v(ready)
RENABLE READY_COPY LOAD_ENABLE 100k
CENABLE LOAD_ENABLE 0 1n
BLOAD VOUT 0 I = v(vout) * {iload} / {vref} * v(load_enable) / {vref}

.control
save v(vstore) v(vout) v(ready) v(xdut.sw_on) v(xdut.hold) v(xdut.comp)
let tmax = 80 / fgen
let clock_period = 1 / 32768
let half = clock_period / 2 - 20n
let burst = 0
let running = 1

* Each burst starts the clock at SW_ON, waits for READY, then for the turn-off, and stops the
* clock while the booster recharges the storage node.
stop when v(xdut.sw_on) > 1.5
tran 10u $&tmax
while (burst < 2) & (running > 0)
  let t_on = time[length(time) - 1]
  if v(xdut.sw_on)[length(time) - 1] < 1.5
    let running = 0
    break
  end
  alter @vclk[pulse] = [ 0 $&vref $&t_on 20n 20n $&half $&clock_period ]
  delete all
  stop when v(ready) > 0.6
  resume
  if v(ready)[length(time) - 1] < 0.6
    let running = 0
    break
  end

  delete all
  stop when v(xdut.sw_on) < 1.5
  resume
  if v(xdut.sw_on)[length(time) - 1] > 1.5
    let running = 0
    break
  end
  let burst = burst + 1

  alter @vclk[pulse] = [ 0 $&vref 10 20n 20n $&half $&clock_period ]
  if burst < 2
    delete all
    stop when v(xdut.sw_on) > 1.5
    resume
  end
end

let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(vout) v(ready) v(xdut.hold) v(xdut.comp) v(xdut.sw_on)
.endc
