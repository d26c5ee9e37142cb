ZINDA datasheet
===============

ZINDA is a low-noise class-AB buffer for 0.75 to 0.95 V on IHP SG13G2. Its input pair is a
bulk-driven quasi-floating-gate PMOS pair: each input drives the n-well of its device directly and
the gate through a MIM capacitor, so the pair works with its inputs 0.3 V below the supply. Three
stages with nested Miller compensation drive 33 pF. The macro carries its own constant-gm
reference, a power-down pin and a ``ready`` output that rises once the bias has settled and the
floating gates are released, which defines the wake-up.

Pins
----

=========  =========  ==============================================================
Pin        Direction  Function
=========  =========  ==============================================================
vdd, vss   supply     0.75 to 0.95 V
inp        input      non-inverting input, common mode near VDD-0.3 V
inn        input      inverting input
out        output     drives 33 pF, and resistive loads down to 10 kOhm
pd         input      high powers the macro down
ready      output     high once the bias has settled and the floating gates are released
=========  =========  ==============================================================

Operating conditions
--------------------

==========  =======  =====  ===========  ====================
Corner      Process  VDD    Temperature  Passives
==========  =======  =====  ===========  ====================
tt          tt       0.80   27 C         typical
slow_cold   ss       0.75   -20 C        wcs (high R, high C)
fast_hot    ff       0.95   85 C         bcs (low R, low C)
==========  =======  =====  ===========  ====================

Unless a row says otherwise, the input common mode is VDD-0.3 V, the load is 33 pF and the
sources and the feedback resistor are 1 kOhm.

Figures
-------

Each figure is given at its worst corner. The sources are:

- extracted core: the transistors, with zinda_input and zinda_ref extracted from their layout and
  the bias block, stage 2 and the output stage from their schematics, with estimated wire loads;
- model: the Python model, fitted at the same corner from simulations of those blocks.

The runs are ``signoff sim signoff/zinda.toml BENCH --corner CORNER`` for the rows of the
specification and the own rows, and ``signoff sim datasheet/datasheet.toml BENCH --corner CORNER``
(``make datasheet``) for the figures without a limit. Mismatch rows use signoff's fixed seeds.

================================================================  ==================  ===========================  ===================  ============================  ================
Figure                                                            Limit               Worst                        At                   Source                        Bench
================================================================  ==================  ===========================  ===================  ============================  ================
Gain error, inverting at -1, 400 mVpp at 100 kHz                  at most 1%          0.32%                        slow_cold            extracted core                inverting
DC open-loop gain                                                 at least 60 dB      67.0 dB                      fast_hot             extracted core                openloop
Unity-gain bandwidth into 33 pF                                   at least 3 MHz      3.30 MHz                     slow_cold            extracted core                openloop
Unity-gain bandwidth, 20 mismatch samples                         at least 3 MHz      3.12 MHz                     slow_cold            extracted core                openloop
Phase margin                                                      at least 45 deg     50.0 deg                     fast_hot             extracted core                openloop
Phase margin, 20 mismatch samples                                 at least 45 deg     48.4 deg                     fast_hot             extracted core                openloop
Input noise at 1 MHz                                              at most 70 nV/rtHz  20.5 nV/rtHz                 slow_cold            extracted core                noise
Offset sigma, 30 mismatch samples                                 at most 4 mV        3.86 mV                      slow_cold            extracted core                offset
Wake-up to 1% as a follower                                       at most 20 us       11.8 us                      slow_cold            extracted core                wake
Power-up to 1%, 1 us and 100 us ramps                             at most 20 us       9.63 us                      slow_cold            extracted core                powerup
Reference start-up to 1%                                          at most 20 us       7.79 us                      slow_cold            extracted core                powerup
Power-down current at 0.95 V, ff, 85 C                            at most 0.5 uA      0.19 uA                      fast_hot             extracted core                pd
Quiescent power at 0.8 V, tt, 27 C                                at most 130 uW      119 uW                       tt                   extracted core                power
DC PSRR+ (stretch)                                                at least 30 dB      63.3 dB                      slow_cold            extracted core                psrr
Model's input noise at 1 MHz against .noise                       at most 15%         6.2%                         slow_cold            model against extracted core  model
THD on the model, inverting at -1, 400 mVpp at 100 kHz (stretch)  at most 0.3%        0.015%                       slow_cold            model                         model
Common-mode step of 0.2 V to 1% (own row, not met)                at most 20 us       none: 39 mV off after 55 us  tt                   extracted core                cmstep
Gain margin (own row, not met)                                    at least 10 dB      7.7 dB                       fast_hot             extracted core                openloop
Gain margin, 20 mismatch samples (own row, not met)               at least 10 dB      7.2 dB                       fast_hot             extracted core                openloop
Overshoot of a 10 mV follower step (own row, not met)             at most 25%         49%                          fast_hot             extracted core                step
THD on the transistors, as the model's row                        none                0.083%                       slow_cold            extracted core                model
Systematic offset                                                 none                0.50 mV                      fast_hot             extracted core                model
Output swing into 33 pF, gain within 1%                           none                VDD-0.088 V to 0.076 V       fast_hot             extracted core                swing
Output swing into 10 kOhm to VDD/2                                none                VDD-0.093 V to 0.105 V       fast_hot             extracted core                swing
Input range with loop gain of at least 60 dB                      none                VDD-0.658 V to VDD-0.166 V   fast_hot             extracted core                cmrange
Loop gain at VDD-0.05 V                                           none                31.8 dB                      fast_hot             extracted core                cmrange
Input bias current, 100 kOhm sources                              none                4.4 nA out of inp            fast_hot             extracted core                input_bias
Offset added by 100 kOhm sources                                  none                0.079 mV                     fast_hot             extracted core                input_bias
Settling of a 10 mV follower step to 1%                           none                5.2 us                       slow_cold            extracted core                settle
Slew rate, 200 mV follower step up                                none                0.084 V/us                   slow_cold            extracted core                slew
Settling of a 200 mV follower step to 1%                          none                none within 18 us            every corner         extracted core                settle
PSRR+ at 10 kHz                                                   none                33.5 dB                      slow_cold            extracted core                psrr (datasheet)
PSRR+ at 1 MHz                                                    none                12.2 dB                      fast_hot             extracted core                psrr (datasheet)
================================================================  ==================  ===========================  ===================  ============================  ================

The benches of the specification's rows and the own rows are in ``signoff/zinda.toml``, and those
of the figures without a limit in ``datasheet/datasheet.toml`` (``psrr (datasheet)`` is the curve
bench there). Every figure at each corner, with the definitions, is in ``datasheet/results.md`` for
the latter and in the README and the design notes for the former. The swing is measured inverting
at -1, so the input stays at VDD-0.3 V while the output crosses both rails. The input current
flows out of the pins, from the pair's source-well junctions, and grows six to thirteen times for
every 100 mV that the input falls below VDD-0.3 V (7.3 uA at VDD-0.65 V at fast_hot), so with
high-impedance sources the input range is bounded by that current before the gain.

Figures by corner
-----------------

From the extracted core, or from the model where the row says so.

=============================================  ======  =========  ========  =======
Figure                                         tt      slow_cold  fast_hot  Unit
=============================================  ======  =========  ========  =======
Gain error at -1, 100 kHz                      0.25    0.32       0.15      %
DC open-loop gain                              67.0    67.3       67.0      dB
Unity-gain bandwidth                           4.32    3.30       5.65      MHz
Phase margin                                   58.2    62.9       50.0      deg
Gain margin                                    9.19    10.6       7.67      dB
Input noise at 1 MHz                           20.4    20.5       20.4      nV/rtHz
Offset sigma, 30 samples                       3.49    3.86       2.98      mV
Wake-up to 1%                                  7.14    11.8       7.49      us
Power-up to 1%, worst ramp                     6.60    9.63       9.45      us
DC PSRR+                                       73.2    63.3       74.9      dB
Model's noise error at 1 MHz                   5.2     6.2        4.4       %
THD at -1, 400 mVpp, 100 kHz, model            0.0097  0.015      0.011     %
THD at -1, 400 mVpp, 100 kHz, transistors      0.040   0.083      0.023     %
Model's output pole pair, f0 / Q               15.7/1  15.6/1.1   (real)    MHz / -
Settling of a 10 mV step to 1%                 3.57    5.17       2.28      us
=============================================  ======  =========  ========  =======

At fast_hot the model holds the output poles as real ones, because that fit holds the response
best.

Known limitations
-----------------

- A common-mode step is held by the floating gates. When the follower's input steps 0.2 V up from
  VDD-0.3 V, the gates keep their old charge until their resistors recover it, the pair's current
  collapses, and 55 us later the output is still 39 mV (tt), 21 mV (slow_cold) and 27 mV
  (fast_hot) from its settled value. The own row ``cm_step`` (1% within 20 us) is not met.
- On a supply ramp slower than about 7.5 mV/us, ``ready`` rises before the ramp ends, and the
  gates keep the common-mode error of that moment in the same way. On a 300 us ramp at tt the
  output was still 6.8 mV low 40 us after the ramp, while a 1 ms ramp and every other corner
  settled inside 1% (design notes, crossings).
- A 200 mV follower step does not settle to 1% within 18 us at any corner. Up, the gates again keep
  the step and the output runs to the top rail. Down, the step kicks MNO's gate through CAB and
  holds out within 35 mV of vss for 1.6 to 3.5 us before it returns (``datasheet/results.md``).
  Steps of 10 mV settle in 2.2 to 5.2 us.
- These are the work of a loop that holds the pair's current against common mode and supply, which
  is planned next. It will also lift the CMRR and the PSRR.
- After pd falls, the output first dips from its power-down level for about 2.5 us, by 374 mV
  (tt), 709 mV (slow_cold) and 439 mV (fast_hot), because the output stage's sink comes up before
  its source. It then settles within the wake-up row. A load must tolerate the output near vss
  for that time.
- The gain margin (7.7 dB at fast_hot) and the overshoot of a 10 mV step (49% at fast_hot) miss
  the own rows after three recorded attempts (design notes, gain margin).

Curves
------

=====================================  ==================================================  ====================================================
Picture                                Shows                                               Made by
=====================================  ==================================================  ====================================================
``doc/model_bode_tt.png``              open-loop gain at -1, transistors and model, tt      ``make model``
``doc/model_noise_tt.png``             input noise, buffer, input stage and model, tt       ``make model``
``doc/model_thd_tt.png``               harmonics on the model, 400 mVpp at 100 kHz, tt      ``make model``
``doc/openloop_tt.png``                the follower's loop gain, tt                        ``make plots`` from ``openloop`` at tt
``doc/wake_tt.png``                    the output after pd falls, tt                       ``make plots`` from ``wake`` at tt
``doc/zinda_ref_layout.png``           the drawn reference                                 ``python3 layout/core.py --png doc``
``doc/zinda_input_layout.png``         the drawn input stage                               ``python3 layout/core.py --png doc``
=====================================  ==================================================  ====================================================

Every curve of a run is from the extracted core, or from the model fitted to it.

Operating point
---------------

From ``signoff sim signoff/zinda.toml oppoint --schematic`` at each corner, with the follower at
VDD-0.3 V. The device probes need the schematic of the drawn cells.

==============================  =========  =========  ==========
Quantity                        tt         slow_cold  fast_hot
==============================  =========  =========  ==========
Pair current, each (uA)         5.99       3.98       9.16
gm / gmb of M1 (uS)             119 / 27   100 / 21   142 / 37
gm of M3 (uS)                   76.2       67.4       84.2
Stage-2 current, each (uA)      12.2       7.7        19.7
Output quiescent current (uA)   108        94         134
gmP + gmN of the output (mS)    3.34       3.43       3.39
Floating gates above vqfg (mV)  0.32       0.29       0.36
MNO's gate below vrn (mV)       0.58       0.54       0.38
==============================  =========  =========  ==========

Drawn cells
-----------

===========  =====================
Cell         Size
===========  =====================
zinda_ref    53.7 x 54.5 um
zinda_input  121.5 x 115.1 um
===========  =====================

Both are clean in the kit's KLayout DRC and in Magic's, match their schematics in netgen LVS and
meet their own rows (``signoff run signoff/zinda_ref.toml`` and ``signoff/zinda_input.toml``).
