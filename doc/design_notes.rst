Design notes
============

Each note records a failure met while building the first cut, its cause and the fix that is now in
the cells. Figures are from the schematic at the corner named, run with ``signoff sim`` or by hand
with the same decks.

Floating gates well above the bias line
---------------------------------------

The first operating point put both pair gates 77 mV above ``vqfg`` at tt, and the pair ran at
0.75 uA instead of 5 uA. The kit models gate tunnelling, and each pair device leaks about 15 pA
into its gate at 5 uA. The first gate resistors were pairs of off PMOS devices of some 70 GOhm, so
the leakage set the gate voltage. A resistor high enough for a 10 Hz corner cannot carry 15 pA
with less than about 80 mV across it.

We now bias each gate resistor as a channel in weak inversion. A replica diode (``XMPSr``) sits
on ``vqfg``, fed with about 20 nA from the load's gate line, and each gate resistor is a 1:33 copy
of it, near 30 MOhm. The gates now sit 0.3 mV above ``vqfg`` and the quasi-floating-gate corner
lies near 2 kHz, well below every in-band figure. MNO's gate ``gn`` had the same fault (7 mV low,
MNO off its ratio) and got the same kind of biased NMOS resistor from ``vrn``.

A first version of the biased resistor, near 200 MOhm with 0.3 um² devices, left 1.6 to 2.9 mV
between gate and ``vqfg``. Its mismatch moved the gates apart by 0.6 mV sigma and added about
2.6 mV sigma of input offset at slow_cold (4.29 mV in all, 30 samples). The 30 MOhm version with
4.8 um² devices brought the total to 2.85 mV.

Shunt capacitor across R1
-------------------------

With a MIM capacitor across both R1 and R2, the current that ``ncm`` pushes into o1 through the
capacitor opposes the current of M3 above gm3/CR, which is a right-half-plane zero in the path
from inn. The capacitor now sits across R2 alone. Above the load's corner M4 becomes a diode and
M3 mirrors the inn current into o1 with the right sign.

M5b fed o2 forward around the Miller node
-----------------------------------------

Once CR2 made M4 a diode, ``ncm`` carried the o2 signal at high frequency, and M5b passed it to
x2 without going through o1. The loop gain flattened from about 3 MHz, the unity-gain frequency
rose to 9 to 14 MHz and the phase margin was negative at tt. M5b now takes ``ncm`` through a
1 MOhm, 1 pF low-pass (corner near 160 kHz), so stage 2 is driven from o1 alone in band.

Output pole pair at fast_hot
----------------------------

With the real reference in place, fast_hot showed a sharp resonance near 12 MHz and a phase
margin of -41 degrees, while tt and slow_cold had 68 and 73 degrees. The reference gives 1.4 uA
at fast_hot, the bcs corner lowers every MIM by 10%, and the unity-gain frequency spreads 1.8
times between slow_cold and fast_hot, while the 33 pF load stays fixed. A first repair (MPO
twice as wide, Cc2 of 3 pF, MNO at 75 units) passed the nominal corners, yet 3 of 20 mismatch
samples at fast_hot still fell to -35 degrees. Redrawing MNO with 5 um fingers instead of 7.5 um
moved its current enough to lose the margin in one more sample, because the lv NMOS current per
um depends on finger width, so MNO keeps its 7.5 um fingers.

The open-loop bench then measured the phase margin at the first unity-gain crossing only. A
10 mV step at fast_hot rang at 12.5 MHz with 84% overshoot, and the loop gain showed a peak that
came back to 0 dB near 13 MHz. The cause was the nulling resistor Rz2 of 13 to 18 kOhm. Its zero
near 4 MHz kept the loop gain flat up to the output pole pair. The bench now takes the worse of
the first and the last crossing and prints the gain margin. We shortened MPO and the stage-2
mirror to 0.5 um (less gate on x2, higher gm/ID), cut Rz2 to 6.5 kOhm and set Cc1 to 3.5 pF and
Cc2 to 2.4 pF. The gain margin is now 6.0 dB at fast_hot and the same step overshoots by 49%
once, without ringing.

Ties too weak to restore the gates
----------------------------------

In the first wake run at tt the output fell to 18 mV when pd fell, because MNO conducted before
MPO had its bias, and the fall kicked g2 down through Cin. The 1 um wide ties had not brought g2
back when ``ready`` rose, and v(g1) - v(g2) was -7.4 mV there. The follower settled 43 mV low and
recovered only through the gate resistors. The ties are now 4 um wide (0.2 mV at ready).

Ready before the follower had settled
-------------------------------------

With strong ties the gates matched at ``ready``, yet the output still stayed 11 mV low. The
detector tripped after 4.6 us, while the tied follower needed about 7 us to settle because o1 and
``ncm`` start from their power-down clamps. Whatever error the output has when the ties open is
stored on g2 and held for the gate resistors' time constant. The timer capacitor is now 5.4 pF,
so ``ready`` rises after 8.9 us at tt (7.2 to 12.6 us over the corners), once the follower is
inside its band.

Bulk transconductance larger than budgeted
------------------------------------------

The sizing sweeps give gm/gmb of 3.7 to 4.7 with the well 0.3 V forward, not the 6 to 7 of the
budget. Offset referred through the bulk is therefore smaller, and loads of 32 um² (W = 8 um,
L = 4 um) meet the offset row without the 300 um² of the plan. That keeps the ``ncm`` pole far
above the unity-gain frequency. A degenerated load (rppd source resistors dropping 0.1 V, with
M5a and M5b degenerated in ratio) gave 1.7 mV sigma, but it lowered the stage-2 gm and the
``ncm`` pole together and left 15 to 27 degrees of phase margin, so it was not kept.

Reference current from finger width
-----------------------------------

The first reference gave 2 uA. The lv NMOS model's current per um depends strongly on finger
width (a single 128 um finger carries about 13 times a 1 um finger per um), so every ratioed
device now uses 2 um fingers. Drain-voltage dependence in weak inversion still made Iref 30%
high, so both core devices of the beta multiplier are self-cascoded, and RS is 62 kOhm rather
than 54 kOhm to give 1.02 uA at tt (0.75 uA at slow_cold, 1.41 uA at fast_hot).

Detector tripping on a slow supply ramp
---------------------------------------

The headroom replica alone conducts from 0.43 to 0.56 V of supply, so on a 100 us ramp the timer
finished before the ramp ended at tt and fast_hot. A ramp sense (a 2 pF MIM from vdd into an NMOS
diode, mirrored against a fraction of Iref) now holds ``ready`` low while the supply still rises.
A first version that subtracted current from the timer capacitor made ``ready`` 13 to 20 us late
after a 1 us ramp, and a version in which ``tie`` switched the sense mirror oscillated at 15 MHz.
The sense is now a latched comparator that gates ``ready`` while the timer runs alongside.

Operating point by transient fallback
-------------------------------------

One mismatch sample of the offset bench at slow_cold failed the plain operating point, and
ngspice's transient fallback returned -7.6 mV where the converged point gives -2.0 mV. The
fallback leaves the floating gates and the detector latch where the ramp left them. The
operating-point benches now use ``method=gear``, with which every sample converges directly, and
each prints ``ready`` at its operating point. The open-loop bench also failed to converge for one
sample with the feedback inductor alone, so a 1 kOhm resistor now sits in series with it.

Gain margin of the follower's loop
----------------------------------

The gain margin is an own row of at least 10 dB at every corner and mismatch sample, beside a row of
at most 25% overshoot for a 10 mV follower step (bench ``step``). Both stayed open after the three
attempts below, and the change in the next section meets them. Figures are from ``signoff sim signoff/zinda.toml openloop`` and ``step`` at the
corner named, on the schematic for the first two attempts and with the core extracted for the
kept design.

1. Retune of the nulling resistors and Cc2 on the first landing. Over Rz1 of 1.5 to 6 kOhm, Rz2 of
   2 to 25 kOhm and Cc2 of 1.2 to 2.4 pF, no setting kept 45 deg at fast_hot with more than 7.7 dB
   of gain margin. A larger Rz2 buys phase margin with gain margin one for one.
2. Output current and pair current made corner-proof, then Cc1 and Cc2 retuned (kept). The
   operating point showed MNO's current spreading from 34 to 103 uA over 20 samples at slow_cold,
   because its gate resistor (a 0.3 x 0.3 um channel) sat 14 to 50 mV below ``vrn`` with MNO's gate
   current through it, and the pair current spreading 10% sigma, because the ``ibias`` sink was a copy
   of the 4 um² reference unit. The gate resistor is now a 1 x 1 um channel at its replica's length,
   fed 20 nA from a copy of M6a, which leaves 0.5 mV, and ``ibias`` is copied from the PMOS mirror
   through two 32 um² NMOS devices (4% sigma, most of it the reference's own). With the output
   current near 94, 108 and 134 uA at the three corners, Cc1 became 2.9 pF and Cc2 4.7 pF. Extracted:
   7.7 dB at fast_hot (7.2 dB worst sample), 9.2 dB at tt and 10.6 dB at slow_cold.
3. The load mirror's pole. In a follower the feedback enters inn and reaches o1 only through M4,
   CR2 and M3, whose pole lies near 19 MHz at fast_hot. Loads of half the length (l = 2 um) or half
   the width (w = 4 um, with M5a and M5b scaled alike) raised the gain margin at fast_hot to 9.8 to
   10.6 dB, but the offset sigma at slow_cold rose to 4.9 and 4.5 mV against at most 4 mV, and the
   step still overshot 43%. Not kept.

A fourth try gave the output stage 12% more current. It raised the gain margin by 0.1 dB and the
quiescent power at tt to 130.4 uW, so it was not kept either. The unity-gain frequency spreads 1.7
times from slow_cold to fast_hot (the pair's gm follows the reference's rppd and Cc1 follows the MIM
corner), while the output stage's gm stays near 3.4 mS, so the phase crossing stays near 2.5 times
the unity-gain frequency at fast_hot. We expect the fix from a pair bias that does not rise at
fast_hot or from an output stage that can afford more current.

The step overshoot does not follow the phase margin alone. A 10 mV step overshoots 29% at tt with
58 deg, because the LHP zero of Rz1 and Cc1 shows in the closed-loop response. A larger Rz1 lowers
the overshoot at tt and raises it at fast_hot.

The load mirror's path and a feedforward to MNO
-----------------------------------------------

We fitted the follower's loop gain at each corner with the model's rational fit
(``zinda.model.fit_transfer_order``, 1 mHz to 100 MHz) from ``signoff sim signoff/zinda.toml openloop
step --corner tt,slow_cold,fast_hot --samples 0`` on 598539d, core extracted.

=========  ========  =====  =====  ===============  =================  ===============================
Corner     UGBW      PM     GM     Phase crossing   Output pole pair   Doublets below UGBW (pole/zero)
=========  ========  =====  =====  ===============  =================  ===============================
slow_cold  3.24 MHz  66.7   9.88   15.5 MHz         20.1 MHz, Q 1.17   0.36/0.40, 1.49/2.44 MHz
tt         3.75 MHz  61.0   10.07  14.7 MHz         20.3 MHz, Q 1.05   0.71/0.94, 2.44/3.47 MHz
fast_hot   4.55 MHz  53.1   9.46   13.7 MHz         20.7 MHz, Q 0.97   0.50/0.69, 3.31/4.92 MHz
=========  ========  =====  =====  ===============  =================  ===============================

Two things came out of the fit and of AC runs of the same decks with edited netlists.

- The overshoot is not set by the loop's margins. The loop's own closed loop, L/(1+L), overshoots 7,
  9 and 13% at slow_cold, tt and fast_hot, where the step bench gives 21.6, 28.7 and 40.5%. The
  follower's response from inp over L/(1+L) is one below 300 kHz and rises to 1.3 dB at 1 MHz and
  2.2 dB at 3 MHz (tt). A step on inp moves the input common mode. M1 sends its share of the
  tail-less pair's common-mode current into o1 directly, while M2's share reaches o1 only through
  M4, ``ncm`` and M3, and at MHz ``ncm`` follows o2 only through CR2 (150 fF) against about 0.75 pF
  of gate (M3, M4, M3s). In a common-mode AC run at 1 MHz (tt) o2 moved 10.4 V/V and ``ncm`` 2.1 V/V,
  and the CMRR falls from 66 dB at 10 kHz to 11 dB at 1 MHz.
- The unity-gain frequency spreads 1.40 times from slow_cold to fast_hot, mostly with Cc1's MIM
  corner, while the output pole pair stays near 20 MHz. A CL of 25 pF instead of 33 pF gave 0.9 dB
  more gain margin at fast_hot, and 30% more output current 0.3 dB.

A larger CR2 alone (150 fF, 450 fF and 1 pF added) lowered the overshoot at fast_hot to 31.1, 26.7
and 24.6%, but raised the unity-gain frequency, and the gain margin at fast_hot fell to 8.45, 7.90 and
7.62 dB. Sixteen settings of Cc1, Rz1, Rz2 and Cc2 on top of it traded phase margin against gain
margin at fast_hot, and none held 3.2 MHz at slow_cold with 10 dB and 45 deg at fast_hot. A
capacitor from o1 to gn then drives MNO from o1 above the inner loop's crossover, where x2 lags o1
(nested Miller with a feedforward stage). On the larger CR2 it gave 1.9 dB more gain margin at
fast_hot with 1 pF, and a real zero near 9 MHz in the fit.

The change as built:

- CR2 is 0.9 pF, a Cin-sized unit (17.52 x 28.86 um) beside the two small ones, drawn below them in
  zinda_input.
- Cff, 2 pF (36 x 36 um, like CAB), from o1 to gn in zinda_output, with its bottom plate on gn.
- Rz1 is 5 kOhm (20 um of rppd), which sets the unity-gain frequency at slow_cold back to 3.22 MHz.

Nothing moves at DC, so the offset, the DC gain and the quiescent power stay as they were. The same
capacitor returned to x2 instead of gn gave nearly the same loop (10.9 dB and 24% at fast_hot), since
x2 drives gn through CAB. Figures with the core extracted, from ``signoff sim signoff/zinda.toml
openloop step --corner tt,slow_cold,fast_hot --samples 20`` on the change, with the footer's soft start
merged:

==========================  ===========  ===========  ===========  ========
Figure                      slow_cold    tt           fast_hot     Limit
==========================  ===========  ===========  ===========  ========
UGBW (MHz)                  3.22         3.81         4.71         3
UGBW, worst sample (MHz)    3.10         3.69         4.60         3
Phase margin (deg)          67.4         61.8         54.2         45
PM, worst sample (deg)      66.4         60.9         53.3         45
Gain margin (dB)            12.25        11.91        10.81        10 (own)
GM, worst sample (dB)       11.03        11.02        10.27        10 (own)
Overshoot (%)               11.9         15.4         21.8         25 (own)
Output pole pair (MHz, Q)   17.8, 0.97   18.0, 0.90   18.6, 0.84
==========================  ===========  ===========  ===========  ========

Before the change the worst samples were 3.02 MHz and 9.01 dB, both at slow_cold, and the figures at
the corners are those of the first table, with overshoots of 21.6, 28.7 and 40.5%.

The costs, with the core extracted (``signoff sim signoff/zinda.toml wake cmstep cmstep_down
powerup --corner tt,slow_cold,fast_hot --samples 0`` on the change with the footer's soft start):

- zinda_input grew by one unit's height along its lower edge (signoff's area figure went from
  23,513 to 31,444 um²).
- Cff couples o1's large-signal excursions onto gn. The common-mode step up at slow_cold takes
  15.7 us instead of 12.0 us, and the wake-up dip at slow_cold is 61.7 mV instead of 56.0 mV, while
  at fast_hot it fell from 40.6 to 30.2 mV.
- With 0.9 pF the corner of R2 and CR2 lies near 130 kHz, below the pair-current loop's crossover
  of 320 to 430 kHz. The loop's margins rose a little (73.4 deg and 14.9 dB worst of 20 samples,
  ``cmloop --samples 20``).

The review of the plan (design review, review of the stability change) ran the change on the
schematic, where the worst gain margin sample was 9.92 dB at fast_hot, 0.35 dB below the extracted
figure.

MNO's gate resistor and the ibias sink
--------------------------------------

Both faults of the second attempt above were failures of the first cut in their own right, and the
fixes stay in the cells. The old gate resistor of MNO was a short channel (0.3 um) biased from a
long-channel replica, so the two thresholds differed and the resistor nearly cut off at slow_cold.

Loop bench driven on inn
------------------------

The first open-loop bench forced inn from an ideal source through 1 F and broke the loop with a
1 GH inductor. The inductor also opened the loop in ngspice's transient fallback, so a sample whose
operating point failed gave a loop of -95 dB. The bench now breaks the loop between out and Rfb
with a voltage and a current injection (Middlebrook's double injection), which needs no DC loop
element and includes the loading of the feedback path and the inn node. The measured loop is
slightly worse than before (2 deg of phase margin at fast_hot).

Operating points from the transient fallback
--------------------------------------------

ngspice missed the operating point for 5 to 25% of the mismatch samples at slow_cold, both on the
first landing and now. Its fallback, a 10 us transient, then stood in for the point. The detector
had not tripped by then at slow_cold, so ``ready`` was low and the ties were closed, and one offset
sample read -18 mV where the converged point gives -3.4 mV. The nodes that make the point hard are
the zero-current nodes of the detector (the ramp sense's diode and the timer's stopped branch) and
the pA-level floating gates. Every bench now starts from a guess of the powered-up state, cuts the
fallback to 2 ps so that a miss shows as ``ready`` low, and runs op again with other pivot and gmin
settings until ``ready`` is high, or fails after eight tries. The loop bench checks each AC run's
own operating point the same way, through the drain current of a gate on ``ready``. signoff's run
notes that the openloop and offset benches used the transient fallback, because it reads the missed
tries in their logs; every figure comes from a point that Newton's method reached afterwards. The
whole run on the design with the stability change notes the same for inverting, openloop, offset,
wake, level and cmloop (``.ci/run`` on a clean clone of 6cb921f).

Output dip at wake-up
---------------------

When pd falls, ``vrn`` and MNO's gate come up with the reference within about 1 us, while x2 is
still high from power-down and MPO is off. With its footer switched by ``pd_b``, MNO pulled out to
vss for about 2.5 us before stage 2 turned MPO on. The wake bench prints the fall below the
power-down level (``dip_mv``) and the largest forward bias of the inn well from the fall of pd
(``well_forward_mv``). Two repairs were tried and not kept:

- Closing MNO's footer only once MPO conducts, with a latch. At slow_cold the follower overshot with
  MPO alone, MPO turned off before the latch had set, and out stayed 0.36 V high with no sink.
- Closing the footer once stage 2 carries current (a copy of M6a). Stage 2 conducts before x2 falls,
  so the dip at fast_hot grew to 333 mV, and the operating point found a second state with out
  0.09 V low.

The footer's gate (``soft``) is now charged by a copy of the reference (Iref/12 into 1 pF), so it
rises at 0.05 to 0.12 V/us over the corners and MNO stays weak until stage 2, which wakes with the
same reference, has pulled x2 down. ``pd`` empties the capacitor. No latch decides when the sink
comes, so an overshoot made by MPO alone waits at most for the ramp. At rest ``soft`` sits at vdd
like ``pd_b`` before, and the openloop figures did not move. Two other repairs were simulated by hand
on the wake deck and not kept:

- Tying gn only in power-down and leaving it to its gate resistor after pd falls. MNS1 conducts only
  once x2 is low, so gn was still 70 mV below ``vrn`` 60 us later, and the weak output stage rang
  for 20 us at slow_cold (wake 17.7 us at tt).
- Charging the footer's gate from vdd through a 0.15 x 20 um PMOS on ``pd``. Its current spreads
  about five times over the corners, more than the time x2 takes to fall: 44 mV at fast_hot, and
  out at slow_cold swung 98 mV above its final value before the sink came. A longer device settled
  slow_cold only after 45 us.

The part of the dip that remains comes from stage 1 and stage 2 and not from MNO. Before MPO
conducts, x2 falls about 0.3 V from vdd and o1 falls back from its wake-up excursion near vdd, and
both pull out down through Cc2 and Cc1. With the footer held off by an ideal source until after x2
had fallen, out still fell 55 mV at slow_cold. x2 falls late because M5b sees ``ncm`` only through
its 1 us filter.

.. list-table:: Wake-up with the core extracted (``signoff sim signoff/zinda.toml wake --corner
   tt,slow_cold,fast_hot --samples 0``)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ``dip_mv`` before
     - 376
     - 363
     - 464
   * - ``dip_mv`` now
     - 43.5
     - 56.0
     - 40.6
   * - ``well_forward_mv`` before
     - 778
     - 754
     - 734
   * - ``well_forward_mv`` now
     - 461
     - 447
     - 416
   * - ``settle_us`` before
     - 10.4
     - 8.8
     - 8.4
   * - ``settle_us`` now
     - 10.4
     - 9.7
     - 8.4

The figures before the change come from the same run on the previous cells. That wake deck did not
yet print the well's forward bias, so it was measured on the run's own deck by hand with the same
window.

The soft start costs the 1 us supply ramp at tt some time. MPO alone lifts out 50 mV past its final
value before the footer opens, so the powerup bench settles only at ``ready``, 10.8 us after the ramp
instead of 4.3 us, and the reference's copy in the bias cell moves by 0.7% meanwhile, which puts its
settling at 4.8 us instead of 0.8 us. Both stay within their rows (``signoff sim signoff/zinda.toml
powerup --corner tt,slow_cold,fast_hot --samples 0``).

Over 20 mismatch samples at slow_cold (``--samples 20``) the wake takes 8.9 to 11.0 us and the dip
is 53 to 95 mV. In three samples MPO leaks more than MNO's stack, out floats at 0.70 V in
power-down and must fall to 0.45 V. It waits there until the footer opens near 8 us, then falls
past its final value by about 90 mV, because gn is tied to ``vrn`` until ``ready`` and MNO gives no
class-AB relief while stage 2 brings x2 down from vdd. The wake bench therefore takes the dip below
the lower of the power-down level and the final value, so that a monotonic fall counts nothing.

The inn well is forward-biased before pd falls too. In power-down MNO's stack leaks more than MPO
(0.79 nA against 0.48 nA at tt), so out falls until M2's source-well junction carries the
difference, and the pd bench prints 418 mV at tt (``vsw_m2_mv``). The specification floats the
output in power-down, so no pull-up holds it. The stability change (the load mirror's path and the
feedforward to MNO) later moved the dip to 43.4, 61.7 and 30.2 mV and the well's forward bias to
461, 458 and 405 mV at tt, slow_cold and fast_hot, and the powerup bench's reference settling after
a 1 us ramp at slow_cold to 14.0 us (``signoff sim signoff/zinda.toml wake powerup --corner
tt,slow_cold,fast_hot --samples 0``). Cff returned to x2 instead of gn, which gives nearly the same
loop, gave a dip of 44.1, 66.9 and 47.2 mV in hand runs of that wake deck, so Cff stays on gn. The
own rows ``wake_dip`` and ``wake_well_forward`` are not met and are listed in ``signoff/pending``.

Slow supply ramps
-----------------

The ramp sense holds ``ready`` until the supply stops rising faster than about 7.5 mV/us, so on a
slower ramp ``ready`` rises before the ramp ends and the ties open early. The gates then keep the
common-mode error of the moment, which the gate resistors recover only in milliseconds, the same
mechanism as ``cm_step``. ``make crossings`` runs the powerup bench at 300 us and 1 ms ramps; the
results are in the crossings section below. This is left to the pair-current loop, which holds the
pair current against common mode.

The drawn core
--------------

- Magic's full DRC flags MIM.e on a cap_cmim whose via array stops short of 0.36 um from the MIM
  edge, which the kit's PCell does unless each side is a whole step of the Vmim pitch (1.26 um less
  0.12 um). Cin1 and Cin2 are therefore four units of 17.52 x 28.86 um each (0.13% above one
  45 x 45 um plate) and CR2 two units, in the schematic too.
- Magic's extraction gives the pair's n-wells no capacitance to the substrate and no junction, and
  no kit device models that junction. The drawn wells are 430 um² on inp and 307 um² on inn, which the
  old diode model puts at about 43 and 31 fF and tens of fA at 85 C. No simulation carries them
  now. With the 1 kOhm sources of the benches the capacitance adds about 43 ps to the input's time
  constant, beside the extracted 32 and 21 fF of wiring and plate on those nodes, and the leakage
  lies about three orders below the pair's gate current.
- A run's netlist of the models configuration holds zinda_ref and zinda_input as Magic extracted
  them and the other three blocks from ``cells/``, as read in the wake bench's tt run.
- Magic counts each kit device cell alone in a hierarchical DRC, where its taps and wiring are
  missing, so ``make drc-magic`` checks the cell flattened.
- With the core extracted the unity-gain frequency fell 2% at slow_cold (3.30 MHz) and the offset
  sigma at slow_cold is 3.86 mV over the same 30 seeds. The rise of the offset sigma from 2.83 mV on
  the first landing was not traced to one device.

Large follower steps
--------------------

``make datasheet`` stepped the follower by 200 mV up and down from VDD-0.3 V, and neither step
settles to 1% within 18 us at any corner (``datasheet/results.md``). Up, the step couples onto g1
through Cin, M1's source-gate voltage collapses and the output runs to the top rail, as in
``cm_step``. Down, the fall of x2 kicks MNO's gate from 0.31 V to about 0.6 V through CAB, MNO holds
out within 35 mV of vss for 1.6 to 3.5 us, and inn follows out far enough to forward-bias M2's well
by about 0.78 V. The hold lasts about as long as the output dip after pd falls, which points to the
same coupling, and it was not mended. The datasheet states both.

With the stability change the 200 mV step up no longer carries the output to vdd (0.700 V peak at
tt instead of 0.799 V, design review S5), and its slew from 20% to 80% fell from 0.656, 0.212 and
1.46 V/us to 0.156, 0.054 and 0.634 V/us at tt, slow_cold and fast_hot (``signoff sim
datasheet/datasheet.toml slew --at step=200m,-200m`` at each corner). The faster figures before came
from the common-mode path that also made the small-step overshoot. The current that limits the rise
now was not measured, and no row holds the slew.

The Python model
----------------

The model (``zinda/model.py``) is fitted at each corner by the command bench ``model``
(``zinda/model_bench.py``), from seven ngspice runs of the blocks with zinda_ref and zinda_input
extracted: the follower's operating point and noise, the open-loop responses in the inverting
connection, the input stage with its bias and stage 2 as load, stage 2 with its bias, the output
stage with its bias, 30 mismatch samples of the follower's offset, and the transistors' inverting
record for the THD beside the model's. The model holds three nonlinear pieces inside the fitted
linear loop.

=============  ==================================================  ==========================
Piece          Curve                                               Excess enters as
=============  ==================================================  ==========================
Pair           current into a held o1 against the input            a voltage added to the
               difference, inn swung 10 mV at 100 kHz              input difference
Stage 2        current into a held x2 against o1, DC, ncm held     a current into x2
Output stage   current into a held out against x2 and out, DC      a current into out
=============  ==================================================  ==========================

Three AC runs give the responses of o1, x2 and out to the input difference, to a current into out
and to a current into x2, and a harmonic balance solves the loop. Building it met these failures.

- The first open-loop response was out over v(inp) - v(inn) in the follower. Its phase turned to
  +67 deg at 10 kHz, because the follower moves both inputs and the pair's common-mode gain
  enters the ratio. The response is now taken in the inverting connection, where the input common
  mode stays put. Its unity-gain frequency and phase margin lie within 1% and 2.1 deg of the loop
  bench's.
- A white-plus-1/f fit to the input stage's noise ran its corner to 1e23 Hz. Below some 100 kHz
  the noise is the floating gates' resistors, low-passed by Cin, and falls as 1/f in density. The
  noise model now carries that term beside white and 1/f noise.
- The first output stage was a voltage curve of out against x2 into 100 kOhm, placed after the
  whole open-loop gain. The model gave 1.35% THD at tt against 0.040% on the transistors, because
  at 100 kHz the output stage sits inside the inner Miller loop as well, and a DC sweep into a
  resistor mixes the output devices' conductance into the drive. The output stage is now the
  current into a held out against x2 and out (a surface of seventh order over 15 mV and 250 mV),
  and its excess over the linear stage is fed back through the responses of x2 and out to a
  current into out. A second AC run finds those, and a harmonic balance solves the loop. In the
  same sweep the gate of MNO follows x2 by CAB's in-phase share at 100 kHz, since at DC its
  resistor would hold it and make the stage class A.
- At fast_hot the harmonic balance did not settle. The output sweep reached within 0.01 V of the
  rail, the fifth-order surface missed by 2.4 uA inside the swing, and the clipped surface pushed x2
  further out each round. The sweep now stops 50 mV short of the rail, and outside its box the
  excess keeps its value on the edge.
- At slow_cold the input-stage deck found its operating point with ``ready`` low, since the bias
  latch has two states. Each block deck now starts from the follower's values of the bias and block
  nodes. A missed first Newton run also renumbers ngspice's noise plots, so the decks take the plot
  before the integrated noise instead of ``noise1``.
- The rational fit put a pole in the right half-plane at some orders. Each response now takes the
  least order, up to eight poles with one zero fewer, whose fit holds it within 0.5% rms, and an
  order whose fit is unstable is passed over.
- The model's second harmonic was 3.9 times low at tt (26 uV against 102 uV, THD 0.014% against
  0.052%), and 5.1 and 2.9 times low at slow_cold and fast_hot. Almost all of it comes from the
  pair, because inn alone swings in the inverting connection and the pair has no tail. Its curve
  came from a DC sweep of inp, where the pseudo-resistors hold the floating gates, so it was the
  bulk-driven pair alone (-27 uS, second-order coefficient -1.9/V at tt), while the fitted loop
  holds gm + gmb. The curve is now the mean of the rising and falling halves of a 10 mV sine on inn
  at 100 kHz (-121 uS and -7.15/V at tt). The capacitive current into o1 has opposite signs on the
  two halves and drops out of the mean. A triangle of 20 mV in 1 us gave -4.4/V and a second
  harmonic of 62 uV, so the curve must be taken at the tone. Stage 2 (M5a on o1, through the
  mirror) now has a curve of its own, which adds about 3.5% to the second harmonic.
- The output stage is not the cause. A transient of the inverting connection at tt with the inner
  nodes saved showed that gn follows 0.87 x2 + 0.013 out, and not x2 times CAB's share of 0.54 at
  the tone, which holds MNO's gate-drain coupling to out at the fundamental only. An output surface
  with gn tied that way moved the model's second harmonic by less than 0.1 uV, and leaving out the
  output stage's excess altogether moves it by 0.2 uV at tt, because the inner Miller loop cancels
  it (x2 carries 0.7 mV of second harmonic in the model and on the transistors).

With these the model meets its agreement rows at every corner (``signoff sim signoff/zinda.toml
model --corner tt,slow_cold,fast_hot --samples 0 -j 2``, core extracted). Its offset sigma comes
from the same 30 seeds as the offset bench and matches it.

==========  =========  ===========  ===========  =========  ===========  =========  ============
Corner      noise err  model noise  transistors  THD model  THD          THD ratio  offset sigma
                       at 1 MHz     at 1 MHz                transistors             (30 seeds)
==========  =========  ===========  ===========  =========  ===========  =========  ============
(unit)      %          nV/rtHz      nV/rtHz      %          %                       mV
tt          3.1        22.5         23.2         0.0495     0.0515       0.96       3.05
slow_cold   4.8        20.4         21.4         0.0795     0.0893       0.89       3.37
fast_hot    0.2        23.7         23.7         0.0259     0.0291       0.89       2.62
==========  =========  ===========  ===========  =========  ===========  =========  ============

The model's second harmonic lies within 12% of the transistors' at every corner (98 against
102 uV at tt, 158 against 178 uV at slow_cold, 50 against 55 uV at fast_hot). Its third to seventh
harmonics are 0.3 to 1.3 times the transistors', and the largest of them on either side (13 uV at
fast_hot) lies 83 dB below the fundamental, so they move the THD little. They were not traced
further (``doc/model_thd_tt.png``). The model's open-loop figures agree with the data that they
were fitted to within 0.1 dB, 0.2% and 0.7 deg.

On the copy that carries the planted fault of M5b at 0.4 um, the same bench at tt fitted a DC gain
of 55.8 dB (66.0 dB on the design), a systematic offset of 19.2 mV (0.28 mV) and a THD of 0.022%
(0.0097%), and the noise error rose to 8.6%. These figures come from the model with the pair's DC
curve, and the fault was not run again since.

Crossings
---------

The crossings are the corners that the specification's ranges allow besides the three main
corners. Seven move supply and temperature with nominal passive devices (ss_cold_low at ss, 0.75 V
and -20 C, ff_hot_low at ff, 0.75 V and 85 C, ff_cold_high at ff, 0.95 V and -20 C, and
ss_hot_low, tt_cold_low, tt_hot_low and ff_cold_low on the lowest supply), and four set the
resistors, capacitors and HBTs at wcs or bcs at 0.8 V and 27 C (ss_wcs, ss_bcs, ff_wcs, ff_bcs).
``make crossings`` runs eight benches at every crossing. The four crossings on the lowest supply
that came with the gates' release (design notes, gates tied at ss, 0.75 V, 85 C) have so far run
the level and release benches only. The figures below are from one run of each on the design with
the noise change, one bench at a time::

    signoff sim crossings/crossings.toml BENCH -j 6

with BENCH one of ``bias`` (the reference and the bias block), ``openloop`` and ``step`` (the signal
path), and ``cmloop``, ``cmstep`` and ``cmrr`` (the pair-current loop). The core (``zinda_input``
and ``zinda_ref``) is extracted by Magic as configured, the other blocks are schematics, and the
devices are nominal, without mismatch. Every bench ran at every crossing and printed every figure.
The down step of the common-mode bench (``cmstep_down``) is not part of the target and was not run.

============  ====  =====  =====  ======  ====  =====  ====  =====  ==========
Crossing      Iref  ready  ready  Ipd     DC    UGBW   PM    GM     Overshoot
                    pd     100us          gain
============  ====  =====  =====  ======  ====  =====  ====  =====  ==========
(unit)        uA    us     us     nA      dB    MHz    deg   dB     %
ss_cold_low   0.82  11.0   5.8    0.6     66.8  3.70   61.7  10.3   26.9
ff_hot_low    1.22  7.3    5.6    16.9    65.4  3.84   57.8  9.9    34.1
ff_cold_high  0.91  11.8   6.9    1.4     69.4  3.89   65.3  9.2    24.9
ss_wcs        0.89  11.8   8.4    0.9     67.2  3.17   65.2  10.3   23.3
ss_bcs        1.09  8.1    4.2    0.9     66.1  4.21   54.1  10.5   35.8
ff_wcs        0.94  10.7   7.9    2.5     67.4  3.35   66.7  9.4    23.8
ff_bcs        1.16  7.2    3.9    2.6     66.4  4.45   55.2  9.7    35.5
============  ====  =====  =====  ======  ====  =====  ====  =====  ==========

============  =====  ======  =========  ======  =======  ====  ======  ======
Crossing      Loop   Loop    Loop       CM      Well     CMRR  CMRR    CMRR
              PM     GM      crossover  step    forward  DC    10 kHz  100 kHz
============  =====  ======  =========  ======  =======  ====  ======  ======
(unit)        deg    dB      kHz        us      mV       dB    dB      dB
ss_cold_low   72.9   14.6    439        8.77    751      78.5  65.0    31.7
ff_hot_low    76.9   17.4    313        7.80    699      66.5  65.5    28.7
ff_cold_high  72.7   14.0    464        1.89    881      79.4  65.1    32.4
ss_wcs        74.3   15.3    370        4.37    779      75.0  63.8    29.6
ss_bcs        72.0   15.0    482        2.40    779      72.6  67.1    34.4
ff_wcs        74.2   14.8    386        3.65    780      72.9  64.2    29.7
ff_bcs        71.9   14.6    504        2.12    780      70.0  68.0    34.6
============  =====  ======  =========  ======  =======  ====  ======  ======

"ready pd" is the time from pd falling to ``ready``, "ready 100us" the time from the end of a
100 us supply ramp to ``ready``, and Ipd the bias bench's power-down current of the reference and
the bias block alone. The bias bench saw no extra edge of ``ready`` at any crossing, and the
reference settled within 0.71 us of a 1 us ramp. The loop's margins are taken at every unity-gain
and every -180 deg crossing of the loop broken at ``vcmc``. "CM step" is the settling time of the
0.2 V follower step up to 1% of the settled output, and "Well forward" the largest forward bias of
an input well through both common-mode steps.

We compare every figure with the limits that hold at the main corners. These hold at every
crossing:

- DC gain at least 60 dB (65.4 dB or more), UGBW at least 3 MHz (3.17 MHz or more) and phase
  margin at least 45 deg (54.1 deg or more).
- The loop's phase margin at least 60 deg (71.9 deg or more) and gain margin at least 10 dB
  (14.0 dB or more).
- The common-mode step up settles within 20 us (8.77 us or less).
- CMRR at least 60, 55 and 26 dB at DC, 10 kHz and 100 kHz (66.5, 63.8 and 28.7 dB or more).

Three rows missed, the same three that stood open at the main corners:

- Gain margin of the follower's loop, at least 10 dB. It was 9.9 dB at ff_hot_low, 9.2 dB at
  ff_cold_high, 9.4 dB at ff_wcs and 9.7 dB at ff_bcs.
- Overshoot of the 10 mV follower step, at most 25%. It was 26.9% at ss_cold_low, 34.1% at
  ff_hot_low, 35.8% at ss_bcs and 35.5% at ff_bcs.
- Forward bias of an input well through the common-mode steps, at most 400 mV. It misses at every
  crossing, with 751 mV at ss_cold_low, 699 mV at ff_hot_low, 881 mV at ff_cold_high and 779 to
  780 mV at the passive crossings.

With the stability change (the load mirror's path and the feedforward to MNO), ``signoff sim
crossings/crossings.toml openloop step -j 2`` gave at every crossing a gain margin of 10.9 dB
(ff_cold_high) or more, an overshoot of 19.5% (ss_bcs) or less, a phase margin of 55.8 deg or more
and a unity-gain frequency of 3.17 MHz (ss_wcs) or more, so the first two rows are now met there.

``vcmc`` rests between 90 mV below the bias line (ss_cold_low) and 100 mV above it (ff_cold_high).
No row judges it. Before the noise change the same benches gave the same misses, with 16.2 dB or
more of loop gain margin, 1.90 us or less for the step up and 32.9 dB or more of CMRR at 100 kHz.

The powerup run below was not repeated with these runs. It was made before the pair-current loop
was added, and the section "Slow supply ramps with the loop" gives the ramps with the loop in place.

The same target ran the powerup bench on 300 us and 1 ms supply ramps at the three corners:

==========  ======  ==================  ===============================================
Corner      Ramp    ready before end    Output after the ramp
==========  ======  ==================  ===============================================
tt          300 us  133 us              8 mV low at the end, still 6.8 mV low 40 us later
tt          1 ms    500 us              inside 1% from the end
slow_cold   300 us  54 us               inside 1% from the end
slow_cold   1 ms    274 us              inside 1% from the end
fast_hot    300 us  150 us              inside 1% from the end
fast_hot    1 ms    500 us              inside 1% from the end
==========  ======  ==================  ===============================================

The tt 300 us case has no settling time, so the target ends with an error. At fast_hot the gates
sit 3.2 and 4.0 mV apart when ``ready`` rises on these ramps, against 0.04 mV on a 100 us ramp.
Both follow from the ramp sense, which holds ``ready`` only above about 7.5 mV/us, and wait for the
pair-current loop named under slow supply ramps.

Pair-current loop
-----------------

This section describes the loop as first built. The noise change (noise with the loop, below)
later raised Rk to 1.9 MOhm, made the sense copy 1:3, Cm 2.4 pF and Rz 1.4 MOhm, raised Cc1 to
3.3 pF and put a limiter in series with each gate resistor.

The loop holds the pair's summed current against common mode and supply in band. M3s, one finger
of M3, senses the summed current from ``ncm``. ``zinda_cmloop`` turns the sense current round twice
(a PMOS diode, a 1:12 copy and an NMOS mirror), so it sinks from the integrator node ``vint``
against a target, a quarter copy of the reference's PMOS mirror. ``vint`` drives a common-source
stage with a Miller capacitor of 0.6 pF and a 370 kOhm zero resistor, whose output ``vcmc`` moves
both floating gates through Ccm1 and Ccm2 (eight units each, twice Cin). A 400 kOhm resistor Ra
returns ``vcmc`` to the bias line, and its current trims MR, so at DC the loop settles where the pair
current meets its target and ``vcmc`` stays within about 100 mV of the bias line (93 mV below at
slow_cold, 104 mV above at the ff_cold_high crossing, before the noise change). While ``tie`` is high
``vcmc`` is tied to the bias line with the gates and ``vint`` to a quarter replica of the output
stage. The figures below are from ``signoff sim signoff/zinda.toml BENCH`` at the corner named, on
the schematic unless stated. Building it met these failures.

- Ccm attenuated the signal. With both arrays on one low-impedance ``vcmc``, the node is an AC ground
  for the differential signal, and the gate attenuation fell from about 0.75 to 0.3. The unity-gain
  frequency fell from 3.40 to 1.99 MHz at slow_cold. Scaling Cc1 to bring it back (34 to 36 um
  sides) cut the phase margin at fast_hot to 32 to 37 deg. A 100 pF capacitor on ``vcmc`` in a
  trial run gave back 9 deg, so part of the loss was ``vcmc`` coupling g2 into g1 near the
  unity-gain frequency. Each array now returns to ``vcmc`` through its own Rk of 50 kOhm, so near the
  unity-gain frequency Ccm floats with its gate. The follower's loop then had 4.16, 3.63 and
  4.85 MHz with 65.6, 70.2 and 60.5 deg at tt, slow_cold and fast_hot, against 4.47, 3.40 and
  5.89 MHz with 60.6, 65.0 and 52.6 deg without the loop. Rk of 100 kOhm gave 2 to 5 deg less.
- Rk costs noise. Its thermal noise reaches each gate through Ccm, uncorrelated between the two
  sides. The input noise at 1 MHz rose from about 20 to 34 to 48 nV/rtHz with the core extracted,
  and a plateau near 75 nV/rtHz stands from 100 to 300 kHz at tt. The model carries it as a term of
  its own (see below).
- The first loop integrated the error on ``vcmc`` itself. A 0.2 V step lifted both gates and
  ``vcmc`` together through Cin and Ccm, the loop had to undo that first, and the step back down
  ended in a relaxation oscillation. ``vcmc`` is now driven by a low-impedance stage.
- A source follower as that stage put ``vint`` one gate-source voltage above ``vcmc``, so the sense
  copy had 0.1 V across it at tt and the loop gain at 10 kHz was 1.7 instead of about 30. The
  target mirror's drain, 0.3 V above its diode, also read 19 to 27% high. The common-source stage
  keeps ``vint`` near 0.2 to 0.3 V, where both integrator inputs sit at their diodes' level.
- Resistive coupling of the gates to ``vcmc`` (500 kOhm each, no Ccm) needed no range, but it
  raised the quasi-floating-gate corner to 80 kHz, and the gain error at 100 kHz rose to 0.99% (tt)
  and 1.09% (fast_hot) against at most 1%. Not kept.
- With a 1:10 sense copy the loop held the pair 15% below the current that MR alone gives, and the
  unity-gain frequency at slow_cold fell to 3.22 MHz. The 1:12 copy matches MR at tt. At slow_cold
  the loop raises the pair current by about a quarter and at fast_hot lowers it, which narrows the
  spread of the unity-gain frequency. ``vcmc`` rests 93 mV below the bias line at slow_cold, 10 mV
  below at tt and 46 mV above at fast_hot.
- With a 1 pF Miller capacitor (crossover near 380 kHz) PSRR+ at 100 kHz was 25.8, 23.8 and 28.0 dB
  at tt, slow_cold and fast_hot, against at least 26 dB. At 0.6 pF with the zero resistor raised to
  370 kOhm the loop crosses over near 600 kHz with 65 to 74 deg. PSRR+ at 10 kHz fell by about
  2 dB with the faster loop, because that frequency sits near a cancellation of two paths in the
  supply response (the curve dips to 54.9 dB at 3 kHz at tt).
- Operating points. First guesses for ``vcmc`` and ``isns`` in the benches' nodesets made the
  inverting bench miss every operating point at slow_cold, so only ``vint`` is guessed. In the
  powerup bench, whose supply is a ramp, ngspice's fallback ended with the supply near zero, where
  the search's test of ``ready`` against v(vdd) passed, and the output's final value read 0.6 mV at
  slow_cold with the core extracted. The search now checks the supply against its parameter. The
  step and cmstep benches found their operating point at another input level than the transient
  starts from, and at slow_cold the transient's own point missed. Both now find it at the starting
  level and stop with an error when the transient starts elsewhere.

The 0.2 V step up settles in 0.67 to 2.7 us with the core extracted. The step back down does not
settle, and it forward-biases the inn well by 0.75 to 0.78 V. The pair's current surges before the
loop can act (about 0.5 us), o1 and o2 run to vdd while ``ncm`` follows them only through R1 and R2,
stage 2 drives x2 high, and MNO, its gate kicked up through CAB, pulls out to vss within 0.1 us. The
output then overshoots to vdd, g2 rises above the bias line, and its gate resistor, whose conduction
grows exponentially with that excursion, leaves a differential charge on the gates. These were
tried, each alone, and none settled the down step:

- Anti-parallel diodes across the ``ncm`` filter's resistor. A diode-connected NMOS of 4 x 0.5 um
  carries 1.3 nA at 0.15 V at slow_cold, and the step was unchanged at tt.
- M5b's gate straight on ``ncm``. ``ncm`` itself lags o1 and o2, and the output still fell to vss.
- A diode clamp of gn to ``vrn`` in a trial netlist. The output still fell to vss.
- A ``vcmc`` stage eight times stronger, in a review run. The output still sat at vss for 0.4 to
  0.6 us.

The down step and the well's forward bias stay open for the output stage under large signals.

Slow supply ramps with the loop
-------------------------------

With the loop in place the powerup bench settles on 300 us and 1 ms ramps at tt, on 300 us at
slow_cold and on 1 ms at fast_hot. On a 1 ms ramp at slow_cold ``ready`` rises at 72% of the final
supply, and on a 300 us ramp at fast_hot 150 us before the ramp ends, because the ramp sense holds
``ready`` only above about 7.5 mV/us. The follower is not regulating when the ties open, and the gates
store 18 to 32 mV of difference, which the loop cannot remove. The output is 68 mV (slow_cold,
1 ms) and 12 mV (fast_hot, 300 us) off 40 us after the ramp, with the core extracted. Two stronger
ramp senses were tried on the schematic:

1. The sense mirror four times larger and the hold current halved. ``ready`` never rose on any
   ramp at any corner, so the sense holds ``ready`` after the ramp as well.
2. The sense mirror twice as large and the hold current halved. The 1 ms ramp at slow_cold settled
   (7.3 us after its end), but on 1 us and 100 us ramps ``ready`` did not rise within 40 us, the
   300 us ramps settled only after 32 to 34 us, and the 1 ms ramp at tt ended 10 mV off.

Neither was kept, and the row stays open.

The model's noise with the loop
-------------------------------

With Rk in place the model's noise at 1 MHz read 23% (tt) to 28% (fast_hot) below the transistors'.
The input stage's own spectrum still matched the buffer's at 1 MHz (41.0 nV/rtHz both at tt), but
the loop's plateau up to about 600 kHz does not fit white, 1/f and the gate resistors' term, and the
fit pushed a 1/f corner to near 1 MHz. The noise model now carries a fourth term for the loop,
flat up to its own corner, and the fit tries the loop's starting corner at each decade above the
gate resistors' corner and keeps the best. The error is 1.8%, 0.8% and 0.2% at tt, slow_cold and
fast_hot (``signoff sim signoff/zinda.toml model``, core extracted). With the noise change the same
fit finds the loop's corner lower and the error is 3.1%, 4.8% and 0.2% (``signoff run
signoff/zinda.toml``, core extracted).

A fresh-clone run of ``.ci/run`` met two more failures. The model's open-loop deck at slow_cold ran
its AC analysis from an operating point with ``ready`` low, because each AC run repeats its own
point. Both AC runs of that deck now retry with the operating-point search's settings until
``ready`` is high, as the loop benches do. And ``make typical`` ran the operating-point bench on the
extracted core, whose renamed devices its probes cannot reach, so that bench now runs on the
schematics there.


Noise with the loop
-------------------

We aim at 30 nV/rtHz at 1 MHz at every corner with the loop in place (own row ``noise_aim``). With
Rk of 50 kOhm the buffer gave 40.7, 33.2 and 47.4 nV/rtHz at tt, slow_cold and fast_hot
(``signoff sim signoff/zinda.toml noise --schematic``, 41.1, 33.7 and 47.5 with the core extracted).
The loop now returns each Ccm array through an Rk of 590 um of rhigh, and an NMOS in series with each
gate resistor bounds its current above the bias line. The buffer gives 23.2, 21.4 and 23.7
nV/rtHz with the core extracted, and every locked row and loop row is still met. Six changes were run
on the way, listed below with the analysis that led to the seventh.

Per-device contributions at 1 MHz with Rk of 50 kOhm (``.noise`` with one summary point per decade,
referred to the input, schematic) show three groups of about the same weight.

=================================  ======================  ======================
Source                             tt (nV/rtHz)            fast_hot (nV/rtHz)
=================================  ======================  ======================
Rk1, Rk2                           17.2, 15.5              19.9, 17.6
M1, M2                             16.0, 14.5              19.0, 16.8
Loop devices MT, MC, MNC, MND      11.1, 8.8, 7.8, 7.4     13.3, 9.8, 9.6, 8.2
M3, M4                             9.5, 8.7                11.0, 9.8
Total                              40.7                    47.4
=================================  ======================  ======================

- Rk's thermal current reaches each gate through Ccm, uncorrelated between the sides.
- The pair's share is high because near 1 MHz Ccm only half floats (the Rk corner is 0.43 MHz at
  tt), so the gate attenuation is below its 0.75.
- The loop's own noise moves both gates together, but stage 2 turns it into a differential signal
  above the ``ncm`` filter's corner (142 kHz at tt), because M5a follows o1 while M5b sees ``ncm``
  filtered.

A larger Rk lowers all three at once. Its noise current falls as 1/sqrt(Rk), Ccm floats at 1 MHz,
and the Rk-Ccm pole on the loop's path filters the loop's noise before it reaches the gates. Two
other rows bound Rk, and the loop's compensation must follow it.

- Function (gain error at 100 kHz at most 1%). Rk and Ccm make a doublet in the gate attenuation, a
  zero at 1/(2π·Rk·Ccm) and a pole about 2.6 times higher (1 + Ccm/(Cin + Cp), with Cgg of M1 near
  0.67 pF). Its phase lead adds to the open-loop phase and turns the follower's quadrature error
  into a gain error. With Rk of 228 and 300 kOhm at tt (70 and 92 um) the error was 0.87% and 1.02%
  at tt, and with 476 kOhm 1.04%. With 1.91 MOhm, whose pole sits near 36 kHz at tt and 61 kHz at
  fast_hot, it was 0.20% and 0.43%.
- Common-mode step (1% within 20 us). After a step the loop must move the charge of Ccm through Rk,
  and Rk·Ccm is 0.37 us at 60 kOhm but 11.7 us at 1.91 MOhm (17.8 us at slow_cold). While the loop
  is slower the gates stay above the bias line, and the gate resistors, PMOS channels whose current
  grows exponentially once a gate rises above the bias line, leave a differential charge on them
  (the follower's input leads its output during the step). The output then sits off by about
  gm/gmb, near 4, times that charge's voltage, which decays with the gate resistors' time constant
  of milliseconds.
- The loop's own path has a pole at 1/(2π·Rk·Cs), Cs being Ccm in series with the gate's other
  capacitance, so the zero resistor Rz must scale with Rk (Rz·Cm = Rk·Cs). Both are rhigh and both
  capacitors MIM, so the pole and the zero track over the corners.

The rhigh values here are the kit's, from single devices at each corner. The 0.5 um wide rhigh
reads about 16 to 20% above its l/w value at tt, and the 590 um Rk spans 1.25 MOhm (fast_hot) to
2.66 MOhm (slow_cold).

The changes, each run with ``signoff sim signoff/zinda.toml noise inverting cmstep cmloop openloop
--schematic --corner tt,slow_cold,fast_hot --samples 0``:

1. Rk 476 kOhm at tt (147 um), the loop's sense copy 1:3 instead of 1:12 (a fourfold larger copy
   and mirror, so their noise referred to the loop's error falls), Cm 2.4 pF with Rz 300 kOhm, and
   Cc1 47 um sides to hold the follower's gain margin at tt. Noise 23.7, 21.5 and 26.1 nV/rtHz. The
   gain error at 100 kHz rose to 1.04%, 0.93% and 0.77%. The step up settled in 0.99 us at tt but in
   49.7 us at fast_hot and not at all at slow_cold.
2. As 1 with Rk 1.91 MOhm at tt (590 um) and Rz 1.43 MOhm (440 um). Noise 22.6, 20.9 and
   23.1 nV/rtHz, gain error 0.20, 0.01 and 0.43%, follower gain margin 9.15 dB at tt (9.18 dB
   before), loop phase margin 75 to 78 deg with 15.8 dB or more of gain margin, PSRR+ and CMRR at
   100 kHz 29.9 and 30.4 dB or more. The step up ended 18, 17 and 17 mV off 60 us after the step
   (tt, slow_cold, fast_hot) against bands of 7.0, 6.5 and 8.5 mV, with 2.7 to 3.6 mV left between
   g1 and g2 while cb1 and cb2 had settled together.
3. As 2 with anti-parallel diode-connected NMOS across each Rk, so that large moves bypass it. With
   4/1 um devices the step settled in 9.8 us at tt and 9.0 us at fast_hot but in 38.4 us at
   slow_cold, where the diodes carry little at the 0.1 to 0.35 V they see. With 20/0.5 um devices
   the settling was 4.4, 28.9 and 38.5 us, and their leakage lowered the effective Rk at fast_hot
   (noise 25.8 nV/rtHz, gain error 0.70%).
4. As 2 with an NMOS from each cb to ``vcmc`` whose gate is the loop's integrator node ``vint``,
   which swings to the rail only when the loop saturates. At 1/0.5 um the switch pulled the gates
   far below the bias line, the step up turned into a step down and the output fell to vss. At
   0.5/20 um the step settled in 1.45 us at tt but ended 14 and 16 mV off at slow_cold and
   fast_hot. A switch strong enough to help also removes the loop's pole that Rz cancels, so the
   loop's crossover moves up while it conducts.

Change 2's residual error sits on the gates, not on Ccm. At tt, 60 us after the step, cb1 and cb2
have settled together while g1 and g2 stay 2.7 mV apart. In the first 3 us of the step the gate
resistors carried 123 fC (MPS1) and 224 fC (MPS2), with peaks near 250 nA, while at rest they carry
about 1 nA. Filtering the resistors' gate bias with 10 MOhm and 1 pF changed the error only from 18
to 16.5 mV. Two more runs tested the gate resistors themselves on change 2:

5. Ideal gate resistors (a behavioural current source per gate, about 1 nA at the bias line and
   30 MOhm small-signal). Saturating both ways, the step up settled in 3.1, 12.1 and 1.6 us and the
   step down in 22.9, 35.8 and 10.4 us (tt, slow_cold, fast_hot). Exponential below the bias line
   as now but capped at 10 or 40 times their rest current above it, the step up settled in 3.0 to
   11.7 us and 1.6 to 11.4 us. A bound near 40 times the rest current is enough for the up step.
6. Transistor gate resistors of that kind: two PMOS in anti-series per gate, the one on the bias
   line's side on the replica's bias as now and the one on the gate's side with its gate coupled to
   the floating gate through 54 fF, so that its gate-source voltage holds during a fast excursion.
   With an off PMOS biasing the coupled node, junction leakage lifted the gates 82 mV above the bias
   line. With a PMOS at zero gate-source voltage instead the gates sat 1.0 mV above it at tt, the
   step up settled in 8.9 us at tt, ended 9.1 mV off at fast_hot against a band of 8.5 mV, and no
   operating point was found at slow_cold.
7. As 2 with an NMOS limiter in series with each gate resistor (built). MLa1 and MLa2 sit between
   the gate and its PMOS resistor, with their gates on gnl, the level of a matched diode MLd fed
   from vdd by a small copy of MR (5 nA at tt, 2 at slow_cold, 11 at fast_hot). A gate lifted above
   the bias line then draws at most the diode's current, while below it the PMOS saturates as
   before. At rest MLa adds 3 to 12 MOhm to the resistor's 21 to 30 MOhm, and the gates sit 0.44 mV
   above the bias line instead of 0.32 mV at tt. On the schematic the step up settled in 3.1, 12.4
   and 1.6 us. The same place on the bias line's side of the resistor settled in 7.5, 12.2 and
   4.3 us, so the limiter sits on the gate's side.

The noise bench in these runs found a wrong operating point at slow_cold once: the analysis that
passed the test of ``ready`` was the second, but the spectrum read was the first's. The bench now
reads the spectrum of the run that passed, and also requires the follower's gain from the source to
be within 10% of one at 10 kHz. The review of this note (design review) found the same fault in the
psrr bench at slow_cold on the schematic, whose AC analysis fell back to a transient state with the
output 0.55 V below the supply, and the psrr bench now retries its AC point in the same way. With the
limiters in place the cmstep bench's transient missed its own operating point at slow_cold in all
four of its tries, because each try began its search from the state the failed one left. Each try
now first repeats the operating-point analysis, so the transient's search starts from that point,
and the fourth try found it (``signoff sim signoff/zinda.toml cmstep --corner slow_cold
--schematic``). A long transient fallback that ramped the supplies was tried first and dropped,
because after 900 us ``vcmc`` still sat 73 mV from its operating point.

Change 7 with the core extracted, against the loop as it was (``signoff run signoff/zinda.toml``,
worst corner unless stated):

===================================  ===============  ========  ==================
Figure                               Rk 60 kOhm       Change 7  Limit
===================================  ===============  ========  ==================
Noise at 1 MHz (nV/rtHz)             47.5             23.7      30 (own row)
Noise at 10 kHz, tt (nV/rtHz)        204              297       none
Gain error at 100 kHz (%)            0.23             0.36      1
UGBW, 20 samples (MHz)               3.20             3.06      3
Phase margin, 20 samples (deg)       56.6             52.2      45
Offset sigma, 30 samples (mV)        3.43             2.83      4
Quiescent power, tt (uW)             123              124       130
CMRR at 100 kHz (dB)                 33.4             29.9      26 (own row)
PSRR+ at 100 kHz (dB)                27.3             29.1      26 (own row)
Loop phase margin, 20 samples (deg)  64.6             72.9      60 (own row)
Common-mode step up (us)             2.7              12.0      20 (own row)
Common-mode step down (us)           none, 26 mV off  36.9      20 (own row, open)
Gain margin, tt (dB)                 10.1             10.07     10 (own row, open)
===================================  ===============  ========  ==================

The change costs the slow supply ramps at tt: after a 300 us or 1 ms ramp the output now ends
17.3 mV (300 us) and 18.8 mV (1 ms) off 40 us after the ramp, where it settled before, because ``ready`` still rises while the
supply is near 0.5 V and the slower actuator leaves the gates' difference from that moment in place
(own row ``powerup_slow``, open). The input noise below 100 kHz rises 1.3 to 1.9 times, since the
Rk corner moved from 0.43 MHz to 14 kHz, and no row covers it. The step down now settles at
fast_hot (10.3 us) and still misses at tt (23.0 us) and slow_cold (36.9 us), and the input well's forward bias is unchanged.

Pair supply limiter
-------------------

A 0.2 V follower step down to VDD-0.3 V does not settle within 20 us at tt and slow_cold and
forward-biases the inn well by 0.75 to 0.78 V. Hand-run copies of the cmstep deck that saved o1, o2,
``ncm``, x2, gn, the gates and the bias line (core extracted, tt) show the sequence. Within the
100 ns edge g1 falls 0.15 V with inp through Cin, M1's current surges, x2 rises 0.4 V and kicks gn
from 0.38 to 0.70 V through CAB, and out falls from 0.70 V to 2 mV. inn follows out and g2 falls to
-15 mV, so both sides of the tail-less pair carry many times their current and o1 and o2 sit within
50 mV of vdd. The follower is then open until the pair-current loop has pulled the gates back up
through Rk and Ccm, which takes 1.4 us at tt. A bound on gn alone cannot help, because x2 and gn
only follow a first stage that has lost its differential gain.

We tried a limiter on the input cell's supply and did not keep it. The input cell ran from a node
``vpair``, fed by a PMOS (180 x 0.5 um, gate on the reference's ``vbp``, in ``zinda_cmloop``) that
sits in triode at rest with about 25 mV across it and saturates near twice the cell's current (about
26 uA at tt against 13 uA). A 1 x 0.13 um PMOS held ``vpair`` at vdd in power-down. A common-mode
surge then pulls ``vpair`` down with the gates, so the pair's source-gate and source-well voltages
stay near their rest values and the pair keeps its differential gain. During the down step at tt x2
moved by 40 mV and gn by 30 mV. The layout of ``zinda_input`` needs no change for this, but its vdd
pin goes to ``vpair`` rather than to the macro's rail.

Figures with the core extracted (``signoff sim signoff/zinda.toml BENCH --corner
tt,slow_cold,fast_hot --samples 0``), tt, slow_cold and fast_hot in each cell:

==============================  ======================  ======================
Figure                          Design                  Limiter 180 um
==============================  ======================  ======================
Down step settling (us)         23.0, 36.9, 10.3        1.99, 1.67, 0.79
Well forward bias (mV)          780, 751, 748           418, 381, 385
Up step settling (us)           3.14, 12.0, 1.67        2.97, 2.68, 1.60
Follower gain margin (dB)       10.07, 9.88, 9.46       10.78, 10.44, 10.43
Follower phase margin (deg)     61.0, 66.7, 53.1        64.9, 70.7, 57.1
Unity-gain frequency (MHz)      3.75, 3.24, 4.55        3.91, 3.37, 4.69
10 mV step overshoot (%)        28.7, 21.6, 40.5        19.5, 14.5, 26.1
Loop crossover (kHz)            434, 385, 329           273, 218, 222
Loop gain margin (dB)           14.8, 14.8, 18.1        18.6, 19.5, 21.0
Quiescent power, tt (uW)        125.8                   125.75
==============================  ======================  ======================

Two faults stopped it.

- The operating point. Newton's method landed in a state with ``vpair`` near 0.3 V, ``vbp`` and
  ``pd_b`` far from their levels and 9 mA in the supply, which is not the circuit's. With ``vpair``
  and ``vbp`` guessed in every bench's nodeset, the openloop, inverting and cmloop benches found
  their points at slow_cold, and the step bench did once its transient was repeated with the
  search's settings as in cmstep. The offset bench with 30 samples at slow_cold still missed the
  point in 4 samples (9, 17, 20 and 24) in all 8 tries, so the offset row could not be measured.
  A guess of ``pd_b`` as well brought back three of them, one of which read 10.5 mV.
- The pair-current loop's slow path through Ra. The limiter's triode resistance degenerates the
  pair's common-mode transconductance, so the loop crosses over lower, and the loop broken at
  ``vcmc`` shows a mode near 2.5 kHz at slow_cold whose peak grows as the limiter narrows (42 dB on
  the design, 53 dB at 200 um, 59 dB at 180 um). At 160 um its phase turned through +180 deg at
  59 dB, so the cmloop bench gave a gain margin of -58.9 dB, although a 2 ms transient of the closed
  loop after a 10 mV step at slow_cold showed no oscillation. Ra of 800 kOhm damped the mode
  (20.6 dB) but moved ``vcmc``'s rest level to 220 mV below the bias line, and 200 kOhm made it
  worse.

The width sets a trade between the step and that mode. On hand-run decks at tt, 120 um (45 mV at
rest) settled the down step in 0.35 us with 313 mV of forward bias, 160 um in 0.98 us with 360 mV,
200 um in 3.4 us with 506 mV and 240 um in 16.9 us with 768 mV. An ideal limiter of 33 uA with a
20 mV knee gave 11.0 us and 611 mV. A limiter that keeps the loop's low-frequency gain needs a sharper
knee than one device gives, or a bias line that does not follow ``vpair``, which MR's source on the
input cell's supply prevents.

Supply level for the ties
-------------------------

The ramp sense holds ``ready`` only while the supply rises faster than about 7.5 mV/us, so on the
300 us and 1 ms ramps of ``powerup_slow`` the timer ran out with the supply near 0.45 to 0.54 V.
At that supply the follower does not regulate with its gates released, and the gates kept 4 to
25 mV of difference through their 30 MOhm resistors, whose time constant with Ccm and Cin is several
hundred microseconds. On the schematic the output was 17 mV (tt, 300 us), 115 mV (slow_cold, 1 ms)
and 8 mV (fast_hot, 1 ms) off 40 us after the ramp.

A trial netlist held ``ready`` low with a behavioural source until the supply passed a set level,
on the schematic, to find the level that the follower needs. The output 40 us after the ramp:

==========================  =======  =======  =======  =======
Release at                  0.55 V   0.60 V   0.65 V   0.70 V
==========================  =======  =======  =======  =======
tt, 300 us ramp             2.4 mV   0.2 mV   0.0 mV   0.0 mV
slow_cold, 1 ms ramp        76 mV    0.6 mV   0.1 mV   not run
fast_hot, 300 us ramp       1.5 mV   0.4 mV   0.2 mV   not run
==========================  =======  =======  =======  =======

The lowest supply is 0.75 V (slow_cold), so the level must lie between 0.6 and about 0.72 V at
every corner and sample. The old headroom replica (a PMOS diode over an NMOS diode and a sink)
reached half its current at 0.64 V at slow_cold but 0.32 V at fast_hot, because two thresholds
move together. The replica is now one PMOS diode over a resistor and an Iref sink, and a comparator
reads whether its current has reached three quarters of Iref. Vsg falls with temperature and
Iref times an rppd resistor rises with it, like Iref times the reference's own RS. With rhigh, whose
resistance falls with temperature, the level still spread from 0.62 V (slow_cold) to 0.45 V
(fast_hot) in a DC sweep of the comparator alone. The first replica, a 16 by 2 um diode over rppd
of 580 um, gave 0.662 V (slow_cold), 0.648 V (tt) and 0.638 V (fast_hot) in the ``level`` bench,
and 0.605 to 0.685 V over 20 mismatch samples at each corner (own rows ``supply_level`` and
``supply_level_mismatch``). It left the gates tied at ss, 0.75 V, 85 C in one sample of 40, and
the replica was resized (gates tied at ss, 0.75 V, 85 C, below). The sinks are long copies of XMBD.
With sinks of 1 um² units of the reference and 4 um² PMOS devices the level's sigma was 37 mV at
fast_hot.

Three versions failed before this one, all on the schematic:

- The comparator was cut off once the timer had run out, like the old replica. At fast_hot on a
  1 ms ramp the timer still ran out at 0.29 V. While the reference is starting its current is small,
  the replica then fits under a low supply and ``lvl`` reads high, and the cut latched that early
  count. The comparator now stays on and a low ``lvl`` reopens the timer's latch, so a later low
  reading undoes an early count and a supply that falls below the level pulls ``ready`` down. This
  costs 1.75 Iref, and the quiescent power at tt rose from 124.3 to 125.8 uW.
- A skewed inverter (strong PMOS, weak NMOS) on ``lvl`` did not hold ``lvl_b`` high below 0.3 V
  at fast_hot, where the NMOS is the stronger device in weak inversion.
- Both sinks shared one footer. In power-down ``bias_diode`` floats near 0.4 V, and the comparator's
  sink conducted backwards from the replica into ``lvl``, which is held low in power-down. The
  power-down current at fast_hot was 5.4 uA against 0.5 uA. Each sink now has its own footer, and
  the current is 0.20 uA as before.

With the core extracted (``signoff sim signoff/zinda.toml powerup wake offset`` at the three
corners), ``ready`` now rises at 0.66 to 0.70 V on the 300 us ramps and at 0.64 to 0.68 V on the
1 ms ramps, and the output is inside 1% at the end of every ramp (own row ``powerup_slow`` met).
The 1 us and 100 us ramps still meet the power-up row (9.4 us at fast_hot). The wake-up figure at
tt moved from 5.4 to 10.4 us. The gates' release kicks the output by about 5 mV, at the edge of the
1% band, and now just crosses it, so the settling time ends just after ``ready``. The new
devices shift signoff's mismatch draws of every later device, and the offset sigma over the same
30 seeds at slow_cold reads 3.37 mV against 2.83 mV before, within the spread of a 30-sample
estimate. In the same ``signoff run`` the unity-gain frequency's worst sample is 3.02 MHz (3.06 MHz
before) and the follower's gain margin's worst sample 9.01 dB (8.65 dB before). The quiescent power
at tt is 125.8 uW.

The crossings (``make crossings``, the ``level`` and ``powerup`` benches, on the design before the
1 fF wire load on the latch's node was added) give these levels and ramps:

============  =========  ======================  ======================
Crossing      Level (V)  ready on 300 us (V)     ready on 1 ms (V)
============  =========  ======================  ======================
ss_cold_low   0.667      0.70                    0.68
ff_hot_low    0.632      0.65                    0.64
ff_cold_high  0.577      0.61                    0.59
ss_wcs        0.685      0.72                    0.70
ss_bcs        0.695      0.72                    0.71
ff_wcs        0.597      0.62                    0.60
ff_bcs        0.607      0.63                    0.61
============  =========  ======================  ======================

The "ready" columns give the supply at which ``ready`` rose. The output was inside 1% at the end of
both ramps at every crossing. The level falls below 0.6 V at ff_cold_high and ff_wcs, which
have fast devices and need less headroom (at fast_hot a release at 0.55 V left 1.5 mV), and the
output still ended inside 1% there. The bias bench at ff_wcs first stopped with a time step too small when the timer's latch
flipped, on the new node between XMLE and XMLR. A 1 fF wire load on that node, which the drawn cell
will have, let it run, and the bias bench then ran at every crossing without an extra edge of
``ready``.

That run of the bias bench (``signoff sim crossings/crossings.toml bias``, with the wire load) also
updates the bias columns of the crossings table above, which predate the comparator. ``ready`` now
rises 8.1 to 13.2 us after pd falls, 0.9 to 1.4 us later than in that table, and 3.8 to 8.3 us
after a 100 us ramp, as before. The power-down current of the reference and the bias block is 1.1
to 17.7 nA (ff_hot_low), against 0.6 to 16.9 nA.

Gates tied at ss, 0.75 V, 85 C
------------------------------

At ss, 0.75 V and 85 C with the slow corner's passives (corner ``slow_hot`` of
``signoff/zinda_spread.toml``), mismatch sample 36 of 40 kept ``ready`` at 0 V and ``tie`` at the
supply 50 us after a 1 us supply ramp, so its floating gates were never released. Its level read
0.746 V in the ``level`` bench, and a hand-run DC sweep of the whole follower put the fall of
``lvl_b`` 11 mV higher, at 0.757 V, because ``lvl`` rises only about 3.3 mV per mV of supply near the trip
and the inverter on it has its own threshold spread. The level at that corner was 0.711 V nominal
with 14.8 mV of sigma. The crossings had run ss only at -20 C and 27 C.

The drop across XRL was about 0.23 V at tt. Iref is PTAT, so the drop rose about 0.75 mV/K, faster
than Vsg of the 16 by 2 um replica fell, and the level rose 0.47 mV/K at ss. The drop also turns
every relative error of Iref into level. We ran the level bench at slow_hot over 40 samples on a
copy of the cells with the reference as a schematic and the kit's mismatch switched off
(``mm_ok=0``) in all but one group of devices. The sigma of each group was:

=============================  ==========
Devices with mismatch          Sigma (mV)
=============================  ==========
Reference (XM1, XM1C alone)    9.1 (7.7)
XMCS, XMCK                     8.4
XMRP, XMCP                     5.0
XMBP, XMBD                     4.1
XRL                            0.4
=============================  ==========

The replica is now an 8 by 8 um diode (W/L of 1, 64 um²), with XMCP matched to it and XMCH a 1:4
copy of it, over rppd of 240 um. With XRL shorted the replica trips at 0.582 and 0.583 V (ss, -20
and 85 C), 0.534 V (tt, both) and 0.482 and 0.483 V (ff), so it carries most of the level with no
slope, and the drop is about 0.1 V. The level still rises with the drop, by about 0.3 mV/K, and
the ss to ff spread of Vsg stays. The bias block keeps its count and order of devices, so
signoff's mismatch draws of every later device are unchanged (the open-loop bench's worst sample
at slow_cold still reads 3.10 MHz).

Figures with the core extracted, from ``signoff sim signoff/zinda.toml level``, ``signoff sim
signoff/zinda_spread.toml level release`` and ``signoff sim crossings/crossings.toml level
release``:

==================================  =====================  =====================
Figure                              First replica          Now
==================================  =====================  =====================
Level at tt, slow_cold, fast_hot    0.649, 0.662, 0.638 V  0.633, 0.649, 0.620 V
Level at slow_hot                   0.711 V                0.690 V
tt, 20 samples                      0.612 to 0.671 V       0.612 to 0.654 V
slow_hot, 40 samples                0.676 to 0.746 V       0.669 to 0.713 V
slow_hot, mean plus three sigma     0.756 V                0.722 V
Gates released, slow_hot            39 of 40 samples       40 of 40 samples
==================================  =====================  =====================

Over the crossings of process and temperature (``signoff sim crossings/crossings.toml level`` and
``release``, nominal and 40 samples on the lowest supply) the level is 0.563 V (ff, -20 C) to
0.700 V (ss, 85 C, typical passives) nominal and 0.540 to 0.723 V over the samples, and every one of
40 samples at ss, 0.75 V, 85 C with typical passives releases its gates. The trip of ``lvl_b``,
which the level bench now prints beside the level, lies within 6 mV of the nominal level at every
crossing, and its highest sample at ss, 0.75 V, 85 C is 0.731 V.

On 300 us and 1 ms ramps (``signoff sim crossings/crossings.toml powerup --at tramp=300e-6,1e-3``
at ff_cold_high and the four new crossings) ``ready`` rose at 0.57 to 0.59 V at ff and -20 C, where
the level is lowest, and at 0.71 to 0.72 V at ss, 0.75 V, 85 C, and the output was inside 1% at the
end of every ramp.

In the first whole run with the new replica the model bench's open-loop deck found no operating
point with ``ready`` high at slow_cold in its eight attempts, where every other bench found one.
The first guess of the powered-up state set ``ready`` and the timer's node but left ``lvl`` and
``lvl_b`` free, and Newton's method then settled with ``lvl_b`` high, which empties the timer. Every
deck that guesses the powered-up state now also sets ``lvl`` to the supply and ``lvl_b`` to 0, and
the model bench at slow_cold gives its figures as before (9.3% noise error, THD ratio 0.88).

Tried and not kept, on the level bench unless another is named:

- A replica in stronger inversion (W/L of 0.25 at 8 um) rose 0.66 mV/K at ss.
- XMCS and XMCK as series pairs of 4 um devices, four times the area, brought the sigma at
  slow_hot to 8.6 mV over 200 samples. Their two new devices shift the mismatch draws of every later
  device, and the open-loop bench's worst sample at slow_cold then read 3.002 MHz.
- Sinks 8 um long raised the level 50 mV and widened its spread, to 28 mV under tt at fast_hot and
  74 mV over it at slow_hot, because XMBD is 4 um long.
- A larger inverter on ``lvl`` (1 by 0.5 um PMOS, 1 by 0.13 um NMOS) changed the output's drift in
  the wake bench's 2 us of power-down at slow_cold, from 0.35 V to 0.71 V, and the dip there read
  73.5 mV against 61.7 mV.

``ready`` now rises about 1 us earlier after pd falls (9.36, 13.26 and 7.45 us at tt, slow_cold
and fast_hot), with the same wake-up dip and inn well forward bias as before. The power-down
current at fast_hot is 0.202 uA and the quiescent power at tt 125.8 uW.

Unity-gain frequency at the slow corners in mismatch
----------------------------------------------------

At ss, 0.75 V with the slow corner's passives the follower's unity-gain frequency sits 1 to 2 sigma
of its mismatch spread above 3 MHz. ``signoff sim signoff/zinda_spread.toml openloop --samples 40``
on a0aa85e, core extracted, gave 2.882 MHz worst at 85 C (slow_hot; mean 3.095, sigma 0.086) and
2.908 MHz worst at -20 C (slow_cold; mean 3.240, sigma 0.137), against at least 3 MHz, with the
phase margin at 61.9 deg or more and ``ready`` high in every sample.

Cause. Nominal ``signoff sim`` runs of the openloop deck, core extracted, in a working configuration
(not committed) with the twelve crossings of 0.75 and 0.95 V, -20 and 85 C and tt (typical
passives), ss (wcs) and ff (bcs) as corners gave 3.09 to 3.22 MHz at ss, 3.72 to 3.88 MHz at
tt and 4.60 to 4.71 MHz at ff. The frequency is gm_eff/Cc1, with gm_eff following the reference's
rppd and Cc1 the MIM corner: (1.1 x 1.1)/(0.9 x 0.9) is 1.49, and the process adds about 2%. The
fast corner has no room for more: its gain margin is 10.81 dB (10.27 dB worst sample) and its step
overshoot 21.8% against 25%. Runs of 40 samples at slow_cold with the blocks from their schematics
and mismatch switched off (``mm_ok=0``) in all but one group of devices put the spread in the pair
current: sigma 0.090 MHz from the reference, 0.051 from the pair-current loop (0.033 from its
target copy XMT, 0.036 from its NMOS mirror), 0.042 from the load and sense devices, 0.016 from the
bias block, 0.010 from the rest of the input cell and 0.007 or less from stage 2, the output stage
and the pair itself, against 0.120 with every device.

Tried on the openloop and step decks, nominal, core extracted, and not kept:

- Rz1 in rhigh (corner +-25%) tracks sheet resistance more than RS, so gm1 Rz1 rises at wcs. Its
  -2300 ppm/K cut the gain margin at slow_cold to 10.6 dB at the same value (7.7 dB at 7 kOhm),
  and slow_hot gained nothing (3.07 MHz).
- Rz1 as rhigh and rsil in series, near zero temperature coefficient (+-20%): +1.5% at slow_hot and
  +0.36 dB of gain margin at fast_hot, but the overshoot at fast_hot rose to 23.4%, and to 28.0%
  with Cc1 8% smaller.
- Rz1 in rsil (+3100 ppm/K): +3.2% at slow_hot, gain margin 10.21 dB at fast_hot.
- Rz1 of 6.2 kOhm: +2.8% at slow_hot, gain margin 9.88 dB at fast_hot. With Cff of 5.4 pF as well
  the overshoot fell to 15.3% but the gain margin to 9.63 dB.
- Rz2 of 5 kOhm: 1.4 dB more gain margin at fast_hot, 5 deg less phase margin, and with a larger Rz1
  and smaller Cc1 an overshoot of 31%.
- MPO and the mirror M6 twice as wide (same current, more gm per uA in the PMOS): the gain margin
  fell 0.9 dB at every corner, with the larger gate on x2.
- The last attempt below with MFO and the replica's footer twice as wide as well: the output's
  power-down level rose and the inn well's forward bias during the wake-up read 516 mV at tt against
  461 mV, a listed miss worsened by 12%.
- The last attempt with the ``vrn`` replica as two 1 um fingers: the narrow fingers need more Vgs,
  and the quiescent power at tt read 137 uW against 130 uW.

An attempt on 0c27c51, run in full and reverted in d25ba7f, changed zinda_output and the bias
block's replica line:

- MNO 120 um in 16 fingers of 7.5 um and the replica XMVN 2.1 um, so MNO carries about the same
  current on twice the width, with more gm per uA. Alone, with the footers doubled too, it lowered
  the overshoot at fast_hot by 2.1 points and raised the phase margin by 2.3 deg.
- Cc2 of 3.5 pF (4.7 pF before), which lifts the unity-gain frequency at every corner.
- Cff of 6.5 pF (2 pF before), with 340 fF of plate load on gn, which returned the gain margin and
  the overshoot at fast_hot.

It met the loop's rows (3.053 MHz worst of 40 samples at slow_hot), but ``signoff run
signoff/zinda.toml`` failed the power-up at slow_cold after the 1 us ramp: the follower ended
4.8 mV below its operating point (0.4454 against 0.4502 V), outside the 1% band, to the end of the
record.

Cause of the power-up miss. A copy of the powerup deck that records the inner nodes, run on the
attempt's cells at slow_cold (``signoff sim`` in a working configuration, not committed), shows
it. While the gates are tied the follower does not regulate: MNO's footer opens on its soft start,
x2 sits at vdd, o1 drifts through Cc1 until stage 2 turns MPO on, and the output jumps by up to
0.15 V and back, at 6 us and again near 10 us after the ramp. Each fall of o1 pulls gn down
through Cff, and gn is tied to ``vrn``, which only Iref (0.75 uA) lifts back. With 6.5 pF on gn,
``vrn`` fell to 0.10 V 10 us after the ramp, and gn was still 20 mV low (0.315 against 0.335 V) when
``ready`` released the ties 12.9 us after the ramp. The follower was then 3 mV from its final value,
and the floating gates kept that error: they ended 1.13 mV apart, which the bulk-driven pair turns
into the 4.8 mV at the output. With Cff at 2 pF the same kick is a third as large, and ``vrn`` had
recovered before ``ready``.

The mend keeps the attempt and acts at that cause: the replica line that ``vrn`` comes from
carries 1.5 Iref (XMVP 24 um in 12 fingers), with XMVN 2.9 um, whose width sets MNO to about
106 uA at tt as before, and its footer XMVF scaled to 1.5 um. Runs of the same deck:

- Twice Iref (XMVP 32 um, XMVN 4.2 um in two fingers) ended 0.05 mV from the operating point at
  slow_cold, but the wake from the high power-down level at slow_hot (0.72 V) dipped 82.4 mV
  against 71.0 mV, because gn came back sooner after the same kick through Cff. In the spread
  configuration's openloop deck, sample 22 at slow_cold also found no operating point with
  ``ready`` high in the deck's eight attempts.
- 1.5 Iref ended 1.1 mV from it at slow_cold, within 1.3 mV at the twelve crossings below, and
  dipped 72.7 mV at slow_hot.
- A timer capacitor of 6.5 pF instead, on the attempt's replica, released the ties 2.6 us later
  and still ended 1.2 mV off. It was not kept, because it does not act at the cause and lengthens
  every wake-up.

The power-down state's operating point of the wake deck. In power-down the output floats on junction
and channel leakages at -20 C, and its DC level at slow_cold is 0.661 V. The wake deck runs with
abstol at 1 fA and gmin at 1 fS. With them Newton's gmin and source stepping fail for the power-down
state at slow_cold, the transient starts from ngspice's 2 ps transient fallback with out at 1 mV,
and out rises to 0.3352 V within 1 us and stays within 0.03 mV of it until pd falls at 2 us. That is
not the output's DC level, since the leakages charge the 33 pF load only slowly. So the deck's
slow_cold figures are for a wake-up 2 us after power-up, and the dip after a long power-down is
larger. ``signoff sim signoff/zinda.toml wake --corner slow_cold`` on 932c85f gave a dip of 53.16 mV
from 0.3352 V. The same run with the deck's earlier options (ngspice's default abstol of 1 pA and
gmin of 1 pS, as at a9e73b3, in a working copy not committed) solved the power-down state and gave
75.28 mV from 0.6612 V, with the wake-up to 1% in 11.36 us and the inn well 374.7 mV forward. On
a0aa85e the deck gives the same figures with either set of options at tt, slow_cold and fast_hot
(43.4, 61.7 and 30.2 mV; 461, 458 and 405 mV) and the same wake-up times.

Figures with the core extracted. For the mend, from ``signoff sim`` runs in a working
configuration (not committed) whose cells are those of this change: the spread configuration's
openloop deck with 40 samples, the main configuration's openloop deck with 20 samples, and every
bench of the main configuration at the three corners without samples. For the design, the same
decks on a0aa85e (``signoff run signoff/zinda.toml`` and the runs above):

===================================  ======================  ======================
Figure                               Design (a0aa85e)        Mend
===================================  ======================  ======================
UGBW, slow_hot (MHz)                 3.086                   3.282
UGBW, slow_hot, 40 samples (MHz)     2.882 worst, sd 0.086   3.058 worst, sd 0.092
UGBW, slow_cold (MHz)                3.222                   3.443
UGBW, slow_cold, 40 samples (MHz)    2.908 worst, sd 0.137   3.092 worst, sd 0.149
UGBW, tt and fast_hot (MHz)          3.81, 4.71              4.04, 4.95
Gain margin, fast_hot (dB)           10.81                   10.83
Gain margin, fast_hot, 20 samples    10.27                   10.31
Phase margin, fast_hot (deg)         54.2                    54.5
Step overshoot, tt, fast_hot (%)     15.4, 21.8              13.4, 22.0
Power-up, 1 us ramp, slow_cold (us)  11.0                    10.7
Wake-up dip (mV)                     43.4, 61.7, 30.2        36.8, 53.2, 24.7
Inn well forward at wake-up (mV)     461, 458, 405           461, 468, 415
Wake-up time, slow_cold (us)         10.5                    11.5
Step down, cmstep_down (us)          21.3, 36.1, 9.4         21.4, 36.2, 9.6
Input noise at 1 MHz (nV/rtHz)       23.3, 22.1, 24.0        24.1, 23.0, 24.8
Model's noise error (%)              6.3, 9.3, 1.9           9.5, 12.8, 5.1
Power-down current, fast_hot (uA)    0.202                   0.213
Quiescent power, tt (uW)             125.8                   125.4
===================================  ======================  ======================

Three figures are at tt, slow_cold and fast_hot in turn; the wake figures of both columns are from
the wake deck with its new tolerances. Over 40 samples every phase margin is 62.4 deg or more and
every operating point has ``ready`` high. The listed misses moved by 2.3% or less where they rose.

Over the twelve crossings of 0.75 and 0.95 V, -20 and 85 C and tt (typical passives), ss (wcs) and
ff (bcs), nominal, the mend gave 3.28 (ss, 0.75 V, 85 C) to 4.95 MHz, a phase margin of 52.1 deg or
more and a gain margin of 10.83 dB or more, and the recording copy of the powerup deck settled
within 14.6 us of a 1 us ramp. The step's overshoot at ff, 0.75 V, 85 C with bcs passives is 25.7%,
against 25.0% on a0aa85e: the own row ``step_overshoot`` misses there on both, by 0.03 points before
and 0.7 points now, and that crossing is listed in ``signoff/pending``. Every other crossing gives
22.0% (fast_hot) or less.
