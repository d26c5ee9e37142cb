ZINDA datasheet
===============

ZINDA is a three-stage class-AB buffer for 0.75 to 0.95 V on IHP SG13G2, with a bulk-driven
quasi-floating-gate PMOS input pair, nested Miller compensation, its own constant-gm reference,
a power-down pin and a bias-ready output. The pins are listed in the README.

Every figure here is from the transistor schematic, with junction areas, the n-well junctions of
the pair, estimated MIM plate parasitics and estimated wire loads. No layout is drawn yet, so no
figure is from an extracted netlist. The figures come from one ``signoff run signoff/zinda.toml``
(the run that produced the README's table). A dash means that signoff runs the row at fewer
corners, as the specification states it.

Operating conditions
--------------------

==========  =======  =====  ===========  ====================
Corner      Process  VDD    Temperature  Passives
==========  =======  =====  ===========  ====================
tt          tt       0.80   27 C         typical
slow_cold   ss       0.75   -20 C        wcs (high R, high C)
fast_hot    ff       0.95   85 C         bcs (low R, low C)
==========  =======  =====  ===========  ====================

The input common mode is VDD-0.3 V in every bench, and the load is 33 pF.

Figures by corner
-----------------

=============================================  ======  =========  ========  =======
Figure (specification)                         tt      slow_cold  fast_hot  Unit
=============================================  ======  =========  ========  =======
Gain error at -1, 100 kHz (at most 1)          0.26    0.31       0.16      %
DC open-loop gain (at least 60)                65.1    64.5       65.8      dB
Unity-gain bandwidth (at least 3)              4.84    3.88       6.31      MHz
Unity-gain bandwidth, worst of 20 samples      4.32    3.34       5.78      MHz
Phase margin (at least 45)                     62.7    64.5       55.8      deg
Phase margin, worst of 20 samples              60.5    57.6       54.2      deg
Gain margin of the follower loop               7.8     9.1        6.0       dB
Input noise at 1 MHz (at most 70)              21.0    21.1       21.0      nV/rtHz
Offset sigma, 30 samples (at most 4)           2.58    2.83       2.21      mV
Wake-up to 1% (at most 20)                     8.96    11.5       7.30      us
Power-up to 1%, worst ramp (at most 20)        10.7    9.54       9.41      us
Reference to 1%, worst ramp (at most 20)       10.7    7.70       5.20      us
Power-down current (at most 0.5)               --      --         0.23      uA
Quiescent power (at most 130)                  115     --         --        uW
DC PSRR+ (stretch, at least 30)                80.6    74.1       91.1      dB
=============================================  ======  =========  ========  =======

The gain margin is printed by the openloop bench and is no row of the specification.

Operating point
---------------

From ``signoff sim signoff/zinda.toml oppoint --schematic`` at each corner, with the follower at
VDD-0.3 V.

==============================  =========  =========  ==========
Quantity                        tt         slow_cold  fast_hot
==============================  =========  =========  ==========
Pair current, each (uA)         5.57       3.83       8.33
gm / gmb of M1 (uS)             113 / 26   97 / 21    133 / 34
gm of M3 (uS)                   72.8       65.7       79.5
Stage-2 current, each (uA)      11.4       7.5        17.9
Output quiescent current (uA)   105        58         161
gmP + gmN of the output (mS)    3.42       2.57       3.96
Floating gates above vqfg (mV)  0.32       0.28       0.30
==============================  =========  =========  ==========

Main curves
-----------

``doc/openloop_tt.png`` shows the follower's loop gain at tt and ``doc/wake_tt.png`` the output
after pd falls at tt, both from the tt runs of the signoff run above and drawn by
``python3 -m zinda.plots``. ``doc/gmid.png`` shows the gm/ID curves that the devices were sized
from, drawn by ``sizing/gmid.py``.
