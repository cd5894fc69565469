import math
from dataclasses import dataclass

import numpy as np

from penrix.records import RecordError, read_columns

LOAD_OHMS = 50.0
SETTLED_DB = 0.1
FLOOR_MARGIN_DB = 20.0


@dataclass(frozen=True)
class TwoTone:
    pin_dbm: float
    f_low: float
    f_high: float
    fund_low_dbm: float
    fund_high_dbm: float
    im3_low_dbm: float
    im3_high_dbm: float
    iip3_low_dbm: float
    iip3_high_dbm: float

    @property
    def iip3_dbm(self):
        return min(self.iip3_low_dbm, self.iip3_high_dbm)


@dataclass(frozen=True)
class Slope:
    low: float
    high: float

    @property
    def worst(self):
        return max(self.low, self.high, key=lambda slope: abs(slope - 3.0))


def read_record(path):
    times, values = read_columns(path, 2)
    if len(times) < 2:
        raise RecordError(f"{path}: record holds a single sample")
    return times, values


def whole_hertz(frequency):
    whole = round(frequency)
    if frequency <= 0 or abs(frequency - whole) > 1e-6:
        raise RecordError(f"tone {frequency!r} Hz is not a positive whole number of hertz")
    return whole


def common_period(f1, f2):
    return 1.0 / math.gcd(whole_hertz(f1), whole_hertz(f2))


def uniform_step(times):
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0:
        raise RecordError("record time does not increase")

    # wrdata prints nine digits, so each time is checked against an ideal grid
    # instead of comparing neighbouring differences
    grid = times[0] + step * np.arange(len(times))
    error = np.max(np.abs(times - grid))
    if error > 0.01 * step:
        raise RecordError(
            f"record is not uniformly sampled (time off the grid by {error / step:.3g} steps);"
            " linearize the transient first"
        )
    return step


def window(times, values, period, periods=1):
    step = uniform_step(times)
    per_period = period / step
    samples = round(per_period)
    if samples < 1 or abs(per_period - samples) > 1e-3:
        raise RecordError(
            f"sampling step {step:.6g} s does not divide the common period {period:.6g} s"
        )

    needed = samples * periods
    if len(values) < needed:
        raise RecordError(
            f"record spans {len(values) - 1} steps, fewer than the {needed} of"
            f" {periods} whole common periods of {period:.6g} s"
        )

    # the last whole periods are the most settled ones
    start = len(values) - needed
    ideal_times = times[0] + step * np.arange(start, len(values))
    return ideal_times, values[start:]


def line(times, values, frequency):
    phase = 2.0 * np.pi * frequency * times
    return 2.0 / len(values) * np.sum(values * np.exp(-1j * phase))


def require_two_periods(periods):
    if periods < 2:
        raise RecordError(
            f"periods={periods}, but the settling check compares the first and last of at"
            " least two periods"
        )


def check_settled(times, values, periods, frequencies):
    samples = len(values) // periods
    for frequency in frequencies:
        first = abs(line(times[:samples], values[:samples], frequency))
        last = abs(line(times[-samples:], values[-samples:], frequency))
        if not (first > 0 and last > 0):
            raise RecordError(f"tone at {frequency:.6g} Hz vanishes in part of the window")
        drift = 20.0 * math.log10(last / first)
        if abs(drift) > SETTLED_DB:
            raise RecordError(
                f"tone at {frequency:.6g} Hz moves {drift:+.3f} dB from the first period of the"
                " window to the last; the record has not settled"
            )


def spectrum_floor(values, periods, low, high):
    # the floor is the rms line over the multiples of the common frequency up
    # to 3 f_high that carry no product of order five or less. Rounding in a
    # periodic record lands only on such multiples, so the bins between them
    # would set the floor far too low
    spectrum = 2.0 / len(values) * np.abs(np.fft.rfft(values))
    products = {
        abs(m * low + n * high)
        for m in range(-5, 6)
        for n in range(-5, 6)
        if abs(m) + abs(n) <= 5
    }
    top = min(3 * high, (len(spectrum) - 1) // periods)
    bins = [k * periods for k in range(1, top + 1) if k not in products]
    if len(bins) < 16:
        raise RecordError(f"only {len(bins)} bins clear of the tones and products for the floor")
    return float(np.sqrt(np.mean(spectrum[bins] ** 2)))


def dbm(amplitude, resistance=LOAD_OHMS):
    return 10.0 * math.log10(abs(amplitude) ** 2 / (2.0 * resistance) / 1e-3)


def two_tone(times, values, f1, f2, pin_dbm, periods=2, resistance=LOAD_OHMS):
    if f1 == f2:
        raise RecordError("the two tones are at the same frequency")
    f_low, f_high = sorted((f1, f2))
    im3_low = 2 * f_low - f_high
    im3_high = 2 * f_high - f_low
    if im3_low <= 0:
        raise RecordError("lower IM3 product falls at or below DC")

    require_two_periods(periods)
    period = common_period(f_low, f_high)
    times, values = window(times, values, period, periods)
    amplitudes = {
        name: line(times, values, frequency)
        for name, frequency in (
            ("fund_low", f_low),
            ("fund_high", f_high),
            ("im3_low", im3_low),
            ("im3_high", im3_high),
        )
    }

    strongest = max(abs(amplitudes["fund_low"]), abs(amplitudes["fund_high"]))
    if not strongest > 0:
        raise RecordError("record carries neither tone")
    # a tone 20 dB under the other one counts as missing
    for name, frequency in (("fund_low", f_low), ("fund_high", f_high)):
        if abs(amplitudes[name]) < 0.1 * strongest:
            raise RecordError(f"tone at {frequency:.6g} Hz is missing from the record")
    for name in ("im3_low", "im3_high"):
        if abs(amplitudes[name]) == 0:
            raise RecordError("an IM3 product is exactly zero; the record is not a two-tone output")

    check_settled(times, values, periods, (f_low, f_high))

    # a linear record still gives an intercept, taken from its rounding noise
    floor = spectrum_floor(values, periods, round(f_low * period), round(f_high * period))
    for name, frequency in (("im3_low", im3_low), ("im3_high", im3_high)):
        if not abs(amplitudes[name]) >= 10 ** (FLOOR_MARGIN_DB / 20.0) * floor:
            margin = 20.0 * math.log10(abs(amplitudes[name]) / floor)
            raise RecordError(
                f"IM3 product at {frequency:.6g} Hz stands {margin:.1f} dB over the spectrum"
                f" floor, less than {FLOOR_MARGIN_DB:g} dB; the record shows no third-order"
                " distortion to measure"
            )

    powers = {name: dbm(amplitude, resistance) for name, amplitude in amplitudes.items()}
    return TwoTone(
        pin_dbm=pin_dbm,
        f_low=f_low,
        f_high=f_high,
        fund_low_dbm=powers["fund_low"],
        fund_high_dbm=powers["fund_high"],
        im3_low_dbm=powers["im3_low"],
        im3_high_dbm=powers["im3_high"],
        iip3_low_dbm=pin_dbm + (powers["fund_low"] - powers["im3_low"]) / 2.0,
        iip3_high_dbm=pin_dbm + (powers["fund_high"] - powers["im3_high"]) / 2.0,
    )


def product_lines_dbm(path, f1, f2, periods=2, resistance=LOAD_OHMS):
    """Output power of the tones and of the IM3 and IM2 products, with no floor check.

    Meant for the model's own floor run and for comparing products that may
    sit near the floor; intercepts come from extract alone.
    """
    times, values = read_record(path)
    f_low, f_high = sorted((f1, f2))
    require_two_periods(periods)
    times, values = window(times, values, common_period(f_low, f_high), periods)
    check_settled(times, values, periods, (f_low, f_high))
    frequencies = {
        "fund_low": f_low,
        "fund_high": f_high,
        "im3_low": 2 * f_low - f_high,
        "im3_high": 2 * f_high - f_low,
        "im2_difference": f_high - f_low,
        "im2_sum": f_low + f_high,
    }
    return {name: dbm(line(times, values, frequency), resistance) if abs(line(times, values, frequency)) > 0
            else -math.inf for name, frequency in frequencies.items()}


def extract(path, f1, f2, pin_dbm, periods=2, resistance=LOAD_OHMS):
    times, values = read_record(path)
    try:
        return two_tone(times, values, f1, f2, pin_dbm, periods, resistance)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None


def im3_slope(first, second):
    step = first.pin_dbm - second.pin_dbm
    if step == 0:
        raise ValueError("the two levels have the same input power")
    if (first.f_low, first.f_high) != (second.f_low, second.f_high):
        raise ValueError("the two levels use different tones")
    return Slope(
        low=(first.im3_low_dbm - second.im3_low_dbm) / step,
        high=(first.im3_high_dbm - second.im3_high_dbm) / step,
    )


def single_tone_dbm(times, values, frequency, periods=2, resistance=LOAD_OHMS):
    require_two_periods(periods)
    times, values = window(times, values, 1.0 / whole_hertz(frequency), periods)
    amplitude = line(times, values, frequency)
    if abs(amplitude) == 0:
        raise RecordError(f"record carries no tone at {frequency:.6g} Hz")
    check_settled(times, values, periods, (frequency,))
    return dbm(amplitude, resistance)
