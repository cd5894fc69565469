"""Both mode transitions of the mode-switch bench at tt: the sequencer's controls and the shared drain."""

import matplotlib.pyplot as plt

from plot_records import run_label, run_main, save
from penrix.records import read_columns

CONTROLS = ("byp_req", "core_en", "byp_on", "ready")


def read_mode_switch(run, corner="tt"):
    """Time in us, the four controls over the supply, and the shared drain and rfout in V."""
    time, byp_req, core_en, byp_on, ready, drain, rfout = read_columns(
        f"{run}/mode_switch/{corner}/mode_switch_record.txt", 7)
    vdd = max(core_en.max(), byp_on.max())
    controls = {name: trace / vdd for name, trace in zip(CONTROLS, (byp_req, core_en, byp_on, ready))}
    return time * 1e6, controls, drain, rfout, vdd


def main(run, output):
    us, controls, drain, rfout, vdd = read_mode_switch(run)
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 4.8), sharex="col", height_ratios=(3, 2),
                                width_ratios=(2, 3))

    # entry in close-up from the request's first rise, then the whole run with the return
    entry = us[(controls["byp_req"] > 0.5).argmax()]
    spans = ((entry - 0.3, entry + 2.7), (0, us[-1]))
    for column, (start, stop) in enumerate(spans):
        levels, node = axes[0, column], axes[1, column]
        for offset, name in enumerate(reversed(CONTROLS)):
            levels.plot(us, 1.3 * offset + controls[name], linewidth=1)
            levels.text(start, 1.3 * offset + 0.3, f" {name}", fontsize=7, va="bottom")
        levels.set_yticks([])
        node.axhspan(0.49 * vdd, 0.51 * vdd, color="0.9")
        node.plot(us, drain, color="k", linewidth=1)
        node.set_ylim(-0.05, 1.05 * vdd)
        node.set_xlim(start, stop)
        node.set_xlabel("time (us)")
    axes[1, 0].set_ylabel("out (V)")
    axes[0, 0].set_title("entry to bypass", fontsize=9)
    axes[0, 1].set_title(f"amplify, bypass, amplify at tt, 20 MHz, {run_label(run)}", fontsize=9)
    figure.tight_layout()
    save(figure, output)


if __name__ == "__main__":
    run_main(main, "RUN", "OUTPUT")
