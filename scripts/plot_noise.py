"""Noise figure of penrix_lna from 2 to 7 GHz at every corner (noise bench, nf_sweep.txt)."""

import matplotlib.pyplot as plt

from plot_records import BAND_GHZ, RecordError, corner_records, run_label, run_main, save

NF_LIMIT_DB = 5.0


def read_noise(run):
    """NF in dB against frequency in GHz, by corner."""
    curves = {}
    for corner, (frequency, nf_db) in corner_records(run, "noise", "nf_sweep.txt", 2).items():
        if frequency[0] > 2e9 or frequency[-1] < 7e9:
            raise RecordError(f"{run}/noise/{corner}/nf_sweep.txt does not span 2 to 7 GHz")
        curves[corner] = (frequency / 1e9, nf_db)
    return curves


def main(run, output):
    curves = read_noise(run)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.axvspan(*BAND_GHZ, color="0.9")
    for corner, (ghz, nf_db) in curves.items():
        axes.plot(ghz, nf_db, "-" if corner == "tt" else ":", label=corner)
    axes.hlines(NF_LIMIT_DB, *BAND_GHZ, color="k", linewidth=1.2, label="limit")

    axes.set_xlim(2, 7)
    axes.set_ylim(0, 12)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=7, ncol=6)
    axes.set_title(f"NF, noise bench, extracted lna_core, {run_label(run)}", fontsize=9)
    save(figure, output)


if __name__ == "__main__":
    run_main(main, "RUN", "OUTPUT")
