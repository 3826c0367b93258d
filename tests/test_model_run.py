import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_figures as figures  # noqa: E402

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.params"


def run_model(params, outdir):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(params), str(outdir)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-3000:]
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in lines}


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("model")
    return outdir, run_model(NOMINAL, outdir)


@pytest.fixture(scope="module")
def drift_run(tmp_path_factory):
    # band 5 of the drift set ends 2.5% above 3.2 GHz and band 6 starts above it
    params = tmp_path_factory.mktemp("params")
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "logic" / "make_params.py"), str(params)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-3000:]
    return run_model(params / "drift.params", tmp_path_factory.mktemp("drift"))


def test_every_figure_printed(nominal_run):
    _, out = nominal_run
    expected = ["cold_start_us", "relock_us", "peaking_db", "cal_fail", "cmfb_interval_us", "cmfb_disturb_ps",
                "lock_vd_v", "lock_vcm_v", "model_cpu_s", "relock_nominal_us", "relock_up_us", "relock_down_us",
                "relock_worst_shift", "relock_worst_from", "relock_worst_to"]
    expected += [f"{name}_{rate}" for rate in range(5) for name in ("trim_ratio", "band", "icp")]
    assert [name for name in expected if name not in out] == []


def test_cold_start_within_stretch(nominal_run):
    _, out = nominal_run
    assert out["cold_start_settled"] == 1
    assert 5.0 < out["cold_start_us"] < 15.0
    assert 5.0 < out["cold_start_rate0_us"] < 15.0


def test_relock_and_peaking(nominal_run):
    _, out = nominal_run
    assert out["relock_settled"] == 1
    assert 0.3 < out["relock_us"] < 4.0
    assert 0.5 < out["peaking_db"] < 2.0


def test_relock_over_shifts(nominal_run):
    outdir, out = nominal_run
    parts = [out["relock_nominal_us"], out["relock_up_us"], out["relock_down_us"]]
    assert out["relock_us"] == pytest.approx(max(parts), abs=1e-3)
    assert out["relock_worst_shift"] in (1.0, 1.03, 0.97)
    assert out["relock_worst_from"] != out["relock_worst_to"]
    relocks = json.loads((outdir / "relock.json").read_text())
    assert len(relocks) == 60
    name = {1.0: "nominal", 1.03: "up", 0.97: "down"}[out["relock_worst_shift"]]
    worst = relocks[f"{name}_{int(out['relock_worst_from'])}_{int(out['relock_worst_to'])}"]
    assert worst["relock_us"] == pytest.approx(out["relock_us"], abs=1e-3)


def test_calibration(nominal_run):
    _, out = nominal_run
    assert out["cal_fail"] == 0
    for rate in range(5):
        assert 0.7 <= out[f"trim_ratio_{rate}"] <= 1.4
    # the synthetic bands are 1.55 GHz times 1.11^b at mid control
    assert [out[f"band_{rate}"] for rate in range(5)][-1] in (6, 7)
    assert out["band_0"] == 0


def test_common_mode(nominal_run):
    _, out = nominal_run
    params = figures.read_parameters(NOMINAL)
    assert out["cmfb_interval_simulated"] == 1
    assert out["cmfb_interval_us"] == pytest.approx(1e6 * figures.cmfb_interval(params), rel=0.05)
    assert abs(out["lock_vcm_v"] - params["vcm_ref_v"]) <= params["cmfb_on_v"]
    assert -0.6 < out["lock_vd_v"] < 0.6


def test_lock_point_at_3g2(nominal_run):
    # band 7 runs 3.016 GHz at -0.3 V and 3.218 GHz at 0 V, so 3.2 GHz needs -0.027 V
    _, out = nominal_run
    params = figures.read_parameters(NOMINAL)
    f_mid, slope = figures.ring_frequency(params, 7, -0.1)
    assert out["band_4"] == 7
    assert out["lock_vd_v"] == pytest.approx(-0.1 + (3.2e9 - f_mid) / slope, abs=2e-3)


def test_step_record(nominal_run):
    outdir, out = nominal_run
    step = json.loads((outdir / "step_3g2.json").read_text())
    errors = step["phase_error_s"]
    assert len(errors) == 150 and len(step["control_vd_v"]) == 150
    assert errors[0] == pytest.approx(-0.5e-9, abs=50e-12)
    assert abs(errors[-1]) < 50e-12
    assert step["control_vd_v"][0] == pytest.approx(out["lock_vd_v"], abs=2e-3)


@pytest.mark.parametrize("edit", [("filter_c2 0.9e-12", "filter_c2 0.9p"), ("bias_settle_s 0.8e-6", "")])
def test_model_refuses_bad_parameter_file(nominal_run, tmp_path, edit):
    outdir, _ = nominal_run
    path = tmp_path / "bad.params"
    path.write_text(NOMINAL.read_text().replace(*edit))
    result = subprocess.run([str(outdir / "build" / "Vlunaquad_model_tb"), f"+params={path}",
                             f"+trace={tmp_path / 'trace.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert edit[0].split()[0] in result.stdout + result.stderr


def test_closed_loop_outside_compliance_stops_the_model(nominal_run, tmp_path):
    # The synthetic set locks 3.2 GHz near vd = -0.16 V with vcm about 1.3 V, so vcn sits near 1.37 V.
    # Presets hold the lines within 1.25 +- 0.3 V and are allowed above the limit.
    outdir, _ = nominal_run
    path = tmp_path / "tight.params"
    path.write_text(NOMINAL.read_text().replace("line_max_v 2.1", "line_max_v 1.33"))
    result = subprocess.run([str(outdir / "build" / "Vlunaquad_model_tb"), f"+params={path}",
                             f"+trace={tmp_path / 'trace.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "compliance" in result.stdout + result.stderr


def static_error_at_3g2(trace):
    records, _, _ = figures.read_trace(trace)
    step = records["step_4"]
    errors, _ = figures.phase_errors(step.ref[:, 0], step.fb)
    before = step.ref[:, 0] < step.start - 1e-12
    return errors[before].mean()


def test_dead_zone_moves_static_error(nominal_run, tmp_path):
    # The port leak needs net charge every cycle. With a dead zone the error must first cross it,
    # so the static error grows by exactly the dead zone, on the side it already had.
    outdir, _ = nominal_run
    base = static_error_at_3g2(outdir / "trace.txt")
    path = tmp_path / "dead.params"
    path.write_text(NOMINAL.read_text().replace("pfd_dead_s 0\n", "pfd_dead_s 100e-12\n"))
    trace = tmp_path / "trace.txt"
    result = subprocess.run([str(outdir / "build" / "Vlunaquad_model_tb"), f"+params={path}", f"+trace={trace}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert base < 0
    assert static_error_at_3g2(trace) == pytest.approx(base - 100e-12, abs=2e-12)


def test_shift_out_of_band_costs_a_sweep(drift_run):
    # Shifted down 3%, band 5 no longer reaches 3.2 GHz. Each of the four changes to rate 4
    # times out after 3 us and sweeps again.
    out = drift_run
    assert out["relock_nominal_sweeps"] == 0 and out["relock_up_sweeps"] == 0
    assert out["relock_down_sweeps"] == 4
    assert out["relock_worst_shift"] == 0.97 and out["relock_worst_to"] == 4 and out["relock_worst_sweeps"] == 1
    assert out["relock_settled"] == 1
    assert 3.0 + 11.0 < out["relock_us"] == out["relock_down_us"] < 20.0
    assert out["relock_nominal_us"] < 4.0 and out["relock_up_us"] < 4.0
