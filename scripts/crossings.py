"""Run each block's shortest benches at the crossings and write doc/crossings.rst."""

import csv
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("crossings/penrix_crossings.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")

# block, bench
BENCHES = [
    ("input and output networks, rf pair", "sparam"),
    ("input and output networks, rf pair", "noise"),
    ("input network, rf pair", "zin"),
    ("rf pair", "twotone"),
    ("bias mirror", "core_dc"),
    ("bias mirror, servo", "headroom"),
    ("servo", "servo_loop"),
    ("servo", "startup"),
    ("decap", "supply"),
    ("power-down", "wake"),
    ("bypass path", "isolation"),
]


def restricted_rows():
    """Rows that the specification sets at named corners only, or in mismatch."""
    names = set()
    for path in (Path("signoff/penrix.limits.toml"), Path("signoff/penrix.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if "corners" in spec or "samples" in spec:
                names.add(spec["name"])
    return names


def crossing_names():
    corners = tomllib.loads(CONFIG.read_text()).get("corner", [])
    names = [corner["name"] for corner in corners]
    if not names:
        sys.exit(f"{CONFIG} names no crossing")
    return names


def cell_views():
    """The paragraph on the views of the drawn cells in the run, read from their extractions' header lines."""
    cells = list(OUT.glob("*/spec/*/*/cells.spice"))

    def view(name):
        headers = sorted({line.strip("* \n") for path in cells for line in path.open()
                          if line.startswith(f"* {name},")})
        return ", ".join(headers) or ("from its schematic" if cells else "not recorded")

    bypass = view("bypass_switch")
    text = (f"The core in this run: {view('lna_core')}. The bypass path in this run: {bypass}."
            " The input and output networks are simulated from their schematics.")
    drawn = any(cell.get("name") == "bypass_switch" and "layout" in cell
                for cell in tomllib.loads(Path("signoff/penrix.toml").read_text()).get("cell", []))
    if drawn and bypass == "from its schematic":
        text += (" The run is older than the drawn bypass path that signoff/penrix.toml now simulates"
                 " and than the networks' retune for it, and was not repeated.")
    return textwrap.wrap(text, 80)


def run(bench, corner, reuse=False):
    folder = OUT / f"{bench}_{corner}"
    log = OUT / f"{bench}_{corner}.log"
    if reuse:
        stdout, returncode = log.read_text(), 0
    else:
        # mismatch samples belong to the typical corner, not to the crossings
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
        result = subprocess.run(command, capture_output=True, text=True)
        stdout, returncode = result.stdout, result.returncode
        log.write_text(result.stdout + result.stderr)
    # sim exits non-zero when a row misses, and its values are still the record
    values = folder / "spec" / "values.csv"
    missed = any(line.startswith("row ") and ", missed" in line for line in stdout.splitlines())
    if not values.is_file() or (returncode != 0 and not missed):
        return bench, corner, None, stdout.strip().splitlines()[-1:] or ["no output"]
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    status = {}
    for line in stdout.splitlines():
        if line.startswith("row "):
            name, _, rest = line[4:].partition(", ")
            where = rest.split(";")[0].rsplit(" at ", 1)[-1]
            status[(name, where)] = "missed" if rest.startswith("missed") else ("met" if rest.startswith("met") else rest)
    return bench, corner, rows, status


def main(reuse=False):
    corners = crossing_names()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for _, bench in BENCHES for corner in corners]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job, reuse=reuse), jobs))

    skipped = restricted_rows()
    table = {}
    failures = []
    for bench, corner, rows, status in results:
        if rows is None:
            failures.append(f"{bench} at {corner}: {status[0]}")
            continue
        for row in rows:
            where = row["where"].split()
            if where[0] != corner or row["row"] in skipped:
                continue
            name = " ".join([row["row"], *where[1:]])
            mark = status.get((row["row"], row["where"]), "no verdict")
            key = (bench, name, row["unit"])
            table.setdefault(key, {})[corner] = (row["value"], mark, row["netlist"])

    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest benches run once at the crossings of the specification's",
        "ranges, outside CI, from crossings/penrix_crossings.toml. This page is written by",
        "``make crossings`` (scripts/crossings.py) from that run's records in",
        "build/crossings, and is committed with its generator. A figure that misses its",
        "row is marked, and every such case is listed in signoff/pending or mended.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - crossing",
        "     - process",
        "     - vdd (V)",
        "     - temp (C)",
        "     - res, cap",
    ]
    for corner in tomllib.loads(CONFIG.read_text())["corner"]:
        lines += [
            f"   * - {corner['name']}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']}",
            f"     - {corner['temp']}",
            f"     - {corner.get('res', 'typ')}, {corner.get('cap', 'typ')}",
        ]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - row"]
    lines += [f"     - {corner}" for corner in corners]
    netlists = set()
    for (bench, row, unit), cells in sorted(table.items()):
        lines.append(f"   * - {bench}")
        lines.append(f"     - {row} ({unit})" if unit else f"     - {row}")
        for corner in corners:
            value, mark, netlist = cells.get(corner, ("not run", "", ""))
            netlists.add(netlist)
            text = value if mark == "met" else f"{value} {mark}".strip()
            lines.append(f"     - {text}")
    lines += ["", *cell_views(), ""]
    misses = [f"{bench} {row} at {corner}: {cells[corner][0]}" for (bench, row, _), cells in sorted(table.items())
              for corner in corners if cells.get(corner, ("", "", ""))[1] == "missed"]
    if misses:
        lines += ["Rows missed at a crossing:", ""] + [f"- {miss}" for miss in misses] + [""]
    if failures:
        lines += ["Benches that gave no figure:", ""] + [f"- {failure}" for failure in failures] + [""]
    DOC.write_text("\n".join(lines))
    print(f"wrote {DOC}: {len(table)} rows at {len(corners)} crossings, {len(failures)} runs without figures")
    return 1 if failures else 0


if __name__ == "__main__":
    # --reuse writes the page again from the records of the last run
    sys.exit(main(reuse="--reuse" in sys.argv[1:]))
