import math
import shutil

import numpy as np
import pytest

from analysis import model
from analysis.record import RecordError

FIN = 4.84375e6
AMPLITUDE = 0.6


def tone(count=64, bin=31, phase=0.3):
    return AMPLITUDE * np.sin(2 * math.pi * bin * np.arange(count) / count + phase)


# settling fit

def settle_wave(tau, final=0.6, slew_until=5e-9):
    time = np.arange(0, 60e-9, 0.05e-9)
    # a slewing ramp up to slew_until, then an exponential tail
    tail = final - 0.1 * np.exp(-(time - slew_until) / tau)
    ramp = -0.6 + (final - 0.1 + 0.6) * time / slew_until
    return time, np.where(time < slew_until, ramp, tail)


@pytest.mark.parametrize("tau", [0.8e-9, 1.6e-9])
def test_time_constant_of_a_known_tail(tau):
    time, vod = settle_wave(tau)
    assert model.settle_time_constant(time, vod, start=0) == pytest.approx(tau, rel=0.01)


def test_time_constant_needs_a_step():
    time = np.arange(0, 60e-9, 0.05e-9)
    with pytest.raises(RecordError):
        model.settle_time_constant(time, np.full_like(time, 0.6), start=0)


def test_time_constant_needs_a_settled_end():
    # still moving 1 mV a nanosecond at the end
    time, vod = settle_wave(1e-9)
    with pytest.raises(RecordError):
        model.settle_time_constant(time, vod + 1e6 * time, start=0)


# third-order term

@pytest.mark.parametrize("a3", [2e-3, -2e-3, 5e-4])
def test_third_order_keeps_size_and_sign(a3):
    x = tone()
    assert model.third_order(x + a3 * x ** 3) == pytest.approx(a3, rel=0.01)


def test_third_order_ignores_a_quadrature_third():
    count = np.arange(64)
    angle = 2 * math.pi * 31 * count / 64 + 0.3
    samples = AMPLITUDE * np.sin(angle) + 1e-4 * np.cos(3 * angle)
    assert abs(model.third_order(samples)) < 1e-6


def test_third_order_refuses_a_folded_harmonic():
    # bin 16 of 64: the third harmonic folds onto the signal
    with pytest.raises(RecordError):
        model.third_order(tone(bin=16))


# spectrum

def test_sndr_of_one_known_spur():
    count = np.arange(4096)
    samples = tone(4096, 1983) + AMPLITUDE * 10 ** (-70 / 20) * np.sin(2 * math.pi * 5 * count / 4096)
    figures = model.spectrum_figures(samples)
    assert figures["sndr_db"] == pytest.approx(70, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert figures["enob"] == pytest.approx((70 - 1.76) / 6.02, abs=0.01)
    assert figures["signal_bin"] == 1983


@pytest.mark.parametrize("first, second", [(-70, -76), (-76, -70)])
def test_sndr_adds_spurs_and_sfdr_takes_the_larger(first, second):
    count = np.arange(4096)
    samples = tone(4096, 1983)
    samples += AMPLITUDE * 10 ** (first / 20) * np.sin(2 * math.pi * 100 * count / 4096)
    samples += AMPLITUDE * 10 ** (second / 20) * np.sin(2 * math.pi * 900 * count / 4096)
    figures = model.spectrum_figures(samples)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -7 + 10 ** -7.6), abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.01)


def test_sndr_of_white_noise():
    generator = np.random.default_rng(5)
    noise = 300e-6
    figures = model.spectrum_figures(tone(4096, 1983) + generator.normal(0, noise, 4096))
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(AMPLITUDE / math.sqrt(2) / noise), abs=0.3)


def test_spectrum_refuses_a_record_with_nan():
    samples = tone()
    samples[3] = math.nan
    with pytest.raises(RecordError):
        model.spectrum_figures(samples)


# model record and agreement

def test_agreement_of_a_known_offset():
    edges = 50.1e-9 + 100e-9 * np.arange(64)
    held = tone()
    assert model.agreement_mv(edges, held, edges, held + 0.5e-3) == pytest.approx(0.5, rel=1e-6)
    assert model.agreement_mv(edges, held, edges[::-1], (held - 0.5e-3)[::-1]) == pytest.approx(0.5, rel=1e-6)


def test_agreement_needs_every_edge():
    edges = 50.1e-9 + 100e-9 * np.arange(64)
    with pytest.raises(RecordError):
        model.agreement_mv(edges, tone(), edges[:-1], tone()[:-1])


def test_model_record_missing_or_garbled(tmp_path):
    with pytest.raises(RecordError):
        model.read_model_record(tmp_path / "absent.txt")
    (tmp_path / "header.txt").write_text("time value\n50.1 0.1\n")
    with pytest.raises(RecordError):
        model.read_model_record(tmp_path / "header.txt")
    (tmp_path / "number.txt").write_text("edge_ns held_v\n50.1 0.1\n150.1 zero\n")
    with pytest.raises(RecordError):
        model.read_model_record(tmp_path / "number.txt")
    (tmp_path / "short.txt").write_text("edge_ns held_v\n50.1 0.1\n150.1\n")
    with pytest.raises(RecordError):
        model.read_model_record(tmp_path / "short.txt")


# the compiled model against its own equation

KNOWN = {"gain_db": 40.0, "beta": 0.5, "tau_ns": 1.0, "hold_ns": 3.0, "trim_step_mv": 0.7, "trim_polarity": 1.0,
         "offset_mv": 2.0, "a3": 0.02, "noise_uv": 0.0, "sample_delay_ns": 0.8, "seed": 1}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is missing")
    folder = tmp_path_factory.mktemp("model")
    return model.compile_model(folder), folder


def expected(edges, parameters):
    x = AMPLITUDE * np.sin(2 * math.pi * FIN * (edges + parameters["sample_delay_ns"] * 1e-9))
    gain = (1 - 1 / (10 ** (parameters["gain_db"] / 20) * parameters["beta"]))
    gain *= 1 - math.exp(-parameters["hold_ns"] / parameters["tau_ns"])
    return gain * x + parameters["a3"] * x ** 3 + parameters["offset_mv"] * 1e-3 / parameters["beta"]


@pytest.mark.parametrize("changes", [{}, {"offset_mv": -2.0, "a3": -0.02}, {"sample_delay_ns": 0.1},
                                     {"sample_delay_ns": -0.3}])
def test_model_holds_its_equation(compiled, changes):
    vvp, folder = compiled
    parameters = KNOWN | changes
    _, edges, held = model.run_model(vvp, folder, parameters, "known.txt", points=64, bin=31, amplitude_v=AMPLITUDE,
                                     noise=0, search=0)
    assert len(held) == 64
    assert edges[0] == pytest.approx(50.1e-9, abs=1e-15)
    # a 1 ps input grid leaves at most 10 uV at this slope
    assert np.max(np.abs(held - expected(edges, parameters))) < 15e-6
    # gain error of 2 % and the offset's sign, read off directly
    x = AMPLITUDE * np.sin(2 * math.pi * FIN * (edges + parameters["sample_delay_ns"] * 1e-9))
    offset = np.mean(held - 0.98 * (1 - math.exp(-3)) * x - parameters["a3"] * x ** 3)
    assert offset == pytest.approx(parameters["offset_mv"] * 2e-3, abs=2e-5)


def test_model_search_trims_the_offset(compiled):
    vvp, folder = compiled
    # 3.3 mV of offset is 4.7 steps, so the search keeps code 26 and leaves -0.3 steps
    parameters = KNOWN | {"offset_mv": 3.3, "a3": 0.0, "hold_ns": 40.0}
    figures, edges, held = model.run_model(vvp, folder, parameters, "search.txt", points=64, bin=31,
                                           amplitude_v=AMPLITUDE, noise=0, search=1)
    assert figures["search_code"] == 26
    residual = (3.3 + 0.7 * (26 - 31.5 + 0.5)) * 1e-3 / 0.5
    assert np.mean(held - expected(edges, parameters | {"offset_mv": 0.0})) == pytest.approx(residual, abs=2e-5)


def test_model_refuses_a_missing_parameter(compiled):
    vvp, folder = compiled
    parameters = dict(KNOWN)
    del parameters["a3"]
    with pytest.raises(RecordError):
        model.run_model(vvp, folder, parameters, "missing.txt")
    # the bench itself also stops without the plusarg
    with pytest.raises(RecordError):
        model.run_model(vvp, folder, KNOWN | {"sample_delay_ns": 5.0}, "window.txt")
