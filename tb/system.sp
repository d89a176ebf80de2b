BOULT whole macro charged from empty storage by the generator
.param vamp=1.2 fgen=100 iload=0
.param vdd=3.0 vref=1.2 rstn=1
.csparam fgen={fgen}
.csparam vref={vref}
.csparam iload={iload}
.include ../spice/boult.spice
.include external.spice

XDUT GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T
+ VSTORE VREF VOUT CLK RST_N READY 0 boult

* LOAD
RLOAD VOUT 0 {iload > 0 ? vref / iload : 1e12}

.control
save v(emf) v(vstore) v(vout) v(ready) v(xdut.sw_on) v(genp) v(genn) v(ca1t) v(ca2b) v(ca2t) v(ca3b) v(ca3t) v(ca4b) v(ca4t) v(cb1t) v(cb2b) v(cb2t) v(cb3b) v(cb3t) v(cb4b) v(cb4t) v(xdut.xboost.charge_a) v(xdut.xboost.charge_b) v(xdut.xboost.gate_a) v(xdut.xboost.gate_b) v(xdut.xboost.upper_a) v(xdut.xboost.upper_b) v(xdut.xboost.lower_a) v(xdut.xboost.lower_b) v(xdut.xboost.mid_a) v(xdut.xboost.mid_b) v(xdut.xboost.series_a) v(xdut.xboost.series_b) v(xdut.xboost.out_a) v(xdut.xboost.out_b) v(xdut.xboost.xcompa.sense) v(xdut.xboost.xcompb.sense) v(xdut.xboost.xdiodea.sense) v(xdut.xboost.xdiodeb.sense)
let tmax = 45 / fgen
let clock_period = 1 / 32768

* CHARGE TO TURN-ON
stop when v(xdut.sw_on) > 1.5
tran 10u $&tmax
let t_on = time[length(time) - 1]

* CLOCK FROM SW_ON
let half = clock_period / 2 - 20n
alter @vclk[pulse] = [ 0 $&vref $&t_on 20n 20n $&half $&clock_period ]

* The unloaded run gives only the charging figures, so it ends at the 3.3 V crossing. The
* loaded run gives only the calibration and regulation figures, so it ends 20 ms after READY,
* whether or not the storage node has reached 3.3 V by then (at tt the 20 uA load holds it
* below 3.3 V).
if iload = 0
  set record = system_charge.txt
  if vecmax(v(vstore)) < 3.3
    delete all
    stop when v(vstore) > 3.3
    resume
  end
else
  set record = system.txt
  delete all
  stop when v(ready) > 0.6
  resume
  let t_ready = time[length(time) - 1]
  * CLK stops at READY. The controller changes no output after READY, and CLK reaches nothing
  * on chip but the controller's bridge, so the edges would only cost time points.
  alter @vclk[pulse] = [ 0 $&vref 10 20n 20n $&half $&clock_period ]
  let t_end = t_ready + 20m
  delete all
  stop when time > $&t_end
  resume
end

* FIGURES
let points = length(time)
echo "points = $&points"
let gen = v(emf) - v(genn)
set wr_singlescale
set wr_vecnames
wrdata $record gen v(vstore) v(vout) v(ready) v(xdut.sw_on) v(genp) v(genn) v(ca1t) v(ca2b) v(ca2t) v(ca3b) v(ca3t) v(ca4b) v(ca4t) v(cb1t) v(cb2b) v(cb2t) v(cb3b) v(cb3t) v(cb4b) v(cb4t) v(xdut.xboost.charge_a) v(xdut.xboost.charge_b) v(xdut.xboost.gate_a) v(xdut.xboost.gate_b) v(xdut.xboost.upper_a) v(xdut.xboost.upper_b) v(xdut.xboost.lower_a) v(xdut.xboost.lower_b) v(xdut.xboost.mid_a) v(xdut.xboost.mid_b) v(xdut.xboost.series_a) v(xdut.xboost.series_b) v(xdut.xboost.out_a) v(xdut.xboost.out_b) v(xdut.xboost.xcompa.sense) v(xdut.xboost.xcompb.sense) v(xdut.xboost.xdiodea.sense) v(xdut.xboost.xdiodeb.sense)
.endc
