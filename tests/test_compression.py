import math
from pathlib import Path

import numpy as np
import pytest

from vilvec import compression
from vilvec.compression import (at_level, envelope, harmonics, input_p1db, measure_frequency, output_dbm,
                                output_p1db, source_peak, stage_compression, window)
from vilvec.function import read_waves
from vilvec.measure import MeasurementError, worst

CASES = Path(__file__).parent / "cases"


def rapp(pin_dbm, gain_db, saturation_dbm, smoothness=2.0):
    """Output level of a Rapp limiter; its output P1dB has a closed form."""
    vin = 10 ** ((np.asarray(pin_dbm) + gain_db) / 20)
    vsat = 10 ** (saturation_dbm / 20)
    vout = vin / (1 + (vin / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return 20 * np.log10(vout)


def rapp_p1db(gain_db, saturation_dbm, smoothness=2.0):
    ratio = (10 ** (0.1 * smoothness) - 1) ** (1 / (2 * smoothness))
    return saturation_dbm + 20 * math.log10(ratio) - 1


def test_known_compression_point():
    levels = np.arange(-40.0, -2.0, 0.5)
    found = output_p1db(levels, rapp(levels, 19.0, 0.0))
    assert found == pytest.approx(rapp_p1db(19.0, 0.0), abs=0.05)
    assert input_p1db(levels, rapp(levels, 19.0, 0.0)) == pytest.approx(rapp_p1db(19.0, 0.0) + 1 - 19.0, abs=0.05)


def test_gain_is_taken_from_the_first_level_not_doubled():
    levels = np.arange(-40.0, -2.0, 0.5)
    assert output_p1db(levels, rapp(levels, 25.0, 0.0)) == pytest.approx(rapp_p1db(25.0, 0.0), abs=0.05)
    assert output_p1db(levels, rapp(levels, 19.0, 6.0)) == pytest.approx(rapp_p1db(19.0, 6.0), abs=0.05)


@pytest.mark.parametrize("smoothness", [1.0, 2.0, 3.0])
def test_bench_levels_find_the_point_within_a_fifth_of_a_db(smoothness):
    levels = np.array(compression.LEVELS_DBM)
    for input_1db in (-14.0, -11.5, -8.5):
        saturation = input_1db + 7.0 - rapp_p1db(8.0, 0.0, smoothness)
        found = output_p1db(levels, rapp(levels, 8.0, saturation, smoothness))
        assert found == pytest.approx(input_1db + 7.0, abs=0.2)


def test_sweep_that_does_not_compress_fails():
    levels = np.arange(-40.0, -30.0, 1.0)
    with pytest.raises(MeasurementError):
        output_p1db(levels, levels + 19)


def test_sweep_that_stops_at_compression_fails():
    levels = np.arange(-40.0, -2.0, 0.5)
    pout = rapp(levels, 19.0, 0.0)
    stop = np.nonzero(levels <= rapp_p1db(19.0, 0.0) - 19 + 2)[0][-1] + 1
    with pytest.raises(MeasurementError):
        output_p1db(levels[:stop], pout[:stop])


def test_garbled_levels_fail():
    with pytest.raises(MeasurementError):
        output_p1db([-30, -20, -25, -10, -5], [-11, -1, -6, 8, 12])
    with pytest.raises(MeasurementError):
        output_p1db([-30, -20, -15, -10, -5], [-11, -1, float("nan"), 8, 12])


def test_level_conversions():
    assert source_peak(0.0) == pytest.approx(math.sqrt(0.8))
    assert output_dbm(math.sqrt(0.2)) == pytest.approx(0.0)
    assert output_dbm(2 * math.sqrt(0.2)) == pytest.approx(6.0206, abs=1e-3)


# stage compression

LEVELS = np.arange(-30.0, -4.0, 1.0)


def chain(first_saturation, second_saturation):
    """Node levels of two cascaded limiters, each with 6 dB of gain."""
    first = rapp(LEVELS, 6.0, first_saturation)
    second = rapp(first, 6.0, second_saturation)
    return {"front": first, "back": second}


@pytest.mark.parametrize("front, back, expected", [(-8.0, 20.0, "front"), (20.0, -2.0, "back")])
def test_the_stage_that_compresses_is_named_in_either_order(front, back, expected):
    nodes = chain(front, back)
    pin_1db = input_p1db(LEVELS, nodes["back"])
    stages = stage_compression(LEVELS, nodes, pin_1db)
    assert worst(stages)[0] == expected
    assert sum(stages.values()) == pytest.approx(1.0, abs=1e-6)
    assert stages[expected] > 0.9


def test_stage_compression_has_the_known_value_and_sign():
    nodes = {"a": LEVELS + 3.0, "b": LEVELS + 3.0 - 0.02 * (LEVELS + 30.0), "c": LEVELS + 5.0}
    stages = stage_compression(LEVELS, nodes, -10.0)
    assert stages["a"] == pytest.approx(0.0, abs=1e-9)
    assert stages["b"] == pytest.approx(0.4, abs=1e-9)
    # the last stage expands by what the middle one lost
    assert stages["c"] == pytest.approx(-0.4, abs=1e-9)


def test_stage_compression_with_a_missing_or_garbled_node_fails():
    with pytest.raises(MeasurementError):
        stage_compression(LEVELS, {}, -10.0)
    with pytest.raises(MeasurementError):
        stage_compression(LEVELS, {"a": LEVELS[:-1]}, -10.0)
    garbled = LEVELS.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        stage_compression(LEVELS, {"a": garbled}, -10.0)


def test_interpolation_between_levels():
    assert at_level([-20, -10, 0], [3.0, 2.0, 0.0], -5.0) == pytest.approx(1.0)
    assert at_level([-20, -10, 0], [3.0, 2.0, 0.0], -15.0) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        at_level([-20, -10, 0], [3.0, 2.0, 0.0], 1.0)
    with pytest.raises(MeasurementError):
        at_level([-20, 0, -10], [3.0, 2.0, 0.0], -5.0)


# harmonic split of a collector-emitter waveform

FREQ = 24e9


def uneven_times(periods):
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.3e-12, 1.0e-12, size=int(periods / FREQ / 0.6e-12))
    return np.concatenate([[0.0], np.cumsum(steps)])


@pytest.mark.parametrize("dc, first, second", [(1.05, 0.42, 0.08), (0.9, 0.08, 0.42), (-0.2, 0.3, 0.0)])
def test_split_of_a_known_waveform(dc, first, second):
    times = uneven_times(20)
    values = (dc + first * np.cos(2 * np.pi * FREQ * times + 0.7)
              + second * np.sin(2 * np.pi * 2 * FREQ * times - 1.1))
    found = harmonics(times, values, FREQ, 4 / FREQ, 8)
    assert found == pytest.approx((dc, first, second), abs=2e-3)


def test_split_of_a_clipped_sine_has_the_textbook_harmonics():
    times = uneven_times(12)
    half_wave = np.maximum(np.cos(2 * np.pi * FREQ * times), 0.0)
    dc, first, second = harmonics(times, half_wave, FREQ, 2 / FREQ, 8)
    assert dc == pytest.approx(1 / np.pi, abs=2e-3)
    assert first == pytest.approx(0.5, abs=2e-3)
    assert second == pytest.approx(2 / (3 * np.pi), abs=2e-3)


def test_split_of_a_garbled_waveform_fails():
    times = uneven_times(12)
    values = np.cos(2 * np.pi * FREQ * times)
    with pytest.raises(MeasurementError):
        harmonics(times, values[:-3], FREQ, 2 / FREQ, 8)
    values[40] = np.nan
    with pytest.raises(MeasurementError):
        harmonics(times, values, FREQ, 2 / FREQ, 8)
    with pytest.raises(MeasurementError):
        harmonics(times, np.cos(2 * np.pi * FREQ * times), FREQ, 6 / FREQ, 8)


# the stepped source and the waveform file of one frequency

def test_envelope_steps_at_whole_level_periods():
    pairs = envelope([-30.0, -10.0])
    period = compression.LEVEL_PERIODS
    assert [time for time, _ in pairs] == [0, period, period, 2 * period]
    assert pairs[0][1] == pytest.approx(source_peak(-30.0) / 2)
    assert pairs[3][1] == pytest.approx(source_peak(-10.0) / 2)
    start, periods = window(1, FREQ)
    assert start * FREQ == pytest.approx(period + compression.SETTLE_PERIODS)
    assert periods == compression.MEASURED_PERIODS


def synthetic_waves(gains_db, swap=False):
    """A waveform set as the bench writes it, with a linear chain of known gains."""
    count = len(compression.LEVELS_DBM)
    stop = count * compression.LEVEL_PERIODS / FREQ
    time = np.linspace(0.0, stop, count * compression.LEVEL_PERIODS * 50 + 1)
    level = np.minimum((time * FREQ // compression.LEVEL_PERIODS).astype(int), count - 1)
    amplitude = np.array([source_peak(value) for value in compression.LEVELS_DBM])[level]
    carrier = np.sin(2 * np.pi * FREQ * time)
    waves = {"time": time, "in_0": amplitude * carrier}
    gain = 1.0
    for (name, _), stage_db in zip(compression.STAGES, gains_db):
        gain *= 10 ** (stage_db / 20)
        waves[f"{name}_0"] = gain * amplitude * carrier
    sink = 2e-3 - 1e-3 * amplitude * np.maximum(carrier, 0)
    waves["sink_p_0"], waves["sink_n_0"] = (sink, 2e-3 + 0 * time) if not swap else (2e-3 + 0 * time, sink)
    waves["follower_p_0"] = waves["follower_n_0"] = 3e-3 + 0 * time
    return waves


@pytest.mark.parametrize("swap", [False, True])
def test_measure_frequency_on_a_known_chain(swap):
    node_db, least_ma = measure_frequency(synthetic_waves([-1.0, 3.0, 14.0], swap), 0, FREQ)
    top = source_peak(compression.LEVELS_DBM[-1])
    assert np.diff(node_db["inbuf"]) == pytest.approx(np.diff(compression.LEVELS_DBM), abs=0.01)
    assert node_db["core"][0] - node_db["inbuf"][0] == pytest.approx(3.0, abs=0.01)
    assert node_db["driver"][0] - node_db["core"][0] == pytest.approx(14.0, abs=0.01)
    low, flat = ("sink_p", "sink_n") if not swap else ("sink_n", "sink_p")
    assert least_ma[low][-1] == pytest.approx(2.0 - top, abs=0.01)
    assert least_ma[flat][-1] == pytest.approx(2.0, abs=1e-6)


def test_measure_frequency_with_a_wrong_source_level_fails():
    waves = synthetic_waves([-1.0, 3.0, 14.0])
    waves["in_0"] = 2 * waves["in_0"]
    with pytest.raises(MeasurementError):
        measure_frequency(waves, 0, FREQ)


def test_waveform_files_that_are_garbled_or_short_fail():
    with pytest.raises(MeasurementError):
        measure_frequency(read_waves(CASES / "compression_missing_column.txt"), 0, FREQ)
    with pytest.raises(MeasurementError):
        measure_frequency(read_waves(CASES / "compression_short.txt"), 0, FREQ)
    with pytest.raises(MeasurementError):
        read_waves(CASES / "compression_garbled.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_vce_of_each_block_in_either_order(order):
    paths = ["xdut.xdriver.xq3", "xdut.xdriver.xq4", "xdut.xbias.xcore.xq3", "xdut.xinbuf.xqsinkp"]
    vce = {"vce_0_0": 1.20, "vce_1_1": 1.35, "vce_0_2": 0.90, "vce_2_3": 1.10, "vce_2_0": 1.31}
    items = list(vce.items())[::order]
    peaks = compression.largest_by_block(dict(items), paths)
    assert peaks["xdriver"] == ("xdut.xdriver.xq4", 1.35)
    assert peaks["xbias"] == ("xdut.xbias.xcore.xq3", 0.90)
    assert peaks["xinbuf"] == ("xdut.xinbuf.xqsinkp", 1.10)


def test_largest_vce_with_a_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        compression.largest_by_block({"vce_0_0": float("nan")}, ["xdut.xdriver.xq3"])
    with pytest.raises(MeasurementError):
        compression.largest_by_block({}, ["xdut.xdriver.xq3"])


def test_sweep_csv_keeps_each_level_and_its_gain(tmp_path):
    outputs = [level + 5.0 - (2.0 if level > -5 else 0.0) for level in compression.LEVELS_DBM]
    compression.write_sweep(tmp_path / "compression.csv", {24e9: (outputs, -4.0, 0.0), 24.25e9: (outputs, -3.5, 0.5)})
    lines = (tmp_path / "compression.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,input_dbm,output_dbm,gain_db,input_p1db_dbm,output_p1db_dbm"
    assert len(lines) == 1 + 2 * len(compression.LEVELS_DBM)
    first = lines[1].split(",")
    assert [float(field) for field in first] == [24e9, -30.0, -25.0, 5.0, -4.0, 0.0]
    last = lines[-1].split(",")
    assert [float(field) for field in last] == [24.25e9, -1.0, 2.0, 3.0, -3.5, 0.5]


def test_sweep_csv_refuses_a_short_sweep(tmp_path):
    with pytest.raises(MeasurementError):
        compression.write_sweep(tmp_path / "compression.csv", {24e9: ([1.0, 2.0], -4.0, 0.0)})
