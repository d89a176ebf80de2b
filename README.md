# BOULT

BOULT is a batteryless harvest-and-regulate macro for SG13G2. A body-worn electromagnetic
generator (a sine of 1.2 to 1.5 V amplitude behind 1 kOhm, 5 to 100 Hz) charges an external
470 nF storage capacitor through a clockless series-parallel booster. When the storage node
crosses the turn-on threshold, a PMOS load switch feeds an LDO that makes a 1.2 V rail. A
SystemVerilog controller on that rail trims the storage monitor's comparator offset by
successive approximation at every start-up, so the turn-off threshold is held at 2.8 V. Every
analog block is built at transistor level on the kit's devices and simulated in ngspice, with
the controller co-simulated in Icarus through ngspice's d_cosim.

```
 GENP ──┬──────────────┐                              VREF (1.2 V)
 GENN ──┤   booster    │ 14 flying-cap pins              │
        │ A and B,     ├──────────────┐                  │
        │ 4 caps each  │              │ VSTORE (470 nF)  │
        └──────────────┘   ┌──────────┼─────────────┬────┴───────────┐
                        limiter    monitor       load switch ─VSW─► LDO ──► VOUT (1 nF)
                        (shunt)    divider, comp,  PMOS, driver,      │         │
                                   trim DAC, bias  shifters, reset    │         │ rail
                                      │ COMP  ▲ CAL_H, TRIM ▲ HOLD    │         ▼
                                      └───────┴── controller ─────────┘   CLK, RST_N, READY
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| booster | spice/booster.spice, xschem/booster_*.sch | two branches of four external flying capacitors, ground clamps, series and charge switches with reverse blocking, an active-diode output per branch |
| limiter | spice/limiter.spice, xschem/limiter_ota.sch | rhigh divider, OTA against VREF, sg13_hv NMOS shunt |
| monitor | spice/monitor.spice, xschem/monitor_*.sch | 63-unit rhigh divider with a switched hysteresis segment, CAL input mux, two-stage comparator, sign-magnitude trim DAC, bias from VREF |
| loadswitch | spice/loadswitch.spice, xschem/loadswitch_*.sch | PMOS switch and driver, HOLD and CAL up-shifters with the HOLD timeout and CAL-before-HOLD release, COMP down-shifter, power-on reset referred to VREF |
| ldo | spice/ldo.spice, xschem/ldo_*.sch | two-stage Miller LDO with a held-off sg13_hv pass device, RC soft start, load-step paths, rppd bleed |
| controller | rtl/boult_ctrl.sv | reset synchroniser, settle count, sign and five trim bits, READY |

The top level (spice/boult.spice) instantiates the blocks, the co-simulated controller and
its rail buffers on VOUT, and estimated wire loads between blocks.

## Running

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45 with the Icarus d_cosim plug-in, Icarus
Verilog, xschem, Tcl with tcllib and the `signoff` command must be on the machine. `signoff`
is the project's sign-off tool. Its last line gives the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means every failure stands on the pending list (signoff/pending).

From a fresh clone:

| Command | What it does |
|---|---|
| `make main` | builds the leaf netlists and the controller, then runs the whole macro at tt from empty storage through calibration and regulation, and prints its figures |
| `make test` | builds everything, runs the measurement tests and `signoff run` on every configuration in signoff/, and prints the pending list (this is what `.ci/run` calls) |

## Results
