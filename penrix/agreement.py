"""The agreement bench: the model's two-tone against the transistor two-tone of
the extracted amplifier, its S-parameters against the transistors', and the
model's own numerical floor, all at one corner."""

from penrix.iip3 import product_lines_dbm
from penrix.model import (BenchError, NONLINEAR, compose, environment, figures, fit_core, run_command,
                          simulate, two_tone, two_tone_records, write_card)


def main():
    setting = environment()
    folder = setting["folder"]
    parameters, rms = fit_core(setting)
    card = write_card(folder, "model_params.spice", parameters)
    floor_card = write_card(folder, "model_params_floor.spice", parameters, NONLINEAR)

    # each record is read with its own window, because the transistor deck
    # records fewer periods than the model's
    (model_upper, _), model_slope, _, model_tones, model = two_tone(
        setting, "model", includes=[card])
    (transistor_upper, _), transistor_slope, _, transistor_tones, transistor = two_tone(
        setting, "transistor", "benches/twotone.sp")
    _, floor_tones, floor_records = two_tone_records(setting, "floor", includes=[floor_card])
    if transistor_tones[:2] != model_tones[:2] or set(transistor) != set(model):
        raise BenchError("the transistor and model two-tones use other tones or levels")

    sparam_folder = folder / "sparam"
    sparam_folder.mkdir(exist_ok=True)
    sparam = figures(simulate(sparam_folder, compose(sparam_folder, "model_sparam",
                                                       "benches/model_sparam.sp", setting, [card])))

    difference = model_upper.iip3_dbm - transistor_upper.iip3_dbm
    print(f"iip3_error_db = {abs(difference):.3f}")
    print(f"iip3_difference_db = {difference:.3f}")
    print(f"model_iip3_dbm = {model_upper.iip3_dbm:.3f}")
    print(f"transistor_iip3_dbm = {transistor_upper.iip3_dbm:.3f}")
    print(f"model_im3_slope = {model_slope.worst:.3f}")
    print(f"transistor_im3_slope = {transistor_slope.worst:.3f}")
    print(f"fit_error_pct = {100 * rms:.3f}")

    # products of the upper level, model against transistors
    level = max(model)
    real = product_lines_dbm(model[level], *model_tones)
    measured = product_lines_dbm(transistor[level], *transistor_tones)
    floor = product_lines_dbm(floor_records[level], *floor_tones)
    floor_margin = min(real["im3_low"] - floor["im3_low"], real["im3_high"] - floor["im3_high"])
    print(f"im3_floor_margin_db = {floor_margin:.2f}")
    print(f"im3_floor_dbm = {max(floor['im3_low'], floor['im3_high']):.2f}")
    for name in ("im2_difference", "im2_sum"):
        print(f"model_{name}_dbm = {real[name]:.2f}")
        print(f"transistor_{name}_dbm = {measured[name]:.2f}")
        print(f"{name}_error_db = {real[name] - measured[name]:.2f}")

    for name in ("s21_error_db", "s11_error_db", "s21_band_error_db", "s11_band_error_db"):
        if name not in sparam:
            raise BenchError(f"model_sparam printed no {name}")
        print(f"{name} = {sparam[name]:.3f}")
    return 0


if __name__ == "__main__":
    run_command(main, "agreement")
