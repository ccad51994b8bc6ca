"""Wake-up time from a tone transient against an always-enabled reference."""

import numpy as np

from .errors import ReductionError
from .textfile import check_increasing, check_uniform, read_columns

SETTLE_DB = 1.0
FINAL_LIMIT_DB = 0.3
FINAL_WINDOW_S = 20e-9
MIN_RUN_S = 40e-9
REF_FLOOR_V = 1e-6
REF_OVER_LEAKAGE = 10.0
MIN_SAMPLES_PER_PERIOD = 8
MIN_ENABLE_SWING_V = 0.5
LEAKAGE_WINDOW_S = 10e-9
SAMPLES_PER_PERIOD = 64


def read_trace(path):
    data = read_columns(path, 2)
    # linearize gives an exact grid, which wrdata prints to nine significant digits
    check_uniform(data[:, 0], path, "time", "s", hint=", run linearize first")
    return data[:, 0], data[:, 1]


def period_amplitudes(time, value, tone_hz, samples=SAMPLES_PER_PERIOD):
    """Tone amplitude of every whole period counted from t = 0.

    Each period is resampled to a fixed number of points and reduced to its
    single-bin DFT, which drops the offset. The straight line through the two
    end values of the period is removed first, because the output bias moves
    while the amplifier wakes and a slope would otherwise read as tone.
    """
    period = 1.0 / tone_hz
    slack = 1e-6
    first = int(np.ceil(time[0] / period - slack))
    last = int(np.floor(time[-1] / period + slack)) - 1
    if last < first:
        raise ReductionError("trace is shorter than one tone period")

    index = np.arange(first, last + 1)
    phase = np.arange(samples + 1) / samples
    grid = (index[:, None] + phase[None, :]) * period
    resampled = np.interp(grid, time, value)

    slope = resampled[:, -1:] - resampled[:, :1]
    detrended = resampled[:, :-1] - slope * phase[None, :-1]
    kernel = np.exp(-2j * np.pi * phase[:-1])
    amplitude = 2.0 / samples * np.abs(detrended @ kernel)
    return index * period, amplitude


def amplitude_db(amplitude, reference):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.asarray(amplitude) / reference)


def check_run(time, what, period):
    duration = time[-1] - time[0]
    if duration < MIN_RUN_S * (1 - 1e-9):
        raise ReductionError(f"{what}: run is {duration * 1e9:.4g} ns long, need at least 40 ns")
    step = duration / (len(time) - 1)
    if step > period / MIN_SAMPLES_PER_PERIOD:
        raise ReductionError(
            f"{what}: time step {step * 1e12:.4g} ps is too coarse for the tone "
            f"(need {MIN_SAMPLES_PER_PERIOD} points per period)"
        )
    return step


def read_enable(path):
    data = read_columns(path, 2)
    check_increasing(data[:, 0], path, "time")
    return data[:, 0], data[:, 1]


def crossings(time, value, level):
    """Times where value passes level, rising and falling, by linear interpolation."""
    above = value > level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - value[index]) / (value[index + 1] - value[index])
        moment = float(time[index] + share * (time[index + 1] - time[index]))
        (rising if above[index + 1] else falling).append(moment)
    return rising, falling


def enable_edge(time, enable, what="enable trace"):
    """50% point of the last rising edge of en, and the start of the low time before it."""
    low, high = float(np.min(enable)), float(np.max(enable))
    if high - low < MIN_ENABLE_SWING_V:
        raise ReductionError(
            f"{what}: en moves by {(high - low) * 1e3:.4g} mV only, it never switches"
        )
    rising, falling = crossings(time, enable, (low + high) / 2)
    if not rising:
        raise ReductionError(f"{what}: en never rises through its 50% level")
    edge = rising[-1]
    if falling and falling[-1] > edge:
        raise ReductionError(
            f"{what}: en falls again at {falling[-1] * 1e9:.6g} ns, after its last rise"
        )
    earlier = [moment for moment in falling if moment < edge]
    return edge, (earlier[-1] if earlier else float(time[0]))


def settled_from(starts, amplitude, level):
    """Start of the first period after which every period stays within 1 dB of level."""
    outside = ~(np.abs(amplitude_db(amplitude, level)) <= SETTLE_DB)
    if outside[-1]:
        return None
    late = np.flatnonzero(outside)
    return float(starts[late[-1] + 1 if late.size else 0])


def reduce_wake(time_on, value_on, time_ref, value_ref, time_en, value_en, tone_hz=6e9,
                what_on="wake run", what_ref="reference run", what_en="enable trace"):
    if not (np.isfinite(tone_hz) and tone_hz > 0):
        raise ReductionError(f"tone frequency {tone_hz} Hz is not usable")
    period = 1.0 / tone_hz
    step_on = check_run(time_on, what_on, period)
    step_ref = check_run(time_ref, what_ref, period)

    end = time_on[-1]
    if abs(time_ref[-1] - end) > max(step_on, step_ref) * 1.001:
        raise ReductionError(
            f"{what_on} ends at {end * 1e9:.6g} ns but {what_ref} at "
            f"{time_ref[-1] * 1e9:.6g} ns, the runs must have the same length"
        )
    if time_en[0] > time_on[0] + step_on or time_en[-1] < end - step_on:
        raise ReductionError(
            f"{what_en} covers {time_en[0] * 1e9:.6g} to {time_en[-1] * 1e9:.6g} ns, "
            f"not the whole of {what_on}"
        )
    edge_s, down_from_s = enable_edge(time_en, value_en, what_en)
    if not (time_on[0] < edge_s < end - FINAL_WINDOW_S):
        raise ReductionError(
            f"enable edge at {edge_s * 1e9:.6g} ns must lie inside {what_on} "
            f"and before its last 20 ns"
        )

    starts_on, amplitude_on = period_amplitudes(time_on, value_on, tone_hz)
    starts_ref, amplitude_ref = period_amplitudes(time_ref, value_ref, tone_hz)
    final_on = starts_on >= end - FINAL_WINDOW_S - 1e-6 * period
    final_ref = starts_ref >= time_ref[-1] - FINAL_WINDOW_S - 1e-6 * period

    # reference amplitude, against the leakage in the last 10 ns that en is low
    # (a bench may start its tone shortly before the edge to keep the power-down cheap)
    reference = float(np.mean(amplitude_ref[final_ref]))
    leak_from = max(down_from_s, edge_s - LEAKAGE_WINDOW_S)
    while_down = ((starts_on >= leak_from - 1e-6 * period)
                  & (starts_on + period <= edge_s + 1e-6 * period))
    if not while_down.any():
        raise ReductionError(f"{what_on}: no whole tone period while en is low")
    leakage = float(np.median(amplitude_on[while_down]))
    if reference < REF_FLOOR_V:
        raise ReductionError(
            f"{what_ref}: tone amplitude {reference:.3g} V is essentially zero"
        )
    if reference < REF_OVER_LEAKAGE * leakage:
        raise ReductionError(
            f"{what_ref}: tone amplitude {reference * 1e3:.4g} mV is less than 10 times the "
            f"{leakage * 1e3:.4g} mV that {what_on} shows while en is low "
            f"(files swapped, or an amplifier that does not switch off)"
        )
    # The reference must be steady over the last 10 ns before the edge (from the
    # start of the run if the edge comes sooner). Without a tone there, the run
    # shows no leakage, and an amplifier that never switches off would read as
    # waking the moment its tone arrives.
    before_from = max(float(time_ref[0]), edge_s - LEAKAGE_WINDOW_S)
    before = ((starts_ref >= before_from - 1e-6 * period)
              & (starts_ref + period <= edge_s + 1e-6 * period))
    if not before.any():
        raise ReductionError(f"{what_ref}: no whole tone period before the enable edge")
    before_db = amplitude_db(amplitude_ref[before], reference)
    off = int(np.argmax(~(np.abs(before_db) <= SETTLE_DB)))
    if not abs(before_db[off]) <= SETTLE_DB:
        raise ReductionError(
            f"{what_ref}: tone amplitude is {before_db[off]:.3g} dB from its final value at "
            f"{starts_ref[before][off] * 1e9:.6g} ns, in the last 10 ns before the enable edge "
            f"at {edge_s * 1e9:.6g} ns (the tone must be on and steady before en rises)"
        )
    ripple = np.max(np.abs(amplitude_db(amplitude_ref[final_ref], reference)))
    if ripple > FINAL_LIMIT_DB:
        raise ReductionError(
            f"{what_ref}: tone amplitude varies by {ripple:.3g} dB over the last 20 ns, "
            f"the reference is not steady"
        )

    # final error
    final_amplitude = float(np.mean(amplitude_on[final_on]))
    final_error = float(amplitude_db(final_amplitude, reference))
    if not abs(final_error) <= FINAL_LIMIT_DB:
        raise ReductionError(
            f"{what_on}: last 20 ns are {final_error:.3g} dB from the reference "
            f"(limit {FINAL_LIMIT_DB} dB), the output has not settled"
        )

    # settling against both amplitudes, the later one counts
    from_reference = settled_from(starts_on, amplitude_on, reference)
    from_final = settled_from(starts_on, amplitude_on, final_amplitude)
    if from_reference is None or from_final is None:
        raise ReductionError(f"{what_on}: last period is more than 1 dB from the final amplitude")
    settled = max(from_reference, from_final)

    # the tone never left the 1 dB band, so the run shows no wake-up at all
    if settled < edge_s - 1e-6 * period:
        raise ReductionError(
            f"{what_on}: output is within 1 dB from {settled * 1e9:.6g} ns, before the "
            f"enable edge at {edge_s * 1e9:.6g} ns"
        )

    return {
        "t_wake_ns": (settled - edge_s) * 1e9,
        "wake_reference_ns": (from_reference - edge_s) * 1e9,
        "wake_final_ns": (from_final - edge_s) * 1e9,
        "wake_edge_ns": edge_s * 1e9,
        "wake_final_error_db": final_error,
        "wake_ref_amplitude_mv": reference * 1e3,
    }


def reduce_wake_files(path_on, path_ref, path_en, tone_hz=6e9):
    time_on, value_on = read_trace(path_on)
    time_ref, value_ref = read_trace(path_ref)
    time_en, value_en = read_enable(path_en)
    return reduce_wake(time_on, value_on, time_ref, value_ref, time_en, value_en, tone_hz,
                       what_on=str(path_on), what_ref=str(path_ref), what_en=str(path_en))
