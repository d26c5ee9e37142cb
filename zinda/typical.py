"""Run every bench of a signoff configuration at tt and pass when each row that signoff printed as missed or not measured is pending."""

import argparse
import fnmatch
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"row (\w[\w.+-]*), (met|missed|measured|not measured)( on the schematic)?: \S.*")


def entries(config, table):
    """Names of the entries of a table array, such as bench or spec, in a configuration and its includes."""
    settings = tomllib.loads(Path(config).read_text())
    names = [entry["name"] for entry in settings.get(table, [])]
    include = settings.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        names += entries(path, table)
    return names


def pending_keys(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def judge(output, returncode, pending, config_name, rows):
    """Problems of one `signoff sim` run, from its printed row lines and exit status alone."""
    problems = []
    covered = False
    for line in output.splitlines():
        if not line.startswith("row"):
            continue
        match = ROW.fullmatch(line.rstrip())
        if not match:
            problems.append(f"unparsed row line: {line.strip()}")
            continue
        row, status = match.group(1), match.group(2)
        if row not in rows:
            problems.append(f"row {row} is not in the configuration")
        elif status in ("missed", "not measured"):
            key = f"{config_name}:spec:{row}"
            if any(fnmatch.fnmatchcase(key, pattern) for pattern in pending):
                covered = True
            else:
                problems.append(f"row {row} {status}, and {key} is not pending")

    # Exit 1 also marks a failed run, so it passes only beside a pending row that signoff reported.
    if returncode == 1 and not covered and not problems:
        problems.append("signoff sim exited with 1, and no pending row accounts for it")
    elif returncode not in (0, 1):
        problems.append(f"signoff sim exited with {returncode}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinda.typical")
    parser.add_argument("--config", default="signoff/zinda.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of drawn cells")
    parser.add_argument(
        "--schematic-bench", action="append", default=[], help="a bench run on the schematics alone, repeatable"
    )
    parser.add_argument("-j", dest="cores", type=int, help="cores for signoff sim")
    args = parser.parse_args(argv)

    try:
        benches = entries(args.config, "bench")
        rows = entries(args.config, "spec")
        pending = pending_keys(args.pending)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1

    # BENCHES AT TT
    unknown = sorted(set(args.schematic_bench) - set(benches))
    if unknown:
        print(f"typical: no bench {' '.join(unknown)} in {args.config}", file=sys.stderr)
        return 1
    options = ["--corner", "tt", "--samples", "0"] + ["-j", str(args.cores)] * bool(args.cores)
    failed = {}
    for bench in benches:
        schematic = ["--schematic"] * (args.schematic or bench in args.schematic_bench)
        command = ["signoff", "sim", args.config, bench, *options, *schematic]
        print(f"== {' '.join(command)}", flush=True)
        lines = []
        with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                print(line, end="", flush=True)
                lines.append(line)
        problems = judge("".join(lines), process.returncode, pending, Path(args.config).stem, rows)
        if problems:
            failed[bench] = problems

    # SUMMARY
    for bench, problems in failed.items():
        for problem in problems:
            print(f"typical: {bench}: {problem}")
    if failed:
        print(f"typical: {len(failed)} of {len(benches)} benches failed")
        return 1
    print(f"typical: {len(benches)} benches run, every miss is pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
