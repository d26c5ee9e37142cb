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
         zinda_input
```

The five blocks are hand-written ngspice subcircuits in `cells/`, and `cells/zinda.spice` only
wires them. Every device is an sg13_lv transistor, an rppd or rhigh resistor or a cap_cmim
capacitor. The datasheet, the design notes and the design review are in `doc/`.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.75 to 0.95 V |
| inp | input | non-inverting input, common mode within 0.3 V of vdd |
| inn | input | inverting input |
| out | output | drives 33 pF |
| pd | input | high powers the macro down |
| ready | output | high once the bias has settled and the floating gates are released |

## Results

Every figure below is from the transistor schematic (no layout is drawn yet), from one
`signoff run signoff/zinda.toml` at the corners tt (0.8 V, 27 C), slow_cold (ss, 0.75 V, -20 C,
passives wcs) and fast_hot (ff, 0.95 V, 85 C, passives bcs). Mismatch rows use signoff's fixed
seeds. The worst corner is given.

| Figure | Specification | Result (schematic) | Worst at | Bench |
|---|---|---|---|---|
| Gain error, inverting at -1, 400 mVpp at 100 kHz | at most 1% | 0.31% | slow_cold | inverting |
| DC open-loop gain | at least 60 dB | 64.5 dB | slow_cold | openloop |
| Unity-gain bandwidth into 33 pF | at least 3 MHz | 3.88 MHz | slow_cold | openloop |
| Unity-gain bandwidth, 20 mismatch samples | at least 3 MHz | 3.34 MHz | slow_cold | openloop |
| Phase margin | at least 45 deg | 55.8 deg | fast_hot | openloop |
| Phase margin, 20 mismatch samples | at least 45 deg | 54.2 deg | fast_hot | openloop |
| Input noise at 1 MHz | at most 70 nV/rtHz | 21.1 nV/rtHz | slow_cold | noise |
| Offset sigma, 30 mismatch samples | at most 4 mV | 2.83 mV | slow_cold | offset |
| Wake-up to 1% as a follower | at most 20 us | 11.5 us | slow_cold | wake |
| Power-up to 1%, 1 us and 100 us ramps | at most 20 us | 10.7 us | tt, 1 us | powerup |
| Reference start-up to 1% | at most 20 us | 10.7 us | tt, 1 us | powerup |
| Power-down current at 0.95 V, ff, 85 C | at most 0.5 uA | 0.23 uA | fast_hot | pd |
| Quiescent power at 0.8 V, tt | at most 130 uW | 115 uW | tt | power |
| DC PSRR+ (stretch) | at least 30 dB | 74 dB | slow_cold | psrr |
| Model noise against .noise | at most 15% | not built | | model |
| THD on the model (stretch) | at most 0.3% | not built | | model |

The own row `cm_step` (the follower stepped 0.2 V up inside its input range) is not met: the
floating gates hold the step and the pair current collapses for milliseconds. It stands in
`signoff/pending` with its figures, together with the parts not built yet (the model, the drawn
core, the planted faults and the crossing runs).

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy, scipy, matplotlib and pytest runs the
measurement scripts (`pip install -r requirements.txt`).

Run the buffer at the typical corner and print its figures:

```
make typical
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

Only a last line of `SIGNOFF PASS` is signed off. Until every row is met, `signoff run` ends with
`SIGNOFF OPEN` and lists the items of `signoff/pending`.

`make sizing` redraws the gm/ID curves (`doc/gmid.png`) from `sizing/`, and `make plots` redraws
`doc/openloop_tt.png` and `doc/wake_tt.png` from the tt runs of the last `signoff run`.
