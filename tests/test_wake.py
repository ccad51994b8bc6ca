import numpy as np
import pytest

from kitwell import ReductionError
from kitwell.wake import enable_edge, period_amplitudes, read_trace, reduce_wake, reduce_wake_files

TONE_HZ = 6e9
PERIOD = 1 / TONE_HZ
STEP = 2e-12
LENGTH = 120e-9
EDGE = 5.1e-9
AMPLITUDE = 12e-3
ONE_DB_TAUS = np.log(1 / (1 - 10 ** (-1 / 20)))
VDD = 1.2
RAMP = 200e-12


def grid(length=LENGTH, step=STEP):
    return np.arange(round(length / step) + 1) * step


def output(time, envelope):
    """Tone on a 0.6 V output with a slow drift of 0.2 mV/ns."""
    return 0.6 + 2e5 * time + AMPLITUDE * envelope * np.sin(2 * np.pi * TONE_HZ * time + 0.7)


def settling(time, tau, start=EDGE, leakage=0.0):
    rise = np.where(time < start, 0.0, 1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return leakage + (1 - leakage) * rise


def step_at(time, start, before=0.0, after=1.0):
    return np.where(time < start, before, after)


def enable(time, edge=EDGE, fall=None):
    """en with 200 ps edges: low until its rise at edge, or high until fall and low between."""
    rise = np.clip((time - edge) / RAMP + 0.5, 0, 1)
    if fall is None:
        return VDD * rise
    return VDD * np.maximum(rise, np.clip((fall - time) / RAMP + 0.5, 0, 1))


def reduce(envelope_on, envelope_ref=None, edge=EDGE, time=None, en=None):
    time = grid() if time is None else time
    envelope_ref = np.ones_like(time) if envelope_ref is None else envelope_ref
    en = enable(time, edge) if en is None else en
    return reduce_wake(time, output(time, envelope_on), time, output(time, envelope_ref),
                       time, en, TONE_HZ)


def test_steady_tone_amplitude():
    time = grid()
    starts, amplitude = period_amplitudes(time, output(time, np.ones_like(time)), TONE_HZ)

    assert len(starts) == 720
    assert starts[0] == 0 and starts[-1] == pytest.approx(LENGTH - PERIOD)
    assert np.allclose(amplitude, AMPLITUDE, rtol=2e-3)


@pytest.mark.parametrize("tau", [2e-9, 4e-9, 8e-9])
def test_exponential_settling_known_answer(tau):
    figures = reduce(settling(grid(), tau))

    assert figures["t_wake_ns"] == pytest.approx(ONE_DB_TAUS * tau * 1e9, abs=PERIOD * 1e9)
    assert figures["wake_final_error_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["wake_ref_amplitude_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=2e-3)
    assert figures["wake_reference_ns"] == pytest.approx(figures["t_wake_ns"], abs=PERIOD * 1e9)


def test_bias_moving_with_enable_is_not_tone():
    time = grid()
    bias = 0.6 * (1 - np.exp(-np.clip(time - EDGE, 0, None) / 1e-9))
    figures = reduce_wake(time, output(time, settling(time, 2e-9)) + bias,
                          time, output(time, np.ones_like(time)) + 0.6,
                          time, enable(time), TONE_HZ)
    assert figures["t_wake_ns"] == pytest.approx(ONE_DB_TAUS * 2.0, abs=PERIOD * 1e9)


def test_step_after_edge():
    figures = reduce(step_at(grid(), EDGE + 3e-9, before=0.01))
    assert figures["t_wake_ns"] == pytest.approx(3.0, abs=PERIOD * 1e9)


def test_edge_is_taken_from_the_enable_trace():
    time = grid()
    late = settling(time, 2e-9, start=15.1e-9)

    on_time = reduce(late, edge=15.1e-9)["t_wake_ns"]
    assert on_time == pytest.approx(ONE_DB_TAUS * 2.0, abs=PERIOD * 1e9)
    # the same output against an en that rose 10 ns earlier is 10 ns slower
    assert reduce(late)["t_wake_ns"] == pytest.approx(on_time + 10.0, abs=PERIOD * 1e9)
    assert reduce(late)["wake_edge_ns"] == pytest.approx(EDGE * 1e9, abs=1e-6)


def test_overshoot_counts_until_it_returns():
    time = grid()
    envelope = np.where(time < EDGE + 0.5e-9, 0.0, np.where(time < EDGE + 7e-9, 1.6, 1.0))
    assert reduce(envelope)["t_wake_ns"] == pytest.approx(7.0, abs=PERIOD * 1e9)


def test_late_dip_restarts_settling():
    time = grid()
    envelope = step_at(time, EDGE + 2e-9)
    envelope[(time > 60e-9) & (time < 61e-9)] = 0.5
    figures = reduce(envelope)
    assert figures["t_wake_ns"] == pytest.approx(61.0 - EDGE * 1e9, abs=PERIOD * 1e9)


@pytest.mark.parametrize("end_db", [0.29, -0.29])
def test_wake_is_the_later_of_the_two_settling_times(end_db):
    # A run that ends 0.29 dB high enters the reference's 1 dB band at 1.98 tau and
    # its own final amplitude's band at 2.22 tau. One that ends 0.29 dB low enters
    # its own band at 2.22 tau and the reference's at 2.55 tau.
    tau = 10e-9
    time = grid(length=200e-9)
    end = 10 ** (end_db / 20)
    figures = reduce(end * settling(time, tau), time=time)

    from_reference = tau * np.log(end / (end - 10 ** (-1 / 20))) * 1e9
    from_final = ONE_DB_TAUS * tau * 1e9
    assert figures["wake_reference_ns"] == pytest.approx(from_reference, abs=PERIOD * 1e9)
    assert figures["wake_final_ns"] == pytest.approx(from_final, abs=PERIOD * 1e9)
    assert abs(from_reference - from_final) > 2.0
    assert figures["t_wake_ns"] == pytest.approx(max(from_reference, from_final),
                                                 abs=PERIOD * 1e9)


def test_wake_from_a_real_power_down():
    # active from t = 0, down from 20 ns, enabled again at 230 ns
    time = grid(length=350e-9, step=4e-12)
    fall, rise = 20e-9, 230e-9
    envelope = np.where(time < fall, 1.0, 0.0) + settling(time, 3e-9, start=rise)
    figures = reduce(envelope, time=time, en=enable(time, rise, fall=fall))

    assert figures["wake_edge_ns"] == pytest.approx(230.0, abs=1e-6)
    assert figures["t_wake_ns"] == pytest.approx(ONE_DB_TAUS * 3.0, abs=PERIOD * 1e9)


def test_wake_from_the_last_of_two_enable_edges():
    # en rises at 5.1 ns, falls at 20 ns and rises again at 230 ns
    time = grid(length=350e-9, step=4e-12)
    en = enable(time, EDGE) - enable(time, 20e-9) + enable(time, 230e-9)
    envelope = (settling(time, 3e-9) * (time < 20e-9)) + settling(time, 3e-9, start=230e-9)
    assert enable_edge(time, en) == pytest.approx((230e-9, 20e-9), abs=1e-15)

    figures = reduce(envelope, time=time, en=en)
    assert figures["wake_edge_ns"] == pytest.approx(230.0, abs=1e-6)
    assert figures["t_wake_ns"] == pytest.approx(ONE_DB_TAUS * 3.0, abs=PERIOD * 1e9)


def test_leakage_is_read_just_before_the_edge():
    # the tone arrives 20 ns before the edge, after 190 ns of silent power-down
    time = grid(length=350e-9, step=4e-12)
    fall, rise = 20e-9, 230e-9
    tone_on = step_at(time, 210e-9)
    envelope = (np.where(time < fall, 1.0, 0.0) + settling(time, 3e-9, start=rise)) * tone_on
    en = enable(time, rise, fall=fall)
    figures = reduce(envelope, envelope_ref=tone_on, time=time, en=en)
    assert figures["t_wake_ns"] == pytest.approx(ONE_DB_TAUS * 3.0, abs=PERIOD * 1e9)

    # an amplifier that passes a fifth of the tone while down is caught
    leaky = np.maximum(envelope, 0.2 * tone_on)
    with pytest.raises(ReductionError, match="less than 10 times"):
        reduce(leaky, envelope_ref=tone_on, time=time, en=en)


def test_enable_edge_known_answers():
    time = grid(length=300e-9, step=10e-12)
    edge, down_from = enable_edge(time, enable(time, 212.34e-9, fall=17.5e-9))
    assert edge == pytest.approx(212.34e-9, abs=1e-15)
    assert down_from == pytest.approx(17.5e-9, abs=1e-15)

    edge, down_from = enable_edge(time, enable(time, 5.1e-9))
    assert edge == pytest.approx(5.1e-9, abs=1e-15)
    assert down_from == time[0]


# runs that must fail

def test_settled_before_edge_fails():
    with pytest.raises(ReductionError, match="before the enable edge"):
        reduce(step_at(grid(), EDGE - 1e-9, before=0.01))


def test_output_that_never_switches_off_fails():
    time = grid(length=350e-9, step=4e-12)
    with pytest.raises(ReductionError, match="less than 10 times|before the enable edge"):
        reduce(np.ones_like(time), time=time, en=enable(time, 230e-9, fall=20e-9))


@pytest.mark.parametrize("delay", [0.0, 1e-9])
def test_tone_arriving_at_or_after_the_edge_fails(delay):
    # an amplifier that never switches off, with both runs' tone starting at or after the
    # edge, shows no leakage while en is low
    tone = step_at(grid(), EDGE + delay)
    with pytest.raises(ReductionError, match="must be on and steady before en rises"):
        reduce(tone, envelope_ref=tone)


@pytest.mark.parametrize("trace, message", [
    (lambda time: np.full_like(time, VDD), "never switches"),
    (lambda time: VDD - enable(time), "never rises"),
    (lambda time: enable(time, 30e-9) * (time < 60e-9), "falls again"),
])
def test_bad_enable_trace_fails(trace, message):
    time = grid()
    with pytest.raises(ReductionError, match=message):
        reduce(settling(time, 2e-9), en=trace(time))


def test_never_wakes_fails():
    with pytest.raises(ReductionError, match="has not settled"):
        reduce(np.full(len(grid()), 0.01))


def test_still_rising_at_end_fails():
    with pytest.raises(ReductionError, match="has not settled"):
        reduce(settling(grid(), 40e-9))


def test_wakes_to_wrong_level_fails():
    with pytest.raises(ReductionError, match="has not settled"):
        reduce(settling(grid(), 2e-9) * 10 ** (0.5 / 20))


def test_zero_reference_fails():
    time = grid()
    with pytest.raises(ReductionError, match="essentially zero"):
        reduce(settling(time, 2e-9), envelope_ref=np.zeros_like(time))


def test_reference_at_leakage_level_fails():
    time = grid()
    with pytest.raises(ReductionError, match="less than 10 times"):
        reduce(settling(time, 2e-9, leakage=0.2), envelope_ref=np.full_like(time, 0.3))


def test_unsteady_reference_fails():
    time = grid()
    with pytest.raises(ReductionError, match="not steady"):
        reduce(settling(time, 2e-9), envelope_ref=1 + 0.1 * np.sin(2 * np.pi * time / 5e-9))


def test_swapped_files_fail(tmp_path, make_columns):
    time = grid()
    make_columns(tmp_path / "wake_on.txt", time, output(time, settling(time, 2e-9, leakage=0.01)))
    make_columns(tmp_path / "wake_ref.txt", time, output(time, np.ones_like(time)))
    make_columns(tmp_path / "wake_en.txt", time, enable(time))

    figures = reduce_wake_files(tmp_path / "wake_on.txt", tmp_path / "wake_ref.txt",
                                tmp_path / "wake_en.txt")
    assert figures["t_wake_ns"] == pytest.approx(ONE_DB_TAUS * 2.0, abs=PERIOD * 1e9)
    with pytest.raises(ReductionError, match="less than 10 times"):
        reduce_wake_files(tmp_path / "wake_ref.txt", tmp_path / "wake_on.txt",
                          tmp_path / "wake_en.txt")


def test_short_run_fails():
    time = grid(length=35e-9)
    with pytest.raises(ReductionError, match="need at least 40 ns"):
        reduce(settling(time, 2e-9), time=time)


def test_runs_of_different_length_fail():
    long_time, short_time = grid(), grid(length=100e-9)
    with pytest.raises(ReductionError, match="same length"):
        reduce_wake(long_time, output(long_time, settling(long_time, 2e-9)),
                    short_time, output(short_time, np.ones_like(short_time)),
                    long_time, enable(long_time))


def test_edge_outside_run_fails():
    with pytest.raises(ReductionError, match="enable edge"):
        reduce(settling(grid(), 2e-9, start=105e-9), edge=105e-9)


def test_coarse_grid_fails():
    time = grid(step=25e-12)
    with pytest.raises(ReductionError, match="too coarse"):
        reduce(settling(time, 2e-9), time=time)


def test_non_uniform_grid_fails(tmp_path, make_columns):
    time = grid()
    time[1000] += 0.01 * STEP
    path = make_columns(tmp_path / "wake_on.txt", time, output(time, np.ones_like(time)))
    with pytest.raises(ReductionError, match="not uniform"):
        read_trace(path)


def test_number_with_underscore_fails(tmp_path, make_columns):
    # float() reads 6_00000000e-01 as 60 V
    time = grid()
    path = make_columns(tmp_path / "wake_on.txt", time, 0.6 + 0 * time)
    path.write_text(path.read_text().replace("  6.", "  6_", 1))
    with pytest.raises(ReductionError, match="wake_on.txt:1: '6_00000000e-01' is not a number"):
        read_trace(path)


def test_time_running_backwards_fails(tmp_path, make_columns):
    time = grid()
    time[[1000, 1001]] = time[[1001, 1000]]
    path = make_columns(tmp_path / "wake_on.txt", time, output(time, np.ones_like(time)))
    with pytest.raises(ReductionError, match="does not increase"):
        read_trace(path)


def test_missing_reference_file_fails(tmp_path, make_columns):
    time = grid()
    make_columns(tmp_path / "wake_on.txt", time, output(time, settling(time, 2e-9)))
    make_columns(tmp_path / "wake_en.txt", time, enable(time))
    with pytest.raises(ReductionError, match="not found"):
        reduce_wake_files(tmp_path / "wake_on.txt", tmp_path / "wake_ref.txt",
                          tmp_path / "wake_en.txt")
    make_columns(tmp_path / "wake_ref.txt", time, output(time, np.ones_like(time)))
    (tmp_path / "wake_en.txt").unlink()
    with pytest.raises(ReductionError, match="wake_en.txt: file not found"):
        reduce_wake_files(tmp_path / "wake_on.txt", tmp_path / "wake_ref.txt",
                          tmp_path / "wake_en.txt")
