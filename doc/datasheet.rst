BOULT datasheet
===============

BOULT is a batteryless harvest-and-regulate macro for SG13G2. It takes the low-frequency AC of
a body-worn electromagnetic generator (1.2 to 1.5 V amplitude behind 1 kOhm, 5 to 100 Hz),
charges an external 470 nF storage capacitor through a clockless series-parallel booster, and
makes a 1.2 V logic rail through a PMOS load switch and an LDO once the storage node passes its
turn-on threshold. A start-up controller trims the storage monitor's comparator offset by
successive approximation at every turn-on, so the rail is switched off at 2.8 V within 50 mV.
A shunt limiter holds the storage node near 3.5 V.

.. code-block:: text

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

Where the figures come from
---------------------------

Some figures below were taken on trees whose changes arrived together in commit 33f18f1, with a
change of solver options (doc/failures.rst). Those trees are not commits of this history, so
they are named here as trees before 33f18f1.

Every figure below names its source. Transistor figures come from one clean-clone CI run
(``.ci/run`` on 8 cores with an empty HOME) unless a row says otherwise:

- *CI 158c65f*: the clean-clone CI run of commit 158c65f (started 04:56 UTC on 2026-12-26,
  green in 3,239 s), read from its run folders and its table of values. It gives every
  whole-macro and block row, the trim rows over 60 seeds, the booster's mismatch rows and the
  model section, and the plots below were drawn from it. The clean-clone CI run of faf05c4,
  the first with the padded calloc that every ngspice run now loads, gave the same figures in
  the table of electrical characteristics except the trimmed turn-off's typical value, 2.795 V.
  The two trip rows, the extracted monitor's turn-off and supply current, and the model section
  were not compared.
- *monitor, extracted*: the monitor_threshold runs of signoff/monitor.toml in the same CI run,
  on the drawn and extracted monitor.
- *record untrimmed*: ``make untrimmed`` (``signoff sim records/records.toml trim_untrimmed
  --corner tt,ss_cold,ff_hot --at rstn=0``) on the tree of commit c1aac91, outside CI, before
  the trim bench held its node inside the window. Its mismatch draws were those of the CI run
  of c1aac91, whose turn-on thresholds it repeated (3.1389 to 3.1750 V).
- *record booster*: ``signoff sim signoff/boult.toml booster_charge --samples 10 --seed 2`` at
  each corner, on the circuits of commit 158c65f, outside CI (ten other mismatch draws than
  CI's).
- *model*: the Verilog-A model of the whole macro (model/boult.va) fitted at tt by the
  ``model`` bench (see Model below).

Minimum and maximum are taken over the three corners (tt 3.0 V 27 C, ss_cold 2.7 V 0 C with
worst-case passives, ff_hot 3.6 V 70 C with best-case passives) and, where a row says so, over
20 fixed mismatch seeds at each corner. Typical is tt, nominal or the mean of its seeds.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - Pin
     - Type
     - Function
   * - GENP, GENN
     - analog
     - generator terminals, the bottom plates of CB1 and CA1
   * - CA1T, CA2B to CA4T, CB1T, CB2B to CB4T
     - analog
     - plates of the eight external 1 uF flying capacitors (14 pins)
   * - VSTORE
     - supply
     - storage node, external 470 nF
   * - VREF
     - input
     - 1.2 V reference
   * - VOUT
     - output
     - 1.2 V rail, external 1 nF
   * - CLK
     - input
     - 32.768 kHz clock on the VOUT domain
   * - RST_N
     - input
     - active-low reset, combined with the power-on reset on VOUT
   * - READY
     - output
     - high once calibration is done and the rail may carry more than 20 uA
   * - VSS
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Generator amplitude (behind 1 kOhm)
     - 1.2
     -
     - 1.5
     - V
   * - Generator frequency
     - 5
     - 100
     - 100
     - Hz
   * - Storage voltage, regulating
     - 2.7
     - 3.0
     - 3.6
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Load on VOUT before READY
     -
     -
     - 20
     - uA
   * - Load on VOUT after READY (ramped over 100 us or more)
     -
     -
     - 500
     - uA

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 9 9 9 6 20

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Turn-on threshold, untrimmed
     - 0.2 V/ms, 20 seeds a corner
     - 3.139
     - 3.155
     - 3.175
     - V
     - CI 158c65f
   * - Turn-on threshold, untrimmed
     - 0.2 V/ms, nominal
     - 3.158
     - 3.161
     - 3.163
     - V
     - monitor, extracted
   * - Turn-off threshold, untrimmed
     - 1 V/ms, nominal
     - 2.771
     - 2.777
     - 2.782
     - V
     - monitor, extracted
   * - Turn-off threshold, untrimmed
     - 1 V/ms, RST_N low, 20 seeds a corner
     - 2.781
     - 2.797
     - 2.815
     - V
     - record untrimmed
   * - Turn-off threshold, trimmed
     - 1 V/ms, 20 seeds a corner
     - 2.785
     - 2.796
     - 2.807
     - V
     - CI 158c65f
   * - Trim code reached
     - 20 seeds a corner
     - -3
     - 
     - +6
     - LSB
     - CI 158c65f
   * - Calibration time, crossing to READY with VOUT in 2%
     - 20 uA load
     - 0.705
     - 0.733
     - 0.768
     - ms
     - CI 158c65f
   * - VOUT from READY with the storage node held inside the window
     - 3.10 V, 20 uA, 20 seeds a corner
     - 1.1956
     - 1.1980
     - 1.2013
     - V
     - CI 158c65f
   * - Generator cycles from 0 V to 3.3 V, whole macro
     - 1.2 V, 100 Hz, no load
     - 6
     - 7
     - 9
     - cycles
     - CI 158c65f
   * - Generator cycles from 0 V to 3.3 V, booster alone
     - 1.2 V, 100 Hz, 1 uA, 3 seeds a corner
     - 5.58
     - 6.63
     - 8.66
     - cycles
     - CI 158c65f
   * - Generator cycles from 0 V to 3.3 V, booster alone
     - 1.2 V, 100 Hz, 1 uA, 10 other seeds a corner
     - 5.57
     - 6.63
     - 9.14
     - cycles
     - record booster
   * - Rectifier trip, stack top over VSTORE
     - VSTORE 1 to 3.6 V, 20 seeds a corner
     - 11.0
     - 15.5
     - 21.0
     - mV
     - CI 158c65f
   * - Charge switch trip, pin over first cap top
     - pin 0.75 to 1.5 V, 20 seeds a corner
     - 12.5
     - 16.1
     - 22.1
     - mV
     - CI 158c65f
   * - Storage voltage held by the limiter
     - 1.5 V, 100 Hz, no load
     - 3.466
     - 
     - 3.511
     - V
     - CI 158c65f
   * - Lowest on-chip node while charging
     - 1.2 V, 100 Hz
     - -0.251
     - -0.163
     - 
     - V
     - CI 158c65f
   * - LDO output
     - 2.7 to 3.6 V, 0 to 500 uA
     - 1.1997
     - 1.2001
     - 1.2002
     - V
     - CI 158c65f
   * - LDO phase margin, 1 nF
     - 0, 5, 200, 500 uA, typ at no load
     - 52.9
     - 59.8
     - 68.0
     - deg
     - CI 158c65f
   * - VOUT through a 0 to 500 uA step
     - 1 us edges
     - 1.100
     -
     - 1.278
     - V
     - CI 158c65f
   * - VOUT through a 0 to 12 uA step
     - 1 us edges, from no load
     - 1.1838
     -
     - 1.2189
     - V
     - CI 158c65f
   * - VOUT through a 200 uA ramp over 100 us
     - from no load
     - 1.1868
     -
     - 1.2045
     - V
     - CI 158c65f
   * - Limiter phase margin, 470 nF
     - 1 uA to 500 uA shunt
     - 49.0
     -
     - 89.8
     - deg
     - CI 158c65f
   * - Standby current from VSTORE
     - 3.0 V, LDO off, tt
     -
     - 0.63
     -
     - uA
     - CI 158c65f
   * - Active quiescent current from VSTORE
     - 3.0 V, LDO on, no load, tt
     -
     - 6.89
     -
     - uA
     - CI 158c65f
   * - Monitor supply current
     - 3.0 V, below turn-on
     - 0.28
     - 0.39
     - 0.60
     - uA
     - monitor, extracted

The untrimmed turn-off over the seeds comes from ``make untrimmed``, the trim bench with RST_N
held low so that the controller never calibrates, run outside CI. The extracted monitor widens
the hysteresis against the schematic (turn-on 9 mV higher, turn-off 17 mV lower at tt), and the
trim rows of CI 158c65f were taken on the schematic. The trim bench on the extracted monitor
fails at present (doc/failures.rst, "Extracted monitor in the trim bench"). A nominal tt trim run on the extracted
monitor, on a tree before 33f18f1 (before the DAC switches were merged),
gave a trimmed turn-off of 2.776 V against 2.795 V on the schematic.

Model
-----

model/boult.va models the whole macro in the blocks' own terms. Each booster branch is a
capacitor voltage that charges from the rectified generator through one resistance and
transfers to the storage node through another once its stack exceeds it. The limiter is a shunt
that turns on near 3.5 V, the monitor a comparator whose memory is a state node with a smooth
regenerative law between its two thresholds, and the switch and LDO a quiescent current plus the
load. The ``model`` bench fits every parameter at the corner it runs from short transistor
benches (the booster at four held storage levels, the limiter's current against VSTORE, the
monitor's thresholds, the switch and LDO currents) and then compares the model's charge from
0 V to the turn-on crossing with a transistor run of the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 50 16 12

   * - Figure at tt
     - Value
     - Unit
   * - Time from 0 V to turn-on, model
     - 60.72
     - ms
   * - Time from 0 V to turn-on, transistors
     - 61.26
     - ms
   * - Model error (row model_agreement, at most 10%)
     - 0.88
     - %
   * - Efficiency, 1.2 V at 100 Hz, load for a 3.0 V storage node (stretch row, at least 20%)
     - 19.92
     - %
   * - Fitted limiter onset
     - 3.498
     - V
   * - Fitted turn-on and turn-off thresholds
     - 3.153 / 2.801
     - V
   * - Fitted quiescent current, switch and LDO on
     - 6.13
     - uA

These come from the model bench of the CI run of 158c65f, which printed the same figures as that
of c1aac91, before the booster's comparators were changed. The booster's two resistances are
effective values fitted to the charge of every half cycle. They are not switch resistances, and
at 3.2 V the charge per cycle had not settled after the four held cycles.

The long records run on the model, outside CI. ``make charge-record`` charges the storage node
from 0 V for 40 cycles at 5, 20 and 100 Hz and 1.2 and 1.5 V amplitude, and ``make efficiency``
sweeps the load at 1.2 V and 100 Hz. Both tables below were made by scripts/model_record.tcl
from the fit of the ``signoff sim`` run on a tree before 33f18f1, whose fitted
limiter onset, thresholds and quiescent current the CI run of c1aac91 printed again to the
digits above; they were not redrawn from its fit.

.. list-table:: Charge from empty storage, model (doc/fig/model_charge.txt)
   :header-rows: 1

   * - Generator
     - Amplitude
     - Turn-on
     - Cycles to turn-on
     - Storage after 40 cycles
   * - 5 Hz
     - 1.2 V
     - 219 ms
     - 1.1
     - 2.82 V
   * - 5 Hz
     - 1.5 V
     - 202 ms
     - 1.0
     - 2.81 V
   * - 20 Hz
     - 1.2 V
     - 81 ms
     - 1.6
     - 3.39 V
   * - 20 Hz
     - 1.5 V
     - 58 ms
     - 1.2
     - 3.40 V
   * - 100 Hz
     - 1.2 V
     - 61 ms
     - 6.1
     - 3.48 V
   * - 100 Hz
     - 1.5 V
     - 42 ms
     - 4.2
     - 3.49 V

The model is fitted at 1.2 V and 100 Hz only, so the other rows are its prediction. At 5 Hz it
turns on and then settles near 2.82 V, below the turn-off, which the transistor bench
booster_slow (storage maximum 3.45 to 4.24 V over the corners without the switch load, CI 158c65f) was not
compared with. The efficiency sweep (doc/fig/model_efficiency.txt) reaches 19.7% at 16 uA and
20.8% at 18 uA, where the storage node sits at 2.86 V. Above about 18 uA the model's output
switches on and off, so the points beyond it are not regulated operation.

Calibration
-----------

The controller runs from VOUT on the 32.768 kHz CLK once the power-on reset (near 1.0 V on
VOUT) and RST_N are released. It asserts HOLD so the switch stays closed, shorts the
comparator's input to VREF with CAL, samples the sign of the offset and then sets five
magnitude bits from the most significant one, two clocks a trial. It restores the input, waits
two clocks and releases HOLD as READY rises, 22 clocks (0.67 ms) after the reset release. The
sequence table is in the README. The system must keep its load at 20 uA or less until READY,
since the hysteresis window holds only 165 nC.

The monitor's divider stays on its turn-off ratio whenever the load switch is closed, by COMP
or by HOLD. The storage node may droop inside the hysteresis window during calibration, and
the comparator then still takes the switch back from HOLD at the trimmed turn-off.

Noise
-----

ngspice has no periodic noise analysis, so the noise of the clocked comparator is an estimate
from .noise (``make noise``, tb/monitor_noise.sp, run on a tree before commit
33f18f1). The comparator and its bias are held at their
trip point by a DC loop that is open above a few mHz, and the input-referred noise is
integrated from 1 Hz to 10 kHz, since each trial is read about two clocks after it is set.
The rhigh resistors of the bias are in that run, but whether the kit's rhigh model makes noise
in .noise was not checked.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Comparator input-referred noise
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Integrated, 1 Hz to 10 kHz
     - 31.5
     - 33.4
     - 30.0
     - uV rms
   * - Density at 1 kHz
     - 302
     - 320
     - 288
     - nV/rtHz

At about 32 uV rms against a trim step of 1 mV at the comparator input, noise moves a trim
decision only when the offset lies within a few tens of microvolts of a code boundary.

Curves
------

Each plot is drawn by ``tclsh scripts/figures.tcl FOLDER`` from the run folders of one signoff
run (here the CI run of 158c65f, whose model run also gives the model plot), with gnuplot.

.. figure:: fig/charging.png

   Charging record of the whole macro at tt, 1.2 V amplitude at 100 Hz, no load: the storage
   node from 0 V, the turn-on near 61 ms and the rail.

.. figure:: fig/trim_turn_off.png

   Trimmed turn-off over the 20 seeds at each corner; all 60 runs reached it.

.. figure:: fig/ldo_phase_margin.png

   LDO phase margin against the pass-device current with a 1 nF load.

.. figure:: fig/model_vs_transistors.png

   Storage node from 0 V to the turn-on crossing at tt, the model against the transistors
   (``tclsh scripts/figures.tcl``, from the model run of the CI run of 158c65f).

.. figure:: fig/model_charge.png

   Time to turn-on on the model against generator frequency (``make charge-record``).

.. figure:: fig/model_efficiency.png

   Efficiency on the model against load at 1.2 V and 100 Hz (``make efficiency``).

.. figure:: fig/monitor_layout.png

   Storage monitor layout, 152 x 298 um, drawn by ``make layout-figure``.
