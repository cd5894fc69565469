"""The bypass sequencer's self-checking bench and reset test under Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

COUNTS = {"checks", "failures", "unknown_outputs"}

# the bench's own name for each figure, then the name printed
BENCHES = {
    "bench": {
        "top": "penrix_seq_tb",
        "sources": ["rtl/penrix_seq.sv", "tb/analog_side.sv", "tb/penrix_seq_tb.sv"],
        "figures": {
            "checks": "seq_checks",
            "failures": "seq_failures",
            **{f"{name}_{clock}": f"{name}_{clock}"
               for clock in ("20mhz", "50mhz")
               for name in ("return_us", "settle_us", "entry_us", "settle_low_us",
                            "sync_min_cycles", "sync_max_cycles")},
        },
    },
    "reset": {
        "top": "penrix_seq_reset_tb",
        "sources": ["rtl/penrix_seq.sv", "tb/analog_side.sv", "tb/penrix_seq_reset_tb.sv"],
        "figures": {
            "checks": "reset_checks",
            "failures": "reset_failures",
            "unknown_outputs": "unknown_outputs",
            "settle_us_20mhz": "reset_settle_us_20mhz",
            "settle_us_50mhz": "reset_settle_us_50mhz",
        },
    },
}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def value_of(name, text):
    if name in COUNTS:
        if not re.fullmatch(r"\d+", text):
            raise ValueError(f"{name} = {text!r} is not a count")
        return int(text)
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {text!r} is not a finite number")
    return value


def parse(output, names):
    """Return the figures found among names and a list of the problems with the rest.

    Lines of other names, and lines not of the form name = value, are left alone.
    A name printed twice is not read, because either line may be stale.
    """
    texts = {name: [] for name in names}
    for line in output.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in texts:
            texts[match.group(1)].append(match.group(2))

    found = {}
    problems = []
    for name in names:
        if not texts[name]:
            problems.append(f"{name} missing")
        elif len(texts[name]) > 1:
            problems.append(f"{name} printed {len(texts[name])} times")
        else:
            try:
                found[name] = value_of(name, texts[name][0])
            except ValueError as error:
                problems.append(str(error))
    if found.get("checks") == 0:
        problems.append("the bench made no checks")
    return found, problems


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def gate_level_sources(netlist):
    """The routed netlist with the kit's cell models in place of the RTL."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [ROOT / netlist, ROOT / "build/cosim/sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    return sources


def simulate(kind, folder, netlist=None):
    setting = BENCHES[kind]
    sources = [ROOT / source for source in setting["sources"]]
    if netlist:
        sources = gate_level_sources(netlist) + sources[1:]
    program = folder / f"{setting['top']}.vvp"
    compiled = run(["iverilog", "-g2012", "-s", setting["top"], "-o", str(program),
                    *[str(source) for source in sources]],
                   folder / f"{setting['top']}_compile.log")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited {compiled.returncode}: {compiled.stderr.strip()}")
    simulated = run(["vvp", "-n", str(program)], folder / f"{setting['top']}.log")
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited {simulated.returncode}")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penrix.seq_bench")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="build folder (default $SIGNOFF_DIR, else build/seq)")
    parser.add_argument("--netlist", help="a gate-level netlist to simulate in place of the RTL")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = simulate(args.kind, folder, args.netlist)
    except (BenchError, OSError) as error:
        print(f"seq_bench {args.kind}: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)

    renamed = BENCHES[args.kind]["figures"]
    found, problems = parse(output, list(renamed))
    for name in renamed:
        if name not in found:
            continue
        value = found[name]
        print(f"{renamed[name]} = {value}" if isinstance(value, int) else f"{renamed[name]} = {value:.4f}")
    for problem in problems:
        print(f"seq_bench {args.kind}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
