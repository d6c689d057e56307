import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fit_noise import FitError, read_params  # noqa: E402
import jitter_bench  # noqa: E402
from jitter_bench import (  # noqa: E402
    JITTER_CODES, BenchError, check_codes, check_noise_band, codes_args, noise_band,
)
from model_bench import MODEL  # noqa: E402

CASES = ROOT / "tests" / "cases"
GRID = "0 0.4 0.8 1.2 1.8"
SLOW = "300e6 400e6 500e6 560e6 600e6"      # band 3
MIDDLE = "400e6 500e6 580e6 660e6 800e6"    # band 4
FAST = "500e6 560e6 640e6 720e6 900e6"      # band 5


def params(tmp_path, tables, taps="0.45 0.8 1.15"):
    path = tmp_path / "params_blocks.txt"
    path.write_text("# fits\ncorner = tt\nring.vctrl = " + GRID + "\n" +
                    "".join(f"ring.f.b{band} = {table}\n" for band, table in tables.items()) +
                    (f"cp.hold_v = {taps}\n" if taps else ""))
    return read_params(path)


# PRESET CODES

def test_codes_give_each_carrier_on_its_own_band(tmp_path):
    p = params(tmp_path, {3: SLOW, 4: MIDDLE, 5: FAST})
    found = check_codes(p, {600e6: (4, 5), 450e6: (3, 6)})
    assert found[600e6] == pytest.approx(0.8 + 0.4 * 20 / 80)
    assert found[450e6] == pytest.approx(0.4 + 0.4 * 50 / 100)
    # the bands the other way round put both carriers outside the taps
    with pytest.raises(BenchError):
        check_codes(p, {600e6: (3, 5), 450e6: (4, 6)})


@pytest.mark.parametrize("tables, taps, codes", [
    ({4: "400e6 500e6 590e6 599e6 800e6"}, "0.45 0.8 1.15", {600e6: (4, 5)}),  # above the upper tap
    ({4: "610e6 620e6 630e6 640e6 800e6"}, "0.45 0.8 1.15", {600e6: (4, 5)}),  # never as low
    ({4: "400e6 500e6 550e6 580e6 590e6"}, "0.45 0.8 1.15", {600e6: (4, 5)}),  # never as high
    ({4: "400e6 500e6 580e6 560e6 800e6"}, "0.45 0.8 1.15", {600e6: (4, 5)}),  # not monotonic
    ({4: "400e6 0 580e6 660e6 800e6"}, "0.45 0.8 1.15", {600e6: (4, 5)}),      # stops mid-range
    ({4: MIDDLE}, "0.45 0.8", {600e6: (4, 5)}),                                # taps missing
    ({4: MIDDLE}, "", {600e6: (4, 5)}),                                        # no taps at all
    ({4: MIDDLE}, "0.45 0.8 1.15", {600e6: (4, 5), 500e6: (3, 5)}),            # no table of band 3
    ({4: "400e6 500e6 580e6 660e6"}, "0.45 0.8 1.15", {600e6: (4, 5)}),        # short table
])
def test_codes_that_miss_fail(tmp_path, tables, taps, codes):
    with pytest.raises(BenchError):
        check_codes(params(tmp_path, tables, taps), codes)


def test_stopped_points_below_the_range_are_allowed(tmp_path):
    p = params(tmp_path, {4: "0 500e6 580e6 660e6 800e6"})
    assert check_codes(p, {600e6: (4, 5)})[600e6] == pytest.approx(0.9)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params_blocks.txt"
    path.write_text("corner = tt\nring.vctrl = 0 0.4 0.8 1.2 1.8\nring.f.b4 = 400e6 5OOe6 580e6\n")
    with pytest.raises(FitError):
        read_params(path)
    path.write_text("corner = tt\nring.vctrl 0 0.4 0.8 1.2 1.8\n")
    with pytest.raises(FitError):
        read_params(path)


# NOISE BAND

def test_noise_band_above_centre_against_its_faster_neighbour(tmp_path):
    # band 4 reaches 600 MHz at 0.9 V, band 5 at 0.6 V: band 4 is nearer 0.8 V either way round
    p = params(tmp_path, {4: MIDDLE, 5: FAST})
    assert check_noise_band(p, 4, 5) == pytest.approx(0.9)
    with pytest.raises(BenchError, match="nearer"):
        check_noise_band(params(tmp_path, {4: MIDDLE, 5: "500e6 560e6 590e6 720e6 900e6"}), 4, 5)
    # the neighbour must be across 0.8 V: at 0.9 V the competitor is the faster band
    with pytest.raises(BenchError, match="same side"):
        check_noise_band(params(tmp_path, {4: MIDDLE, 3: SLOW}), 4, 3)


def test_noise_band_below_centre_against_its_slower_neighbour(tmp_path):
    # band 5 reaches 600 MHz at 0.6 V, band 4 at 0.9 V: 0.2 V off against 0.1 V, so band 4 wins
    p = params(tmp_path, {4: MIDDLE, 5: FAST})
    with pytest.raises(BenchError, match="nearer"):
        check_noise_band(p, 5, 4)
    # band 4 at 1.067 V is 0.267 V off
    q = params(tmp_path, {4: "400e6 480e6 560e6 620e6 800e6", 5: FAST})
    assert check_noise_band(q, 5, 4) == pytest.approx(0.6)


def test_noise_neighbour_that_does_not_reach_leaves_the_band(tmp_path):
    p = params(tmp_path, {4: MIDDLE, 5: "610e6 620e6 630e6 640e6 800e6"})
    assert check_noise_band(p, 4, 5) == pytest.approx(0.9)


@pytest.mark.parametrize("tables, band, neighbour", [
    ({4: MIDDLE, 6: FAST}, 4, 6),                                # not neighbours
    ({4: MIDDLE}, 4, 5),                                         # no table of the neighbour
    ({4: "610e6 620e6 630e6 640e6 800e6", 5: FAST}, 4, 5),       # the band itself misses
])
def test_noise_band_checks_that_cannot_hold_fail(tmp_path, tables, band, neighbour):
    with pytest.raises(BenchError):
        check_noise_band(params(tmp_path, tables), band, neighbour)


def test_noise_band_of_the_noise_fits(tmp_path):
    path = tmp_path / "params_noise.txt"
    path.write_text("noise.op = 4 0.75656 6.01509e+08\n")
    assert noise_band(path) == 4
    path.write_text("noise.f = 1000 2000\n")
    with pytest.raises(BenchError):
        noise_band(path)
    path.write_text("noise.op = 4.5 0.75 6e8\n")
    with pytest.raises(BenchError):
        noise_band(path)
    path.write_text("noise.op = 4 O.75 6e8\n")
    with pytest.raises(FitError):
        noise_band(path)


# THE TABLE AND THE MODEL

def test_every_corner_has_codes_at_every_carrier():
    with open(ROOT / "signoff" / "urbel.limits.toml", "rb") as f:
        corners = [c["name"] for c in tomllib.load(f)["corner"]]
    assert sorted(JITTER_CODES) == sorted(corners)
    for preset in JITTER_CODES.values():
        assert sorted(preset["codes"]) == pytest.approx([400e6, 600e6, 600e6 * 1.035, 700e6], abs=0.5)
        assert all(0 <= band < 8 and 0 <= trim < 16 for band, trim in preset["codes"].values())
        assert abs(preset["noise"][0] - preset["noise"][1]) == 1


def test_codes_arguments():
    assert codes_args({600e6: (4, 5), 400e6: (2, 3)}) == ["--codes", "4e+08:2:3", "--codes", "6e+08:4:5"]


# THE BENCH'S CHOICE

def fake_bench(monkeypatch, tmp_path, tables, op_band):
    """jitter() with fits that write the given tables and a model that records its arguments."""
    calls = {"fit": [], "model": []}

    def fit(out, corner_args, parts, bands=None):
        calls["fit"].append(bands)
        (out / "params_blocks.txt").write_text(
            "corner = tt\nring.vctrl = " + GRID + "\ncp.hold_v = 0.45 0.8 1.15\n" +
            "".join(f"ring.f.b{b} = {t}\n" for b, t in tables.items()
                    if bands is None or str(b) in bands.split(",")))
        (out / "params_noise.txt").write_text(f"noise.op = {op_band} 0.8 6e8\n")
        return ["--params", "blocks", "--params", "noise"]

    def model(params, args, log):
        calls["model"].append(args)
        return 0, "jitter_int_ps = 7.5\n"

    monkeypatch.setattr(jitter_bench, "fit", fit)
    monkeypatch.setattr(jitter_bench, "model", model)
    monkeypatch.setitem(JITTER_CODES, "tt", {"codes": {600e6: (4, 5), 450e6: (3, 6)}, "noise": (4, 5)})
    return calls


def test_bench_runs_on_its_codes_when_they_hold(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, {3: SLOW, 4: MIDDLE, 5: FAST}, 4)
    jitter_bench.jitter(tmp_path, [], "tt")
    assert calls["fit"] == ["3,4,5"]
    assert calls["model"] == [["--scenario", "jitter", "--codes", "4.5e+08:3:6", "--codes", "6e+08:4:5"]]
    assert capsys.readouterr().out == "jitter_int_ps = 7.5\n"


@pytest.mark.parametrize("tables, op_band", [
    ({3: SLOW, 4: "400e6 500e6 590e6 599e6 800e6", 5: FAST}, 4),   # band 4 misses 600 MHz
    ({3: SLOW, 4: MIDDLE, 5: "500e6 560e6 590e6 720e6 900e6"}, 4),  # band 5 nearer 0.8 V
    ({3: SLOW, 4: MIDDLE, 5: FAST}, 5),                              # the noise fits took band 5
])
def test_bench_fits_every_band_when_its_codes_fail(monkeypatch, tmp_path, tables, op_band):
    calls = fake_bench(monkeypatch, tmp_path, tables, op_band)
    jitter_bench.jitter(tmp_path, [], "tt")
    assert calls["fit"] == ["3,4,5", None]
    assert calls["model"] == [["--scenario", "jitter"]]


def test_bench_without_codes_for_its_corner_fits_every_band(monkeypatch, tmp_path):
    calls = fake_bench(monkeypatch, tmp_path, {3: SLOW, 4: MIDDLE, 5: FAST}, 4)
    jitter_bench.jitter(tmp_path, [], "no_such_corner")
    assert calls["fit"] == [None]
    assert calls["model"] == [["--scenario", "jitter"]]


def test_bench_fails_when_the_model_fails(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {3: SLOW, 4: MIDDLE, 5: FAST}, 4)
    monkeypatch.setattr(jitter_bench, "model", lambda params, args, log: (1, "urbel_model: no lock\n"))
    with pytest.raises(BenchError):
        jitter_bench.jitter(tmp_path, [], "tt")


def jitter_run(*args):
    assert MODEL.is_file(), f"{MODEL} is not built (make model-build)"
    return subprocess.run([str(MODEL), "--scenario", "jitter", *args], capture_output=True, text=True)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_model_on_codes_gives_the_calibrated_figures():
    case = ["--params", str(CASES / "model_params.txt")]
    calibrated = jitter_run(*case)
    assert calibrated.returncode == 0, calibrated.stderr
    codes = [arg for line in calibrated.stderr.splitlines() if line.startswith("jitter lock at")
             for arg in ("--codes", "{}e6:{}:{}".format(line.split()[3], line.split()[7], line.split()[9]))]
    assert len(codes) == 8
    preset = jitter_run(*case, *codes)
    assert preset.returncode == 0, preset.stderr
    a, b = figures(calibrated.stdout), figures(preset.stdout)
    assert float(a["jitter_int_ps"]) > 1
    for name in ("jitter_int_400mhz_ps", "jitter_int_600mhz_ps", "jitter_int_700mhz_ps", "jitter_int_ps"):
        assert float(b[name]) == pytest.approx(float(a[name]), rel=1e-4)
    # the fractional point settles without the MASH's dither
    assert float(b["jitter_frac_ps"]) == pytest.approx(float(a["jitter_frac_ps"]), rel=5e-3)


@pytest.mark.parametrize("codes", [
    ["--codes", "4e8:2:4", "--codes", "6e8:4:5", "--codes", "7e8:5:5"],            # no fractional carrier
    ["--codes", "4e8:2:4", "--codes", "6e8:4:5", "--codes", "7e8:5:5", "--codes", "6.21e8:9:4"],
    ["--codes", "4e8:2", "--codes", "6e8:4:5", "--codes", "7e8:5:5", "--codes", "6.21e8:5:4"],
    ["--codes", "4e8:2:4x"],
])
def test_model_with_bad_codes_fails(codes):
    assert jitter_run("--params", str(CASES / "model_params.txt"), *codes).returncode != 0


def test_model_without_noise_keys_fails(tmp_path):
    text = (CASES / "model_params.txt").read_text()
    path = tmp_path / "blocks.txt"
    path.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("noise.")))
    run = jitter_run("--params", str(path))
    assert run.returncode != 0 and "noise" in run.stderr
