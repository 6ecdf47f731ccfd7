# ----------------------------------------------------------------------------
# test_sndr.py : SNDR by a four-parameter sine fit, and the worst of the tones
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools import measure, model_run

N = 16384
K = np.arange(N)
BAND = int(2e6 / measure.CLOCK_HZ * N)


def tone(bin_in, amplitude=0.5, phase=0.3, n=N):
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * bin_in * k / n + phase)


def record(y):
    """Levels -1 .. +1 as a 0 .. 1 record."""
    return (np.asarray(y) + 1) / 2


def lines(bins, amplitudes, seed=7):
    rng = np.random.default_rng(seed)
    return sum(a * np.cos(2 * np.pi * b * K / N + rng.uniform(0, 2 * np.pi))
               for a, b in zip(amplitudes, bins))


# in-band error lines nine bins apart or more, so that their window lobes do
# not overlap, away from the tone in bin 29; one line sits in bin 3
ERROR_BINS = (3, 14, 45, 56, 67, 80, 92)
ERROR_AMPLITUDES = (1.0e-3, 2.0e-3, 0.5e-3, 1.5e-3, 1.0e-3, 0.7e-3, 1.2e-3)
ERROR_POWER = sum(a ** 2 / 2 for a in ERROR_AMPLITUDES)
# a large line far above the band, as the limit cycle puts at fs/8
OUT_OF_BAND = 0.3 * np.sin(2 * np.pi * K / 8 + 0.1)


def test_known_answer_from_error_lines():
    y = tone(29) + lines(ERROR_BINS, ERROR_AMPLITUDES) + OUT_OF_BAND
    expected = 10 * math.log10(0.125 / ERROR_POWER)
    assert measure.sndr_db(record(y), 29) == pytest.approx(expected, abs=0.2)


def test_error_line_below_the_band_edge_counts_and_above_does_not():
    base = tone(29) + lines(ERROR_BINS, ERROR_AMPLITUDES)
    inside = base + 3e-3 * np.cos(2 * np.pi * (BAND - 5) * K / N)
    outside = base + 3e-3 * np.cos(2 * np.pi * (BAND + 6) * K / N)
    with_inside = 10 * math.log10(0.125 / (ERROR_POWER + 4.5e-6))
    assert measure.sndr_db(record(inside), 29) == pytest.approx(with_inside, abs=0.2)
    assert measure.sndr_db(record(outside), 29) == pytest.approx(
        measure.sndr_db(record(base), 29), abs=0.05)


def test_harmonic_counts_as_distortion():
    y = tone(29) + 0.5e-3 * np.sin(2 * np.pi * 87 * K / N)
    assert measure.sndr_db(record(y), 29) == pytest.approx(60.0, abs=0.2)


def test_white_noise_of_known_power():
    n = 65536
    noise = 0.05 * np.random.default_rng(11).standard_normal(n)
    band = int(2e6 / measure.CLOCK_HZ * n)
    expected = 10 * math.log10(0.125 / (0.05 ** 2 * band / (n / 2)))
    got = measure.sndr_db(record(tone(117, n=n) + noise), 117)
    assert got == pytest.approx(expected, abs=0.5)


def test_double_noise_power_is_3_db_less():
    noise = 0.05 * np.random.default_rng(5).standard_normal(N)
    once = measure.sndr_db(record(tone(29) + noise), 29)
    twice = measure.sndr_db(record(tone(29) + noise * math.sqrt(2)), 29)
    assert once - twice == pytest.approx(3.01, abs=0.05)


def test_half_amplitude_is_6_db_less():
    error = lines(ERROR_BINS, ERROR_AMPLITUDES)
    full = measure.sndr_db(record(tone(29) + error), 29)
    half = measure.sndr_db(record(tone(29, 0.25) + error), 29)
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_offset_and_phase_do_not_count():
    error = lines(ERROR_BINS, ERROR_AMPLITUDES)
    plain = measure.sndr_db(record(0.9 * (tone(29) + error)), 29)
    moved = measure.sndr_db(record(0.9 * (tone(29, phase=2.0) + error) + 0.05), 29)
    assert moved == pytest.approx(plain, abs=0.05)


@pytest.mark.parametrize("asked", [27, 30, 47])
def test_tone_in_another_bin_fails(asked):
    noise = 0.05 * np.random.default_rng(5).standard_normal(N)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(record(tone(29) + noise), asked)


def test_no_tone_fails():
    noise = 0.05 * np.random.default_rng(5).standard_normal(N)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(record(noise), 29)


@pytest.mark.parametrize("bad", [np.array([]), np.full(N, np.nan), np.full(N, 1.5),
                                 np.array([0.0, 1.0, 2.0] * 5000), np.zeros((2, N))])
def test_missing_or_garbled_record_fails(bad):
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(bad, 29)


@pytest.mark.parametrize("bin_in", [0, BAND + 1, 500])
def test_tone_outside_the_band_fails(bin_in):
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(record(tone(29)), bin_in)


# ---------------------------------------------------------------- tones ---

def bits_of(y):
    """A record in the model's layout: DOUT, RUN and READY a clock."""
    rows = np.zeros((model_run.SETTLE_CLOCKS + N, 3))
    rows[model_run.SETTLE_CLOCKS:, 0] = record(y)
    return rows


def tone_runs(first, second):
    runs = [model_run.sine_run(bin_in=first, name="a"), model_run.sine_run(bin_in=second, name="b")]
    clean = tone(first) + lines(ERROR_BINS, ERROR_AMPLITUDES)
    noisy = tone(second) + 4 * lines((5, 62, 90), (1e-3, 1e-3, 1e-3))
    return runs, {"a": (bits_of(clean), {}), "b": (bits_of(noisy), {})}


def test_tone_names_and_frequencies():
    assert model_run.tone_name(31) == "sndr_605khz_db"
    assert [model_run.tone_khz(b) for b in model_run.SNDR_TONES] == [215, 605, 996, 1387, 1895]
    assert model_run.sine_run(bin_in=97).arguments["vin_cycles"] == 97


@pytest.mark.parametrize("order", [(11, 97), (97, 11)])
def test_worst_tone_in_both_orders(order):
    runs, records = tone_runs(*order)
    worst, figures = model_run.tone_figures(records, runs)
    noisy = model_run.tone_name(order[1])
    assert worst == figures[noisy]
    assert figures[model_run.tone_name(order[0])] > worst + 5
    assert worst == pytest.approx(10 * math.log10(0.125 / (16 * 3 * 0.5e-6)), abs=0.2)


def test_two_runs_of_one_tone_fail():
    runs, records = tone_runs(31, 31)
    with pytest.raises(model_run.ModelError):
        model_run.tone_figures(records, runs)


def test_low_level_tone_near_0_db():
    # error lines of the tone's total power, each a seventh of it, and a
    # large line far above the band: the fit holds the bin and reads 0 dB
    amplitude = 1e-3
    error = lines(ERROR_BINS, [amplitude / math.sqrt(7)] * 7)
    y = tone(29, amplitude) + error + OUT_OF_BAND
    assert measure.sndr_db(record(y), 29) == pytest.approx(0.0, abs=0.3)
