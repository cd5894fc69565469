"""S21, S11, S22 and Rollett K of penrix_lna at every corner (sparam bench, sparam_wide.txt)."""

import matplotlib.pyplot as plt

from plot_records import BAND_GHZ, corner_records, run_label, run_main, save


def main(run, output):
    records = corner_records(run, "sparam", "sparam_wide.txt", 5)

    figure, (gain, stability) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner, (frequency, s21, s11, s22, rollett) in records.items():
        ghz = frequency / 1e9
        style = "-" if corner == "tt" else ":"
        gain.plot(ghz, s21, style, label=f"S21 {corner}")
        if corner == "tt":
            gain.plot(ghz, s11, "-", label="S11 tt")
            gain.plot(ghz, s22, "-", label="S22 tt")
        stability.semilogy(ghz, rollett, style, label=corner)

    gain.axvspan(*BAND_GHZ, color="0.9")
    gain.axhline(8, color="0.5", linewidth=0.8)
    gain.axhline(-7, color="0.5", linewidth=0.8)
    gain.set_ylabel("dB")
    gain.set_ylim(-30, 15)
    gain.legend(fontsize=7, ncol=2)
    gain.set_title(f"S-parameters, sparam bench, extracted lna_core, {run_label(run)}", fontsize=9)

    stability.axhline(1, color="0.5", linewidth=0.8)
    stability.set_ylabel("Rollett K")
    stability.set_xlabel("frequency (GHz)")
    stability.set_xlim(0, 20)
    stability.legend(fontsize=7, ncol=5)

    save(figure, output)


if __name__ == "__main__":
    run_main(main, "RUN", "OUTPUT")
