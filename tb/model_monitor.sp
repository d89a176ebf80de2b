BOULT monitor thresholds untrimmed and with the trim MSB set

* STORAGE NODE
* Two DC sweeps, up then down. Each point starts from the one before, so the comparator keeps
* its state and the sweeps show the hysteresis.
VSTORE_SUPPLY VSTORE 0 dc 2.9
VMETER VSTORE VSTORE_UNTRIMMED 0

* REFERENCE AND LOGIC
VREFS REFS 0 {vref}
RREF REFS VREF 10k
VLOW LOW 0 0
VHIGH HIGH 0 {vref}

* MONITORS
* With HOLD low the load switch is closed exactly while COMP is high, so CLOSED is COMP here.
XMON VSTORE_UNTRIMMED VREF LOW COMP LOW LOW LOW LOW LOW LOW COMP 0 monitor
XMON_TRIM VSTORE VREF LOW COMP_TRIM LOW LOW LOW LOW LOW HIGH COMP_TRIM 0 monitor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vstore_supply 2.9 3.45 0.002
let imonitor = i(vmeter)
wrdata model_monitor_up.txt v(comp) v(comp_trim) imonitor

dc vstore_supply 3.45 2.6 -0.002
let imonitor = i(vmeter)
wrdata model_monitor_down.txt v(comp) v(comp_trim) imonitor
quit
.endc
.end
