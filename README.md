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
| monitor | spice/monitor.spice, xschem/monitor_*.sch | 63-unit rhigh divider with a hysteresis segment shorted while the load switch is closed, CAL input mux, two-stage comparator, sign-magnitude trim DAC, bias from VREF |
| loadswitch | spice/loadswitch.spice, xschem/loadswitch_*.sch | PMOS switch and driver (closed by COMP or HOLD, which CLOSED tells the monitor), HOLD and CAL up-shifters with the HOLD timeout and CAL-before-HOLD release, COMP down-shifter, power-on reset referred to VREF |
| ldo | spice/ldo.spice, xschem/ldo_*.sch | two-stage Miller LDO with a held-off sg13_hv pass device, RC soft start, load-step paths with rate feedback, rppd bleed |
| controller | rtl/boult_ctrl.sv | reset synchroniser, settle count, sign and five trim bits, READY |

The top level (spice/boult.spice) instantiates the blocks, the co-simulated controller and
its rail buffers on VOUT, and estimated wire loads between blocks.

The storage monitor is drawn (layout/monitor.tcl, 152 x 298 um, below). The script places the
63 divider units, the 55 trim DAC units and the comparator's pair and mirror in common-centroid
arrays. signoff/monitor.toml judges the drawn monitor on its own: the kit's DRC, LVS against
spice/monitor.spice, capacitance extraction, and the turn-on threshold of the extracted monitor
at the three corners (row monitor_turn_on). The whole-macro benches of signoff/boult.toml still
simulate the monitor's schematic: on the extracted monitor the trim bench fails (a COMP pulse
during power-up at ss_cold, and a search that ends at code 0 on most seeds), which is open
design work (signoff/pending, monitor_extracted_trim; doc/failures.rst).

![Storage monitor layout](doc/fig/monitor_layout.png)

## Running

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45 with the Icarus d_cosim plug-in, Icarus
Verilog, xschem, Magic, KLayout's Python module (`$PYTHON_EXE`), OpenVAF, Yosys, OpenROAD with
the stock flow under `$FLOW_HOME`, Tcl with tcllib and the `signoff` command must be on the
machine. `signoff`
is the project's sign-off tool. Its last line gives the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means every failure stands on the pending list (signoff/pending).

From a fresh clone:

| Command | What it does |
|---|---|
| `make main` | builds the leaf netlists and the controller, then runs the whole macro at tt from empty storage through calibration and regulation, and prints its figures |
| `make test` | builds everything, runs the measurement tests and `signoff run` on every configuration in signoff/, prints the pending list, and then repeats the failure lines of any failed step (each step's output is also in build/tests/); this is what `.ci/run` calls |
| `make layout` | draws the storage monitor with Magic (layout/monitor.tcl) into build/layout/monitor.gds; `make layout-figure` also redraws doc/fig/monitor_layout.png |
| `make logic` | runs the controller's self-checking testbench and its Icarus reset test |
| `make flow` | takes the controller through the stock OpenROAD flow (flow/flow.tcl) and prints routing violations and slack at the slow and fast corners |
| `make crossings` | runs each block's shortest bench at the specification's range crossings, outside CI, and writes doc/crossings.rst |
| `make noise`, `make review-load`, `make hold-release`, `make untrimmed` | records outside CI: the comparator's noise estimate, the design review's 300 uA load case and hold-release case, and the turn-off before trim over 20 seeds at each corner (the trim bench with RST_N held low) |
| `make figures RUN=build/signoff/boult` | redraws the datasheet's transistor plots from the run folders of one signoff run (needs gnuplot, Debian's gnuplot-nox) |

## Results

Every figure below comes from the clean-clone CI run of commit 158c65f (`.ci/run` on 8 cores,
empty HOME, CI=true, started 04:56 UTC on 2026-12-26), which passed: boult SIGNOFF PASS (38 of
38 spec items, faults 3 of 3), monitor SIGNOFF PASS, tests 173 of 173. All 60 trim seeds and
all 9 booster seeds ran through in it. The whole-macro rows are on the schematic, with the leaf
cells' junction areas, and monitor_turn_on is on the extracted monitor. Rows that miss or are
not measured stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical, good bursts | at least 2 | 2 | | | burst |
| function, VOUT error after READY | at most 3% | 0.193% | 0.216% | 0.189% | system (20 uA) |
| calibration_time | at most 1 ms | 0.733 ms | 0.768 ms | 0.705 ms | system (20 uA) |
| vout_peak_system (project) | at most 1.32 V | 1.2023 V | 1.2026 V | 1.2023 V | system (20 uA) |
| charge_40_cycles | at most 40 | 7 | 9 | 6 | system (no load) |
| charge_40_cycles_mismatch, 3 seeds | at most 40 | 6.62 to 6.64 | 8.65 to 8.66 | 5.58 | booster_charge |
| node_floor_charging | at least -0.3 V | -0.163 V | -0.251 V | -0.154 V | system (no load) |
| diode_trip_margin, 20 seeds, mean less 3 sigma (project) | at least 0 mV | 11.4 mV | 8.7 mV | 14.0 mV | booster_trip |
| charge_trip_margin, 20 seeds, mean less 3 sigma (project) | at least 0 mV | 11.8 mV | 10.3 mV | 14.2 mV | booster_trip |
| turn_on_untrimmed, 20 seeds | 3.0 to 3.3 V | 3.140 to 3.174 V | 3.140 to 3.175 V | 3.139 to 3.172 V | trim |
| turn_off_trimmed, 20 seeds | 2.75 to 2.85 V | 2.787 to 2.805 V | 2.785 to 2.804 V | 2.786 to 2.807 V | trim |
| vout_window, node held at 3.10 V past READY, 20 seeds (project) | at least 1.176 V | 1.1958 V | 1.1956 V | 1.1958 V | trim |
| vout_peak_trim (project), 20 seeds | at most 1.32 V | 1.2129 V | 1.2102 V | 1.2048 V | trim |
| monitor_turn_on, extracted | 3.0 to 3.3 V | 3.161 V | 3.163 V | 3.158 V | monitor_threshold (signoff/monitor.toml) |
| limiter_high | at most 3.6 V | 3.510 V | 3.511 V | 3.509 V | limiter |
| limiter_low | at least 3.4 V | 3.468 V | 3.472 V | 3.466 V | limiter |
| node_floor_limiting | at least -0.3 V | -0.156 V | -0.184 V | -0.178 V | limiter |
| limiter_phase_margin, 1 / 500 uA | at least 45 deg | 89.7 / 56.7 deg | 89.5 / 49.0 deg | 89.8 / 64.8 deg | limiter_ac |
| booster_stress (project) | at most 3.6 V | 3.548 V | 3.571 V | 3.576 V | booster_stress |
| slow_start, 5 Hz (project) | at least 3.3 V | 3.972 V | 4.236 V | 3.455 V | booster_slow |
| ldo_regulation, 2.7 to 3.6 V, 0 and 500 uA | 1.164 to 1.236 V | 1.2001 to 1.2002 V | 1.2001 to 1.2002 V | 1.1997 to 1.2002 V | ldo_dc |
| ldo_phase_margin, 0 / 500 uA | at least 45 deg | 59.8 / 57.8 deg | 64.5 / 60.5 deg | 52.9 / 54.8 deg | ldo_ac |
| ldo_phase_margin_light, 5 / 200 uA (project) | at least 45 deg | 63.9 / 61.1 deg | 68.0 / 63.6 deg | 57.8 / 58.0 deg | ldo_ac |
| ldo_light_step, 0 to 12 uA (project) | 1.176 to 1.224 V | 1.1849 to 1.2186 V | 1.1838 to 1.2189 V | 1.1851 to 1.2186 V | ldo_step |
| ldo_ramp, 200 uA over 100 us (project) | 1.176 to 1.224 V | 1.1874 to 1.2041 V | 1.1868 to 1.2030 V | 1.1872 to 1.2045 V | ldo_step |
| ldo_step_floor / ldo_step_peak, 500 uA (project) | 1.05 V / 1.32 V | 1.1167 / 1.2692 V | 1.1004 / 1.2781 V | 1.1284 / 1.2643 V | ldo_step |
| ctrl_clocks_to_ready, controller view (project) | exactly 22 | 22 | 22 | 22 | ctrl_sequence |
| standby_current | at most 1.5 uA | 0.632 uA | | | standby |
| active_quiescent (stretch) | at most 15 uA | 6.89 uA | | | active |
| model_agreement, time from 0 V to turn-on | at most 10% | 0.88% (60.72 ms model, 61.26 ms transistors) | | | model |
| efficiency (stretch), on the model | at least 20% | 19.92% (missed) | | | model |
| logic_bench / logic_reset | 0 / 0 | 0 failures / 0 unknown outputs | | | logic |
| flow_routing | 0 | 0 violations | | | flow |
| flow setup / hold slack, slow corner | at least 0 ns | 24,413 / 0.368 ns | | | flow |
| flow setup / hold slack, fast corner | at least 0 ns | 24,414 / 0.098 ns | | | flow |

In the same run the loaded tt system run took 90,891 accepted time points (the plan's budget is
60k), the unloaded tt system run 76,165, the loaded ss_cold run 113,242 and the burst run
108,410. A trim run took 13,534 to 17,480 points (budget 10k), and a booster_charge run 45,264
(ff_hot) to 79,396 (ss_cold). The whole run took 3,239 s on 8 cores and 380 CPU-minutes (22,669
s user and 153 s system, as `.ci/run` printed), over the 200 CPU-minutes and the 30 minutes it
must fit (signoff/pending, ci_time). Summed over the run folders, the trim runs took about 134
minutes, the six system runs about 115, the burst run 26, the three limiter runs 26, the nine
booster_charge runs 20 and the 60 booster_trip runs 4. The trim and system runs took the same
points as in the clean-clone CI run of 94103be (254 CPU-minutes, trim about 97 minutes and
system about 82), so most of the rise is the machine's speed, which has varied by up to a third
between runs (doc/failures.rst, "Solver tolerance and threads"). signoff starts the runs in the
order of the rows (the locked ones first), so the limiter and model runs start after the trim
runs.

The clean-clone CI run of faf05c4, the first with the padded calloc (Simulation notes), was green
in 3,069 s and 363 CPU-minutes (21,634 s user and 150 s system), with tests 175 of 175. It gave
every figure of the table above to the digits shown except vout_peak_trim at tt, 1.2128 V, and
the same point counts that the paragraph above gives for the system, burst and booster_charge
runs. Its trim runs took 13,560 to 17,573 points, since the library also changes what the controller's bridges read at the start of a run
(doc/failures.rst, "ngspice state overrun").

The design review's hold-release case (`make hold-release`, outside CI) and the turn-off before
trim (`make untrimmed`, outside CI) are recorded in doc/design_review.rst and doc/datasheet.rst,
which also says where its older records come from.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and
each must turn a passing check into a failing one.

| Fault | Patch | Must fail | Seen on a patched copy of the working tree |
|---|---|---|---|
| LDO Miller capacitor 40 fF instead of 4 pF | ldo_miller.patch | ldo_phase_margin | `signoff sim` of ldo_ac at tt: -6.3 deg at no load, -42.5 deg at 500 uA |
| limiter sense line two units above its tap | limiter_tap.patch | standby_current | `signoff sim` of standby at tt: 1056 uA. The model bench fitted the limiter onset at 2.915 V against 3.498 V, then stopped because the model never reached its turn-on |
| monitor divider tap drawn on the 20th bottom unit | divider_tap.patch (layout) | lvs, in signoff/monitor.toml | `signoff run signoff/monitor.toml`: fault caught by LVS |
| controller trial bit never cleared | logic_trial_bit.patch | logic_bench | the testbench reported 1 failure (trim_code: the search ended away from the best code) |

The CI run of 158c65f caught all four: faults 3 of 3 in signoff/boult.toml and 1 of 1 in
signoff/monitor.toml.

## Controller sequence

The controller runs on VOUT from the 32.768 kHz CLK. The reset is the power-on reset on VOUT
(released near 1.0 V) combined with RST_N.

| Step | Clocks | Outputs |
|---|---|---|
| reset release synchroniser | 2 | all low |
| HOLD asserted, LDO settles | 3 | HOLD |
| CAL, comparator onto the shorted inputs | 3 | HOLD, CAL |
| sign sampled, then five trials from the MSB | 1 + 10 | HOLD, CAL, TRIM |
| inputs restored, comparator back on the divider | 2 | HOLD, TRIM |
| HOLD released | 1 | TRIM, READY |

The comparator needs about two clocks to leave the divider level once its inputs are shorted,
so the sign is sampled after three, and each trial is held for two clocks. A trial that flips
the comparator is cleared. The system must keep its load at 20 uA or less until READY.

## Simulation notes

- Every run of signoff/boult.toml uses `method=gear maxord=1 reltol=1e-4 rshunt=1e12 trtol=1
  num_threads=1`, and the trim bench, which has no booster, sets reltol 3e-4 (doc/failures.rst,
  "Solver tolerance and threads"). Once a circuit holds
  XSPICE devices (the controller's bridges) ngspice cuts trtol to 1 in any case. With
  second-order integration, or at trtol 7 (ngspice's `xtrtol`), runs stop with a NaN at
  switching events: the kit's PSP model has no voltage limiting, and a compiled Verilog-A
  device retries from the diverged iterate (see doc/failures.rst). Backward Euler at trtol 1
  costs two to five times the points, so the system, burst and trim runs exceed the plan's
  point budgets.
- Under maxord=1, ngspice 45 writes a few doubles past a state vector at the first time point
  of every run that holds the controller's bridges, and whether the run then crashes depends on
  the heap's layout, so on the folder it runs in. Every make target that runs ngspice therefore
  preloads build/lib/ngspice_pad.so (scripts/ngspice_pad.c, built by `make pad`), a calloc that
  leaves 256 bytes of slack after each block. A bench run by hand needs it too:
  `LD_PRELOAD=$PWD/build/lib/ngspice_pad.so signoff sim signoff/boult.toml BENCH --corner tt`.
  tests/pad.test runs valgrind on a small deck with an adc_bridge, which shows the overrun
  without the library and no error with it (doc/failures.rst, "ngspice state overrun").
- The kit's MOS symbols write no junction areas, so scripts/netlist.tcl adds as, ad, ps and pd
  to every transistor of the xschem leaf cells by the rule of the hand-written blocks (0.34 um
  outer strips, 0.38 um inner strips shared by two fingers).
- CLK starts only when SW_ON rises, the system bench stops it at READY (the controller changes
  no output after READY), and every transient bench prints its accepted time points. The unloaded
  system run ends at the 3.3 V crossing, and the loaded one 20 ms after READY.
- The trim bench powers up from 0 V with uic, settles at 3.05 V and rises at 0.2 V/ms through
  the turn-on to 3.20 V. It then holds the storage node at 3.10 V, inside the hysteresis
  window, from before the earliest end of CAL to more than 0.5 ms after the latest READY, and
  falls at 1 V/ms through the trimmed turn-off, where the run ends. Its clock starts at 0.4 ms,
  just before the earliest turn-on, because starting it at the turn-on with alter and resume
  crashed ngspice in most ss_cold runs.
- The limiter bench powers up with uic and precharges the storage capacitor to 3.45 V through a
  bench switch that opens at 100 us, since its operating point does not converge. The held level
  is judged over the last two of its five generator cycles.
- The controller is co-simulated in Icarus through d_cosim, and its outputs reach the analog
  blocks through inverters on VOUT, so a dead rail reads as low. spice/boult.spice names the
  compiled controller as $ROOT/build/ctrl/boult_ctrl.vvp, so replace $ROOT with the project's
  root before ngspice reads it (signoff does this), since otherwise ngspice runs on without the
  controller.

## Documents

- doc/datasheet.rst: pins, operating conditions, electrical characteristics and curves.
- doc/design_review.rst: the review of the plan, its fixes and the runs that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: each block's shortest bench at the range crossings (slow and hot, fast and
  hot at 2.7 V, each process corner with its passives at the opposite extreme), written by
  `make crossings`. Every row judged there is met.
- signoff/pending: every row and part that is not met or not built yet, with its reason.
