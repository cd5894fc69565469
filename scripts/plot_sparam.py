"""Plot S21, S11, S22 and Rollett K of the sparam bench at each corner.

Reads the sparam_wide.txt records that `make signoff` leaves under
build/signoff/penrix/spec/sparam/CORNER/ and writes doc/plots/sparam.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from penrix.records import RecordError, read_columns

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def main(run_folder, output):
    figure, (gain, stability) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        path = Path(run_folder) / corner / "sparam_wide.txt"
        frequency, s21, s11, s22, rollett = read_columns(path, 5)
        ghz = frequency / 1e9
        style = "-" if corner == "tt" else ":"
        gain.plot(ghz, s21, style, label=f"S21 {corner}")
        if corner == "tt":
            gain.plot(ghz, s11, "-", label="S11 tt")
            gain.plot(ghz, s22, "-", label="S22 tt")
        stability.semilogy(ghz, rollett, style, label=corner)

    gain.axvspan(3.1, 4.85, color="0.9")
    gain.axhline(8, color="0.5", linewidth=0.8)
    gain.axhline(-7, color="0.5", linewidth=0.8)
    gain.set_ylabel("dB")
    gain.set_ylim(-30, 15)
    gain.legend(fontsize=7, ncol=2)
    gain.set_title("penrix_lna, extracted lna_core, signoff run (sparam bench)", fontsize=9)

    stability.axhline(1, color="0.5", linewidth=0.8)
    stability.set_ylabel("Rollett K")
    stability.set_xlabel("frequency (GHz)")
    stability.set_xlim(0, 20)
    stability.legend(fontsize=7, ncol=5)

    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except RecordError as error:
        print(f"plot_sparam: {error}", file=sys.stderr)
        sys.exit(1)
