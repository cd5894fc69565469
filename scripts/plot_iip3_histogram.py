"""IIP3 of the 20 mismatch samples at tt: the model bench beside the transistor two-tone."""

import matplotlib.pyplot as plt
import numpy as np

from plot_records import RecordError, read_figures, run_label, run_main, sample_folders, save

LIMIT_DBM = -6.0
BIN_DB = 0.25


def read_iip3_samples(run):
    """Sample numbers, and the model's and the transistors' IIP3 in dBm for each."""
    model = sample_folders(run, "model")
    transistors = sample_folders(run, "twotone")
    if model.keys() != transistors.keys():
        raise RecordError(f"{run}/model and {run}/twotone hold different tt samples")

    samples = list(model)
    model_dbm = [read_figures(model[sample] / "command.log", ["iip3_dbm"])["iip3_dbm"] for sample in samples]
    transistor_dbm = [
        read_figures(transistors[sample] / "post.log", ["iip3_dbm"])["iip3_dbm"] for sample in samples
    ]
    return samples, np.array(model_dbm), np.array(transistor_dbm)


def main(run, output):
    samples, model_dbm, transistor_dbm = read_iip3_samples(run)

    low = np.floor(min(model_dbm.min(), transistor_dbm.min(), LIMIT_DBM) / BIN_DB) * BIN_DB - BIN_DB
    high = np.ceil(max(model_dbm.max(), transistor_dbm.max()) / BIN_DB) * BIN_DB + BIN_DB
    bins = np.arange(low, high + BIN_DB / 2, BIN_DB)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.hist(
        [model_dbm, transistor_dbm],
        bins,
        label=[
            f"model, lowest {model_dbm.min():+.2f} dBm",
            f"transistor two-tone, lowest {transistor_dbm.min():+.2f} dBm",
        ],
    )
    axes.axvline(LIMIT_DBM, color="k", linewidth=1.2, label=f"model limit {LIMIT_DBM:+.0f} dBm")

    axes.set_xlabel("IIP3 (dBm)")
    axes.set_ylabel(f"samples of {len(samples)}")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize=7)
    axes.set_title(
        f"IIP3 at tt, {len(samples)} mismatch samples, model and twotone benches\n"
        f"on extracted lna_core, {run_label(run)}",
        fontsize=9,
    )
    save(figure, output)


if __name__ == "__main__":
    run_main(main, "RUN", "OUTPUT")
