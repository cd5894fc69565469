"""Start-up of the shared drain and the OTA output at every corner (startup bench, startup.txt)."""

import matplotlib.pyplot as plt

from plot_records import CORNERS, corner_records, run_label, run_main, save

SETTLE_BAND = 0.02


def read_startup(run):
    """Time in us, and the supply, the shared drain and the OTA output in V, by corner."""
    return {
        corner: (time * 1e6, supply, drain, gate)
        for corner, (time, supply, drain, gate) in corner_records(run, "startup", "startup.txt", 4).items()
    }


def main(run, output):
    traces = read_startup(run)
    colours = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))

    figure, (levels, error) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True, height_ratios=(3, 2))
    for corner, (us, supply, drain, gate) in traces.items():
        vdd = supply[-1]
        colour = colours[corner]
        levels.axhspan(vdd / 2 - SETTLE_BAND * vdd, vdd / 2 + SETTLE_BAND * vdd, color=colour, alpha=0.12)
        levels.plot(us, drain, "-", color=colour, label=f"out {corner}")
        levels.plot(us, gate, "--", color=colour, linewidth=0.8, label=f"gp {corner}")
        error.plot(us, 100 * (drain - vdd / 2) / vdd, color=colour, label=corner)

    levels.set_ylabel("V")
    levels.set_ylim(0, 1.4)
    levels.legend(fontsize=7, ncol=5)
    levels.set_title(f"start-up, startup bench, extracted lna_core, {run_label(run)}", fontsize=9)

    # settling band
    error.axhspan(-100 * SETTLE_BAND, 100 * SETTLE_BAND, color="0.9")
    error.set_ylim(-10, 10)
    error.set_ylabel("out - vdd/2 (% of vdd)")
    error.set_xlabel("time (us)")
    error.set_xlim(0, us[-1])
    error.legend(fontsize=7, ncol=5)
    save(figure, output)


if __name__ == "__main__":
    run_main(main, "RUN", "OUTPUT")
