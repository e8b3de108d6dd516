"""Tests of the loop model."""

import json
import math

import numpy as np
import pytest

from cactra import decimate, model, spectrum


def constant_gain(gain_db, swing=1.5):
    gain = 10 ** (gain_db / 20)
    return model.GainCurve(np.array([-swing, swing]), np.array([gain, gain]), swing)


def with_gain(parameters, gain_db):
    record = json.loads(parameters.to_json())
    curve = {"vod": [-1.5, 1.5], "gain": [10 ** (gain_db / 20)] * 2, "swing": 1.5}
    record["gain1"] = curve
    record["gain2"] = curve
    return model.Parameters.from_json(json.dumps(record))


# Ideal loop
def test_ideal_loop_reads_its_dc_input():
    for volts in (0.3, -0.3, 0.01):
        assert model.decimated_dc(model.Parameters.ideal(), volts) == pytest.approx(volts, abs=1.5e-4)


def test_ideal_sqnr_is_the_plan_figure():
    sqnr = model.sndr_db(model.Parameters.ideal(), noise=False)
    assert 84.5 <= sqnr <= 85.4


def test_ideal_loop_bits_follow_the_input_sign():
    bits = model.run(model.Parameters.ideal(), np.full(4096, 0.45), noise=False)
    assert bits.mean() == pytest.approx(0.5 + 0.45 / (2 * model.VREF), abs=2e-3)


# Gain and sign errors
def test_low_ota_gain_costs_sndr():
    # The leak a/A moves the NTF zeros off z = 1. At 10 dB it is 0.08, three
    # times the band edge of 0.0245 rad, so the floor rises well past the
    # tone's pattern noise, which moves a few dB either way at moderate gain.
    ideal = model.sndr_db(model.Parameters.ideal(), noise=False)
    high = model.sndr_db(with_gain(model.Parameters.ideal(), 100), noise=False)
    low = model.sndr_db(with_gain(model.Parameters.ideal(), 10), noise=False)
    assert abs(high - ideal) < 0.5
    assert low < ideal - 15


def test_low_ota_gain_leaks_the_dc_reading_down():
    assert model.decimated_dc(with_gain(model.Parameters.ideal(), 40), 0.3) < 0.299
    assert model.decimated_dc(with_gain(model.Parameters.ideal(), 60), 0.3) == pytest.approx(0.3, abs=3e-4)


def test_feedback_sign_error_saturates_the_loop(monkeypatch):
    monkeypatch.setattr(model, "VREF", -0.9)
    bits = model.run(model.Parameters.ideal(), np.full(1024, 0.3), noise=False)
    assert bits[100:].min() == bits[100:].max()


def test_clipping_holds_the_integrator_at_its_swing():
    curve = constant_gain(80, swing=0.2)
    assert model.integrate(0.19, 0.5, 1.25, curve) == pytest.approx(0.2)
    assert model.integrate(-0.19, -0.5, 1.25, curve) == pytest.approx(-0.2)


# Noise
def test_ktc_noise_in_band_at_125_c():
    parameters = model.Parameters.ideal(temp_c=125.0)
    first, _ = model.noise_sequences(parameters, spectrum.SAMPLES, seed=3, flicker=False)
    sigma = first.std()
    assert sigma == pytest.approx(math.sqrt(4 * model.BOLTZMANN * 398.15 / 2e-12), rel=0.02)
    in_band = sigma / math.sqrt(128)
    assert in_band == pytest.approx(9.3e-6, rel=0.03)


def test_flicker_sequence_has_its_density():
    k = 1e-12
    rng = np.random.default_rng(5)
    sequence = model.flicker_sequence(k, 65536, rng)
    power = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (model.FS * sequence.size)
    frequencies = np.fft.rfftfreq(sequence.size, 1 / model.FS)
    band = (frequencies >= 94) & (frequencies <= 8000)
    measured = power[band].sum() * (frequencies[1] - frequencies[0])
    assert measured == pytest.approx(k * math.log(8000 / 94), rel=0.25)


def test_noise_draws_repeat_with_their_seed():
    parameters = model.Parameters.ideal()
    first = model.sndr_db(parameters, seed=7)
    assert model.sndr_db(parameters, seed=7) == first
    assert model.sndr_db(parameters, seed=8) != first


# Parameter files
# Chopping of OTA1
def with_offset(parameters, volts):
    record = json.loads(parameters.to_json())
    record["offset_v"] = volts
    return model.Parameters.from_json(json.dumps(record))


def test_chopper_sign_alternates_from_plus():
    assert model.chopper_sign(5).tolist() == [1, -1, 1, -1, 1]


def test_chopping_takes_the_offset_out_of_the_word():
    parameters = with_offset(model.Parameters.ideal(), 3e-3)
    bits = model.run(parameters, np.full(287, 0.3), noise=False)
    assert decimate.decimated_volts(bits) == pytest.approx(0.303, abs=2e-4)
    chopped = model.run(parameters, np.full(287, 0.3), noise=False, residual_v=0.0)
    assert decimate.decimated_volts(chopped) == pytest.approx(0.3, abs=2e-4)


def test_residual_offset_stays_in_the_word():
    parameters = with_offset(model.Parameters.ideal(), 3e-3)
    for residual in (-1e-3, 1e-3):
        bits = model.run(parameters, np.full(287, 0.3), noise=False, residual_v=residual)
        assert decimate.decimated_volts(bits) == pytest.approx(0.3 + residual, abs=2e-4)


def test_chopping_moves_flicker_noise_out_of_band():
    parameters = model.Parameters.ideal()
    record = json.loads(parameters.to_json())
    record["flicker1_v2"] = 1e-8
    loud = model.Parameters.from_json(json.dumps(record))
    plain = model.sndr_db(loud, seed=3)
    chopped = model.sndr_db(loud, seed=3, residual_v=0.0)
    assert chopped > plain + 6


def test_parameters_survive_a_round_trip():
    parameters = with_gain(model.Parameters.ideal(), 70)
    again = model.Parameters.from_json(parameters.to_json())
    assert again.a1 == parameters.a1
    assert np.array_equal(again.gain1.gain, parameters.gain1.gain)


def test_missing_parameter_fails():
    record = json.loads(model.Parameters.ideal().to_json())
    del record["offset_v"]
    with pytest.raises(ValueError, match="offset_v"):
        model.Parameters.from_json(json.dumps(record))


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", ""])
def test_garbled_parameter_file_fails(text):
    with pytest.raises(ValueError):
        model.Parameters.from_json(text)


@pytest.mark.parametrize("name, value", [("a1", "0.25"), ("a1", -0.25), ("temp_c", float("nan")),
                                         ("gain1", {"vod": [1, -1], "gain": [10, 10], "swing": 1})])
def test_bad_parameter_value_fails(name, value):
    record = json.loads(model.Parameters.ideal().to_json())
    record[name] = value
    with pytest.raises(ValueError):
        model.Parameters.from_json(json.dumps(record))


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main(["--parameters", str(tmp_path / "none.json"), "sndr"]) == 1
    assert "none.json" in capsys.readouterr().err


def test_command_line_writes_bits(capsys):
    assert model.main(["bits", "--input-mv", "300", "--clocks", "287"]) == 0
    bits = [int(line) for line in capsys.readouterr().out.split()]
    assert len(bits) == 287 and set(bits) == {0, 1}
