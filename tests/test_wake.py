import sys
from pathlib import Path

import numpy as np
import pytest

from measure import wake
from printed import printed_figures

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

ENABLE_US, RELEASE_US = 0.3, 2.6


def logic(time, rise_us, fall_us=np.inf):
    return ((time >= rise_us * 1e-6) & (time < fall_us * 1e-6)).astype(float)


def quiet_record(tmp_path, gate_mv=-0.3, tau_us=0.2, start_mv=370.0, kick_mv=0.0, kick_tau_us=1.0):
    time = np.linspace(0, 7e-6, 14001)
    awake = np.clip(time - ENABLE_US * 1e-6, 0, None)
    released = np.clip(time - RELEASE_US * 1e-6, 0, None)
    gate = gate_mv * 1e-3 + (start_mv - gate_mv) * 1e-3 * np.exp(-awake / (tau_us * 1e-6))
    gate += (time >= RELEASE_US * 1e-6) * kick_mv * 1e-3 * np.exp(-released / (kick_tau_us * 1e-6))
    path = tmp_path / "wake_quiet.txt"
    make_cases.write(path, {"time": time, "enable": logic(time, ENABLE_US),
                            "settle": 1 - logic(time, RELEASE_US), "gate_p": gate, "gate_n": gate})
    return path


def data_record(tmp_path, tau_us=0.2, stop_us=4.4, drop=0.0, offset_mv=0.0, offset_tau_us=1.0, gain=1.0):
    time = np.linspace(0, stop_us * 1e-6, 44001)
    awake = np.clip(time - ENABLE_US * 1e-6, 0, None)
    released = np.clip(time - RELEASE_US * 1e-6, 0, None)
    reference = 0.084 * np.sin(2 * np.pi * 10e6 * time)
    amplitude = gain * (1 - np.exp(-awake / (tau_us * 1e-6))) * (1 - drop * (time > time[-1] - 0.2e-6))
    offset = (time >= RELEASE_US * 1e-6) * offset_mv * 1e-3 * np.exp(-released / (offset_tau_us * 1e-6))
    path = tmp_path / "wake_data.txt"
    make_cases.write(path, {"time": time, "enable": logic(time, ENABLE_US), "settle": 1 - logic(time, RELEASE_US),
                            "out": amplitude * reference + offset, "reference": reference})
    return path


def test_gates_settled_before_release(capsys, tmp_path):
    result = dict(printed_figures(capsys, wake.main, ["gates", quiet_record(tmp_path)]))
    assert result["release_us"] == pytest.approx(RELEASE_US - ENABLE_US, abs=1e-3)
    assert result["wake_us"] == pytest.approx(RELEASE_US - ENABLE_US, abs=1e-3)
    assert result["gate_p_held_mv"] == pytest.approx(-0.3, abs=0.01)


def test_gates_kicked_at_release(capsys, tmp_path):
    result = dict(printed_figures(capsys, wake.main, ["gates", quiet_record(tmp_path, gate_mv=0.0, kick_mv=5.0)]))
    assert result["wake_us"] == pytest.approx(RELEASE_US - ENABLE_US + np.log(2.5), abs=0.01)
    assert result["gates_us"] == pytest.approx(result["wake_us"], abs=1e-6)
    assert result["kick_mv"] == pytest.approx(5.0, abs=0.01)


def test_gates_slower_than_release(capsys, tmp_path):
    # a reset time constant of 0.5 us reaches the band about 2.9 us after enable
    result = dict(printed_figures(capsys, wake.main, ["gates", quiet_record(tmp_path, gate_mv=0.0, tau_us=0.5)]))
    assert result["wake_us"] == pytest.approx(0.5 * np.log(370 / 2), abs=0.01)


def test_gates_left_outside_band_fail(capsys, tmp_path):
    assert wake.main(["gates", str(quiet_record(tmp_path, gate_mv=3.0))]) != 0


def test_output_ready_at_release(capsys, tmp_path):
    result = dict(printed_figures(capsys, wake.main, ["output", data_record(tmp_path)]))
    assert result["output_us"] == pytest.approx(RELEASE_US - ENABLE_US, abs=1e-3)
    # the peak over a period lags by up to one period, so the 10 % point of a 0.2 us rise is late by up to 0.1 us
    assert 0.2 * np.log(10) < result["output_settled_us"] < 0.2 * np.log(10) + 0.1
    assert result["output_v"] == pytest.approx(0.084, rel=0.01)


def test_output_slower_than_release(capsys, tmp_path):
    # a 1.2 us rise is 1 % short of its end in the final window, so the 10 % point falls between ln 8 and ln 10
    result = dict(printed_figures(capsys, wake.main, ["output", data_record(tmp_path, tau_us=1.2, stop_us=6.0)]))
    assert result["output_us"] > RELEASE_US - ENABLE_US
    assert 1.2 * np.log(8) < result["output_us"] < 1.2 * np.log(10) + 0.1


def test_output_offset_after_release(capsys, tmp_path):
    # 16.8 mV decaying over 1 us crosses 10 % of the 84 mV amplitude ln 2 us after the release, and the peak
    # over a period reports it up to one period later
    result = dict(printed_figures(capsys, wake.main, ["output", data_record(tmp_path, offset_mv=16.8)]))
    assert RELEASE_US - ENABLE_US + np.log(2) < result["output_us"] < RELEASE_US - ENABLE_US + np.log(2) + 0.1
    assert result["error_after_release_pct"] > 15


def test_lasting_gain_error_fails(capsys, tmp_path):
    assert wake.main(["output", str(data_record(tmp_path, gain=0.85))]) != 0


def test_output_still_moving_fails(capsys, tmp_path):
    assert wake.main(["output", str(data_record(tmp_path, drop=0.3))]) != 0


def test_record_ending_at_release_fails(capsys, tmp_path):
    assert wake.main(["output", str(data_record(tmp_path, stop_us=2.7))]) != 0


def test_missing_record_fails(capsys, tmp_path):
    assert wake.main(["gates", str(tmp_path / "none.txt")]) != 0
