LDO output through the load switch on a held storage node
.param vdd=3.0 vref=1.2
.param iload=0

* SUPPLIES
* The monitor's COMP is held high, so the switch closes as at turn-on.
VSTORE_SUPPLY SUPPLY 0 pwl(0 0 1u 0 51u {vdd})
RESR SUPPLY VSTORE 0.1
RSTORE VSTORE STORE 0.1
CSTORE STORE 0 470n
VCOMP COMP_SRC 0 pwl(0 0 100u 0 101u {vdd})
RCOMP COMP_SRC COMP 10k
VREFS REF_SRC 0 {vref}
RREF REF_SRC VREF 10k
RHOLD HOLD 0 10k
RCAL CAL 0 10k
RRST RST_N 0 10k

XSW VSTORE VSW VOUT VREF COMP HOLD CAL RST_N CAL_H CLOSED SW_ON COMP_L RSTN_L 0 loadswitch
XLDO VSW VREF SW_ON VOUT 0 ldo

* LOAD
CLOAD VOUT LOAD_ESR 1n
RLOAD_ESR LOAD_ESR 0 0.05
ILOAD VOUT 0 pwl(0 0 400u 0 401u {iload})

.save V(VOUT)

* TOLERANCE
* The bench holds neither the booster nor an XSPICE device, so it takes ngspice's default
* trtol of 7 in place of the configuration's 1, which the trim, system and burst runs keep
* (doc/failures.rst, "XSPICE devices held every step down"). At tt the six output voltages
* matched those taken at trtol 1 to the 0.1 mV printed, with about three times fewer points;
* at ss_cold and ff_hot they fell in the same ranges as at trtol 1.
.options trtol=7
.control
* The soft-start and the switch edge set their own steps, so 2 us is the longest step.
tran 0.2u 1m 0 2u
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata ldo_dc.txt v(vout)
.endc
.end
