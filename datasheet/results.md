# Datasheet figures beyond the specification's rows

These are the figures that an integrator asks for first and that the specification does not hold to
a limit: output swing, input common-mode range, input bias current, slew and settling, and PSRR+
against frequency. Every figure is from the transistors with `zinda_input` and `zinda_ref` extracted
from their layout and the bias block, the pair-current loop, stage 2 and the output stage from their
schematics (source "extracted core"). The tables are from the commands of `make datasheet` on the
design with the output stage change for the slow corners' unity-gain frequency (MNO twice as wide,
Cc2 3.5 pF, Cff 6.5 pF and `vrn` at 1.5 Iref). The benches are plain ngspice decks in `datasheet/`
and run through `datasheet/datasheet.toml`, a configuration of kind models with no rows, so nothing
here gates CI.

Each figure was taken with one bench at one corner per command:

```
signoff sim -j 2 --out build/datasheet/BENCH_CORNER datasheet/datasheet.toml BENCH --corner CORNER [--at ...]
```

with `--at vcm=...` for `cmrange`, `--at step=200m,-200m` for `slew` and `--at
step=10m,-10m,200m,-200m` for `settle`. `make layout` must have written `build/layout/*.gds` first.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 0.80 V | 27 C | typical |
| slow_cold | ss | 0.75 V | -20 C | wcs |
| fast_hot | ff | 0.95 V | 85 C | bcs |

## Output swing

The buffer runs inverting at -1 with 100 kOhm resistors about VDD-0.3 V, and a DC sweep of the input
in 1 mV steps takes the output from beyond one rail to beyond the other. The input common mode stays
at VDD-0.3 V, so the figure is that of the output stage and not of the input range (a follower would
leave its input range first). Two copies of the buffer are swept together, one loaded with 33 pF
alone and one with 33 pF and 10 kOhm to VDD/2. At DC the 33 pF draws nothing, so that case is loaded
by the 100 kOhm feedback network alone.

We define the swing as the output range, about the quiescent point (input and output at VDD-0.3 V),
over which the incremental gain stays within 1% of its value at the quiescent point. The incremental
gain is the slope of a least-squares line over 10 mV of input, because point-to-point differences
carry about 0.1% of solver noise. `zinda.post_swing` walks out from the quiescent point on both
sides and interpolates where the gain leaves the band.

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| swing_high_33p_v | 0.725 | no point | 0.859 | V |
| swing_low_33p_v | 0.051 | no point | 0.067 | V |
| swing_high_10k_v | 0.717 | no point | 0.851 | V |
| swing_low_10k_v | 0.077 | no point | 0.094 | V |
| Top headroom, 10 kOhm (VDD - swing_high_10k_v) | 83 | | 99 | mV |
| Nominal gain, 33 pF / 10 kOhm | -0.9989 / -0.9981 | | -0.9986 / -0.9981 | |

At slow_cold the run stopped with no operating point with `ready` high in 8 attempts, so the
swing has no figure there. Before the loop it was 0.684 V and 0.049 V into 33 pF.

The sweep at slow_cold needs 500 iterations per point (`itl2`). With the default of 50, points near
the top rail fail and fall back to the operating-point loop's 2 ps transient, and the run did not
finish in 8 minutes.

## Input common-mode range

The follower's loop gain is measured as in `benches/openloop.sp` (double injection) with the input
common mode set by `--at vcm=...`, from near vss to VDD-0.05 V. Steps are 25 mV near both edges and
50 to 100 mV between them. The input current is the current into inp at the operating point
(negative flows out of the pin). Values under 0.001 nA lie below the solver's current tolerance
(abstol of 1 pA) and are shown as such.

| VDD - vcm (V) | tt (dB) | tt input (nA) | slow_cold (dB) | slow_cold input (nA) | fast_hot (dB) | fast_hot input (nA) |
|---|---|---|---|---|---|---|
| 0.800 |  |  |  |  | 32.8 | -79294 |
| 0.750 | 47.8 | -4694 |  |  | 42.9 | -46417 |
| 0.725 | 55.2 | -2028 |  |  |  |  |
| 0.700 | 61.5 | -839 | 52.2 | -19.2 | 52.2 | -21426 |
| 0.675 | 66.0 | -345 | 59.8 | -6.47 |  |  |
| 0.650 | 67.9 | -145 | 65.8 | -2.26 | 60.7 | -7279 |
| 0.625 |  |  | 68.1 | -0.835 |  |  |
| 0.600 | 68.3 | -28.5 | 68.4 | -0.33 | 66.2 | -2030 |
| 0.550 |  |  | 68.1 | -0.0647 | 68.0 | -574 |
| 0.500 | 67.7 | -2.04 | 67.8 | -0.0163 |  |  |
| 0.450 |  |  |  |  | 67.7 | -65.6 |
| 0.400 | 66.9 | -0.242 | 67.3 | -0.00141 |  |  |
| 0.350 |  |  |  |  | 66.4 | -10.6 |
| 0.300 | 65.9 | -0.0325 | 66.5 | < 0.001 | 65.6 | -4.40 |
| 0.250 | 65.1 | -0.0119 | 65.8 | < 0.001 | 64.4 | -1.80 |
| 0.200 | 63.7 | -0.00411 | 64.7 | < 0.001 | 62.1 | -0.664 |
| 0.175 | 62.5 | -0.00229 | 63.9 | < 0.001 | 60.0 | -0.364 |
| 0.150 | 60.5 | -0.00118 | 62.6 | < 0.001 | 56.7 | -0.161 |
| 0.125 | 56.8 | < 0.001 | 60.3 | < 0.001 | 51.9 | -0.024 |
| 0.100 | 51.1 | < 0.001 | 55.7 | < 0.001 | 46.0 | 0.0711 |
| 0.075 | 43.7 | < 0.001 | 48.2 | < 0.001 | 39.2 | 0.139 |
| 0.050 | 34.8 | < 0.001 | 38.6 | < 0.001 | 31.2 | 0.188 |

The edges below are linear interpolations of the gain in dB between the two sweep points that
straddle 60 dB.

| Corner | Lower edge | Upper edge | Gain at VDD-0.05 V |
|---|---|---|---|
| tt | 0.094 V (VDD-0.706 V) | 0.653 V (VDD-0.147 V) | 34.8 dB |
| slow_cold | 0.076 V (VDD-0.674 V) | 0.627 V (VDD-0.123 V) | 38.6 dB |
| fast_hot | 0.296 V (VDD-0.654 V) | 0.775 V (VDD-0.175 V) | 31.2 dB |

The pair-current loop carries no DC, so the DC gain over the range is as it was before the loop.
The range that holds at every corner is therefore VDD-0.65 V to VDD-0.18 V by the gain alone. Note
that the specification keeps the input within 0.3 V of VDD. Below that the source-well junction of
the pair is forward-biased by more than 0.3 V, and the input current grows six to thirteen times for
every 100 mV (66 nA at VDD-0.45 V and 7.3 uA at VDD-0.65 V at fast_hot). For a source impedance of
100 kOhm or more the usable range is bounded by that current, not by the gain. The unity-gain
frequency stays above 3 MHz from VDD-0.65 V to VDD-0.1 V at every corner, and the phase margin has
its lowest value inside the range at fast_hot (50.2 deg at VDD-0.6 V).

## Input bias current

Two followers sit in one deck at VDD-0.3 V. One has 100 kOhm in series with inp and 100 kOhm in the
feedback, and one has 1 kOhm in both places. Zero-volt sources read the current into each input of
the first one (negative flows out of the pin). The added offset is the output offset with 100 kOhm
less the one with 1 kOhm. That difference is resolved to about 1 uV (the node tolerance vntol), so
the drop of the two bias currents across 100 kOhm, 100 kOhm·(ibias_n - ibias_p), is given beside it.

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| ibias_p_na | -0.033 | -0.00013 | -4.37 | nA |
| ibias_n_na | -0.027 | -0.00011 | -3.59 | nA |
| vos_source_mv (100 kOhm less 1 kOhm) | 0.0028 | -0.0021 | 0.077 | mV |
| vos_drop_mv (bias currents across 100 kOhm) | 0.0006 | 0.000002 | 0.079 | mV |
| vos_100k_mv, vos_1k_mv (systematic, no mismatch) | 0.298, 0.295 | 0.209, 0.212 | 0.453, 0.376 | mV |

Both inputs source current, from the forward-biased source-well junction of the pair. inp carries
about 20% more than inn at tt and fast_hot. The replica MR has its well on inp as well, which can
account for the difference. At slow_cold the currents lie below the solver's current tolerance of 1
pA, so they mean "under 1 pA", and vos_source_mv there is solver resolution. At fast_hot the two
offsets agree with the drop across the resistors within 2 uV.

## Slew and settling

The follower starts at VDD-0.3 V and is stepped through 1 kOhm, with 1 kOhm feedback and 33 pF, by
an input edge of 10 ns at 2 us. The transient runs 20 us. The final value is the operating point
with the input at its final level, so it includes the floating gates at their DC bias. Slew is taken
from 20% to 80% of the 200 mV steps. Settling is the time from the middle of the input edge until
the output stays within 1% of the step, from `zinda.post_settle` (it needs 2 us of record after the
settle point).

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| settle_us, 10 mV up | 0.359 | 0.309 | 2.66 | us |
| settle_us, 10 mV down | 0.254 | 0.307 | 3.13 | us |
| overshoot_pct, 10 mV up | 13.4 | 10.6 | 22.1 | % |
| overshoot_pct, 10 mV down | 12.2 | 11.2 | 26.4 | % |
| slew_up_v_per_us, 200 mV | 0.135 | 0.049 | 0.584 | V/us |
| slew_down_v_per_us, 200 mV | 18.3 | 18.3 | 17.6 | V/us |
| settle_us, 200 mV up | 15.0 | fails | 1.40 | us |
| settle_us, 200 mV down | fails | fails | 11.4 | us |

These are from the design with the output stage change for the slow corners, with the commands
above. Where a 200 mV step does
not settle within the record, the post fails with these errors, the output's distance from its final
value at 20 us against a band of 2 mV:

| Step | tt | slow_cold | fast_hot |
|---|---|---|---|
| 200 mV up | settles | -5.5 mV | settles |
| 200 mV down | -4.1 mV | -9.1 mV | settles |

Before the stability change the up step's output ran up to vdd through the common-mode path (a peak
of 0.799 V at tt, against 0.700 V after it, design review S5), which gave a faster slew figure of 0.656,
0.212 and 1.46 V/us. The output now rises more slowly and without that excursion. The current that
limits the rise was not measured. The down step still drives the output to vss with the input edge,
as the design notes describe for the common-mode step down, and the gates keep a differential charge
afterwards. The input itself moves at 20 V/us, so the printed down slew is that of the edge. Note
that the 200 mV down step ends at VDD-0.5 V, outside the specification's input range.

## PSRR+

The follower at VDD-0.3 V has a 1 V AC source on the supply (behind 0.5 Ohm) with the input held at
a fixed level. PSRR+ is the ratio of the supply signal to the output signal. The curve runs from
1 mHz to 10 MHz at 20 points per decade, and each run writes it to `psrr.txt` (frequency, PSRR in dB
and its phase in degrees) in its run folder under `build/datasheet/`.

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| psrr_dc_db (1 mHz) | 67.9 | 70.3 | 70.2 | dB |
| psrr_10hz_db | 67.9 | 69.6 | 70.3 | dB |
| psrr_1khz_db | 64.9 | 67.5 | 73.8 | dB |
| psrr_10khz_db | 68.8 | 67.0 | 63.2 | dB |
| psrr_100khz_db | 32.5 | 32.0 | 31.7 | dB |
| psrr_1mhz_db | 15.3 | 14.8 | 15.8 | dB |

With the pair-current loop the rejection holds above 60 dB up to 10 kHz, and falls by about 35 dB
from 10 kHz to 100 kHz with the loop gain of the pair-current loop. Before the loop it was 33.5 to 39.6 dB at
10 kHz and 18 to 20 dB at 100 kHz. Above 100 kHz little is left, so a supply that carries
switching ripple needs filtering ahead of the macro.
