Design review
=============

The plan was reviewed against the specification by working concrete cases through it, before the
first cut was built. The table keeps each finding with the fix that the cells now carry and the
bench that covers it. The figures are with zinda_ref and zinda_input extracted from their layout,
from ``signoff sim signoff/zinda.toml BENCH --corner CORNER``, one bench and corner at a time, and
for the operating points from ``signoff sim signoff/zinda.toml oppoint --schematic``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - o2 bypasses the Miller node
     - With the resistor-split load, the inn signal reached out through o2 and M5b around Cc1, and
       the ncm and o2 poles near 1.3 and 1.7 MHz resonated near 7 MHz.
     - critical
     - Stage 2 is driven from o1. CR sits across R2 alone, because a shunt across R1 feeds ncm into
       o1 with the wrong sign above gm3/CR. M5b takes ncm through a 1 MOhm, 1 pF low-pass.
     - openloop, the follower's loop by double injection: phase margin 50.0 to 62.9 deg, gain
       margin 7.7 to 10.6 dB over the corners. wake at tt settles in 7.1 us (``doc/wake_tt.png``).
   * - Offset through the bulk larger than budgeted
     - gm/gmb of 6 to 7 with 50 um² pairs and 100 um² loads gave 4.0 to 4.7 mV sigma.
     - critical
     - Pair of 120 um² per device, R1 and R2 of 1.4 MOhm. The kit gives gm/gmb of 3.9 to 4.7, not
       6.5, so 32 um² loads in strong inversion meet the row without the 300 um² of the plan.
     - offset, 30 samples: 3.49, 3.86 and 2.98 mV at tt, slow_cold and fast_hot. oppoint: gm1,
       gmb1 and gm3 of 119, 27 and 76 uS (tt), 100, 21 and 67 uS (slow_cold), 142, 37 and 84 uS
       (fast_hot).
   * - MNO on o1 swamps Cc1
     - MNO as a copy of M3 would put 2 to 6 pF on o1 against Cc1 of 2.5 pF.
     - major
     - MNO is driven from x2 through CAB (2 pF), with its DC from the ``vrn`` replica through a
       biased gate resistor, tied at wake-up like the pair's gates.
     - oppoint: 0.38 to 0.45 pF on o1 beside Cc1 of 2.6 to 3.2 pF. openloop: phase margin of 20
       samples at least 48.4 deg (fast_hot).
   * - Long-channel NMOS leak in power-down
     - At fast_hot, unfootered long NMOS branches leaked 0.2 to 1.4 uA, and a follower's floating
       output forward-biased M2's well.
     - major
     - Short-channel footers under M3, M4, M5a, M5b, MNO, the ``ibias`` sink and the replicas. The
       pd bench is a follower and, as a second case, the gain -1 connection.
     - pd at fast_hot: 0.192 uA, the larger of the follower and the gain -1 connection. The
       follower's output floats, so M2's source-well junction still sits 0.38 V forward; its
       current is inside the 0.192 uA.
   * - Minimum-length ties cannot bring the gates down
     - At slow_cold a minimum-length tie stops conducting 0.1 to 0.15 V above ``vqfg``.
     - critical
     - Transmission gates of 4 um width with a 2 um NMOS channel. A 1 um width was not enough
       (see the design notes).
     - wake and powerup print v(g1) - v(g2) at the rising edge of ``ready``: at most 0.16 mV in
       magnitude at every corner and ramp. v(g1) - v(vqfg) is under 1 mV at tt and slow_cold and
       1.2 to 3.6 mV at fast_hot, which is common to both gates.
   * - Reference current formula
     - Iref = Ut ln(K)/RS gives 0.77 uA with 70 kOhm.
     - minor
     - RS is 62 kOhm of rppd, not 54 kOhm, because the drain-voltage dependence of the K device in
       weak inversion raised the current. Both core devices are self-cascoded.
     - powerup: Iref of 1.01 uA (tt), 0.75 uA (slow_cold) and 1.40 uA (fast_hot), read from a copy of
       the reference mirror in zinda_bias.
   * - Detector capacitor
     - A 1:1 mirror needs 12.5 pF for a 5 us trip.
     - minor
     - 1:4 mirror. The capacitor is 5.4 pF so that ``ready`` comes after the tied follower has
       settled (see the design notes).
     - wake: ``ready`` after 9.2 us (tt), 13.2 us (slow_cold) and 7.4 us (fast_hot).
   * - Gate tunnelling through the gate resistors
     - Not reached in the review. The first operating point put the gates 77 mV above ``vqfg``.
     - critical
     - Gate resistors are biased channels near 30 MOhm, fed from a replica diode on ``vqfg``.
     - Every bench that sets an operating point prints the gates against ``vqfg``: 0.28 to 0.32 mV.
   * - Gates tied at ss, 0.75 V, 85 C
     - One of 40 samples kept ``ready`` low, its level 0.746 V.
     - critical
     - Replica diode at W/L of 1, a smaller rppd drop.
     - zinda_spread: release 40 of 40, level at most 0.713 V.
   * - UGBW in mismatch at ss, 0.75 V
     - 2.88 MHz worst sample at 85 C, 2.91 at -20 C.
     - major
     - MNO twice as wide, Cc2 3.5 pF, Cff 6.5 pF, ``vrn`` at 1.5 Iref.
     - zinda_spread openloop, 40 samples: 3.058 MHz worst.
   * - Analysis conditions
     - Gain error rows omitted their 100 kOhm resistors, and analyses with ``xbias.lvl`` free can
       settle with ``ready`` low.
     - minor
     - Rows name them. Operating conditions give the benches' nodeset and ``ready`` check.
     - inverting bench, Rin and Rf 100 kOhm.
   * - Wake dip's start
     - At slow_cold the wake deck starts at 0.335 V, below the output's 0.661 V power-down
       level, and understates the dip.
     - minor
     - Documents give 75.3 mV as the worst.
     - wake, slow_cold, default tolerances: 75.28 mV.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 30 30

   * - Case
     - Failing case
     - Status
     - Fix
     - Covering run and figure
   * - 1. Common-mode step starves the pair
     - A follower stepped from VDD-0.3 V to VDD-0.1 V lifts the gates with the input, and the pair
       current collapses until the gate resistors recover.
     - fixed
     - The pair-current loop (review of the pair-current loop, below).
     - cmstep (own row ``cm_step``): before the loop the pair fell from 5.6 to 0.10 uA at tt, and
       the output was still 41 mV (tt), 33 mV (slow_cold) and 29 mV (fast_hot) off 55 us after the
       step. With the loop it settles in 0.67 us (tt), 2.7 us (slow_cold) and 0.76 us (fast_hot).
   * - 2. Load area puts the ncm pole below the unity-gain frequency
     - Loads of 300 um² put 5 pF on ncm, a pole near 1.4 MHz.
     - already handled
     - The kit's gm/gmb of 3.9 to 4.7 lets 32 um² loads meet the offset row. A degenerated load
       was tried and gave 1.7 mV sigma, but cut the phase margin to 15 to 27 deg, so it was not
       kept.
     - offset: 3.86 mV sigma at slow_cold. openloop: unity-gain bandwidth of 20 samples at least
       3.12 MHz at slow_cold.
   * - 3. Settling to a final value can hide a frozen error
     - On a slow ramp the detector tripped before the amplifier could work, and the gates stored
       the error.
     - fixed
     - Final is the settled follower's operating point in wake and powerup. The detector charges
       only once a supply-headroom replica conducts, and a ramp sense holds ``ready`` low until
       the supply stops rising.
     - powerup, 100 us ramp: ``ready`` 6.6 us (tt), 7.8 us (slow_cold) and 5.3 us (fast_hot)
       after the ramp's end. Settling at most 9.6 us over both ramps.
   * - 4. Power-down bench hides MPO's leakage
     - The follower lets out float to VDD, so MPO has no drain-source voltage.
     - fixed
     - The pd bench also powers down the gain -1 connection with its source and inp at VDD-0.3 V,
       and reports the larger current.
     - pd at fast_hot: 0.192 uA, the larger of the two connections.

Repairs from the review of the first landing
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 30 30

   * - Case
     - Failing case
     - Status
     - Fix
     - Covering run and figure
   * - Gain margin
     - The follower's loop had 6.0 dB of gain margin at fast_hot (5.1 dB in its worst sample), and a
       10 mV follower step overshot 50% there.
     - open, three attempts
     - MNO's gate resistor and the pair bias made corner-proof, Cc1 2.9 pF, Cc2 4.7 pF, Rz1 6 kOhm.
       Shorter or narrower loads reached 10 dB but broke the offset row (design notes, gain
       margin).
     - openloop (own rows ``gain_margin`` and ``gain_margin_mismatch``): 7.7 dB at fast_hot, 7.2 dB
       worst sample before the pair-current loop; 9.6 dB (fast_hot) and 8.4 dB worst sample
       (slow_cold) with it. step (own row ``step_overshoot``): 49% at fast_hot before the loop, 39%
       with it.
   * - Wake dip
     - After pd falls, out fell to about 0 V for about 2.5 us before rising.
     - stated
     - Two sink-enable circuits were tried and not kept (design notes, output dip). The dip is
       stated in the datasheet.
     - wake prints ``dip_mv``: 374 mV (tt), 709 mV (slow_cold), 439 mV (fast_hot) before the
       pair-current loop, 363 to 478 mV with it. The wake row is met, 6.2 to 10.0 us.
   * - Slow supply ramps
     - On a 300 us ramp ``ready`` rose long before the ramp ended, and the output kept a
       common-mode error for milliseconds.
     - open, listed
     - The pair-current loop settles the 300 us ramp at tt, but not the 1 ms ramp at slow_cold or
       the 300 us ramp at fast_hot (review of the pair-current loop, below).
     - powerup (own row ``powerup_slow``).

Review of the pair-current loop
-------------------------------

The loop was planned with five findings from a review of the plan (L1 to L5). The built loop then
went to a second review, by a reviewer with no part in it, who worked the corners, the steps, the
wake-up and the slow ramps through the cells and ran the benches on the schematic. Figures are with
zinda_ref and zinda_input extracted, from ``signoff run signoff/zinda.toml``, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 30 30

   * - Finding
     - Failing case
     - Status
     - Fix
     - Covering run and figure
   * - L1. ``vcmc`` cannot swing far enough at slow_cold
     - With Ccm equal to Cin a 0.2 V step needs 0.33 V of ``vcmc`` one way and 0.30 V the other,
       and a finite-gain loop with a 5% ratio error moves the rest level by 0.12 V.
     - fixed
     - Ccm is twice Cin (eight units a side). The loop's DC is taken out through Ra into MR's
       current, so the rest level moves only by Ra times the trim.
     - cmstep prints the swing: ``vcmc`` falls 0.15 V for the up step at slow_cold, from a rest
       93 mV below the bias line. The largest up step that settles at slow_cold is 0.2 V; 0.25 V
       leaves 8.3 mV against a 7 mV band (review run, schematic).
   * - L2. A step down starves stage 2 of its common-mode rejection
     - At slow_cold the pair current rises some 140 times before the loop acts, and out falls to
       vss.
     - open, listed
     - Not built. Diodes across the ``ncm`` filter conduct 1.3 nA at 0.15 V at slow_cold, and M5b
       on ``ncm`` unfiltered did not help, because ``ncm`` itself lags o1 and o2 through R1 and R2.
       A gn clamp alone did not help either (design notes, pair-current loop).
     - cmstep_down (own row ``cm_step_down``) does not settle; cmstep (own row ``well_forward``)
       prints 0.75 to 0.78 V.
   * - L3. Ccm loads the bias line at wake-up
     - A clamped ``vcmc`` would add 2 x 7 pF to what ``ibias`` pulls down from vdd.
     - fixed
     - ``vcmc`` is tied to the bias line with the gates in power-down and while ``tie`` is high.
     - wake 6.2 to 10.0 us; at ``ready`` ``vcmc`` sits 2 mV from the bias line (review run).
   * - L4. The loop winds up while the ties are closed
     - An integrator with no authority runs to a rail behind the clamp.
     - fixed
     - While ``tie`` is high ``vint`` is tied to a quarter replica of the output stage carrying its
       load current.
     - at ``ready``, ``vint`` sits 0.1 mV from the replica (review run); wake and powerup rows met.
   * - L5. The wake dip is not an excursion of gn
     - After pd falls MNO sinks its full current while x2 is still high, and out falls to vss.
     - open, next work
     - Not built; it belongs to the output stage under large signals.
     - wake prints ``dip_mv``: 363 to 478 mV, the inn well forward-biased 0.75 to 0.85 V for
       about 3 us (review run).
   * - Ccm on one stiff ``vcmc`` attenuates the signal
     - The plan held the unity-gain frequency by scaling Cc1 with the gate attenuation. With Cc1 at
       1.75 to 2 pF the phase margin at fast_hot fell to 32 to 37 deg (schematic).
     - fixed
     - Each Ccm array returns to ``vcmc`` through its own Rk of 50 kOhm, so Ccm floats with its gate
       near the unity-gain frequency. Cc1 keeps 2.9 pF. The cost is noise (see the next row).
     - openloop: unity-gain frequency of 20 samples at least 3.20 MHz (slow_cold), phase margin of
       20 samples at least 56.7 deg (fast_hot).
   * - Rk noise
     - Rk's thermal noise reaches each gate through Ccm, uncorrelated between the sides.
     - accepted
     - None; it stays under the noise row. The model carries it as a term of its own.
     - noise: 34 to 48 nV/rtHz at 1 MHz against at most 70; model noise error at most 1.8%.
   * - Slow supply ramps open the ties mid-ramp
     - On a 1 ms ramp at slow_cold ``ready`` rises at 72% of the supply, and the gates store
       18 mV of difference, which the loop cannot remove.
     - open, listed
     - Two stronger ramp senses tried, not kept (design notes, slow supply ramps with the loop).
     - powerup (own row ``powerup_slow``): 68 mV off at slow_cold, 1 ms, and 12 mV off at fast_hot,
       300 us, 40 us after the ramp.
   * - Gate excursions discharge one gate through its resistor
     - When a gate rises above the bias line, its gate resistor conducts exponentially more, so an
       asymmetric excursion leaves a differential charge.
     - open, listed
     - None yet; a bound on the gate excursion or symmetric gate resistors was proposed. It limits
       the down step and steps larger than 0.2 V.
     - cmstep: the up step leaves 1.3 mV at the gates at slow_cold, inside the band.

Review of the landed pair-current loop
--------------------------------------

The loop as it landed was read cell by cell and its benches were run from a clean clone at the three
corners with the core extracted. Five findings came out of it. R3 and R4 belong to the output stage
under large signals and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 30 30

   * - Finding
     - Failing case
     - Status
     - Fix
     - Covering run and figure
   * - R1. The README's first command judged signoff's rows itself
     - ``make typical`` ran a module that read the row lines of ``signoff sim`` and decided with
       patterns of its own whether a miss was pending, and it took 9 of the 23 minutes of CI.
     - fixed
     - The module, its tests and cases and its step in ``.ci/run`` are gone. ``make typical`` is one
       ``signoff sim`` call at tt on the benches whose rows are all met there, and its exit status
       is signoff's.
     - ``make typical``: exit 0, every row met at tt, on the design with the noise change.
   * - R2. Rk's thermal noise doubled the input noise
     - 41.1, 33.7 and 47.5 nV/rtHz at 1 MHz at tt, slow_cold and fast_hot, against 18 to 20.5
       before the loop.
     - fixed
     - Rk of 1.91 MOhm at tt with the loop's zero scaled to it, a 1:3 sense copy, Cc1 3.3 pF, and
       an NMOS limiter in series with each gate resistor (design notes, noise with the loop; the
       review of that change is below).
     - noise (own row ``noise_aim``): 23.2, 21.4 and 23.7 nV/rtHz at 1 MHz.
   * - R3. The follower loses control on a 0.2 V step down
     - The pair's current rises about 110 times within the edge, out falls to vss, and M2's well is
       forward-biased 0.78 V.
     - open, next work
     - Not built. With the gate resistors bounded the step down now settles at fast_hot (10.3 us).
     - cmstep_down (own row ``cm_step_down``): 36.9; cmstep (own row ``well_forward``):
       748 to 780 mV.
   * - R4. The output goes to the rail at wake-up
     - After pd falls out drops to about 8 mV at tt before rising, and inn drags M2's well forward.
     - open, next work
     - Not built (L5).
     - wake prints ``dip_mv``: 376, 709 and 464 mV at tt, slow_cold and fast_hot.
   * - R5. The crossings were not rerun with the loop
     - No run showed the loop at the crossings of the specification's ranges.
     - fixed
     - ``make crossings`` also runs ``cmloop``, ``cmstep`` and ``cmrr``.
     - Design notes, crossings: every loop row holds at every crossing. The gain margin, the
       overshoot and the well's forward bias miss there as at the main corners, and their pending
       rows say so.

Review of the noise change
--------------------------

The note on the noise (design notes, noise with the loop) went, before change 7 was built, to a
reviewer with no part in it, with the specification and the architecture. The reviewer reran the
note's changes on the schematic (``signoff sim signoff/zinda.toml BENCH --schematic --corner
tt,slow_cold,fast_hot``, with 20 or 30 mismatch samples where a row has them) and measured the kit's
passives at each corner.

.. list-table::
   :header-rows: 1
   :widths: 18 36 12 34

   * - Finding
     - Case
     - Status
     - Run and figure
   * - F1. The note's figures
     - Every figure of changes 1 to 4 reproduced.
     - confirmed
     - Baseline noise 40.75, 33.24 and 47.35 nV/rtHz; change 2 as the note gives it.
   * - F2. Resistances from l/w
     - The note took rhigh at l/w, about 16 to 20% low, and left out the corner spread. Rk of
       590 um is 1.91 MOhm at tt (1.25 to 2.66 MOhm over the corners), and Rk·Ccm is 11.7 us, not
       10 us.
     - fixed in the note
     - ngspice on single kit devices at the three corners.
   * - F3. The function bound
     - The note required the doublet's pole below 25 kHz, but with its pole near 36 kHz (tt) and
       61 kHz (fast_hot) change 2 gave 0.20% and 0.43%. On the low side Rk of 228 kOhm gave 0.87%
       and 300 kOhm 1.02%.
     - fixed in the note
     - inverting with Rk of 70 and 92 um, schematic.
   * - F4. The noise fit
     - The fit of a/Rk + b puts the least Rk nearer 190 kOhm. Rk of 228 kOhm gave 25.6, 22.6 and
       29.9 nV/rtHz, but its loop had 55.9 deg of phase margin at fast_hot and the step missed at
       slow_cold.
     - noted
     - noise, cmloop and cmstep with Rk of 70 um, schematic.
   * - F5. Slow supply ramps at tt
     - Change 2 leaves the output 15.7 and 16.5 mV off after 300 us and 1 ms ramps at tt, where it
       settled before, and makes slow_cold (1 ms) and fast_hot (300 us) worse.
     - fixed later
     - Change 7 kept it: 17.3 mV (300 us) and 18.8 mV (1 ms) off at tt with the core extracted. A
       supply level comparator in the bias block now holds ``ready`` until the supply is above
       0.62 to 0.65 V, and every ramp ends inside 1% (design notes, supply level for the ties;
       ``powerup`` at the three corners, core extracted).
   * - F6. Margins of the follower's loop
     - Change 2 lowers the phase margin at fast_hot from 60.7 to 55.7 deg and the unity-gain
       frequency's worst sample at slow_cold from 3.30 to 3.14 MHz on the schematic.
     - accepted
     - Change 7 with the core extracted: worst sample 3.06 MHz against 3, phase margin 52.2 deg
       against 45.
   * - F7. Other rows
     - Loop stability in 60 samples, CMRR and PSRR+ at 10 and 100 kHz, offset, power, wake and
       power-up hold. CMRR at 100 kHz loses 3.3 to 4.2 dB, and the noise at 10 kHz rises 1.3 to 1.9
       times.
     - confirmed
     - The datasheet states the noise below 100 kHz.
   * - F8. Two effects in the step's tail
     - The slow tail set by Rk·Ccm and the gates' stored difference both count.
     - fixed
     - Change 7 bounds the gate resistors' current: cmstep 3.1, 12.0 and 1.7 us at tt, slow_cold and fast_hot.
   * - F9. No missed change met all three rows
     - Neither Rk of 228 kOhm nor 12/1 um diodes met noise, function and the step together.
     - confirmed
     - cmstep with 12/1 um diodes: 27.9 us at slow_cold.
   * - F10. psrr at slow_cold
     - On the schematic the psrr bench reported -79.9 dB at DC from an AC analysis that fell back
       to a transient state.
     - fixed
     - psrr retries its AC operating point until ``ready`` is high; 74.4, 58.4 and 28.0 dB at DC,
       10 kHz and 100 kHz at slow_cold on the schematic.
   * - F11. Stale comments
     - The patches kept the old values in the comments of Rk, MC, Cm, Rz and Cc1.
     - fixed
     - The cells carry the new values.

The drawn core, the model and the planted faults
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Run
   * - KLayout DRC and LVS of zinda_ref and zinda_input
     - no marker, match
     - ``signoff run signoff/zinda_ref.toml`` and ``signoff/zinda_input.toml``
   * - Magic DRC, kit technology, full style
     - zero errors in both cells
     - ``make drc-magic``
   * - LU.b and the wide-metal spacings
     - no violation; the farthest N+ lies 11.6 um (zinda_ref) and 7.1 um (zinda_input) from a tie
     - ``make rules``
   * - Planted layout fault: the pair row in one n-well
     - LVS reports the short between inp and inn
     - fault in ``signoff/zinda_input.toml``
   * - Planted circuit fault: Cc1 returned to x2
     - the phase margin row fails
     - fault in ``signoff/zinda.toml``
   * - Planted circuit fault: M5b at 0.4 um instead of 4 um
     - the dc_gain row fails, and the model fitted from the faulted blocks drops its DC gain with it
     - fault in ``signoff/zinda.toml``; the model bench on the faulted copy (design notes, the
       Python model)
   * - Planted circuit fault: the loop's Miller capacitor returned to vss
     - the cmloop_pm row fails, 33 to 36 deg against at least 60
     - fault in ``signoff/zinda.toml``
   * - Planted circuit fault: Cff returned to out, beside Cc1, instead of gn
     - the ugbw row fails, 2.43 MHz at slow_cold and 2.88 MHz at tt against at least 3 MHz, in hand
       runs of the openloop deck with the edited extracted netlist
     - fault in ``signoff/zinda.toml``
   * - The model's noise against the transistors' .noise at 1 MHz
     - 1.8% (tt), 0.8% (slow_cold), 0.2% (fast_hot), against at most 15%
     - ``signoff sim signoff/zinda.toml model --corner CORNER``
   * - THD on the model, inverting at -1, 400 mVpp at 100 kHz (stretch)
     - 0.032% (tt), 0.046% (slow_cold), 0.018% (fast_hot); the transistors give 0.067%, 0.113% and
       0.036% in the same run
     - ``signoff sim signoff/zinda.toml model --corner CORNER``

Review of the stability change
------------------------------

The change grows CR2 to 0.9 pF with a third MIM unit of the Cin size, adds Cff of 2 pF from o1 to
MNO's gate gn and lowers Rz1 to 5 kOhm. It was reviewed before the layout of zinda_input was redrawn,
so every figure below is from the schematic of every block. The change ran with ``signoff sim
signoff/zinda.toml BENCH --corner tt,slow_cold,fast_hot --schematic -j 2`` (``--samples 20`` for
openloop, step and cmloop, ``--samples 30`` for offset, ``--samples 0`` otherwise), and the same
commands ran on main before the change as the baseline. The crossings ran with ``signoff sim
crossings/crossings.toml openloop step cmstep cmrr --schematic``. Three variants ran from scratch
copies and not from the cells: Rz1 left at 6 kOhm, the planted Cc1 fault on the changed cell, and
the change applied to main with the footer's soft start.

.. list-table::
   :header-rows: 1
   :widths: 20 32 10 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - S1. The gain margin in mismatch still misses
     - fast_hot, mismatch sample 14: 9.92 dB against at least 10 dB, with 10.45 dB at the nominal
       point. The samples spread 0.53 dB below nominal at fast_hot, so the 10.8 dB that the plan
       expects with the core extracted leaves about 0.3 dB.
     - high, own row ``gain_margin_mismatch`` stays open
     - None in the plan. At least 0.6 dB more at fast_hot is needed, from a part that does not
       lower the unity-gain frequency at slow_cold (see S2).
     - ``openloop step --samples 20``: worst samples 10.48, 10.26 and 9.92 dB at tt, slow_cold and
       fast_hot (main 8.46, 7.86 and 8.36 dB). The same on main with the soft start: 9.94 dB.
   * - S2. The unity-gain frequency at slow_cold loses its room
     - The change lowers the worst sample at slow_cold from 3.22 to 3.17 MHz (nominal 3.39 to
       3.34 MHz). With the core extracted main's worst sample is 3.02 MHz (datasheet), so the same
       step lands near 2.97 MHz, under the locked row. The plan's own figures give 3.22 less
       0.22, which is 3.00 MHz. This is an estimate until the extracted run is made.
     - high, locked row ``ugbw_mismatch`` at no margin
     - Rz1 sets the unity-gain frequency at slow_cold and the gain margin at fast_hot together.
       With Rz1 at 6 kOhm the change gives 3.45 MHz at slow_cold but 9.47 dB at fast_hot (8.86 dB
       worst sample). The spread of the unity-gain frequency from slow_cold to fast_hot grows from
       1.42 to 1.47 times, so the change retunes rather than changes that ratio. The extracted
       mismatch run at slow_cold must come before landing.
     - ``openloop step --samples 20``, change and variant with ``XRz1`` at ``l=24u``.
   * - S3. The new MIM units move the mismatch draws
     - Each cap_cmim draws its own area factor in the kit's mismatch library, so the two new
       instances shift the draws of the devices after them (offset of tt sample 1: 2.95 mV on main,
       1.74 mV with the change). At slow_cold, sample 9 finds no operating point with ``ready``
       high in 8 attempts in offset, in cmstep and in the model bench's ``offset_9`` run, so the
       rows ``offset_sigma`` and ``model_noise`` are not measured at slow_cold and fail. Main
       misses other samples the same way (cmloop slow_cold sample 3, step 7 of 20 at slow_cold).
     - high for landing
     - The operating-point search must reach slow_cold sample 9. offset and model must then run
       again with the core extracted, whose draws differ once more.
     - ``offset --samples 30``: sigma 2.47, 2.72 (29 samples) and 2.13 mV (main 2.51, 2.71 and
       2.21 mV). ``model --corner slow_cold``: exits with ``offset_9``.
   * - S4. No change at DC
     - None. The nominal operating point, the quiescent power and the power-down current are those
       of main.
     - none
     - None.
     - ``power oppoint pd --samples 0``: 126.7 uW at tt on both, every operating-point figure equal,
       0.2035 uA in power-down at fast_hot on both.
   * - S5. The step up settles later
     - cmstep at tt takes 5.96 us (3.07 us on main), and at slow_cold 15.80 us (12.37 us). Over 20
       samples at slow_cold it is 14.3 to 17.6 us (main 11.5 to 13.3 us) against at most 20 us.
       The output no longer runs to vdd (peak 0.700 V at tt, 0.799 V on main) but keeps a tail
       below its final value (11 mV low 10 us after the step at slow_cold, against a band of
       6.5 mV). The plan lists 5.9 us at tt without main's figure.
     - medium, own row ``cm_step`` met with 2.4 us left
     - The plan's table must give main's figures. The margin is rechecked with the core extracted.
     - ``cmstep --samples 0`` and ``cmstep --corner slow_cold --samples 20``. Crossings: ss_wcs 4.16
       to 9.45 us, ff_cold_high 1.79 to 4.31 us, ss_cold_low 9.01 to 11.65 us.
   * - S6. The step down and the input wells
     - None new. cmstep_down takes 21.3, 35.9 and 9.4 us (main 22.8, 36.8 and 10.1 us), and the
       wells are forward-biased 748 to 780 mV on both.
     - none new, both rows stay open
     - None.
     - ``cmstep cmstep_down --samples 0``.
   * - S7. Cff deepens the wake-up dip at slow_cold
     - On main without the soft start the dip is 360, 381 and 494 mV at tt, slow_cold and fast_hot
       (376, 362 and 465 mV). On main with the footer's soft start and its open rows, the change
       raises the dip at slow_cold from 57.1 to 73.1 mV against at most 50 mV, keeps tt at
       43.5 mV and lowers fast_hot from 43.4 to 31.7 mV. The inn well's forward bias there is 461,
       372 and 418 mV (461, 449 and 419 mV). Which path of Cff causes it was not isolated.
     - medium, own row ``wake_dip`` further from its limit
     - The change must be rebased on the soft start (zinda_output now has the port ``vbp``; the
       patch applies 7 lines down) and the dip at slow_cold explained before landing.
     - ``wake --samples 0`` on both bases.
   * - S8. The planted Cc1 fault no longer applies
     - ``tests/faults/cc1_on_x2.patch`` carries the old ``XRz1`` line as context, so the patch
       fails on the changed cell and the fault check fails.
     - medium, CI fails
     - Make the patch again on the changed cell. With Cc1 on x2 the phase margin row still fails.
     - ``patch --dry-run``: hunk failed. ``openloop --samples 0`` with the fault on the changed
       cell: 7.4, 17.4 and -2.9 deg.
   * - S9. The other small-signal rows
     - None. Noise, CMRR, PSRR+, the pair-current loop and the inverting gain hold, mostly with
       more room, and every crossing meets the gain margin and the overshoot.
     - none
     - None.
     - See the table below. Crossings: gain margin 10.39 to 12.06 dB (main 8.18 to 9.70 dB),
       overshoot 11.3 to 17.5% (20.4 to 30.1%), CMRR at 100 kHz 31.7 to 37.1 dB.
   * - S10. The output pair as the model sees it
     - The model bench fits the pair at fast_hot at 23.9 MHz with Q 1.47 (main 16.8 MHz, Q 1.06),
       where the plan gives 18.6 MHz with Q 0.84 from its fit of the loop gain. The model's own
       rows hold (noise 5.6% at tt and 1.1% at fast_hot, THD ratio 0.96 and 0.97).
     - low
     - The design note must name the fit that each pole comes from.
     - ``model --corner tt,fast_hot`` on main's model with the changed cells.
   * - S11. The load's corner moves below the loop's crossover
     - With 0.9 pF the corner of R2 and CR2 falls from near 800 kHz to near 130 kHz, under the
       pair-current loop's crossover of 340 to 450 kHz, where the architecture asks the loop to
       cross well below it. The loop still holds and gains a little.
     - low
     - The design notes and the cell's comment give the new corner and why the loop holds.
     - ``cmloop --samples 20``: phase margin at least 75.3 deg and gain margin at least 15.9 dB
       (main 74.8 deg and 15.6 dB, slow_cold sample 3 of main without a value).

Figures of the follower's loop, schematic, nominal point and worst of 20 mismatch samples:

.. list-table::
   :header-rows: 1
   :widths: 28 18 27 27

   * - Figure
     - Corner
     - Main
     - Change
   * - UGBW (MHz), at least 3
     - tt
     - 3.94, worst 3.78
     - 3.95, worst 3.81
   * -
     - slow_cold
     - 3.39, worst 3.22
     - 3.34, worst 3.17
   * -
     - fast_hot
     - 4.80, worst 4.63
     - 4.90, worst 4.77
   * - Phase margin (deg), at least 45
     - tt
     - 63.2, worst 62.0
     - 63.1, worst 61.3
   * -
     - slow_cold
     - 68.6, worst 67.0
     - 68.7, worst 66.9
   * -
     - fast_hot
     - 55.8, worst 54.5
     - 55.7, worst 53.9
   * - Gain margin (dB), at least 10
     - tt
     - 9.16, worst 8.46
     - 11.44, worst 10.48
   * -
     - slow_cold
     - 8.99, worst 7.86
     - 11.77, worst 10.26
   * -
     - fast_hot
     - 8.69, worst 8.36
     - 10.45, worst 9.92
   * - Step overshoot (%), at most 25
     - tt
     - 25.3, largest 25.8
     - 14.1, largest 14.7
   * -
     - slow_cold
     - 18.8, largest 19.5 (13 samples ran)
     - 10.8, largest 11.5 (16 samples ran)
   * -
     - fast_hot
     - 34.8, largest 36.9
     - 19.1, largest 20.5

The other rows at tt, slow_cold and fast_hot, schematic, nominal point:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Main
     - Change
   * - Noise at 1 MHz (nV/rtHz)
     - 22.6, 20.9, 23.1
     - 22.6, 21.5, 23.5
   * - CMRR at 100 kHz (dB)
     - 32.2, 30.4, 32.1
     - 35.0, 34.7, 33.8
   * - PSRR+ at 10 kHz and 100 kHz (dB)
     - 57.4 and 31.6, 59.7 and 29.9, 57.1 and 31.3
     - 62.5 and 33.3, 71.5 and 32.8, 59.8 and 32.2
   * - Pair-current loop, phase and gain margin
     - 75.0 / 15.8, 76.4 / 15.9, 77.8 / 18.8
     - 75.6 / 16.2, 77.0 / 16.2, 77.9 / 19.5
   * - Gain error at 100 kHz (%)
     - 0.17, 0.07, 0.41
     - 0.18, 0.10, 0.42
   * - Step up, cmstep (us)
     - 3.07, 12.37, 1.62
     - 5.96, 15.80, 1.14
   * - Step down, cmstep_down (us)
     - 22.8, 36.8, 10.1
     - 21.3, 35.9, 9.4
   * - Wake (us) and dip (mV), main without the soft start
     - 10.0 / 376, 8.2 / 362, 8.2 / 465
     - 6.4 / 360, 10.3 / 381, 8.2 / 494
   * - Power-up after a 1 us ramp (us)
     - 10.7, 7.6, 9.4
     - 5.4, 9.5, 9.4

The change was then drawn (the third CR2 unit in zinda_input), rebased on the footer's soft start
and run with the core extracted. The findings stand as follows.

- S1 and S2 are met with the core extracted, with little room. ``signoff sim signoff/zinda.toml
  openloop --corner tt,slow_cold,fast_hot --samples 20`` gave a worst gain margin of 10.27 dB
  (fast_hot, sample 17) and a worst unity-gain frequency of 3.10 MHz (slow_cold, sample 5), where
  the schematic gave 9.92 dB and 3.17 MHz. Both rows are judged with the core extracted. A larger
  Cff (3 pF) gave 0.3 dB more gain margin at fast_hot and 0.05 MHz less at slow_cold in hand runs,
  so it was not taken.
- S3 did not recur with the core extracted. ``offset --samples 30`` ran every sample at every
  corner (sigma 2.65 mV at slow_cold), and the model bench ran its 30 offset samples.
- S5 holds with the core extracted: the step up takes 15.7 us at slow_cold against 20 us.
- S7 stands. With the core extracted and the soft start the dip is 43.4, 61.7 and 30.2 mV at tt,
  slow_cold and fast_hot (43.5, 56.0 and 40.6 mV without Cff), and ``wake_dip`` stays open.
- S8 is fixed: the Cc1 fault's patch follows the changed cell, and with it the phase margin is -4.3
  to 16.2 deg. A second planted fault returns Cff to out, beside Cc1, and the unity-gain frequency
  row catches it.
- S10 and S11 are answered in the design notes and in the input cell's comment. The poles of the
  note come from a fit of the follower's loop gain, those of the model bench from a fit of the open
  loop in the inverting connection.
