import os
import re
import subprocess
from pathlib import Path

import numpy as np

from zinda.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "cells" / "zinda.spice"
OPERATING_POINT = ROOT / "benches" / "operating_point.inc"
RETRY = ROOT / "benches" / "retry_settings.inc"

PAIR_TONE = (0.01, 5, 2, 500)  # V peak on inn, periods run, periods kept, and steps per period
STAGE2_SWEEP = (0.03, 0.25e-3)  # V each side of o1's operating point, and step
DRIVE_SWEEP = (0.015, 0.5e-3)  # V each side of x2's operating point, and step
OUTPUT_SWEEP = (0.25, 0.0125)  # V each side of out's operating point, and step
READY_CURRENT = 1e-6  # A in the ready probe when ready is high
OFFSET_SAMPLES = 30
BIAS_NETS = ["vbn", "vbp", "pd_b", "tie", "tie_b", "ibias", "vrn", "ready"]
INPUT_NETS = BIAS_NETS + ["ncm", "isns", "vcmc"]
OUTPUT_NETS = BIAS_NETS
TONE = 1e5  # Hz, the THD record's

_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_NODE = re.compile(r"^xdut\.((?:x\w+\.)?\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
_SECTION = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$", re.IGNORECASE)
_SEED = re.compile(r"^\.option\s+seed=\S+\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run of a block failed or printed less than its reader needs."""


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return folder, header, netlist


def top_cell(folder):
    """The buffer's own wiring of its six blocks, without the includes of their schematics."""
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    path = folder / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def mismatch_header(header, seed):
    """The corner's header with the mismatch sections of the kit's libraries and its own seed."""
    lines = []
    for line in header.read_text().splitlines():
        section = _SECTION.match(line)
        if section and not section.group(2).endswith("_mismatch"):
            line = section.group(1) + section.group(2) + "_mismatch"
        elif _SEED.match(line):
            line = f".option seed={seed}"
        lines.append(line)
    if not any(_SEED.match(line) for line in lines):
        raise SimulationError(f"{header}: no seed option to replace")
    return "\n".join(lines) + "\n"


def printed(text):
    """Every `name = number` line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def nodeset(log, blocks, nets):
    """Nodeset entries from the follower's `print all` for the nodes of `blocks` and the top `nets`."""
    entries = []
    for name, value in _NODE.findall(log):
        block = name.split(".")[0] if "." in name else None
        if (block in blocks) if block else (name in nets):
            entries.append(f"v({name})={float(value):.9g}")
    if "v(xbias.charge)" not in " ".join(entries):
        raise SimulationError("follower: the bias block's nodes were not printed")
    return " ".join(entries)


def run(folder, name, deck, fields, wanted=()):
    """Write a deck from its template, run ngspice on it, and return its printed figures."""
    text = (DECKS / f"{deck}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise SimulationError(f"{deck}: fields not filled: {', '.join(sorted(set(left)))}")

    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=False
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise SimulationError(f"{name}: ngspice printed an error, see {name}.log")

    figures = printed(log)
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)} printed, see {name}.log")
    for key in wanted:
        if key.endswith("_ready_a") and figures[key] < READY_CURRENT:
            raise SimulationError(f"{name}: {key} is {figures[key]:g}, the analysis ran with ready low")
    return figures


def table(path, names):
    """Columns of a wrdata file as arrays, with the scale first."""
    try:
        scale, traces = read_wrdata(path, names, single_scale=True, header=True)
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    return (scale, *(traces[name] for name in names))


def sweep_table(path, names):
    """Columns of a wrdata file of a nested DC sweep, whose scale repeats, as arrays."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(token) for token in row] for row in rows])
    except ValueError:
        raise SimulationError(f"{path}: a line holds a token that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    return tuple(data[:, header.index(name)] for name in names)


def phasors(columns):
    """Complex difference, out and x2 from their real and imaginary columns."""
    return tuple(columns[k] + 1j * columns[k + 1] for k in range(0, len(columns), 2))


def simulate(folder, header, netlist, vdd):
    """Every block simulation the model needs at one corner, as arrays and operating-point values."""
    common = {"HEADER": header, "NETLIST": netlist, "OPERATING_POINT": OPERATING_POINT, "RETRY": RETRY}
    top = top_cell(folder)

    # FOLLOWER
    point = run(
        folder,
        "follower",
        "follower",
        {**common, "TOP": top},
        ["op_inp", "op_inn", "op_out", "op_o1", "op_x2", "op_gn", "op_ncm", "op_ready", "noise_ready_a"],
    )
    if point["op_ready"] < 0.9 * vdd:
        raise SimulationError(f"follower: ready is {point['op_ready']:g} V at the operating point")
    noise_frequency, buffer_noise = table(folder / "buffer_noise.txt", ["inoise_spectrum"])
    follower_log = (folder / "follower.log").read_text()

    # OPEN LOOP, INVERTING CONNECTION
    run(
        folder,
        "open_loop",
        "open_loop",
        {**common, "TOP": top},
        ["ac_ready_a", "current_ready_a", "stage2_ready_a"],
    )
    columns = ["difference_re", "difference_im", "out_re", "out_im", "x2_re", "x2_im", "o1_re", "o1_im"]
    frequency, *input_driven, coupling = table(folder / "input_driven.txt", columns + ["coupling_re"])
    current_frequency, *current_driven = table(folder / "current_driven.txt", columns)
    stage2_frequency, *stage2_driven = table(folder / "stage2_driven.txt", columns)
    if not (np.array_equal(frequency, current_frequency) and np.array_equal(frequency, stage2_frequency)):
        raise SimulationError("open_loop: the three AC runs have different frequencies")
    tone = float(np.interp(np.log10(TONE), np.log10(frequency), coupling))

    # INPUT STAGE
    run(
        folder,
        "input_stage",
        "input_stage",
        {
            **common,
            "NODESET": nodeset(follower_log, ["xref", "xbias", "xin", "xcm", "xs2"], INPUT_NETS),
            "O1": point["op_o1"],
            "X2": point["op_x2"],
            "INP": point["op_inp"],
            "INN": point["op_inn"],
            "PAIR_AMPLITUDE": PAIR_TONE[0],
            "TONE": TONE,
            "PAIR_STEP": 1 / (TONE * PAIR_TONE[3]),
            "PAIR_STOP": PAIR_TONE[1] / TONE,
        },
        ["noise_ready_a", "tone_ready_a"],
    )
    stage_frequency, stage_noise = table(folder / "input_noise.txt", ["inoise_spectrum"])
    pair_time, pair_in, pair_current = table(folder / "pair_tone.txt", ["deviation", "current"])
    settled = pair_time >= pair_time[-1] - PAIR_TONE[2] / TONE
    pair_in, pair_current = pair_in[settled], pair_current[settled]

    # SECOND STAGE
    run(
        folder,
        "stage2",
        "stage2",
        {
            **common,
            "NODESET": nodeset(follower_log, ["xref", "xbias", "xs2"], BIAS_NETS),
            "O1": point["op_o1"],
            "NCM": point["op_ncm"],
            "X2": point["op_x2"],
            "O1_LOW": point["op_o1"] - STAGE2_SWEEP[0],
            "O1_HIGH": point["op_o1"] + STAGE2_SWEEP[0],
            "O1_STEP": STAGE2_SWEEP[1],
        },
    )
    _, stage2_in, stage2_current = table(folder / "stage2_dc.txt", ["deviation", "current"])

    # OUTPUT STAGE
    run(
        folder,
        "output_stage",
        "output_stage",
        {
            **common,
            "NODESET": nodeset(follower_log, ["xref", "xbias", "xout"], OUTPUT_NETS),
            "O1": point["op_o1"],
            "X2": point["op_x2"],
            "OUT": point["op_out"],
            "COUPLING": tone,
            "GN_OFFSET": point["op_gn"] - tone * point["op_x2"],
            "X2_LOW": point["op_x2"] - DRIVE_SWEEP[0],
            "X2_HIGH": point["op_x2"] + DRIVE_SWEEP[0],
            "X2_STEP": DRIVE_SWEEP[1],
            "OUT_LOW": point["op_out"] - OUTPUT_SWEEP[0],
            "OUT_HIGH": point["op_out"] + OUTPUT_SWEEP[0],
            "OUT_STEP": OUTPUT_SWEEP[1],
        },
    )
    drive, output, current = sweep_table(folder / "output_dc.txt", ["drive", "output", "current"])

    # OFFSET SAMPLES
    offsets = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        sample_header = folder / f"header_sample_{seed}.spice"
        sample_header.write_text(mismatch_header(header, seed))
        figures = run(
            folder, f"offset_{seed}", "offset", {**common, "HEADER": sample_header, "TOP": top}, ["vos_mv"]
        )
        offsets.append(figures["vos_mv"] * 1e-3)

    # TRANSISTORS, INVERTING
    run(folder, "inverting", "inverting", {**common, "TOP": top})
    time, vin, vout = table(folder / "inverting.txt", ["v(in)", "v(out)"])

    return {
        "point": point,
        "input_driven": (frequency, *phasors(input_driven)),
        "current_driven": (frequency, *phasors(current_driven)),
        "stage2_driven": (frequency, *phasors(stage2_driven)),
        "buffer_noise": (noise_frequency, buffer_noise),
        "input_noise": (stage_frequency, stage_noise),
        "pair": (pair_in, pair_current),
        "stage2": (stage2_in, stage2_current),
        "output": (drive, output, current),
        "offsets": np.array(offsets),
        "inverting": (time, vin, vout),
    }
