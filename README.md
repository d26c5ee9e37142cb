# ZINDA

ZINDA is a sub-1 V, low-noise class-AB buffer macro on IHP SG13G2. It runs from 0.75 to 0.95 V
(0.8 V typical) and drives 33 pF. Its input pair is a bulk-driven quasi-floating-gate (BD-QFG)
PMOS pair: each input drives the n-well of its device directly and the gate through a MIM
capacitor, so the pair gives gm + gmb in band and gmb alone at DC. Three stages with nested Miller
compensation follow. The macro carries its own constant-gm reference, a power-down pin and a
bias-ready detector that defines the wake-up.

```
            pd ──► zinda_bias ◄── vbn, vbp ── zinda_ref (beta multiplier, start-up)
                   │  pd_b, tie, tie_b, ready, ibias, vrn
                   ▼
 inp ─┬─ Cin ─ g1 ┐            Cc1 + Rz1 (out → o1)
      └─ well M1 ─┼── o1 ───► zinda_stage2 ── x2 ──┬──────────► MPO gate ──┐
 inn ─┬─ Cin ─ g2 ┤   (R1, ncm, R2‖CR2, o2)         └─ CAB ─ gn ─► MNO gate ──┴── out (33 pF)
      └─ well M2 ─┘                                   zinda_output   Cc2 + Rz2 (out → x2)
                                                     Cff (o1 → gn), MNO's footer on a soft start
         zinda_input          g1, g2 ── Ccm, Rk ── vcmc ◄── zinda_cmloop ◄── isns (M3s on ncm)
```

A pair-current loop holds the tail-less pair's summed current against common mode and supply in
band. M3s, a copy of the loads, senses the summed current on `ncm`. `zinda_cmloop` compares it with
a copy of the reference and moves both floating gates together through Ccm1 and Ccm2 (twice Cin),
each returned to `vcmc` through its own Rk of 1.9 MOhm, whose corner with Ccm near 14 kHz keeps the
loop out of the signal path over the band and its thermal noise low at 1 MHz. An NMOS limiter in
series with each gate resistor bounds the current that a gate lifted above the bias line draws, so a
common-mode step leaves no difference between the gates. The loop carries no DC into a floating
gate. At DC its output returns to the bias line through a resistor whose current trims the pair's
replica.

CR2 (0.9 pF) lets `ncm` follow o2 at MHz, so M3 mirrors M2's current into o1 as fast as M1 sends its
own and a step on the input does not reach o1 as common mode. Cff (6.5 pF) drives MNO's gate from o1
above the inner loop's crossover, a feedforward around stage 2. Together they give the follower at
least 10 dB of gain margin and at most 25% overshoot at the three corners and at the twelve
crossings of supply, temperature and process with its passives in the design notes, except an
overshoot of 25.7% at ff, 0.75 V, 85 C with the fast passives. MNO's footer opens on a ramp after pd
falls, so the output stage does not sink before stage 2 drives x2.

The six blocks are hand-written ngspice subcircuits in `cells/`, and `cells/zinda.spice` only wires
them. A Python model (`zinda/model.py`) holds the open-loop transfer function, offset, noise and the
static nonlinearities of the pair and the output stage, and the `model` bench fits it at each corner
from simulations of the blocks. Every device is an sg13_lv transistor, an rppd or rhigh resistor or
a cap_cmim capacitor. The input stage and the reference are drawn by one gdstk script,
`layout/core.py`, from the kit's PCells, and every bench simulates their extraction. The datasheet,
the design notes and the design review are in `doc/`.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.75 to 0.95 V |
| inp | input | non-inverting input, common mode within 0.3 V of vdd |
| inn | input | inverting input |
| out | output | drives 33 pF |
| pd | input | high powers the macro down |
| ready | output | high once the bias has settled and the floating gates are released |

## Results

Every figure below is from the transistors with `zinda_input` and `zinda_ref` extracted from their
layout and the other four blocks from their schematics (source "extracted core"), except the two
rows of the Python model, which is fitted at each corner from simulations of the same blocks. All
come from one `signoff run signoff/zinda.toml` as `.ci/run` makes it, whose benches run at tt
(0.8 V, 27 C), slow_cold (ss, 0.75 V, -20 C, passives wcs) and fast_hot (ff, 0.95 V, 85 C, passives
bcs). Mismatch rows use signoff's fixed seeds. The worst corner is given.

| Figure | Specification | Result | Worst at | Source | Bench |
|---|---|---|---|---|---|
| Gain error at -1 with 100 kOhm resistors, 400 mVpp at 100 kHz | at most 1% | 0.37% | fast_hot | extracted core | inverting |
| DC open-loop gain | at least 60 dB | 65.6 dB | fast_hot | extracted core | openloop |
| Unity-gain bandwidth into 33 pF | at least 3 MHz | 3.44 MHz | slow_cold | extracted core | openloop |
| Unity-gain bandwidth, 20 mismatch samples | at least 3 MHz | 3.31 MHz | slow_cold | extracted core | openloop |
| Phase margin | at least 45 deg | 54.5 deg | fast_hot | extracted core | openloop |
| Phase margin, 20 mismatch samples | at least 45 deg | 53.8 deg | fast_hot | extracted core | openloop |
| Input noise at 1 MHz | at most 70 nV/rtHz | 24.8 nV/rtHz | fast_hot | extracted core | noise |
| Input noise at 1 MHz, the design's aim (own row) | at most 30 nV/rtHz | 24.8 nV/rtHz | fast_hot | extracted core | noise |
| Offset sigma, 30 mismatch samples | at most 4 mV | 2.65 mV | slow_cold | extracted core | offset |
| Wake-up to 1% as a follower | at most 20 us | 11.5 us | slow_cold | extracted core | wake |
| Power-up to 1%, 1 us and 100 us ramps | at most 20 us | 10.7 us | slow_cold, 1 us | extracted core | powerup |
| Reference start-up to 1% | at most 20 us | 10.8 us | tt, 1 us | extracted core | powerup |
| Power-down current at 0.95 V, ff, 85 C | at most 0.5 uA | 0.21 uA | fast_hot | extracted core | pd |
| Quiescent power at 0.8 V, tt | at most 130 uW | 125.4 uW | tt | extracted core | power |
| DC PSRR+ (stretch) | at least 30 dB | 67.9 dB | tt | extracted core | psrr |
| Model noise at 1 MHz against .noise | at most 15% | 12.8% | slow_cold | model against extracted core | model |
| THD on the model, inverting at -1, 400 mVpp at 100 kHz (stretch) | at most 0.3% | 0.075% | slow_cold | model | model |
| Model THD over the transistors' THD (own row) | 0.67 to 1.5 | 0.85 to 0.93 | fast_hot | model against extracted core | model |
| Common-mode step of 0.2 V up to 1% (own row) | at most 20 us | 16.3 us | slow_cold | extracted core | cmstep |
| CMRR at DC / 10 kHz / 100 kHz (own rows) | at least 60 / 55 / 26 dB | 69.4 / 64.4 / 34.1 dB | fast_hot / slow_cold / fast_hot | extracted core | cmrr |
| PSRR+ at 10 kHz / 100 kHz (own rows) | at least 55 / 26 dB | 63.2 / 31.7 dB | fast_hot | extracted core | psrr |
| Pair-current loop, phase and gain margin (own rows) | at least 60 deg, 10 dB | 73.9 deg, 15.4 dB | tt, slow_cold | extracted core | cmloop |
| Pair-current loop, 20 mismatch samples (own rows) | at least 60 deg, 10 dB | 73.6 deg, 15.0 dB | tt, slow_cold | extracted core | cmloop |
| Common-mode step of 0.2 V back down to 1% (own row) | at most 20 us | 36.2 us (9.6 us at fast_hot) | slow_cold | extracted core | cmstep_down |
| Forward bias of an input well during the steps (own row) | at most 400 mV | 780 mV | tt | extracted core | cmstep |
| Power-up to 1%, 300 us and 1 ms ramps (own row) | at most 20 us | inside 1% at the ramp's end | every corner | extracted core | powerup |
| Supply level that releases the gates (own rows) | 0.6 to 0.72 V | 0.620 to 0.649 V, samples 0.612 to 0.654 V | fast_hot, slow_cold; tt samples | extracted core | level |
| Gain margin (own rows) | at least 10 dB | 10.83 dB, 10.31 dB worst sample | fast_hot | extracted core | openloop |
| Overshoot of a 10 mV follower step (own row) | at most 25% | 22.0% | fast_hot | extracted core | step |

A second models configuration, `signoff/zinda_spread.toml`, runs the same core at slow_hot (ss,
0.75 V, 85 C, passives wcs), the crossing where the supply level that releases the gates is
highest and the follower's unity-gain frequency lowest, and at slow_cold, with 40 mismatch samples.
Its figures are from `signoff run signoff/zinda_spread.toml` as `.ci/run` makes it:

| Figure | Limit | Result | Source | Bench |
|---|---|---|---|---|
| `ready` and the gates released 50 us after a 1 us ramp (own rows) | every sample | 40 of 40 | extracted core | release |
| Supply level that releases the gates (own row) | at most 0.73 V | 0.669 to 0.713 V | extracted core | level |
| The same level, mean plus three sigma (own row) | at most 0.73 V | 0.722 V | extracted core | level |
| Unity-gain bandwidth into 33 pF, slow_hot and slow_cold (own row) | at least 3 MHz, every sample | 3.058 MHz (slow_hot), 3.092 MHz (slow_cold) | extracted core | openloop |
| Phase margin, the same samples (own row) | at least 45 deg, every sample | 62.4 deg (slow_hot) | extracted core | openloop |
| `ready` high at the loop bench's operating point (own row) | every sample | 80 of 80 | extracted core | openloop |

The drawn cells pass the kit's KLayout DRC, netgen LVS and their locked rows in their own
configurations (`signoff/zinda_ref.toml`, `signoff/zinda_input.toml`), Magic's DRC (`make
drc-magic`) and our own measurement of LU.b and the wide-metal spacings (`make rules`).

Not met, and listed in `signoff/pending` with their figures: the step back down at tt and slow_cold
and the forward bias of the input well that it causes, the output's fall after pd falls (75.3 mV at
slow_cold after a long power-down against 50 mV), the inn well's forward bias during the wake-up
(468 mV at slow_cold against 400 mV), and the step's overshoot at ff, 0.75 V, 85 C with the fast
passives (25.7% against 25%), a crossing that no configuration runs.
The four leaf cells not yet drawn (`zinda_bias`, `zinda_stage2`, `zinda_output`, `zinda_cmloop`) and
the whole macro's top cell, LEF and symbol are listed there too, and the next lock's limits files
for the four cells sit unchanged in `signoff/`.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT`, and Magic for the DRC of our own. Python 3 with numpy, scipy,
matplotlib, pytest and gdstk runs the layout script, the model and the measurement scripts. Every
make target that needs them installs them first from `requirements.txt`, so the two commands below
need no other set-up. The layout script draws each device through the kit's KLayout Python
(`$PYTHON_EXE`), one PCell at a time (`layout/pcells.py`).

ZINDA holds no logic beyond the transistor-level sequencer of its bias block, because the kit's
standard cells have Liberty views only from 1.08 V up, well above the buffer's supply. There is
therefore no OpenROAD flow and no Icarus reset test in this project, although both tools are
installed.

Run the buffer at the typical corner and print its figures:

```
make typical
```

It builds the drawn cells and runs one `signoff sim` call at tt, without the mismatch rows, on the
benches that show the buffer doing its job: `inverting`, `openloop`, `noise`, `power`, `pd`, `psrr`,
`cmrr` and `cmloop`. Every row of these benches is met at tt, so the command ends with signoff's own
exit status and prints each figure and row as signoff prints them. The `wake` bench is left out
while its own row `wake_well_forward` stays open at tt (461 mV against 400 mV, `signoff/pending`);
`signoff sim signoff/zinda.toml wake --corner tt --samples 0` runs it and ends with that miss. It takes about
2 minutes on 8 cores. `signoff sim` is a working run, not a sign-off.

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make check` runs the pytest tests, builds the layout, runs `make drc-magic` and `make rules`, each
of which fails when it finds an error or cannot run, and then `signoff run` on each configuration in
`signoff/`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until every row is
met, `signoff run signoff/zinda.toml` ends with `SIGNOFF OPEN` and lists the items of
`signoff/pending`.

`make crossings` runs the bias, supply level, gate release, open-loop and step benches, the
pair-current loop's benches (cmloop, cmstep, cmrr) and the power-up bench on 300 us and 1 ms ramps
at the crossings of the specification's ranges (`crossings/crossings.toml`), and the power-up bench
on those ramps at the three main corners, outside CI. It uses 3 cores unless `CROSSINGS_JOBS` says
otherwise. The design notes give the crossings' figures.

`make datasheet` runs the benches of the datasheet's figures without a limit (output swing, input
range, input bias current, slew and settling, PSRR+ against frequency) at the three corners, outside
CI, through `datasheet/datasheet.toml`. Their results are in `datasheet/results.md`, from runs on
the design with the output stage change for the slow corners.

`make model` runs the model bench at tt and redraws its Bode, noise and THD plots
(`doc/model_*_tt.png`).

`make sizing` redraws the gm/ID curves (`doc/gmid.png`) from `sizing/`, `make plots` redraws
`doc/openloop_tt.png`, `doc/wake_tt.png` and `doc/cmrr_psrr_tt.png` from the tt runs of the last
`signoff run` and `doc/noise.png` from its noise runs at the three corners, and `python3
layout/core.py --png doc` redraws the pictures of the drawn cells.