Design review
=============

The plan was reviewed before any design work by reading it against the specification, by hand
arithmetic and with the kit's model files. Each finding below was fixed in the plan. A second
reading of the plan found two more cases, listed after the first eight. Findings 11 to 21 come
from the review of the first transistor-level landing, and findings from 22 on from the review
of the landing that closed the corners.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - At the turn-on crossing VSW steps to about 3.15 V while the pass gate, the Miller capacitor and
       VOUT are at 0 V. The pass device starts fully on and VOUT follows VSW less a threshold for
       100 to 250 us, far above the 1.2 V devices' rating.
     - serious
     - The LDO holds its pass gate at VSW until SW_ON, then follows an RC soft-start of VREF.
       Calibration waits 8 clocks for it.
     - Project rows ``vout_peak_system`` and ``vout_peak_trim`` (at most 1.32 V, every corner).
   * - 2
     - The controller's reset came from a down-shifted SW_ON, which reads "on" as soon as the flops
       are powered, so a second turn-on could start from a stale state with a random trim.
     - serious
     - A power-on reset on VOUT, combined with RST_N, holds the controller in reset while the rail
       is low and for an RC time after.
     - The burst bench counts a second burst only if HOLD rose in it (a fresh calibration).
       Row ``logic_reset`` (Icarus reset test, tb/boult_ctrl_reset_tb.sv) and the reset and
       second-start checks of row ``logic_bench`` (tb/boult_ctrl_tb.sv).
   * - 3
     - Near each zero crossing a branch could stack before the low pin's clamp conducts, so a stack
       above VSTORE pulls the low pin to a junction drop (about -0.55 V).
     - serious
     - A branch stacks only once its pin leads the other by more than the clamp's threshold.
     - Rows ``node_floor_charging`` (system bench) and ``node_floor_limiting`` (limiter bench).
   * - 4
     - The hysteresis window holds 165 nC, so a load above about 270 uA before READY drains the
       node below turn-off during calibration.
     - serious
     - The system keeps its load at 20 uA or less until READY. The burst bench switches its
       200 uA load on from READY.
     - Burst bench, and the listed case ``make review-load`` (tb/review_load.sp, outside CI):
       the storage node precharged to 3.2 V, 300 uA drawn either from the turn-on crossing or
       from READY. At tt on the schematic (run on a tree before commit
       33f18f1), with the load from the crossing READY rose 0.715 ms after it, the node was
       already at 2.72 V, below the trimmed turn-off, and the switch opened 0.11 ms later at
       2.717 V, so there was no trimmed on-time. With the same load from READY the switch
       opened at the trimmed 2.796 V, 0.69 ms after READY.
   * - 5
     - A clock that stops during calibration leaves HOLD and CAL high and drains the storage node.
       A short RST_N pulse drops HOLD and CAL together.
     - serious
     - The loadswitch block drops CAL about 1.5 ms after HOLD rose and HOLD about 60 us after
       that, through a delay of its own, and on a reset delays the fall of HOLD by about 60 us
       after CAL.
     - The listed case ``make hold-release`` (tb/hold_release.sp, outside CI; clock stopped at the
       third trial bit, or a 1 us RST_N pulse there, storage ramped by the bench), run at the
       three corners on the tree of commit 1a90f1b. With the clock stopped HOLD dropped 1.20 to
       2.11 ms after it rose, CAL led it by 66 to 151 us, and the switch opened at 2.785 to
       2.806 V. With the RST_N pulse the switch opened at 2.793 to 2.796 V. The same command on
       the tree of commit e897d92, with the divider held on its turn-off ratio while the switch
       is closed, gave openings at 2.785 to 2.806 V with the clock stopped and 2.793 to 2.796 V
       with the pulse. An earlier fix that
       reused the reset's delay stopped the system runs while charging and was taken out
       (doc/failures.rst, "CAL released with HOLD on the timeout").
   * - 6
     - A free-running 32.768 kHz clock over a 0.45 s system run costs about 450k time points and
       breaks the 30-minute CI.
     - serious
     - CLK starts when SW_ON rises, and each run ends once its figures are taken.
     - Every bench prints ``points``. The README records one tt system run.
   * - 7
     - At 1.5 V amplitude the top capacitor's charge device blocks up to 3.95 V.
     - serious
     - The top charge path is two sg13_hv devices in series, the upper gated from a middle stack node.
     - Project row ``booster_stress`` (limiter bench, at most 3.6 V).
   * - 8
     - A crossover at the pass-device pole gives about 43.5 degrees once the right-half-plane zero
       is counted.
     - minor
     - The crossover stays below 0.8 of the pass-device pole.
     - Row ``ldo_phase_margin``.
   * - 9
     - After READY a 0 to 500 uA load step sags VOUT through the 1 V power-on reset, since the
       first stage slews at about 10 mV/us, and the release overshoots above 1.32 V.
     - serious
     - Two dead-zone paths compare VOUT with the soft-start reference and act on the pass gate
       when VOUT is more than about 27 mV off. The pull-up goes through a scaled copy of the pass
       device, so it stops near the no-load gate level.
     - Project rows ``ldo_step_floor`` (at least 1.05 V) and ``ldo_step_peak`` (at most 1.32 V),
       every corner.
   * - 10
     - At 5 Hz the charge switches conduct both ways, so the flying capacitors return charge to the
       falling generator pin and the stack may never pass turn-on.
     - serious
     - The charge switches of a branch share one gate, driven low only while a comparator sees
       the pin above the first capacitor top, so they block reverse current too.
     - Project row ``slow_start`` (at least 3.3 V from empty at 1.2 V and 5 Hz, every corner).
   * - 11
     - The burst bench enabled its load through 100 kOhm into 1 nF on READY, so READY's rail buffer
       sourced 12 uA from VOUT as it rose and VOUT fell 34 mV in 3.3 us.
     - serious
     - The enable RC hangs on a bench copy of v(ready), and the load still ramps over about 100 us.
     - Row ``function_typical``. The burst bench prints ``vout_min_v`` after READY.
   * - 12
     - The LDO's 18 nA first stage gave a 10 kHz crossover, and its sag and surge paths acted only
       27 mV off, outside the 24 mV band.
     - serious
     - Adaptive first-stage bias, and transient paths about 9 mV off the reference (see 18, 19).
     - Rows ``function_typical``, ``ldo_phase_margin`` and ``ldo_phase_margin_light`` (0, 5, 200
       and 500 uA), ``ldo_step_floor``, ``ldo_step_peak``.
   * - 13
     - The trim bench's operating point failed at tt and in 15 of 60 mismatch runs, and the trim
       and limiter operating points came only from the transient fallback.
     - serious
     - Every bench starts from a state it reaches by itself. A stopped run is a miss.
     - Every run of CI gives a value or stands on the pending list with its reason.
   * - 14
     - The ff_hot system run recorded as stopped finished in the clean-clone CI, so three pending
       rows described a failure that CI did not see.
     - serious
     - The pending list and the README's figures are written from one named CI run.
     - The CI run's report against signoff/pending.
   * - 15
     - CI took 456 CPU-minutes, about 3.8 h on a 2-core machine.
     - serious
     - The unloaded system run ends at 3.3 V, and the system bench stops CLK at READY.
       .ci/run prints its wall and CPU time. A two-pass trim ramp with the untrimmed turn-off
       cost more points than one pass, so the untrimmed turn-off is a record outside CI
       (``make untrimmed``), and the trim run ends at the trimmed turn-off. With the monitor's
       DAC switches merged and the LDO's rate feedback, CI took 238 CPU-minutes and 1,945 s on
       8 cores (clean-clone CI run of c1aac91). With the booster's mismatch benches it took 380
       CPU-minutes and 3,239 s (clean-clone CI run of 158c65f, on a slower machine), which stays
       open in signoff/pending.
     - The README records both for the CI run of the commit.
   * - 16
     - The node floor missed at ss_cold and ff_hot while charging and at tt while limiting, since
       nothing conducts between 0 and -0.3 V.
     - serious
     - A Schottky clamp sized at 0 C from the measured drag current (see 20).
     - Rows ``node_floor_charging`` and ``node_floor_limiting``.
   * - 17
     - ``booster_stress`` read 3.77 V (tt) and 3.93 V (ff_hot) across the output comparator's sink
       and a top-gate pull-down.
     - serious
     - Cascode those devices.
     - Project row ``booster_stress``, every corner.
   * - 18
     - An adaptive copy of a few percent would put the no-load crossover at 3.5 times the pass pole,
       and the tail would run away while the gate slews.
     - serious
     - The copy is 1/200 of the pass device into a 3:1 mirror, about 0.2% of the pass current.
     - ``ldo_ac`` at 0, 5, 200 and 500 uA at every corner.
   * - 19
     - At no load only the pass device answers a step through the Miller capacitor, so a 12 uA step
       falls about 30 mV in 3 us.
     - serious
     - Sag and surge comparators, off at rest, act about 9 mV off the reference. Rate feedback
       from FB into each comparator's mirror damps the kick so that the two paths cannot trade
       kicks at light load (doc/failures.rst, "LDO sag and surge paths cycle at three mismatch
       seeds").
     - Project rows ``ldo_light_step_floor``, ``ldo_light_step_peak``, ``ldo_ramp_floor`` and
       ``ldo_ramp_peak``, and row ``function_typical``.
   * - 20
     - A minimum schottky_nbl1 holds -0.3 V only up to about 2 uA at 0 C, against about 100 uA of
       drag at a stack onset.
     - serious
     - Size the clamp at 0 C from the measured drag current, with its leakage at 70 C written down.
     - Row ``node_floor_charging`` at ss_cold.
   * - 21
     - The calibration table left out the soft-start, whose slew to the 1 V reset release brings
       the sum to about 1.01 ms.
     - minor
     - Counted. The soft-start time constant went from 35 us to 30 us with the LDO rework.
     - Row ``calibration_time`` at every corner.
   * - 22
     - The controller view's two-threshold reader turned an edge inside its band into two: 14
       clocks to READY against the RTL's 22.
     - minor
     - One threshold at 0.6 V.
     - Project row ``ctrl_clocks_to_ready``.
   * - 23
     - The node drooped inside the window during calibration and the last trial left COMP low,
       so the divider returned to its turn-on ratio and the switch opened at READY.
     - serious
     - CLOSED (COMP or HOLD) drives the hysteresis switch.
     - Project row ``vout_window``.
   * - 24
     - On mismatch the booster stalled in 11 of 15 draws: a rectifier comparator, deciding on
       millivolts, kept its switch on backward.
     - serious
     - A designed 15 mV trip in each booster comparator, and the rectifier held off between
       stacks.
     - Row ``charge_40_cycles_mismatch`` and the trip margin rows.
