Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Controller bits reversed in co-simulation
   With the wrapper's vectors wired least significant bit first, the trim search ended at code 31
   for a 7 mV offset. d_cosim hands over the first node of an XSPICE vector as the most significant
   bit. The wrapper now maps ``in[2]`` to the clock and ``out[8]`` to HOLD.

Load switch operating point failed
   The first loadswitch bench stopped with "timestep too small" at the operating point, and every
   node came out as NaN. Nodes that only gates and switched-off devices reach (the timer bias when
   idle) gave the PSP models no DC path. The simulator option ``rshunt=1e12`` is set for every run.
   It adds 3 pA at 3 V to a node, far below the standby budget.

HOLD release delay stuck halfway
   The delay capacitor was discharged by the timer bias, which the same delay switched off once it
   crossed the inverter threshold. The node then sat near 1.2 V and the long inverter behind it drew
   1 uA. An NMOS gated by the bias enable now finishes the discharge.

Power-on reset threshold follows the thin NMOS threshold
   With the sense divider at 0.4 of VOUT the reset released at 0.6 V. At 0.3 of VOUT a DC sweep gave
   0.69 V at tt and 1.08 V at ss_cold, and at ff_hot the detector never asserted, so the reset pulse
   is only the release RC time there. The detector now compares VOUT with VREF less about
   0.2 V (set by a ratio of resistors), with release thresholds of 0.996 to 1.044 V over the
   corners.

Transient runs stopped with NaN at switching events
   Runs of the macro stopped with "timestep too small" at the monitor's crossings, the load
   switch's edges and the booster's stack onsets, and every retry down to 1e-17 s saw a NaN.
   The smallest failing deck is the monitor, load switch and LDO alone, with no controller and
   plain capacitors in place of the MIM ones, so neither d_cosim nor the MIM model's series
   resistor is the cause. A switching event taken in a large step makes Newton diverge, because
   the compiled PSP model has no voltage limiting. Junction voltages reach hundreds of volts in
   the first iterations (first at the comparator output and the switch-driver NOR), then 1e9 V,
   where PSP's junction SRH term takes the square root of a slightly negative number. ngspice
   then retries from that iterate at each smaller step and sees the same NaN. Backward Euler
   (``maxord=1``) survives because its error control keeps the steps small at events, at two to
   five times the points. The cure is outside the project's files (a PSP build with voltage
   limiting and NaN guards, or a change in ngspice), so the project runs with backward Euler.
   Why a smaller step never recovers, as read in ngspice's sources (its transient step loop and
   its OSDI load routine; nothing there was changed or rebuilt): after a failed Newton solve the
   loop cuts the step by eight and solves again, and the built-in devices then predict their
   voltages from the stored states, but a compiled Verilog-A device reads the node voltages of
   the previous iterate, which after a divergence still hold the diverged values.
   Side by side at tt, with the same options except the order:

   ==============================  =========================================  ===============================
   bench                           maxord=1                                   order 2
   ==============================  =========================================  ===============================
   ldo_step, 500 uA step           12,980 points, 1.1044 V to 1.2706 V        6,818 points, 1.1039 to 1.2715 V
   ldo_step, 12 uA step            11,953 points, 1.1832 V to 1.2182 V        6,628 points, 1.1832 to 1.2187 V
   ldo_step, 200 uA ramp           10,792 points, 1.1860 V to 1.2079 V        6,512 points, 1.1859 to 1.2094 V
   limiter                         not run to its end                         11,615 points, 3.4626 to 3.5100 V, floor -0.156 V
   trim                            about 25k points, finishes                 stops at 1.44 ms
   ==============================  =========================================  ===============================

Trim bench crashed ngspice at ss_cold
   Starting the clock at the turn-on with alter and resume ended ngspice with heap corruption
   ("corrupted size vs. prev_size") in 9 of the first 13 ss_cold seeds. The clock now starts at a
   fixed 0.4 ms, just before the earliest turn-on, and no alter is needed.

SW_ON ran ahead of the soft-start reset
   With the switch closing over 1 us, SW_ON rose before the LDO had emptied its soft-start
   capacitor from the new VSW, and VOUT reached 1.34 V. SW_ON now follows the switch gate
   through a delay of several microseconds.

SW_ON inverted
   The first driver took SW_ON from two inverters after the switch gate, so it was high with
   the switch open and the LDO never started. It now comes from one inversion of the gate.

LDO sag path held the gate low
   VOUT jumped to 2.8 V at turn-on and relaxed repeatedly. The pull-down of the load-step path
   was a high-impedance comparator node that released slowly. It was replaced by a current-mode
   dead-zone path of limited strength.

LDO loop-gain bench read the wrong DC gain
   A 1 F break through the internal sense resistor loaded VOUT with 10 kOhm at AC. The bench
   now injects in series across the sense resistor (Middlebrook).

LDO limit cycle after a load step
   The surge pull-up drove the pass gate to VSW, so the sag path fired next. The pull-up now
   goes through a diode-connected 1/33 copy of the pass device and stops near the no-load gate.

LDO oscillation at ss_cold, 3.6 V, 500 uA
   124 mV peak to peak with a 20x sag mirror (about 4 uA). The mirror is now 10x.

LDO soft-start too slow at ss_cold
   VOUT reached 2% only after 269 us. The RC went from 4 MOhm to 3.5 MOhm with 10 pF.

Limiter offset over mismatch
   Over 20 seeds at tt the limiter sat at 3.531 V with 30 mV sigma. The 1 um2 mirror load set
   the offset, and the output's drain-source imbalance added 25 mV. The pair and mirror are
   now 8 um2 at 1 um length and the divider ratio 29 to 10 (3.505 V, 10 mV sigma). Longer
   devices made the loop unstable at 500 uA.

Reset drew 0.4 uA with the switch open
   A pull-up on the detector output turned on the VOUT-side input device backwards. It was
   removed, and an open switch now forces the reset through a thick-oxide NOR on VOUT.

Reset threshold spread over mismatch
   The weak-inversion tail mirror set the 0.2 V step, so its mismatch gave 16 mV sigma. A long
   strong-inversion mirror and a larger pair give 8 mV.

Burst bench took a calibration toggle for the turn-off
   The first burst count took the first COMP fall after SW_ON as the turn-off, but COMP toggles
   while the controller calibrates. The turn-off is now the first COMP fall after READY.

Load step at READY left the 2% band
   With the 200 uA load switched on abruptly at READY, VOUT dipped to 1.117 V and overshot to
   1.239 V (tt). The sag and surge paths act only 27 mV off the reference, outside the 2% band. The
   burst bench now brings its load up over about 100 us from READY, as a sensor front end brings
   up its bias. That still dips VOUT to 1.166 V (tt) before it settles at 1.196 V, so the row
   function_typical is unmet. The LDO needs a faster main loop, or fast paths that act inside
   the 2% band, and this stays open.

Monitor comparator turn-off delay
   The untrimmed turn-off was 21 mV low at 1 V/ms, because the 4u/8u second-stage gate loaded the
   first stage (about 20 us). The second stage is now 1u/2u at the same current density, and two
   diode-connected clamps limit the first stage's swing.

Trim step too large
   With 16 reference units the trim step was 1.4 to 1.85 mV. With 24 units (about 1 nA a unit)
   it is 0.9 to 1.2 mV over the corners.

Booster bottom plates followed their tops
   Bottom-plate NMOS returned to VSS with the gate on a pin had about 0.65 V of drive at start-up.
   They now return to the base pin, for the full pin-to-pin drive.

Booster stacked before the clamp at start-up
   With no pull-up on the series gate at start-up, branch A stacked at the first crossing and
   dragged both pins to -0.72 V. The series-gate inverter is supplied from the other branch's
   first capacitor top, with a hold device.

Floating generator dragged below ground
   Sub-microamp leakage of the series switches at zero crossings dragged the floating coil to
   -0.6 V. Each pin has 200 kOhm of rhigh to VSS.

Booster node floor below -0.3 V
   Nothing conducted between 0 and -0.3 V near the zero crossings, so leakage and stack onsets
   dragged the pins to -0.48 V at ss_cold and -0.55 V at ff_hot, and the inner gate and plate
   nets too. With near-ideal clamps on every node the drag was at most 17 uA while charging and
   57 uA while limiting (ff_hot). Each pin now has a schottky_nbl1 to VSS with 55 stripes (it
   holds -0.3 V up to 108 uA at ss and 0 C, and leaks 0.84 uA from the generator at 1.6 V and
   70 C), and the bottom plates and the top-gate nets have smaller ones. The stripe count sets
   the size, since the model's series resistance falls with stripes and not with area.

Booster stalled at ss_cold with the plate clamps
   Once the bottom plates were clamped, charging at ss_cold stopped near 2.1 V, because the
   pins reach only about 0.75 V there and capacitors 3 and 4 barely charged. The bottom-plate
   switches went from 100 um to 400 um wide, and ss_cold reaches 3.3 V again.

Booster device stress above 3.6 V
   The output comparator's sink saw 3.77 V gate to drain, and a top-gate pull-down 3.63 V drain
   to body, with the storage node held near 3.5 V. The sink now has a cascode gated from VSTORE.
   The pull-down's drain follows the stack top, which overshot VSTORE by about 0.12 V before the
   comparator turned on, so the comparator sinks were shortened from 20 um to 5 um and switch
   about four times faster. The worst pair now has about 50 mV to spare at every corner.

Node floor measured on the pins only
   The system and limiter figures vmin_v first covered the 16 booster pins, while the row names
   every booster node. The benches now also write the booster's inner nodes and the figure takes
   them too. The figures in the README predate this and cover the pins only.

Limiter bench started near 0 V
   The limiter bench set its storage node to 3.3 V with .ic, but the operating point failed and
   ngspice fell back to a transient one, so the run charged from about 0.08 V. A uic start with
   only the storage node set stopped at its first step. The bench now powers up from 0 V with
   uic and precharges the storage capacitor to 3.45 V through a bench switch that opens at
   100 us, and judges the held level over the last two of five cycles.

Burst bench loaded READY
   The burst bench enabled its load through 100 kOhm into 1 nF straight from READY, so READY's
   rail buffer sourced 12 uA from VOUT the moment it rose. VOUT fell 34 mV in 3.3 us at tt while
   the 200 uA load was at 3% of its value, and that dip, not the load ramp, failed the burst count.
   The enable RC now hangs on a bench copy of v(ready), which draws nothing from READY.

LDO first stage too slow for a small step
   With a fixed 18 nA first stage the loop crossed over near 10 kHz, and at no load only the pass
   device answered the first microseconds of a step through the Miller capacitor. A 0 to 12 uA
   step pulled VOUT 33 mV low (tt). The tail now gets a 1/200 copy of the pass current through a
   3:1 mirror (about 0.2% of the pass current), and sag and surge comparators whose trip points
   are set by finger ratios in their input pairs act about 9 mV off the reference.

LDO sag and surge paths oscillated against each other
   With higher output gain in the two transient paths, each one's correction tripped the other,
   and VOUT moved by 15 mV peak to peak at rest (tt). The paths now deliver at most about 2 uA
   pulling down and 2.9 uA pulling up, which holds the 12 uA step inside 2% without the cycle.

Loaded system run did not finish at tt
   With the booster of commit efec293 (Schottky clamps, cascodes, wide bottom switches), a
   ``signoff sim`` run of the tt system bench with a 20 uA load, made on efec293 with eight runs
   sharing the machine, had not finished after 50 minutes (49 CPU-minutes), so its bench time-out
   ended it and the rows function, calibration_time and vout_peak_system gave no value. An
   earlier signoff sim run with the first-cut booster had taken 1,112 CPU-seconds. The system and burst benches now allow 150 minutes, and the system bench
   stops CLK at READY, since the controller changes no output after READY and CLK drives nothing
   on chip but the controller's bridge.

XSPICE devices held every step down
   ngspice prints "Reducing trtol to 1 for xspice 'A' devices": once a circuit holds an XSPICE
   device (here the controller's bridges), trtol is cut to 1 for the whole circuit, so the
   header's ``trtol=7`` had no effect on any bench with the controller, and ``itl4=100`` changed
   no point either. The control variable ``xtrtol`` overrides the cut. The table gives ngspice
   runs of the tt trim deck as ``signoff sim`` wrote it for commit efec293, rerun by hand with
   the options of each line (one run a line, several sharing the machine):

   ======================================================  ===========  ========  ==================
   options                                                 points       CPU       v_on / v_off
   ======================================================  ===========  ========  ==================
   trtol cut to 1 (as before)                              24,902       350 s     3.15236 / 2.79478
   xtrtol 7                                                stopped      none      at 0.766 ms, NaN at the HOLD edge
   xtrtol 7, bridge edges 20 ns, longest step 1 us         11,905       204 s     3.15235 / 2.79484
   xtrtol 7, bridge edges 20 ns, longest step 5 us         10,402       193 s     3.15233 / 2.79483
   xtrtol 3, bridge edges 2 ns                             stopped      none      at 0.858 ms
   ======================================================  ===========  ========  ==================

   A later try, on the working tree after 995a1c6 with the monitor's DAC switches merged, set
   ``trtol=3 xtrtol=3`` in the configuration's options (each alone left the tt trim run at the
   same 14.6k points; ngspice takes the smaller of the two for the whole circuit). The nominal
   tt trim run took 9,074 points against 14,622 and gave the same v_on and v_off (3.1523 and
   2.795 V), but in ``signoff sim signoff/boult.toml trim --corner tt`` two of the first ten
   mismatch seeds stopped with "Timestep too small": sample 4 at 2.498 ms (the trimmed
   turn-off) and sample 6 at 0.717 ms, so the configuration stays at trtol 1.

   Over the tt mismatch seeds at xtrtol 7 (20 ns edges, 5 us steps), 5 of the first 18 stopped
   with a NaN at the trimmed turn-off, near 2.507 ms, so the trim bench stays at trtol 1. The
   benches that hold the booster stay at trtol 1 too: at xtrtol 7 the tt system
   and burst runs stopped at 8.08 ms ("trouble with dmain_mod-instance
   d.xdut.xboost.xdclampp.dmain", the pin's Schottky clamp), and with junction areas added to the
   leaf cells the system run stopped at the same clamp at 62 ms. The unloaded tt system run
   finished at xtrtol 7 (26,229 points, 10.7 CPU-minutes, signoff sim on efec293 with the
   xtrtol setting added). Which step diverges changes with any
   change of the circuit, so a setting that finishes one run is no proof for another.

Two-pass trim ramp cost more than one pass
   A trial deck with a first pass under RST_N low (untrimmed turn-on and turn-off) before the
   calibrated pass took 15,604 points and 312 s in a hand run at tt (xtrtol 7, longest step
   1 us) against 10,402 points and 193 s for one pass, since the second turn-on repeats the
   switch closing and the LDO start (about 2.7k points) and the extra turn-off costs about 1.5k.
   With xtrtol 3 it stopped at 1.56 ms, and with junction areas in the leaf cells at the trimmed
   turn-off. By the same ratio, two passes at trtol 1 would take about 37k points a run (an
   estimate, not run). The bench keeps one pass, and the untrimmed turn-off is not measured yet
   (signoff/pending).

LDO start taken in bang-bang steps
   In a hand run of the tt trim deck of efec293 that saved every node up to 0.72 ms, VOUT rises
   through the soft start in steps: the first stage's
   tail (10 nA plus about 0.2% of the pass current) cannot carry the Miller capacitor's current
   (4 pF at up to 40 V/ms) with the 20 uA load, so VOUT lags the reference and the sag path
   fires about 25 times (a 2 uA pull-down each), with the surge path answering. VOUT reaches the
   band in time, but the start costs about 1.3k time points in every turn-on. Not mended yet.

Slow bridge edges stopped the trim runs at trtol 1
   With the controller's bridge edges at 20 ns, the clean-clone CI run of 4e38760 (trtol 1) saw
   14 of the 30 trim runs that ended stop with "timestep too small": 5 of 20 at tt and 9 of 10
   at ss_cold. Every stop fell on a controller output edge, at clock edges 12, 13, 15 and 17
   after the clock start (0.766, 0.797, 0.858 and 0.919 ms). With 2 ns edges and no other
   change, a hand rerun of tt seed 6's deck ran through (28,601 points). The likely cause is that the breakpoints at
   the start and end of a 2 ns ramp hold the step near 0.2 ns while the rail buffer switches,
   where a 20 ns ramp lets the step grow to nanoseconds inside the ramp, so Newton crosses the
   buffer's switching point in one step. The bridges are back at 2 ns, and that CI run was
   stopped after 80 minutes. In the clean-clone CI run of ee56e9d (2 ns edges) every tt seed ran
   through, seeds 6 and 9 among them, but ss_cold seeds 14 and 19 still stopped at 0.858 and
   0.888 ms, on the same kind of edge, so the stops are rarer with 2 ns edges and not gone.

Leaf cells from xschem had no junction areas
   The kit's MOS symbols write no as, ad, ps or pd, so every transistor in the 13 xschem leaf
   cells was simulated with no drain or source junction (no junction capacitance and no junction
   leakage), unlike the hand-written blocks. A netlister step that adds the areas of a drawn
   device (0.34 um strips, shared inner strips) was tried. With it, hand reruns of the decks of
   tt trim seeds 6 and 9 ran through at trtol 1 with 20 ns edges, after both had stopped in CI,
   but seed 6 also ran through
   with 2 ns edges and no areas, so these runs do not show that the areas help convergence.
   The netlister (scripts/netlist.tcl) now adds the areas to every MOS line of a leaf cell by the
   rule of the hand-written blocks: 0.34 um outer strips, 0.38 um inner strips shared by two
   fingers, sources on the even strips. The leaf-cell devices are small, so the figures hardly
   moved in ``signoff sim`` at tt on the working tree of 59a9d23 with the areas: trim 14,311
   points, v_on 3.1523 V, trimmed v_off 2.7949 V (14,338 points and the same figures without),
   ldo_ac 59.8 and 57.8 deg at 0 and 500 uA, ldo_step 1.1044 to 1.2706 V.

Charging run stopped at ss_cold after the turn-on
   In the clean-clone CI run of 4e38760 both ss_cold system runs stopped at 86.39 ms with "timestep too small"
   (trouble with node emf), 0.19 ms after SW_ON rose at 86.20 ms, while the LDO started and the
   controller left reset. This was with the 20 ns bridge edges. With 2 ns edges both ss_cold
   runs finished in the CI run of ee56e9d (98,180 and 113,905 points).

Loaded tt system run waited for a 3.3 V it never reached
   The loaded system deck went on after READY and 20 ms of regulation until the storage node
   passed 3.3 V, to give a charge count that no row takes from the loaded run. At tt the 20 uA
   load holds the node between 3.07 and 3.28 V, so in the clean-clone CI run of ee56e9d the run
   went on to its 0.45 s limit (441,027 points, about two and a half hours) and its post failed
   on the missing crossing, so function, calibration_time and vout_peak_system had no tt value.
   The loaded run now ends 20 ms after READY and gives only its calibration and regulation
   figures. Its record from that CI run, read with the new post, gives 0.741 ms, 0.197% and
   1.2024 V over 0.45 s of regulation.


Controller sequence table one clock long
   The controller's own testbench (tb/boult_ctrl_tb.sv) failed its first run on the clean RTL
   because HOLD was asserted alone for 3 clocks, while the README's sequence table gave 4. The
   RTL's settle count of 3 is what every trim and system run measured, so the table and the
   testbench now give 3 clocks.

Extracted comparator pulses COMP at power-up
   The first run of tb/monitor_threshold.sp on the extracted monitor (signoff run of
   signoff/monitor.toml on a tree before 33f18f1) gave a turn-on of 1.475 V at
   ss_cold. While the bench powers the storage node up at 150 V/ms, the comparator passes a 2 us
   pulse to COMP near 1.35 V, before its bias has settled. The schematic, which has no junction
   areas, shows no such pulse. The bench now takes its crossings from the start of its ramp, and
   the pulse is left as it is since a booster charges the storage node far more slowly.

Extracted monitor widens the hysteresis
   On the extracted monitor at tt the turn-on rose from 3.152 to 3.161 V and the untrimmed
   turn-off fell from 2.795 to 2.777 V against the schematic (signoff sim of monitor_threshold on
   a tree before 33f18f1).
   The divider units extract with the drawn sizes, so the shift is the comparator's delay on
   the 0.2 and 1 V/ms ramps, which grows with the drain and source junctions that the xschem
   cells lack. The trimmed turn-off of a nominal tt trim run fell from 2.795 to 2.776 V, so the
   margin to the 2.75 V limit is smaller than the schematic runs showed.

Extracted monitor too slow for the CI budget
   With the monitor's layout key in signoff/boult.toml, a nominal tt trim run took 31,042 points
   and 684 CPU-s. A slower power-up (80 us instead of 20 us) brought it to 28,856 points and
   621 CPU-s, against 24,909 points and 459 CPU-s for the same run on the schematic (signoff
   sim on a tree before 33f18f1, one thread each, on a shared machine). Over the 60 trim runs that is about 160
   CPU-minutes more, which would take CI past its 120 minutes. The system-level benches
   therefore still simulate the monitor's schematic, the monitor's own row is judged on the
   extraction in signoff/monitor.toml, and the trim rows on the extracted monitor stand in
   signoff/pending. The power-up stays at 20 us, since it made no difference on the schematic.

Booster model as a charge per cycle falling with VSTORE
   The first model gave the booster a charge per generator cycle that fell linearly with the
   storage voltage. It did not fit the transistor benches: at a held storage level the stacks
   take two to three cycles to build up, and the charge per cycle is not monotonic in the level.
   Each branch is now a capacitor voltage with two states, charged from the generator through
   one resistance and discharged into the storage node through another, both fitted to the
   charge of every half cycle at four held levels.

Model bench crashed at its end
   The whole-macro deck of the model bench aborted with "munmap_chunk(): invalid pointer" when it
   ended with ``quit`` right after the stop at the turn-on crossing. Without ``quit`` ngspice
   exits cleanly. The trim bench once gave "corrupted size vs. prev_size" the same way.

Held-level booster benches too slow
   All four held storage levels in one deck ran past 13 CPU-minutes, and a start with uic
   against the held source stopped with "timestep too small". Each level is now its own run from
   an operating point.

Seeded project row fell back to tt
   vout_peak_trim was given the trim bench's 20 seeds to drop its three unseeded runs, and the
   CI run of a tree before 33f18f1 then judged it at tt only, since signoff takes seeds at the typical corner
   unless the row lists its corners. The row now lists all three corners, so it is judged on the
   same 60 seeded runs as the threshold rows, and it shares their two stopped ss_cold runs.

CAL released with HOLD on the timeout
   The hold-release case (``make hold-release``) showed that the load switch's timeout drops CAL
   and HOLD together, so with the clock stopped at the third trial bit at ff_hot the comparator
   left its shorted inputs as the switch lost HOLD, and the switch opened at once at 3.21 V
   rather than at the untrimmed turn-off. The CAL-before-HOLD delay acts only on a reset. A fix
   was tried: the release delay started from HOLD falling or from the timeout expiring (a NAND
   of HOLD and the inverted timeout precharged the delay capacitor), HOLD followed the delay
   alone, and CAL still dropped at once with the timeout. In ``signoff sim records/records.toml
   hold_release --corner ss_cold,ff_hot --at hold_case=0,1`` (reltol 3e-4, one thread) CAL then
   led HOLD by 65.6 us at ff_hot and 150.6 us at ss_cold with the clock stopped, and the switch
   opened at 2.806 and 2.785 V, and at 2.796 and 2.793 V with the RST_N pulse. But with it the
   whole-macro system runs stopped while charging (see "Solver tolerance and threads"), at
   reltol 3e-4 and 1e-4 alike, so it was taken out and the item stays open. The fix lies in the
   new loop it made (the delay now depends on the timeout, whose bias depends on the delay)
   while the storage node is too low for the gates to have defined levels; that is a guess that
   no run has tested.

   The fix now in the load switch leaves the release delay alone. The timeout starts a second
   delay of its own (a 2.4 pF gate capacitor precharged until the timeout and then discharged by
   a 60 nA copy of the timer bias), CAL_H drops at the timeout, and HOLD_H drops when that delay
   runs out. It reads only the timeout and the bias, so it makes no loop. With it, ``signoff sim
   records/records.toml hold_release --corner tt,ss_cold,ff_hot --at hold_case=0,1`` (the
   command of ``make hold-release``, on the tree of commit 1a90f1b) gave with the clock stopped
   a CAL lead of 100.7, 150.7 and 66.1 us (tt, ss_cold, ff_hot) and a switch opening at 2.786,
   2.785 and 2.806 V, and with the RST_N pulse a switch opening at 2.795, 2.793 and 2.796 V.
   Every system and burst run finished with it in the clean-clone CI runs of 1a90f1b and
   f3444a9.

Controller edges stopped the trim runs
   In the CI runs of ee56e9d and of a later tree before 33f18f1 the ss_cold trim seeds 14 and 19
   stopped with "timestep too small" at controller output edges (0.858 and 0.888 ms), and the
   project's CI of the next such tree failed in the boult sign-off after 6,549 s (the printed tail does not show which item, so that
   these stops caused it is an inference). The likely cause, not shown, is that the dac_bridge
   gives a straight 2 ns ramp between two breakpoints, the step can grow inside it, and Newton
   crosses a rail buffer's switching point in one step. Each bridge output now reaches
   its buffer through 20 kOhm into 100 fF, a rounded edge like a standard cell's output, and in
   ``signoff sim signoff/boult.toml trim --corner ss_cold --samples 20`` on the working tree all 20
   ss_cold seeds ran through, 14 and 19 among them: v_on 3.1348 to 3.1646 V, trimmed v_off 2.7838
   to 2.8013 V, VOUT peak 1.1985 to 1.2048 V. The rounded edges cost points: seeds 1 and 2 took
   28,116 and 36,841 points against 24,915 and 33,633 before (the same sim on the tree whose CI failed), 200 to
   430 more at every controller edge. To pay for them the trim run now ends 10 us after the
   trimmed turn-off instead of at 2.6 ms, since the switch opening and the fall of VOUT behind it
   bear on no figure. In the clean-clone CI run of the tree with this change (before 33f18f1) all
   60 trim seeds ran through, with 26,580 to 36,153 points a run, and the whole CI took 951
   CPU-minutes against 887 for an earlier tree without it.

Solver tolerance and threads
   Every ngspice run evaluated the kit's compiled devices on two OpenMP threads, ngspice's
   default, so each run took about two cores: a 0.2 ms piece of the tt trim deck took 27.0 s of
   wall time and 51.7 CPU-s on two threads against 39.0 s and 38.6 CPU-s with ``num_threads=1``,
   and CI runs eight decks at once. Every configuration now sets ``num_threads=1``. At reltol
   1e-4 a tt trim run took 27,762 points (seed 1, 488 s on one thread with the machine loaded).
   At reltol 1e-3 it took 9,400 to 9,750 points with the same figures within 0.1 mV (tt seeds 1
   and 2: v_on 3.1613 and 3.1552 V, trimmed v_off 2.8022 and 2.7965 V, against 3.1613, 3.1553,
   2.8021 and 2.7965 V), but ss_cold seed 1 and ff_hot seed 2 stopped with "timestep too small"
   at 2.498 and 2.501 ms, where the comparator's first stage swings as it flips at the trimmed
   turn-off, and a KLU run of tt seed 1 stopped there too. More Newton iterations (itl4 100) did
   not help, vntol 1e-7 rescued ff_hot only. At reltol 3e-4 both ran through with 16,351 and
   16,482 points and gave v_on 3.1621 and 3.1548 V and trimmed v_off 2.8010 and 2.7980 V, within
   0.03 mV of a run at reltol 1e-3 with abstol 1e-13 and chgtol 1e-16 (28,378 and 29,318
   points). In ``signoff sim`` of the system and limiter benches at reltol 3e-4 the unloaded tt
   system run took 46,521 points (76,702 at 1e-4 in a CI run of a tree before 33f18f1) with the same figures
   (7 cycles, node floor -0.163 V), and the loaded ff_hot run 50,345 points with t_ready 0.706 ms
   and a 0.208% output error (0.708 ms and 0.209% at 1e-4). With these figures every configuration
   was first moved to reltol 3e-4, and in the clean-clone CI run of 33f18f1 (stopped by hand
   after 36 minutes) four of the six system runs stopped with "timestep too small" at the
   Schottky clamp on GENP while charging (tt and ff_hot loaded at 13.2 and 7.9 ms, ss_cold
   unloaded and loaded at 18.0 and 18.3 ms); the 28 trim runs that had finished in it ran
   through, with 16,484 to 20,455 points. The configurations went back to reltol 1e-4 with the
   trim and hold-release decks at 3e-4 (commit 4c9d659), and in its clean-clone CI run (stopped
   by hand after 20 minutes) the tt loaded and both ss_cold system runs stopped at the same
   clamp at 13.2, 18.1 and 18.3 ms. So the tolerance was not the cause: both commits carried the
   load switch's timeout change (see "CAL released with HOLD on the timeout"), and the same
   system runs at 3e-4 without it had run through. The timeout change was taken out again. The
   configurations keep reltol 1e-4 with one thread (a 0.2 ms piece of the trim deck gave the
   same points and node voltages to seven digits on one and on two threads), and only the trim
   and hold-release decks, which have no booster, set reltol 3e-4 after the header's options.

   Looser absolute tolerances were tried next on a 0 to 0.72 ms piece of the tt trim deck at
   reltol 3e-4 (hand runs of the deck that ``signoff sim`` wrote for the tree of 15aee6b). That
   piece took 6,322 accepted and 5,465 rejected time points and 33.5k Newton iterations, 81% of
   its time in loading the devices (the PSP model) and 10% in factoring. abstol 1e-10, abstol
   1e-11, chgtol 1e-13, chgtol 3e-14, and abstol 1e-11 with chgtol 3e-14 took 4.7 to 6.9 times
   fewer points up to the load switch's closing, and every one of them then stopped there
   (0.6079 to 0.6096 ms) with "timestep too small", where VSW jumps from 0.15 to 3.15 V in about
   60 ns. KLU saved about 4% (factoring 4.6 against 7.1 s for the same points), and itl4 30 or
   vntol 1e-5 changed nothing, so the decks keep the default absolute tolerances. In the whole
   tt trim run the points lie at the events: power-up 1.2k, the switch closing about 1.1k, the
   nine calibration edges about 5.3k, and the switch opening after the trimmed turn-off 2.0k.
   The last of these bears on no figure, so the trim run now ends at the trimmed COMP fall:
   ``signoff sim signoff/boult.toml trim --corner tt --samples 0`` took 14,338 points and 113
   CPU-s on an idle machine (16,340 with the 10 us continuation), with the same v_on 3.1523 V,
   v_off 2.7949 V and code 0.

   After the rate feedback and the merged DAC switches the whole CI took 238 CPU-minutes (the
   clean-clone CI run of c1aac91), and the system runs were the second share (about 73 minutes
   for six). In a tt system run the points lie at the booster's events while charging (about 4k
   every 5 ms half cycle) and at the controller's output edges while it calibrates (700 to 1,500
   points an edge at reltol 1e-4, against about 430 in the trim bench at 3e-4). Since the
   clamp stops of the CI runs of 33f18f1 and 4c9d659 came with the old timeout change, reltol
   3e-4 was tried again in the system, burst and limiter decks on a copy of c1aac91
   (``signoff sim signoff/boult.toml system limiter --corner tt,ss_cold,ff_hot`` and burst at
   tt). Six of the seven system and burst runs and the three limiter runs ran through with 38
   to 43% fewer points (tt loaded system run 54,984 against 90,189, burst 64,351 against
   107,779, limiter 33.9k to 35.4k against 55.5k to 59.9k), and their figures moved by at most
   5 us in calibration time, 0.1 mV in the limiter levels and 0.2 mV in the node floors. The
   unloaded ff_hot system run stopped at 6.80 ms with "timestep too small" at the Schottky clamp
   on GENP (xdclampp), after the rhigh units had gone past vmax in Newton's iterates, which is
   the divergence of "Transient runs stopped with NaN at switching events". The loaded ff_hot
   run, the same circuit until the turn-on, ran through, so the stop depends on small
   differences in the steps. A switch to 3e-4 at the turn-on, with ngspice's ``option``
   command between the stop at SW_ON and the resume, left the points unchanged (90,189 in the
   tt loaded run and 75,735 unloaded, as at 1e-4 throughout), so the new value does not
   reach a paused run, and the system and burst benches stay at 1e-4 throughout. The limiter
   bench, whose storage node stays above 3.1 V after its 50 us precharge, now takes 3e-4; its
   three runs above ran through (no earlier limiter run at 3e-4 is on record here).
   In the clean-clone CI run of 94103be, the first with it, the three limiter runs took 1,215 s
   together against 1,508 s in that of c1aac91, with the same points elsewhere, while the other
   benches took 6 to 29% longer than in that run (trim 5,815 s against 5,472, system 4,908
   against 4,409), so the whole CI read 254 CPU-minutes against 238: the machine's speed varied
   that much between the two runs. The clean-clone CI run of 99bec1b, whose decks are those of
   94103be, took 2,604 s and 305 CPU-minutes with the same points again.

LDO sag and surge paths cycle at three mismatch seeds
   In the clean-clone CI run of 1a90f1b, the first with junction areas in the leaf cells, three
   of the 60 trim runs (tt seed 17, ss_cold seeds 14 and 17) took about 96k points against 14k
   to 21k for the others. From the soft start on, VOUT cycles between about 1.178 and 1.219 V
   with a period of about 5.3 us (20 uA load). The sag path trips about 12 mV below SS, and its
   pull-down of the pass gate carries VOUT past the surge path's trip point about 16 mV above
   SS. The surge pull-up then carries it back below the sag trip point, and the first stage,
   biased at about 50 nA at this load, is too slow to stop the cycle. Every row was still met
   (VOUT peak at most 1.2211 V over the trim runs). A hand run of the tt seed 17 deck to 0.85 ms
   with the areas taken out of the LDO's leaf cells alone (same mismatch draws) did not cycle,
   so the junction capacitance of the two paths tips these seeds over. The draws of the CI run
   of 59a9d23 were different (the load switch had three devices fewer), and none of its 60 trim
   runs cycled. The clean-clone CI run of f3444a9 showed the same three seeds, which took 48 of
   its 390 CPU-minutes.

   Two changes were tried on copies of the seeds' decks. Halving both paths' output mirrors
   (sag 5:1 to 2:1, surge 10:1 to 5:1) stopped the cycle of tt seed 17 to 0.85 ms, but
   ``signoff sim`` of ldo_step then missed ldo_step_floor at ss_cold (1.0388 V against
   1.05 V). Widening both dead zones (sag pair 24:20 to 24:18 um, surge pair 36:28 to 36:26 um)
   ran all three seeds through with 14,222 to 15,039 points and met every row of ldo_step and
   ldo_ac at the three corners (ldo_dc was not run), but left ldo_light_step_floor 2.1 mV inside its limit (1.1781 V at ff_hot, 1.1821 V
   before). Neither went into the design.

   The fix is rate feedback: a 6 pF capacitor from FB into each path's reference-side mirror
   diode (spice/ldo.spice, "RATE FEEDBACK"), which takes drive away from a path while VOUT
   moves back toward SS and adds none at rest. With the monitor's DAC switches merged (the
   working tree after 995a1c6) the mismatch draws changed. Before the fix, ``signoff sim
   signoff/boult.toml trim`` on that tree ran all 20 tt seeds through with 14.6k to 20.5k
   points, and 19 of the 20 ss_cold seeds with 14.6k to 18.0k points; ss_cold seed 7 was
   stopped by the bench's 20-minute limit on a machine running about ten decks at once. A hand
   run of that seed's deck with only the rate-feedback capacitors taken out (the LDO comes after
   the monitor and the load switch in the deck, so their mismatch draws are the same) cycled:
   VOUT between 1.1842 and 1.2196 V from 0.6 ms to 2.4 ms, 85,811 points, about 14.5 minutes.

   The fix was first judged on a probe: the LDO alone at 20 uA and 1 nF, nominal devices, with
   offset sources in series with the sag and surge inputs that move both trip points toward SS
   (hand ngspice runs, 600 us each). Without rate feedback, 4 mV a side cycled between 1.1877
   and 1.2151 V (57,389 points) and 6 mV a side between 1.1876 and 1.2173 V (60,522 points).
   With it, 4, 6 and 8 mV a side at tt and 6 mV a side at ss 0 C and ff 70 C held VOUT within
   1.1996 to 1.2001 V from 300 us on, with 13.5k to 14.1k points. ``signoff sim`` of ldo_step at
   the three corners with the fix: step floor 1.1004 V (1.0874 before), step peak 1.2781 V
   (1.2809), light step 1.1838 to 1.2189 V (1.1821 to 1.2187), ramp 1.1868 to 1.2045 V (1.1853
   to 1.2089), worst corner each; ldo_ac gave the same phase margins as before to 0.1 deg, and
   ldo_dc gave 1.1997 to 1.2002 V at the three corners. With the fix, ``signoff sim
   signoff/boult.toml trim`` ran all 60 seeds through, with 13.7k to 16.1k points at tt, 13.5k
   to 17.3k at ss_cold and 13.3k to 15.2k at ff_hot, and ss_cold seed 7 took 14,988. Over the tt
   seeds the ranges of v_on, the trimmed v_off and the VOUT peak had the same ends to 0.1 mV as
   before the fix (3.1396 to 3.1735 V, 2.7866 to 2.8053 V, 1.1994 to 1.2049 V); the runs of
   single seeds before the fix were not kept, so they were not compared seed by seed.

Controller view counted clock edges twice
   The controller's reader bridge had thresholds at 0.5 and 0.7 V. At a time point with CLK
   inside that band it handed the logic an unknown, so one edge reached Icarus as 0 to x and
   then x to 1, which Verilog takes as two rising edges. tb/ctrl_sequence.sp (the ctrl
   subcircuit on a held 1.2 V rail, CLK with 20 ns edges behind 1 kOhm and 0.5 pF, COMP_L low)
   counted 14 clock edges from the reset release to READY at tt against the 22 of
   rtl/boult_ctrl.sv, 2 from HOLD to CAL against 3, and 9 under CAL against 14. The benches
   had shown nothing, since their CLK node carries no capacitance and the solver seldom lands
   inside an edge. The reader now has one threshold at 0.6 V, and the bench counts 22, 3 and
   14 at the three corners (project row ``ctrl_clocks_to_ready``). With either reader, on a
   tree that already held the next change's divider hold, ``signoff sim`` of the loaded tt
   system run took 90,181 points with a calibration time of 0.733 ms, and the tt trim runs of
   seeds 1 to 3 took 13,861 to 14,898 points with the same figures.

Switch opened at READY with the node inside the hysteresis window
   The hysteresis switch of the monitor's divider was driven by COMP. While CAL shorts the
   comparator's inputs, COMP follows each trial, and when CAL fell it kept the last trial's
   decision. If that was low, the divider was back on its turn-on ratio, the comparator
   compared the storage node with 3.15 V, and with the node drooped below that the switch
   opened as HOLD fell with READY. The turn-off after trim was then the untrimmed turn-on. No
   bench showed it: the trim bench held its node at 3.25 V through calibration, and in the
   system and burst benches at 100 Hz the crossing falls in the middle of a booster packet, so
   the node rose during calibration. The trim bench now holds the node at 3.10 V from just
   above the latest turn-on to more than 0.5 ms after the latest READY, and the project row
   ``vout_window`` takes the lowest VOUT from READY to the start of the fall. On the old
   circuit, ``signoff sim signoff/boult.toml trim --samples 3`` gave a VOUT of 0 V after READY
   in 5 of 9 runs (tt seeds 2 and 3, ss_cold seeds 2 and 3, ff_hot seed 3), each with COMP low
   at READY, and no trimmed turn-off. The other four held 1.200 V.

   The load switch now brings out CLOSED, the net that closes the switch (COMP or HOLD), and
   it drives the hysteresis switch, so the divider stays on its turn-off ratio whenever the
   switch is held closed. The monitor gained the port CLOSED, and its layout routes it to the
   hysteresis switch's gate (DRC, LVS and the extracted turn-on passed in ``signoff run
   signoff/monitor.toml``). The same 9 runs then held VOUT at 1.1976 to 1.1989 V, with v_on
   3.1513 to 3.1669 V and the trimmed v_off 2.7922 to 2.8069 V.

Booster stalled on mismatch
   With the kit's mismatch models on, the booster alone (tb/booster_charge.sp: from 0 V, 1.2 V
   at 100 Hz, 1 uA) never reached 3.3 V on 11 of 15 draws (seeds 1 to 5 at each corner), while nominal
   devices passed in 6.6 cycles. ``signoff sim signoff/boult.toml booster_charge --corner tt
   --samples 3`` on the old circuit: the node peaked at 1.76 to 2.06 V and then swung between
   about 0.74 and 1.58 V every cycle up to 450 ms, with about 400k points a run. In each run one
   branch's output rectifier gate stayed between -0.27 and 0.25 V. In the parallel phase the
   rectifier comparator's sinks are off (EN, the second bottom plate, is low), nothing held the
   gate, and coupling from the 200 um switch's drain left it low, so the storage node drained
   through the switch and the charge switches into the generator pin. In the series phase the
   comparator saw a few millivolts across the closed 30 Ohm switch, inside its offset spread
   (5.7 to 6.2 mV sigma; over 20 tt seeds the smallest trip of a die averaged -3.9 mV and
   reached -17.1 mV), so it held the switch on in either direction. The charge switches'
   comparator had the same spread (4.8 mV sigma, down to -9.3 mV). No CI row showed it, since
   every booster, system and limiter bench ran nominal devices.

   Each comparator now carries a designed trip. The rectifier comparator has three sense sink
   units against two output units and a 16/1 um pair in weak inversion, so its gate falls only
   once the top leads VSTORE by about 15 mV. A PMOS gated by the top pulls the gate to VSTORE
   once the top falls a threshold below it, so the switch stays off while the sinks are off and
   from 0 V. The output switch is 50 um (120 Ohm), which the comparator closes sooner at a
   stack onset, and a gate capacitance on the sink node holds it when EN rises. The charge
   comparator has two sense units against three output units and an 8/1 um pair. The new bench
   tb/booster_trip.sp holds every booster pin and finds the four comparators' trips. Over 20
   seeds the smallest rectifier margin of a die was 13.8 mV mean with 1.7 mV sigma at ss_cold,
   15.5 and 1.4 mV at tt and 18.6 and 1.5 mV at ff_hot, and the charge margin 14.9 to 18.8 mV
   mean with 1.5 mV sigma (project rows ``diode_trip_margin`` and ``charge_trip_margin``). The
   booster alone then passed 3.3 V in 6.62 to 6.64 cycles at tt, 8.64 to 9.14 at ss_cold and
   5.57 to 5.58 at ff_hot, over seeds 1 to 3 and over ten seeds of ``--seed 2``.

   Attempts that did not go in, each run with ``signoff sim`` at the corner named:

   - A charge pair of 16 to 32 um2 let its sense node, which keeps the last phase's level, go
     too late at ss_cold. Branch A then stacked 0.5 V above VSTORE and CB4T reached -0.311 V.
   - Ratios of 2:1 with an 8/1 um rectifier pair gave trips of 30 to 86 mV that grew with the
     enable. slow_start fell to 3.751 V at tt, and the ff_hot 5 Hz run stopped at the GENP clamp.
   - Sink units of twice the final current draw from the stack top and VSTORE through a whole
     100 ms series phase at 5 Hz, and slow_start fell to 3.323 V at ff_hot.
   - The 200 um switch without the sink capacitance missed booster_stress at ff_hot (3.894 V on
     the sink node, from the output units' channel charge) and at ss_cold (3.602 V, the stack
     top ran 145 mV past VSTORE while the large gate closed).
   - The output units' drains on the gate, with the cascode at the foot, put 3.66 V from gate
     to enable.
   - More pull-down (1.5 times the sink current, a 100 um switch, or a 2:3 ratio with an 18:8
     pair) took only 10 to 15 mV off the stress at ss_cold, and slow_start fell to 3.389 V at
     ff_hot.

ngspice state overrun
   With the monitor's layout key back in signoff/boult.toml, ``signoff sim signoff/boult.toml
   trim --corner tt --samples 8`` aborted 7 of 8 runs with "corrupted size vs. prev_size" after
   the run's last point, and the project's CI of 9a26859 failed on a segmentation fault at the
   start of the tt ctrl_sequence run, which ran through here. valgrind shows invalid 8-byte
   writes just past a calloc'd block at the first time point of every transient with XSPICE
   bridges under ``maxord=1``, and none with ``maxord=2`` or without XSPICE devices. ngspice's
   public source (CKTsetup, cm_analog_alloc and DCtran, read in the public repository, not in
   the installed build) gives the cause. The setup allocates state vectors 0 to 3, the
   code-model allocator grows only vectors 0 to maxord + 1, and the first time point copies the
   whole state vector into vectors 2 and 3. Vector 3 keeps its setup size, so the copy runs past
   it by every double the code models allocated (four for the three-input adc_bridge), into the
   heap's chunk headers. Backward Euler is needed (see above).

   A first containment, ``GLIBC_TUNABLES=glibc.malloc.mmap_threshold=4096`` in the Makefile,
   let the aborted trim deck run through but crashed the tt ctrl_sequence run at its start in
   ``.ci/run`` of 6537b37, so it was taken out. The fix is a calloc that every ngspice run
   preloads (scripts/ngspice_pad.c), which returns 256 zeroed bytes more than asked for, so the
   copy lands in the block's own slack. The tt ctrl_sequence run folder, copied into 40 folders
   whose paths differ only in length, crashed in 4 of them (exit 139) as installed and in none
   with the library, with the same 2906 points in every run that finished. The trim deck of tt
   sample 1 on the extracted monitor aborted again as installed and ran through with it, as did
   sample 2. tests/pad.test keeps the check under valgrind.

   valgrind also shows the bridges' code reading values that nothing set, from the tail that
   the state allocator's realloc adds. With the library that tail lies in the zeroed slack, so
   the runs read zeros there. In the folders of the clean-clone CI run of faf05c4, tt trim seeds
   1 to 3 took 13,861, 14,898 and 14,012 points as installed against 13,871, 14,881 and 14,049
   with the library (seed 4 took 14,499 both ways). The loaded tt and ss_cold and the unloaded
   tt system runs, the burst run and the fewest and most points of a booster_charge run were the
   same as in the CI run of 158c65f.

Extracted monitor in the trim bench
   The monitor's layout key was put back in signoff/boult.toml, and ``.ci/run`` of that commit
   (0b87d7d, with the mmap threshold above) was stopped by hand once 28 trim runs had ended (all
   20 at tt, ss_cold seeds 1 to 8). The six system runs and the burst run had finished, and gave
   t_ready 0.703 to 0.766 ms, an output error of 0.19 to 0.22%, 6 to 9 cycles to 3.3 V and a node floor
   of -0.251 V at worst, like the schematic. The trim bench did not hold. ss_cold seed 7 gave no
   figure: post found the first COMP rise at 1.537 V during the power-up (likely the pulse of
   "Extracted comparator pulses COMP at power-up" above, not confirmed), so the storage node at READY lay above that
   "turn-on". The search ended at code 0 in 22 of the 27 runs with figures, against codes -3 to
   6 on the schematic, and the trimmed turn-off fell to 2.759 to 2.788 V (ss_cold seed 3 lowest,
   limit 2.75 V) against 2.785 to 2.807 V. Neither cause was looked into. With the key once
   more and the padded calloc, ``.ci/run`` of cba04fe gave t_ready 0.703 to 0.766 ms in the
   six system runs (schematic 0.705 to 0.768 ms) and the schematic's output error of 0.189 to
   0.216%, and the 13 tt trim runs
   that ended before it was stopped by hand met their rows (trimmed turn-off 2.766 to 2.788 V)
   but ended at code 0 in 10 of them. It was stopped because a second run on the final commit
   would not have ended within the time left, so the key came out again (revert of cba04fe). The key stays out
   until the comparator's power-up and the trim on the extracted monitor are mended, which is
   open in signoff/pending (monitor_extracted_trim).
