import dataclasses
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import linearity
from measure.waveform import WaveformError
from model import bench, records, tap_model
from printed import printed_figures

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402
import make_model_cases  # noqa: E402

KNOWN = make_model_cases.KNOWN
FITTED = ("k", "x_os", "c_xxy", "c_xyy", "c_xyyy", "c_xxxy", "c_xxxyyy")


def sine_surface(model, weights=np.linspace(-1, 1, 9), points=256):
    phase = 2 * np.pi * np.arange(points) / points
    x = np.repeat(weights, points)
    y = np.tile(np.sin(phase), weights.size)
    return x, y, model.polynomial(x, y), np.repeat(np.arange(weights.size), points)


def assert_parameters(fitted, model, tolerance):
    for name in FITTED:
        assert fitted[name] == pytest.approx(getattr(model, name), abs=tolerance * abs(model.k) if name == "k"
                                             else tolerance), name


def with_fields(model, **changes):
    return dataclasses.replace(model, **changes)


def fft_harmonics(model, x, amplitude, frequency, periods=8, points=256):
    # 40 periods for the pole to settle before the transform
    time = np.arange((40 + periods) * points) / (points * frequency)
    out = model.output(time, x, amplitude * np.sin(2 * np.pi * frequency * time))[-periods * points:]
    spectrum = np.abs(np.fft.rfft(out)) / (periods * points / 2)
    return [spectrum[order * periods] for order in (1, 2, 3)]


def test_fit_returns_known_parameters():
    for model in KNOWN.values():
        x, y, out, group = sine_surface(model)
        assert_parameters(tap_model.fit_surface(x, y, out, group), model, 1e-9)


def test_fit_ignores_step_offsets():
    model = KNOWN["high"]
    x, y, out, group = sine_surface(model)
    fitted = tap_model.fit_surface(x, y, out + 0.003 * (group - 4) ** 2, group)
    assert_parameters(fitted, model, 1e-9)
    assert fitted["residual_pct"] < 1e-6


def test_negated_output_negates_gain_only():
    model = KNOWN["low"]
    x, y, out, group = sine_surface(model)
    fitted = tap_model.fit_surface(x, y, -out, group)
    assert fitted["k"] == pytest.approx(-model.k, rel=1e-9)
    assert fitted["x_os"] == pytest.approx(model.x_os, abs=1e-9)
    assert fitted["c_xyyy"] == pytest.approx(model.c_xyyy, abs=1e-9)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_weight_offset_sign(offset):
    model = with_fields(KNOWN["low"], x_os=offset, c_xxy=0.0, c_xyyy=0.0, c_xxxy=0.0, c_xxxyyy=0.0)
    x, y, out, group = sine_surface(model)
    assert tap_model.fit_surface(x, y, out, group)["x_os"] == pytest.approx(offset, abs=1e-9)
    assert model.gain(offset, 0.5, 100e6) == pytest.approx(0.0, abs=1e-12)
    assert model.gain(offset + 0.1, 0.5, 100e6) > 0


def test_fit_needs_several_weights():
    model = KNOWN["low"]
    x, y, out, group = sine_surface(model, weights=np.array([0.5, 1.0]))
    with pytest.raises(tap_model.ModelError, match="does not span"):
        tap_model.fit_surface(x, y, out, group)


def test_fit_rejects_a_nan():
    x, y, out, group = sine_surface(KNOWN["low"])
    out[100] = np.nan
    with pytest.raises(tap_model.ModelError, match="not finite"):
        tap_model.fit_surface(x, y, out, group)


def test_surface_file_in_volts():
    points = bench.surface(CASES / "model_surface_high.dat", "high", make_model_cases.lag(KNOWN["high"]))
    fitted = tap_model.fit_surface(points["x"], points["y"], points["out"], points["group"])
    residual = fitted.pop("residual_pct")
    # the model's discrete filters warp the pole by 3e-4 at 100 MHz and 100 ps steps
    assert_parameters(bench.ahead_of_pole(fitted, KNOWN["high"].f_pole), KNOWN["high"], 5e-4)
    fitted["residual_pct"] = residual
    assert fitted["residual_pct"] < 0.01


def test_surface_read_against_the_lag_is_off():
    points = bench.surface(CASES / "model_surface_high.dat", "high", -make_model_cases.lag(KNOWN["high"]))
    fitted = tap_model.fit_surface(points["x"], points["y"], points["out"], points["group"])
    assert fitted["residual_pct"] > 2


def test_surface_read_with_the_wrong_range_is_off():
    points = bench.surface(CASES / "model_surface_high.dat", "low", make_model_cases.lag(KNOWN["high"]))
    fitted = bench.ahead_of_pole(tap_model.fit_surface(points["x"], points["y"], points["out"], points["group"]),
                                 KNOWN["high"].f_pole)
    assert fitted["k"] == pytest.approx(KNOWN["high"].k / 2, rel=1e-3)
    assert fitted["c_xyyy"] == pytest.approx(KNOWN["high"].c_xyyy / 4, rel=1e-2)


def test_surface_with_a_bad_line_fails(tmp_path):
    lines = (CASES / "model_surface_high.dat").read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e", "x", 1)
    path = tmp_path / "surface_high.txt"
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="line 501.*not a number"):
        bench.surface(path, "high", 0.0)


def test_surface_with_the_weight_at_double_scale_fails(tmp_path):
    path = tmp_path / "surface_high.txt"
    make_model_cases.write(path, make_model_cases.surface_record(KNOWN["high"], weight_scale=2.0))
    with pytest.raises(bench.BenchError, match="weight step 1 sits at -2"):
        bench.surface(path, "high", 0.0)


@pytest.mark.parametrize("name", ["low", "high"])
def test_closed_form_harmonics_match_fft(name):
    # a low pole, so the shaping of the harmonics counts, and a high-pass that leaves no offset at the start
    model = with_fields(KNOWN[name], f_pole=0.4e9, f_lf=1e3)
    for x, amplitude in ((1.0, 1.0), (-0.6, 0.7)):
        first, second, third = model.harmonics(x, amplitude, 100e6)
        measured = fft_harmonics(model, x, amplitude, 100e6)
        assert measured[0] == pytest.approx(abs(first), rel=2e-4)
        assert 20 * np.log10(measured[1] / measured[0]) == pytest.approx(model.hd2_dbc(x, amplitude, 100e6), abs=0.02)
        assert 20 * np.log10(measured[2] / measured[0]) == pytest.approx(model.hd3_dbc(x, amplitude, 100e6), abs=0.02)
    assert model.hd3_dbc(1.0, 1.0, 100e6) < with_fields(model, f_pole=40e9).hd3_dbc(1.0, 1.0, 100e6) - 1


def test_high_pass_corner():
    model = with_fields(KNOWN["low"], c_xyyy=0.0, c_xxxyyy=0.0, f_pole=1e15)
    passband = model.gain(1.0, 0.1, 1e3 * model.f_lf)
    assert model.gain(1.0, 0.1, model.f_lf) == pytest.approx(passband / np.sqrt(2), rel=1e-6)
    assert model.gain(1.0, 0.1, 0.1 * model.f_lf) == pytest.approx(passband * 0.1 / np.sqrt(1.01), rel=1e-6)


def test_time_domain_high_pass_corner():
    model = with_fields(KNOWN["low"], x_os=0.0, c_xxy=0.0, c_xyy=0.0, c_xyyy=0.0, c_xxxy=0.0, c_xxxyyy=0.0, f_pole=1e15)
    frequency, points = model.f_lf, 256
    time = np.arange(12 * points) / (points * frequency)
    out = model.output(time, 1.0, 0.1 * np.sin(2 * np.pi * frequency * time))[-4 * points:]
    amplitude = np.abs(np.fft.rfft(out))[4] / (2 * points)
    assert amplitude == pytest.approx(model.k * 0.1 / np.sqrt(2), rel=1e-3)


def test_third_harmonic_of_a_known_cubic():
    model = with_fields(KNOWN["high"], x_os=0.0, c_xxy=0.0, c_xyy=0.0, c_xxxy=0.0, c_xxxyyy=0.0, c_xyyy=-0.04,
                        f_lf=1.0, f_pole=1e15)
    expected = 20 * np.log10(0.01 / (1 - 0.03))
    assert model.hd3_dbc(1.0, 1.0, 100e6) == pytest.approx(expected, abs=1e-3)
    assert model.hd3_dbc(1.0, 0.5, 100e6) == pytest.approx(20 * np.log10(0.0025 / (1 - 0.0075)), abs=1e-3)
    assert model.thd_dbc(1.0, 1.0, 100e6) == pytest.approx(expected, abs=1e-3)
    assert model.hd2_dbc(1.0, 1.0, 100e6) == -np.inf


def test_weight_linearity_as_the_extractor_defines_it(capsys, tmp_path):
    cubic = 0.03
    path = tmp_path / "linearity.txt"
    make_cases.write(path, make_cases.linearity_record(cubic=cubic))
    measured = dict(printed_figures(capsys, linearity.main, [path]))
    model = with_fields(KNOWN["low"], x_os=0.0, c_xxy=0.0, c_xyy=0.0, c_xyyy=0.0, c_xxxy=cubic, c_xxxyyy=0.0,
                        f_lf=1.0, f_pole=1e15)
    deviation, gains, _ = model.weight_linearity_pct(np.linspace(-1, 1, 9), 0.5, 100e6)
    assert deviation == pytest.approx(measured["deviation_pct"], rel=1e-3)
    assert gains[-1] == pytest.approx(KNOWN["low"].k * (1 + cubic) / 0.25, rel=1e-9)


def test_dynamic_range():
    model = with_fields(KNOWN["high"], x_os=0.0, c_xxy=0.0, c_xyy=0.0, c_xyyy=0.0, c_xxxy=0.0, c_xxxyyy=0.0,
                        k=0.1, f_lf=1.0, f_pole=1e15, noise_total=1e-4)
    assert model.dynamic_range_db(100e6) == pytest.approx(20 * np.log10(0.1 / np.sqrt(2) / 1e-4), abs=1e-6)
    assert model.white_noise_rms() == pytest.approx(model.noise_density * np.sqrt(1e9), rel=1e-6)


def test_figures_round_trip():
    values = dict(tap_model.figures(KNOWN))
    assert values["f_pole_high_ghz"] == pytest.approx(1.33)
    assert values["noise_low_nv"] == pytest.approx(8.2)
    for name, model in tap_model.from_figures(values).items():
        for field in dataclasses.fields(model):
            assert getattr(model, field.name) == pytest.approx(getattr(KNOWN[name], field.name), rel=1e-12)


def test_records_read_the_command_log(tmp_path):
    assert records.main(["all", "--log", str(CASES / "model_command.log"), "--out", str(tmp_path)]) == 0
    summary = dict(line.split(" = ") for line in (tmp_path / "all.txt").read_text().splitlines()[1:])
    for name in ("low", "high"):
        model = KNOWN[name]
        assert float(summary[f"thd_full_scale_{name}_dbc"]) == pytest.approx(model.thd_dbc(1.0, 1.0, 100e6), abs=1e-3)
        # the noise in the third harmonic's bin is near 1 % of it
        assert float(summary[f"spectrum_hd3_{name}_dbc"]) == pytest.approx(model.hd3_dbc(1.0, 1.0, 100e6), abs=0.3)
        assert float(summary[f"spectrum_white_noise_{name}_uv"]) == pytest.approx(
            float(summary[f"white_noise_{name}_uv"]), rel=0.05)
        nine, _, _ = model.weight_linearity_pct(np.linspace(-1, 1, 9), 0.5, 100e6)
        assert float(summary[f"linearity_nine_{name}_pct"]) == pytest.approx(nine, rel=1e-4)
        spectrum = dict(np.loadtxt(tmp_path / f"spectrum_{name}.csv", delimiter=",", skiprows=2))
        assert spectrum[100.0] == pytest.approx(0.0, abs=1e-9)
        assert spectrum[300.0] == pytest.approx(float(summary[f"spectrum_hd3_{name}_dbc"]), abs=1e-3)
        table = np.loadtxt(tmp_path / f"linearity_{name}.csv", delimiter=",", skiprows=2)
        assert table.shape == (41, 4)
        assert np.max(np.abs(table[:, 3])) == pytest.approx(float(summary[f"linearity_{name}_pct"]), rel=1e-5)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("c_xyyy_high = ", "c_xyyy_hi = "), "no parameter c_xyyy_high"),
    (lambda text: text.replace("k_low = 0.0705", "k_low = 0.07o5"), "k_low is '0.07o5', not a number"),
    (lambda text: text + "k_high = 0.1\n", "k_high printed again"),
    (lambda text: text.replace("f_pole_low_ghz = 1.25", "f_pole_low_ghz = -1.25"), "must be positive"),
])
def test_records_fail_on_a_garbled_log(capsys, tmp_path, edit, message):
    path = tmp_path / "command.log"
    path.write_text(edit((CASES / "model_command.log").read_text()))
    assert records.main(["thd", "--log", str(path), "--out", str(tmp_path / "out")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert not (tmp_path / "out" / "thd.txt").exists()


def test_records_fail_without_a_log(capsys, tmp_path):
    assert records.main(["linearity", "--log", str(tmp_path / "none.log"), "--out", str(tmp_path)]) != 0
    assert "no such file" in capsys.readouterr().err


def bench_folder(tmp_path, transistor_harmonics):
    for name, model in KNOWN.items():
        make_model_cases.write(tmp_path / f"surface_{name}.txt", make_model_cases.surface_record(model))
        make_model_cases.write(tmp_path / f"ac_{name}.txt", make_model_cases.response_record(model))
        density = model.noise_density / np.hypot(1, 100e6 / model.f_pole)
        make_model_cases.write(tmp_path / f"noise_{name}.txt", make_model_cases.noise_record(density, 0.8e-6))
    make_cases.write(tmp_path / "thd_high.txt", make_cases.thd_record(harmonics=transistor_harmonics))
    return tmp_path


@pytest.mark.parametrize("hd3_dbc", [-44.0, -52.0])
def test_bench_figures(tmp_path, hd3_dbc):
    values = dict(bench.figures(bench_folder(tmp_path, ((3, hd3_dbc),))))
    fitted = tap_model.from_figures(values)
    for name, model in KNOWN.items():
        for field in ("f_lf", "f_pole"):
            assert getattr(fitted[name], field) == pytest.approx(getattr(model, field), rel=0.01), field
        assert fitted[name].noise_density == pytest.approx(model.noise_density, rel=1e-3)
        assert fitted[name].k == pytest.approx(model.k, rel=1e-3)
        assert fitted[name].c_xyyy == pytest.approx(model.c_xyyy, abs=2e-4)
        assert values[f"surface_residual_{name}_pct"] < 0.05
    assert values["thd_transistor_dbc"] == pytest.approx(hd3_dbc, abs=0.05)
    assert values["thd_model_dbc"] == pytest.approx(KNOWN["high"].thd_dbc(1.0, 1.0, 100e6), abs=0.02)
    assert values["thd_error_db"] == pytest.approx(values["thd_model_dbc"] - hd3_dbc, abs=0.05)


def test_bench_noise_total_follows_the_spectrum(tmp_path):
    values = dict(bench.figures(bench_folder(tmp_path, ((3, -46.0),))))
    density = KNOWN["low"].noise_density / np.hypot(1, 100e6 / KNOWN["low"].f_pole)
    table = make_model_cases.noise_record(density, 0.8e-6)
    expected = np.sqrt(np.trapezoid(table["onoise_spectrum"] ** 2, table["frequency"]))
    assert values["noise_total_low_uv"] * 1e-6 == pytest.approx(expected, rel=0.01)


def test_bench_figures_fail_without_a_file(tmp_path):
    folder = bench_folder(tmp_path, ())
    (folder / "noise_high.txt").unlink()
    with pytest.raises(WaveformError, match="no such file"):
        bench.figures(folder)


def test_bench_top_level_has_no_block_includes():
    text = bench.top_level()
    assert ".include" not in text.lower()
    assert ".subckt tubular_tap " in text
    header, netlist = Path("/h/header.spice"), Path("/h/cells.spice")
    for text in (bench.response_deck(header, netlist), bench.thd_deck(header, netlist)):
        assert text.splitlines()[0].startswith("tubular-tap ")
        assert "{vdd}" in text and text.endswith(".end\n")
    deck = bench.surface_deck("high", header, netlist)
    assert deck.splitlines()[0].startswith("tubular-tap ")
    assert ".include /h/header.spice" in deck and ".include top.spice" in deck
    assert "{vdd}" in deck and "{1*vdd}" in deck and " 0.1875 1e+08)" in deck


def fake_ngspice(tmp_path, log_line, code=0):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\necho 'Circuit: test'\necho '{log_line}'\nexit {code}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return str(tool.parent) + os.pathsep + os.environ["PATH"]


@pytest.mark.parametrize("line, code, message", [
    ("Error: no such vector out", 0, "no such vector"),
    ("Note: Transient op started", 0, "Transient op started"),
    ("doAnalyses: TRAN:  Timestep too small", 0, "Timestep too small"),
    ("Note: all fine", 1, "exited with code 1"),
])
def test_simulation_trouble_fails(tmp_path, monkeypatch, line, code, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, line, code))
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.simulate(tmp_path, "deck.sp")


def test_bench_without_its_folder_prints_nothing(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err


def test_spiceinit_loads_the_kit_models_from_pdk_root(tmp_path, monkeypatch):
    folder = tmp_path / bench.KIT / "libs.tech" / "ngspice" / "osdi"
    folder.mkdir(parents=True)
    for name in bench.OSDI_MODELS:
        (folder / f"{name}.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = bench.spiceinit().splitlines()
    assert lines[0] == "set num_threads=1"
    assert [line for line in lines if line.startswith("osdi ")] == [
        f"osdi {folder / name}.osdi" for name in bench.OSDI_MODELS]


def test_spiceinit_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.BenchError, match="PDK_ROOT is not set"):
        bench.spiceinit()


def test_spiceinit_fails_where_pdk_root_holds_no_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="mosvar.osdi is not a file"):
        bench.spiceinit()


def test_model_cases_regenerate_identically(tmp_path):
    make_model_cases.main(tmp_path)
    for name in make_model_cases.CASES:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_terms_taken_back_ahead_of_the_pole():
    fitted = {"k": 0.07, "x_os": 0.01, "c_xxy": 0.001, "c_xyy": -0.002, "c_xyyy": -0.02, "c_xxxy": 0.01,
              "c_xxxyyy": -0.002}
    assert bench.ahead_of_pole(fitted, 1e15) == pytest.approx(fitted)
    ahead = bench.ahead_of_pole(fitted, 1e9)
    frequency = bench.SURFACE_FREQUENCY
    assert ahead["k"] == pytest.approx(0.07 * np.hypot(1, frequency / 1e9), rel=1e-9)
    assert ahead["c_xyyy"] / fitted["c_xyyy"] == pytest.approx(
        np.hypot(1, 3 * frequency / 1e9) / np.hypot(1, frequency / 1e9), rel=1e-9)
    assert ahead["c_xyy"] / fitted["c_xyy"] > 1
    assert ahead["x_os"] == fitted["x_os"] and ahead["c_xxxy"] == fitted["c_xxxy"]
