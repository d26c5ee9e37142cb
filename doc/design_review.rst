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
       0.64 to 0.66 V, and every ramp ends inside 1% (design notes, supply level for the ties;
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
   * - The model's noise against the transistors' .noise at 1 MHz
     - 1.8% (tt), 0.8% (slow_cold), 0.2% (fast_hot), against at most 15%
     - ``signoff sim signoff/zinda.toml model --corner CORNER``
   * - THD on the model, inverting at -1, 400 mVpp at 100 kHz (stretch)
     - 0.032% (tt), 0.046% (slow_cold), 0.018% (fast_hot); the transistors give 0.067%, 0.113% and
       0.036% in the same run
     - ``signoff sim signoff/zinda.toml model --corner CORNER``
