"""The bypass sequencer's self-checking bench and reset test under Icarus."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from penrix.records import RecordError, read_figures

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

class BenchError(Exception):
    pass


def read_bench(log, names):
    """The figures of a bench log, each printed once, with its counts whole."""
    found = read_figures(log, names, counts=COUNTS)
    if found.get("checks") == 0:
        raise RecordError(f"{log}: the bench made no checks")
    return found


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
    return folder / f"{setting['top']}.log"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penrix.seq_bench")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="build folder (default $SIGNOFF_DIR, else build/seq)")
    parser.add_argument("--netlist", help="a gate-level netlist to simulate in place of the RTL")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = simulate(args.kind, folder, args.netlist)
        for line in log.read_text().splitlines():
            if line.startswith("FAIL"):
                print(line, file=sys.stderr)
        found = read_bench(log, list(BENCHES[args.kind]["figures"]))
    except (BenchError, RecordError, OSError) as error:
        print(f"seq_bench {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, printed in BENCHES[args.kind]["figures"].items():
        value = found[name]
        print(f"{printed} = {value}" if isinstance(value, int) else f"{printed} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
