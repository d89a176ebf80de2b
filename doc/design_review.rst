Design review
=============

The plan was reviewed before any design work by reading it against the specification, by hand
arithmetic and with the kit's model files. Each finding below was fixed in the plan. A second
reading of the plan found two more cases, listed after the first eight.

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
       The Icarus reset test is pending.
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
     - Burst bench. The listed case with 300 uA present from turn-on is pending.
   * - 5
     - A clock that stops during calibration leaves HOLD and CAL high and drains the storage node.
       A short RST_N pulse drops HOLD and CAL together.
     - serious
     - The loadswitch block drops HOLD and CAL about 1.5 ms after HOLD rose, and delays the fall of
       HOLD by about 60 us after CAL.
     - Pending: system runs with the clock stopped at the third trial bit and with a 1 us RST_N
       pulse, at ss_cold and ff_hot.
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
       Met at tt (4.39 V) and ff_hot (3.93 V); the ss_cold run stops early, so it is pending.
