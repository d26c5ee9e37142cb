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
