import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from nipox import wave

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

MODEL = (CASES / "model_tt.log").read_text()
TRIM = (CASES / "trim_tt.log").read_text()
TEMPCO = (CASES / "tempco_tt.log").read_text()


def reversed_lines(text):
    return "\n".join(text.splitlines()[::-1])


def test_model_log_known_answer():
    data = plots.read_model(MODEL)
    assert data["fit_code"][0] == pytest.approx(2.55e9)
    assert data["fit_code"][31] == pytest.approx(2.55e9 - 31 * 7e6)
    assert data["bank_code"][10] - data["fit_code"][10] == pytest.approx(350e6 - 10 * 1e6)
    assert data["vtune"][:, 0].tolist() == pytest.approx([0.3, 0.6, 0.9, 1.2, 1.5])
    assert data["vtune"][0, 1] > data["vtune"][-1, 1]
    assert data["vddc"][:, 0].tolist() == pytest.approx([1.14, 1.20, 1.26])
    assert data["vddc"][:, 1].tolist() == pytest.approx([10.0, 10.5, 11.0])
    assert data["vddc"][:, 2].tolist() == pytest.approx([28.0, 29.0, 30.0])
    assert data["macro"] == pytest.approx((2.445e9, 10.9))
    assert data["model"] == pytest.approx((2.446e9, 10.7))


def test_model_log_in_both_orders():
    forward, backward = plots.read_model(MODEL), plots.read_model(reversed_lines(MODEL))
    for key in ("fit_code", "bank_code", "vtune", "vddc"):
        assert np.array_equal(forward[key], backward[key])


@pytest.mark.parametrize("old, new", [
    ("fit code 7 ", "fit code 77 "),
    ("fit code 7 2501000000.0", "fit code 7 2.5O1e9"),
    ("bank code 31 2652000000.0\n", ""),
    ("fit vddc 1.20 10.50 29.0 2.10", "fit vddc 1.20 10.50 29.0"),
    ("fit vtune 0.6 ", "fit vtune 0.9 "),
    ("fit vtune 0.6 2448000000.0", "fit vtune 0.6 nan"),
    ("macro code 15 2445000000.0 10.90\n", ""),
    ("model code 15 2446000000.0 10.70", "model code 15 2446000000.0 10.70\nmodel code 15 2446000000.0 10.70"),
])
def test_model_log_missing_or_garbled_fails(old, new):
    assert old in MODEL
    with pytest.raises(wave.MeasureError):
        plots.read_model(MODEL.replace(old, new))


def test_model_log_empty_fails():
    with pytest.raises(wave.MeasureError):
        plots.read_model("pout_err_db = 0.2\n")


def test_measured_codes_in_both_orders():
    expected = [(0, 2.542e9), (15, 2.44031e9), (31, 2.334e9)]
    for text in (TRIM, reversed_lines(TRIM)):
        found = plots.read_measured(text)
        assert [code for code, _ in found] == [0, 15, 31]
        assert [frequency for _, frequency in found] == pytest.approx([frequency for _, frequency in expected])


@pytest.mark.parametrize("text", [
    "code = 15\n",
    TRIM.replace("2.44031 GHz, vpk 0.612 V", "2.44031 GHz"),
    TRIM.replace("measured code 15: 2.44031", "measured code 15: 2.44O31"),
    TRIM + "measured code 0: 2.54200 GHz, vpk 0.610 V\n",
])
def test_measured_codes_missing_or_garbled_fails(text):
    with pytest.raises(wave.MeasureError):
        plots.read_measured(text)


def test_run_folders_by_corner(tmp_path):
    names = plots.corner_names()
    assert names[0] == "tt" and "ff_hot_lv" in names
    for folder in ("ff_hot_lv_code_31.0", "tt_code_31.0", "ff_hot"):
        (tmp_path / "spec" / "startup" / folder).mkdir(parents=True)
    found = plots.runs([tmp_path], "startup", names)
    assert list(found) == ["tt", "ff_hot", "ff_hot_lv"]
    assert found["ff_hot_lv"].name == "ff_hot_lv_code_31.0"
    with pytest.raises(plots.PlotError):
        plots.runs([tmp_path], "model", names)
    (tmp_path / "again" / "spec" / "startup" / "ss_cold").mkdir(parents=True)
    assert list(plots.runs([tmp_path, tmp_path / "again"], "startup", names)) == ["tt", "ss_cold", "ff_hot", "ff_hot_lv"]
    (tmp_path / "spec" / "startup" / "tt_code_0.0").mkdir()
    with pytest.raises(plots.PlotError):
        plots.runs([tmp_path], "startup", names)
    (tmp_path / "spec" / "trim" / "nokit").mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.runs([tmp_path], "trim", names)


def write_startup(folder, settle="t_settle_ns = 4.2000\n"):
    """A 2.44 GHz carrier that grows from an enable edge at 1 ns to an amplitude of 1.5 V."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 60e-9, 2e-12)
    enable = np.clip((time - 1e-9) / 100e-12, 0, 1) * 1.2
    growth = np.where(time > 1.05e-9, 1 - np.exp(-(time - 1.05e-9) / 1e-9), 0.0)
    vout = 1.5 * growth * np.sin(2 * math.pi * 2.44e9 * time)
    rows = np.column_stack([time, enable, vout, np.zeros_like(time), enable])
    np.savetxt(folder / "startup.txt", rows, header="time v(en) v(rfp,rfn) v(xdut.vcas) v(footer)", comments="")
    if settle is not None:
        (folder / "post.log").write_text(settle)


def test_startup_record_known_answer(tmp_path):
    write_startup(tmp_path / "tt")
    record = plots.read_startup(tmp_path / "tt")
    assert record["time"][0] == pytest.approx(-1.05e-9, abs=2e-12)
    assert record["peaks"][-5:].mean() == pytest.approx(1.5, rel=1e-3)
    assert record["peaks_time"][np.argmax(record["peaks"] > 0.75)] == pytest.approx(math.log(2) * 1e-9, abs=0.3e-9)
    assert record["settle"] == pytest.approx(4.2e-9)


@pytest.mark.parametrize("settle", [None, "t_footer_ns = 1.0\n", "t_settle_ns = fast\n"])
def test_startup_record_without_settle_time_fails(tmp_path, settle):
    write_startup(tmp_path / "tt", settle)
    with pytest.raises((plots.PlotError, wave.MeasureError)):
        plots.read_startup(tmp_path / "tt")


def test_plots_without_data_fail(tmp_path):
    path = tmp_path / "empty.png"
    for draw in (lambda: plots.plot_code({}, {}, path), lambda: plots.plot_vtune({}, path),
                 lambda: plots.plot_vddc({}, path), lambda: plots.plot_startup({}, path)):
        with pytest.raises(plots.PlotError):
            draw()
    assert not path.exists()


def test_temperatures_known_answer():
    for text in (TEMPCO, reversed_lines(TEMPCO)):
        code, points = plots.read_temperatures(text)
        assert code == 15
        assert [temperature for temperature, _ in points] == [-40, 27, 85]
        assert points[2][1] == pytest.approx(2.425e9)


@pytest.mark.parametrize("text", [
    TEMPCO.replace("code 15 at +85 C: 2.42500 GHz, -15.000 MHz\n", ""),
    TEMPCO.replace("code 15 at +85 C", "code 16 at +85 C"),
    TEMPCO.replace("2.42500 GHz", "2.425OO GHz"),
    TEMPCO.replace("at +85 C", "at 85 C"),
    TEMPCO + "code 15 at -40 C: 2.46000 GHz, +20.000 MHz\n",
])
def test_temperatures_missing_or_garbled_fails(text):
    with pytest.raises(wave.MeasureError):
        plots.read_temperatures(text)


def test_plots_written_small(tmp_path):
    models = {"tt": plots.read_model(MODEL)}
    plots.plot_code(models, {"tt": plots.read_measured(TRIM)}, tmp_path / "code.png")
    plots.plot_vtune(models, tmp_path / "vtune.png")
    plots.plot_vddc(models, tmp_path / "vddc.png")
    write_startup(tmp_path / "run")
    plots.plot_startup({"tt": plots.read_startup(tmp_path / "run")}, tmp_path / "startup.png")
    plots.plot_temperature({"tt": plots.read_temperatures(TEMPCO)}, {"tt": plots.read_temperatures(TEMPCO)},
                           tmp_path / "temperature.png")
    for name in ("code", "vtune", "vddc", "startup", "temperature"):
        size = (tmp_path / f"{name}.png").stat().st_size
        assert 5_000 < size < 100_000
