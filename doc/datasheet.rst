ZINDA datasheet
===============

ZINDA is a low-noise class-AB buffer for 0.75 to 0.95 V on IHP SG13G2. Its input pair is a
bulk-driven quasi-floating-gate PMOS pair: each input drives the n-well of its device directly and
the gate through a MIM capacitor, so the pair works with its inputs 0.3 V below the supply. Three
stages with nested Miller compensation drive 33 pF. The macro carries its own constant-gm
reference, a power-down pin and a ``ready`` output that rises once the bias has settled and the
floating gates are released, which defines the wake-up. The gates are released only while the
supply is above a level of 0.62 to 0.65 V at tt, slow_cold and fast_hot, 0.56 to 0.70 V over the
crossings of process and temperature and 0.54 to 0.72 V over their mismatch samples, so a slow
supply ramp or a supply that sags below that level keeps or puts the gates tied and ``ready`` low.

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
slow_hot    ss       0.75   85 C         wcs (high R, high C)
==========  =======  =====  ===========  ====================

slow_hot carries only the rows of the gates' release and of the follower's loop over 40 mismatch
samples, in ``signoff/zinda_spread.toml``, which also runs the loop's rows at slow_cold over 40
samples.

Unless a row says otherwise, the input common mode is VDD-0.3 V, the load is 33 pF and the
sources and the feedback resistor are 1 kOhm. The swing at slow_cold has no figure: its run found
no operating point with ``ready`` high (``datasheet/results.md``).

Start DC and AC analyses from the powered-up state, with a ``.nodeset`` of ``ready``,
``xbias.charge`` and ``xbias.lvl`` at VDD and ``xbias.lvl_b`` at 0 in the macro's instance, as the
benches use, and check that ``ready`` is high in each analysis, because each analysis solves its
own operating point.

Figures
-------

Each figure is given at its worst corner. The sources are:

- extracted core: the transistors, with zinda_input and zinda_ref extracted from their layout and
  the bias block, stage 2 and the output stage from their schematics, with estimated wire loads;
- model: the Python model, fitted at the same corner from simulations of those blocks.

The runs are ``signoff sim signoff/zinda.toml BENCH --corner CORNER`` for the rows of the
specification and the own rows, ``signoff sim signoff/zinda_spread.toml BENCH`` for those at
slow_hot, and ``signoff sim datasheet/datasheet.toml BENCH --corner CORNER``
(``make datasheet``) for the figures without a limit. Mismatch rows use signoff's fixed seeds. Every
figure is from the design with the output stage change that lifts the unity-gain frequency at the
slow corners (MNO twice as wide, Cc2 3.5 pF, Cff 6.5 pF and ``vrn`` at 1.5 Iref).
The wake deck starts the wake-up 2 us after power-up. The output's fall after a long power-down is
from the same deck with ngspice's default abstol and gmin, which solve the output's DC level in
power-down (0.661 V at slow_cold), in a ``signoff sim`` run at slow_cold on 932c85f (a working copy,
not committed).

================================================================  ==================  ===========================  ===================  ============================  ================
Figure                                                            Limit               Worst                        At                   Source                        Bench
================================================================  ==================  ===========================  ===================  ============================  ================
Gain error at -1 with 100 kOhm resistors, 400 mVpp at 100 kHz     at most 1%          0.37%                        fast_hot             extracted core                inverting
DC open-loop gain                                                 at least 60 dB      65.6 dB                      fast_hot             extracted core                openloop
Unity-gain bandwidth into 33 pF                                   at least 3 MHz      3.44 MHz                     slow_cold            extracted core                openloop
Unity-gain bandwidth, 20 mismatch samples                         at least 3 MHz      3.31 MHz                     slow_cold            extracted core                openloop
Phase margin                                                      at least 45 deg     54.5 deg                     fast_hot             extracted core                openloop
Phase margin, 20 mismatch samples                                 at least 45 deg     53.8 deg                     fast_hot             extracted core                openloop
Input noise at 1 MHz                                              at most 70 nV/rtHz  24.8 nV/rtHz                 fast_hot             extracted core                noise
Input noise at 1 MHz, the design's aim (own row)                  at most 30 nV/rtHz  24.8 nV/rtHz                 fast_hot             extracted core                noise
Offset sigma, 30 mismatch samples                                 at most 4 mV        2.65 mV                      slow_cold            extracted core                offset
Wake-up to 1% as a follower                                       at most 20 us       11.5 us                      slow_cold            extracted core                wake
Power-up to 1%, 1 us and 100 us ramps                             at most 20 us       10.7 us                      slow_cold            extracted core                powerup
Reference start-up to 1%                                          at most 20 us       10.8 us                      tt                   extracted core                powerup
Power-down current at 0.95 V, ff, 85 C                            at most 0.5 uA      0.21 uA                      fast_hot             extracted core                pd
Quiescent power at 0.8 V, tt, 27 C                                at most 130 uW      125.4 uW                     tt                   extracted core                power
DC PSRR+ (stretch)                                                at least 30 dB      67.9 dB                      tt                   extracted core                psrr
Model's input noise at 1 MHz against .noise                       at most 15%         12.8%                        slow_cold            model against extracted core  model
THD on the model, inverting at -1, 400 mVpp at 100 kHz (stretch)  at most 0.3%        0.075%                       slow_cold            model                         model
Model THD over the transistors' THD (own row)                     0.67 to 1.5         0.85                         fast_hot             model against extracted core  model
Common-mode step of 0.2 V up to 1% (own row)                      at most 20 us       16.3 us                      slow_cold            extracted core                cmstep
CMRR at DC (own row)                                              at least 60 dB      69.4 dB                      fast_hot             extracted core                cmrr
CMRR at 10 kHz (own row)                                          at least 55 dB      64.4 dB                      slow_cold            extracted core                cmrr
CMRR at 100 kHz (own row)                                         at least 26 dB      34.1 dB                      fast_hot             extracted core                cmrr
PSRR+ at 10 kHz (own row)                                         at least 55 dB      63.2 dB                      fast_hot             extracted core                psrr
PSRR+ at 100 kHz (own row)                                        at least 26 dB      31.7 dB                      fast_hot             extracted core                psrr
Pair-current loop, phase margin (own row)                         at least 60 deg     73.9 deg                     tt                   extracted core                cmloop
Pair-current loop, phase margin, 20 samples (own row)             at least 60 deg     73.6 deg                     tt                   extracted core                cmloop
Pair-current loop, gain margin (own row)                          at least 10 dB      15.4 dB                      slow_cold            extracted core                cmloop
Pair-current loop, gain margin, 20 samples (own row)              at least 10 dB      15.0 dB                      slow_cold            extracted core                cmloop
Common-mode step of 0.2 V back down (own row, not met)            at most 20 us       36.2 us                      slow_cold            extracted core                cmstep_down
Input well forward bias during the steps (own row, not met)       at most 400 mV      780 mV                       tt                   extracted core                cmstep
Output's fall after pd falls (own row, not met)                   at most 50 mV       75.3 mV (long power-down)    slow_cold            extracted core                wake
Inn well forward bias during the wake-up (own row, not met)       at most 400 mV      468 mV                       slow_cold            extracted core                wake
Power-up to 1%, 300 us and 1 ms ramps (own row)                   at most 20 us       0 us (inside 1% at the end)  every corner         extracted core                powerup
Supply level that releases the gates (own row)                    0.6 to 0.72 V       0.620 V                      fast_hot             extracted core                level
Supply level, 20 mismatch samples at tt (own row)                 0.6 to 0.72 V       0.612 V                      tt                   extracted core                level
Gates released at slow_hot, 40 samples (own rows)                 every sample        40 of 40                     slow_hot             extracted core                release
Supply level at slow_hot, 40 samples (own row)                    at most 0.73 V      0.713 V                      slow_hot             extracted core                level
The same level, mean plus three sigma (own row)                   at most 0.73 V      0.722 V                      slow_hot             extracted core                level
Unity-gain bandwidth, 40 samples (own row)                        at least 3 MHz      3.058 MHz                    slow_hot             extracted core                openloop
Phase margin, 40 samples (own row)                                at least 45 deg     62.4 deg                     slow_hot             extracted core                openloop
``ready`` high at the loop's operating point (own row)            every sample        80 of 80                     slow_hot, slow_cold  extracted core                openloop
Gain margin (own row)                                             at least 10 dB      10.83 dB                     fast_hot             extracted core                openloop
Gain margin, 20 mismatch samples (own row)                        at least 10 dB      10.31 dB                     fast_hot             extracted core                openloop
Overshoot of a 10 mV follower step (own row)                      at most 25%         22.0%                        fast_hot             extracted core                step
THD on the transistors, as the model's row                        none                0.087%                       slow_cold            extracted core                model
Systematic offset                                                 none                0.37 mV                      fast_hot             extracted core                model
Output swing into 33 pF, gain within 1%                           none                VDD-0.091 V to 0.067 V       fast_hot             extracted core                swing
Output swing into 10 kOhm to VDD/2                                none                VDD-0.099 V to 0.094 V       fast_hot             extracted core                swing
Input range with loop gain of at least 60 dB                      none                VDD-0.654 V to VDD-0.175 V   fast_hot             extracted core                cmrange
Loop gain at VDD-0.05 V                                           none                31.2 dB                      fast_hot             extracted core                cmrange
Input bias current, 100 kOhm sources                              none                4.4 nA out of inp            fast_hot             extracted core                input_bias
Offset added by 100 kOhm sources                                  none                0.077 mV                     fast_hot             extracted core                input_bias
Settling of a 10 mV follower step to 1%                           none                3.13 us                      fast_hot             extracted core                settle
Slew rate, 200 mV follower step up                                none                0.049 V/us                   slow_cold            extracted core                slew
Slew rate, 200 mV follower step down (the input edge's)           none                17.6 V/us                    fast_hot             extracted core                slew
Settling of a 200 mV follower step to 1%                          none                none within 18 us            slow_cold, tt        extracted core                settle
PSRR+ at 1 MHz                                                    none                14.8 dB                      slow_cold            extracted core                psrr (datasheet)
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

From the extracted core in ``signoff sim signoff/zinda.toml`` runs of every bench at the three
corners on the design with the output stage change for the slow corners (the same decks, netlists
and seeds as ``signoff run signoff/zinda.toml``), or from the model where the row says so. That
change keeps the count and order of devices, so the mismatch draws are those of the design before
it. The output's fall at slow_cold is the one after a long power-down, from the run named under
Figures.

===================================================  =====  =========  ========  =======
Figure                                               tt     slow_cold  fast_hot  Unit
===================================================  =====  =========  ========  =======
Gain error at -1 with 100 kOhm resistors, 100 kHz    0.14   0.09       0.37      %
DC open-loop gain                                    65.9   66.5       65.6      dB
Unity-gain bandwidth                                 4.04   3.44       4.95      MHz
Phase margin                                         61.9   67.4       54.5      deg
Gain margin                                          11.83  12.23      10.83     dB
Input noise at 10 kHz                                296    263        320       nV/rtHz
Input noise at 100 kHz                               59.0   44.9       79.7      nV/rtHz
Input noise at 1 MHz                                 24.1   23.0       24.8      nV/rtHz
Offset sigma, 30 samples                             2.38   2.65       2.05      mV
Wake-up to 1%                                        6.92   11.5       7.48      us
Output's fall after pd falls                         36.8   75.3       24.7      mV
Power-up to 1%, worst of 1 us and 100 us             6.26   10.7       9.46      us
Supply level that releases the gates                 0.633  0.649      0.620     V
DC PSRR+                                             67.9   70.3       70.2      dB
PSRR+ at 10 kHz                                      68.8   67.0       63.2      dB
PSRR+ at 100 kHz                                     32.5   32.0       31.7      dB
CMRR at DC                                           72.2   76.8       69.4      dB
CMRR at 10 kHz                                       66.9   64.4       67.6      dB
CMRR at 100 kHz                                      35.4   35.3       34.1      dB
Pair-current loop crossover                          423    378        319       kHz
Pair-current loop phase margin                       73.9   74.7       76.9      deg
Pair-current loop gain margin                        15.5   15.4       19.0      dB
``vcmc`` at rest from the bias line                  -13    -96        42        mV
Common-mode step of 0.2 V up to 1%                   6.28   16.3       1.27      us
Common-mode step of 0.2 V back down to 1%            21.4   36.2       9.63      us
Overshoot of a 10 mV follower step                   13.4   10.5       22.0      %
Model's noise error at 1 MHz                         9.5    12.8       5.1       %
THD at -1, 400 mVpp, 100 kHz, model                  0.048  0.075      0.028     %
THD at -1, 400 mVpp, 100 kHz, transistors            0.052  0.087      0.033     %
===================================================  =====  =========  ========  =======

Known limitations
-----------------

- A common-mode step of 0.2 V up is held by the pair-current loop and settles within 16.3 us
  (slow_cold). The step back down settles in 9.6 us at fast_hot but in 21.4 us at tt and 36.2 us
  at slow_cold: the pair's current surges before the loop acts, the output falls to vss within
  0.1 us, and the output's excursion leaves the gates apart. During that step the inn well is
  forward-biased 0.75 to 0.78 V. The own rows ``cm_step_down`` and ``well_forward`` are not met.
- The supply level comparator that holds the gates tied draws 1.75 times Iref at all times
  (1.8 uA at tt), because it must also see a supply that falls below the level after ``ready``.
- The gates' release kicks the output by up to 4.2 mV at tt and 11.6 mV at fast_hot in the wake runs
  of ``signoff run signoff/zinda.toml``, so the wake-up time at fast_hot ends just after ``ready``
  rather than when the follower first enters the 1% band.
- The input noise is 24.1 nV/rtHz at 1 MHz at tt and about 59 nV/rtHz at 100 kHz, but it rises
  below the loop's Rk corner near 14 kHz, to about 300 nV/rtHz at 10 kHz, where Rk's thermal noise
  reaches the gates through Ccm (``doc/noise.png``).
- After pd falls, the output first falls below its power-down level by 36.8 mV (tt), 53.2 mV
  (slow_cold) and 24.7 mV (fast_hot) when pd falls 2 us after power-up, and by 75.3 mV at slow_cold
  after a long power-down, when the output has floated up to 0.661 V, before it rises to its final
  value. The inn well of a follower is forward-biased by up to 468 mV (slow_cold). The output
  stage's sink now opens on a ramp after its source, and what remains is stage 2's wake-up coupled
  through the Miller capacitors and the feedforward capacitor. The own rows ``wake_dip`` and
  ``wake_well_forward`` are not met. Before pd falls the well already sits 425 mV forward at tt on
  the output's power-down leakage.
- A 200 mV follower step up slews at 0.049 V/us at slow_cold (0.135 V/us at tt) and ends 5.5 mV
  short of its final value after 18 us at slow_cold. A 200 mV step down settles only at fast_hot
  (11.4 us). The figures of every corner are in ``datasheet/results.md``.
- The unity-gain frequency spreads 1.5 times from ss with the slow passives to ff with the fast
  ones, because gm_eff follows the reference's rppd and Cc1 the MIM corner. At ss, 0.75 V its worst
  of 40 mismatch samples is 3.058 MHz at 85 C and 3.092 MHz at -20 C, 2 and 3 percent above 3 MHz,
  while fast_hot keeps 10.31 dB of gain margin in its worst sample and a step overshoot of 22.0%.
  At ff, 0.75 V, 85 C with the fast passives the overshoot is 25.7%, over the own row's 25%.

Curves
------

==============================  ===============================================  ===============================================
Picture                         Shows                                            Made by
==============================  ===============================================  ===============================================
``doc/model_bode_tt.png``       open-loop gain at -1, transistors and model, tt  ``make model``
``doc/model_noise_tt.png``      input noise, buffer, input stage and model, tt   ``make model``
``doc/model_thd_tt.png``        harmonics, model and transistors, 400 mVpp, tt   ``make model``
``doc/openloop_tt.png``         the follower's loop gain, tt                     ``make plots`` from ``openloop`` at tt
``doc/wake_tt.png``             the output after pd falls, tt                    ``make plots`` from ``wake`` at tt
``doc/cmrr_psrr_tt.png``        CMRR and PSRR+ against frequency, tt             ``make plots`` from ``cmrr`` and ``psrr`` at tt
``doc/noise.png``               input noise, 1 kHz to 10 MHz, three corners      ``make plots`` from ``noise`` at each corner
``doc/zinda_ref_layout.png``    the drawn reference                              ``python3 layout/core.py --png doc``
``doc/zinda_input_layout.png``  the drawn input stage                            ``python3 layout/core.py --png doc``
==============================  ===============================================  ===============================================

Every curve of a run is from the extracted core, or from the model fitted to it.

Operating point
---------------

From ``signoff sim signoff/zinda.toml oppoint --schematic`` at each corner, with the follower at
VDD-0.3 V. The device probes need the schematic of the drawn cells.

==============================  =========  =========  ==========
Quantity                        tt         slow_cold  fast_hot
==============================  =========  =========  ==========
Pair current, each (uA)         6.10       4.66       8.41
gm / gmb of M1 (uS)             120 / 28   112 / 24   134 / 35
gm of M3 (uS)                   77.1       74.6       79.9
Stage-2 current, each (uA)      12.4       9.0        18.1
Output quiescent current (uA)   107        82         147
gmP + gmN of the output (mS)    3.71       3.53       4.04
Floating gates above vqfg (mV)  0.45       0.41       0.39
MNO's gate below vrn (mV)       0.54       0.56       0.18
==============================  =========  =========  ==========

Drawn cells
-----------

===========  =====================
Cell         Size
===========  =====================
zinda_ref    53.7 x 54.5 um
zinda_input  130.1 x 241.7 um
===========  =====================

Both are clean in the kit's KLayout DRC and in Magic's, match their schematics in netgen LVS and
meet their own rows (``signoff run signoff/zinda_ref.toml`` and ``signoff/zinda_input.toml``).
