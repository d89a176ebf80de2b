BOULT storage node held by the limiter at 1.5 V amplitude
.param vamp=1.5 fgen=100
.param vdd=3.0 vref=1.2

* The controller is held in reset, so the macro runs untrimmed and needs no clock.
.param rstn=0
.csparam fgen={fgen}
.include ../spice/boult.spice
.include external.spice

XDUT GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T
+ VSTORE VREF VOUT CLK RST_N READY 0 boult

* PRECHARGE
* The run powers up from 0 V with uic, and a switched ramp brings the storage node to 3.45 V in
* 50 us, then lets go at 100 us. The operating point fails, and a uic start with only the storage
* node set stops at its first step.
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12
VPRE PRE 0 pwl(0 0 50u 3.45)
VPREON PREON 0 pwl(0 1 100u 1 101u 0)
SPRE PRE STORE PREON 0 precharge

* TOLERANCE
* After the 50 us precharge the storage node stays above 3.1 V, so the run takes reltol 3e-4,
* as the trim bench does. The system and burst benches stay at 1e-4, since at 3e-4 an ff_hot
* system run stopped at the GENP Schottky clamp while the storage node was low. In signoff
* sim at the three corners on the tree of c1aac91 this bench took 34k to 35k points against
* 56k to 60k at 1e-4, with the held levels within 0.05 mV and the node floors within 0.2 mV
* (doc/failures.rst, "Solver tolerance and threads"). This line comes after the header's
* options, so ngspice takes its value.
.options reltol=3e-4

.control
save v(vstore) v(genp) v(genn) v(ca1t) v(ca2b) v(ca2t) v(ca3b) v(ca3t) v(ca4b) v(ca4t) v(cb1t) v(cb2b) v(cb2t) v(cb3b) v(cb3t) v(cb4b) v(cb4t) v(xdut.xboost.charge_a) v(xdut.xboost.charge_b) v(xdut.xboost.gate_a) v(xdut.xboost.gate_b) v(xdut.xboost.upper_a) v(xdut.xboost.upper_b) v(xdut.xboost.lower_a) v(xdut.xboost.lower_b) v(xdut.xboost.mid_a) v(xdut.xboost.mid_b) v(xdut.xboost.series_a) v(xdut.xboost.series_b) v(xdut.xboost.out_a) v(xdut.xboost.out_b) v(xdut.xboost.xcompa.sense) v(xdut.xboost.xcompb.sense) v(xdut.xboost.xdiodea.sense) v(xdut.xboost.xdiodeb.sense) v(xdut.xboost.xdiodea.sink) v(xdut.xboost.xdiodeb.sink)
let tmax = 5 / fgen
tran 10u $&tmax uic
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata limiter.txt v(vstore) v(genp) v(genn) v(ca1t) v(ca2b) v(ca2t) v(ca3b) v(ca3t) v(ca4b) v(ca4t) v(cb1t) v(cb2b) v(cb2t) v(cb3b) v(cb3t) v(cb4b) v(cb4t) v(xdut.xboost.charge_a) v(xdut.xboost.charge_b) v(xdut.xboost.gate_a) v(xdut.xboost.gate_b) v(xdut.xboost.upper_a) v(xdut.xboost.upper_b) v(xdut.xboost.lower_a) v(xdut.xboost.lower_b) v(xdut.xboost.mid_a) v(xdut.xboost.mid_b) v(xdut.xboost.series_a) v(xdut.xboost.series_b) v(xdut.xboost.out_a) v(xdut.xboost.out_b) v(xdut.xboost.xcompa.sense) v(xdut.xboost.xcompb.sense) v(xdut.xboost.xdiodea.sense) v(xdut.xboost.xdiodeb.sense) v(xdut.xboost.xdiodea.sink) v(xdut.xboost.xdiodeb.sink)
.endc
