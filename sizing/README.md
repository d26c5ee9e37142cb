# gm/ID sizing sweeps

We size ZINDA's devices from gm/ID curves of sg13_lv_nmos and sg13_lv_pmos. The bench (`gmid_bench.inc`) sweeps the gate-source voltage of every device from -0.2 to 0.95 V in 5 mV steps at VDS = 0.3 V, and writes the model's ids, gm, gmb, gds, cgg and vth to one file per device. Every device is 10 um wide.

| Device | Lengths (um) | Bulk |
|---|---|---|
| `nmos_l*` | 0.5, 1, 2, 4 | source and bulk at 0 |
| `pmos_l*` | 0.5, 1, 2, 4 | well on source |
| `pforward_l*` | 0.5, 1, 2, 4 | well 0.3 V below source (forward biased, as in the input pair) |
| `pdiode_l2` | 2 | well on source, drain on gate |

Each corner has a deck of its own that selects the model corner and temperature and includes the bench.

| Deck | Corner | Temperature |
|---|---|---|
| `gmid_tt.sp` | mos_tt | 27 C |
| `gmid_slow_cold.sp` | mos_ss | -20 C |
| `gmid_fast_hot.sp` | mos_ff | 85 C |

## Running

`python3 sizing/gmid.py --out build/sizing` runs the three corners one after another, each in its own folder under `build/sizing`. It writes `gmid_table.csv` (every device at current densities from 0.01 to 5 uA per square), prints the sizing summary and keeps it in `gmid_summary.txt`, and draws `doc/gmid.png`. It exits non-zero if ngspice fails or reports an error, or if a data file is missing or garbled.

A corner can also be run by hand in a folder outside the repository:

```
mkdir -p /tmp/sizing_run/tt && cd /tmp/sizing_run/tt
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b /work/main/sizing/gmid_tt.sp
```

## Reading the data

- Current density is ID/(W/L) in uA per square. Values at a given density are interpolated in log(ID).
- Cgg per area is the model's total gate capacitance, overlap and fringe included, divided by W·L. At L = 0.5 um the overlap is a large part of it.
- The threshold is the model's own vth at VDS = 0.3 V, read at 0.1 uA per square. It falls with length for the NMOS (about 0.20 V at L = 2 um, 0.18 V at 4 um and 0.16 V at 10 um, tt), so "long-channel" is quoted at L = 4 um.
- Above about 0.3 V of overdrive the devices leave saturation at VDS = 0.3 V, so gm/ID and gds/ID there describe the triode region.
- For the diode, the data include the reverse branch below zero bias. The script uses only the rows where the current rises.
