import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def first_order(final, start, tau, step=10e-9, stop=20e-6):
    time = [k * step for k in range(int(stop / step) + 1)]
    values = [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in time]
    return time, values


def write_columns(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    for k, t in enumerate(time):
        rows.append(" ".join(f"{v:.9e}" for v in [t] + [columns[n][k] for n in columns]))
    path.write_text("\n".join(rows) + "\n")


# LOADING
@pytest.mark.parametrize("name", ["garbled.dat", "short.dat", "backwards.dat", "missing.dat"])
def test_bad_data_fails(name):
    with pytest.raises(measure.BenchDataError):
        measure.load(CASES / name)


def test_bad_data_fails_the_command():
    assert measure.main(["mismatch", "--window", "0", "1e-6", "--data", str(CASES / "garbled.dat")]) == 1


def test_stability_event_without_columns_fails(tmp_path):
    time, values = first_order(500e-9, 1e-6, 1e-6)
    write_columns(tmp_path / "c.dat", time, {"main_low_src0": values})
    assert measure.main(["stability", "--data", str(tmp_path / "c.dat"), "--event", "enable:main:1e-6:19e-6"]) == 0
    assert measure.main(["stability", "--data", str(tmp_path / "c.dat"), "--event", "enable:other:1e-6:19e-6"]) == 1


def test_missing_column_fails(tmp_path):
    time, values = first_order(500e-9, 1e-6, 1e-6)
    write_columns(tmp_path / "c.dat", time, {"dut_low_src0": values})
    assert measure.main(["line", "--low-window", "0", "1e-6", "--high-window", "1e-6", "2e-6",
                         "--span", "1.4", "--data", str(tmp_path / "c.dat")]) == 1


# LINE
def test_line_sensitivity_known_answer():
    assert measure.line_sensitivity(500e-9, 507e-9, 1.4) == pytest.approx(0.99305, rel=1e-4)


def test_line_sensitivity_sign_and_order():
    assert measure.line_sensitivity(507e-9, 500e-9, 1.4) == measure.line_sensitivity(500e-9, 507e-9, 1.4)
    assert measure.line_sensitivity(500e-9, 514e-9, 1.4) == pytest.approx(2 * 0.99305 * 503.5 / 507, rel=1e-3)


def test_line_needs_current():
    with pytest.raises(measure.BenchDataError):
        measure.line_sensitivity(0.0, 0.0, 1.4)


# SETTLING AND OVERSHOOT
def test_settling_of_a_first_order_step():
    time, values = first_order(500e-9, 1e-6, 1e-6)
    final = 500e-9 * (1 - math.exp(-19))
    assert measure.settling_time(time, values, 1e-6, 20e-6, final, 0.01) == pytest.approx(math.log(100) * 1e-6, abs=2e-8)
    assert measure.settling_time(time, values, 1e-6, 20e-6, final, 0.05) == pytest.approx(math.log(20) * 1e-6, abs=2e-8)


def test_settling_ignores_samples_after_the_end():
    time, values = first_order(500e-9, 1e-6, 1e-6)
    values = [v * (3 if t > 15e-6 else 1) for t, v in zip(time, values)]
    assert measure.settling_time(time, values, 1e-6, 14e-6, 500e-9, 0.01) < 5e-6


def test_overshoot_of_an_underdamped_step():
    time = [k * 10e-9 for k in range(2001)]
    zeta, omega = 0.456, 2 * math.pi * 1e6
    decay = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    values = []
    for t in time:
        wd = omega * math.sqrt(1 - zeta ** 2)
        envelope = math.exp(-zeta * omega * t) / math.sqrt(1 - zeta ** 2)
        values.append(1 - envelope * math.sin(wd * t + math.acos(zeta)))
    assert measure.overshoot(time, values, 0.0, 20e-6, 0.0, 1.0) == pytest.approx(decay * 100, rel=1e-3)
    assert decay == pytest.approx(0.2, abs=0.002)


def test_overshoot_follows_the_direction_of_the_move():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    falling = [5e-6, 0.4e-6, 0.5e-6, 0.5e-6]
    assert measure.overshoot(time, falling, 1e-6, 3e-6, 5e-6, 0.5e-6) == pytest.approx(20.0)
    rising = [0.5e-6, 5.5e-6, 5e-6, 5e-6]
    assert measure.overshoot(time, rising, 1e-6, 3e-6, 0.5e-6, 5e-6) == pytest.approx(10.0)
    assert measure.overshoot(time, [0.5e-6, 4.5e-6, 5e-6, 5e-6], 1e-6, 3e-6, 0.5e-6, 5e-6) == 0.0


def test_overshoot_of_a_disturbance_counts_either_way():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    assert measure.overshoot(time, [500e-9, 460e-9, 500e-9, 500e-9], 0.0, 3e-6, 500e-9, 500e-9) == pytest.approx(8.0)
    assert measure.overshoot(time, [500e-9, 540e-9, 500e-9, 500e-9], 0.0, 3e-6, 500e-9, 500e-9) == pytest.approx(8.0)


# EVENTS
def test_worst_output_in_either_order(tmp_path):
    time, slow = first_order(500e-9, 1e-6, 2e-6)
    _, fast = first_order(500e-9, 1e-6, 0.5e-6)
    event = measure.parse_event("enable:dut:1e-6:19e-6")
    for order in ({"dut_low_src0": slow, "dut_low_src1": fast}, {"dut_low_src0": fast, "dut_low_src1": slow}):
        worst, _ = measure.event_figures(time, order, event, "low")
        assert worst["t1"] == pytest.approx(2e-6 * math.log(100), abs=5e-8)


def test_event_kinds_name_their_figures():
    assert measure.figure_names("overshoot", "low", measure.parse_event("enable:dut:1e-6:2e-6")) == ["overshoot_lo"]
    assert measure.figure_names("settle", "high", measure.parse_event("up:dut:1e-6:2e-6:extra")) == ["settle_hi_up"]
    assert measure.figure_names("overshoot", "low", measure.parse_event("seq:dut:1e-6:2e-6:also")) == \
        ["overshoot_lo", "overshoot_lo_seq"]


def test_event_text_must_parse():
    for text in ["enable:dut:1e-6", "enable:dut:x:2e-6", "enable:dut:2e-6:1e-6", "enable:dut:1e-6:2e-6:binding"]:
        with pytest.raises(measure.BenchDataError):
            measure.parse_event(text)


def test_a_locked_loop_fails_its_start_up(tmp_path, capsys):
    time, low = first_order(500e-9, 2e-6, 1e-6)
    _, high = first_order(5e-6, 2e-6, 1e-6)
    leakage = [2e-12] * len(time)
    write_columns(tmp_path / "c.dat", time, {"fast_low_src0": low, "fast_high_src0": high,
                                             "enable_low_src0": leakage, "enable_high_src0": leakage})
    code = measure.main(["startup", "--data", str(tmp_path / "c.dat"), "--reference", "ramp",
                         "--event", "ramp:fast:1e-6:20e-6", "--event", "enable:enable:1e-6:20e-6"])
    out = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "t_lo = 1000" in out and "t_hi = 1000" in out
    assert "locked_lo_enable = 1" in out
    ramp_time = float(out[0].split("=")[1])
    assert out[0].startswith("t_lo") and ramp_time == pytest.approx(1 + math.log(20), abs=0.02)


def test_reference_outside_its_window_is_a_lock():
    assert measure.locked({"src0": 100e-9}, {"src0": 100e-9}, "low")
    assert not measure.locked({"src0": 510e-9}, {"src0": 500e-9}, "low")
    assert measure.locked({"src0": 540e-9}, {"src0": 500e-9}, "low")


def test_tolerance_for_separate_parts():
    assert measure.locked({"src0": 400e-9}, {"src0": 500e-9}, "low")
    assert not measure.locked({"src0": 400e-9}, {"src0": 500e-9}, "low", 0.3)
    assert not measure.locked({"src0": 500e-9}, {"src0": 400e-9}, "low", 0.3)
    assert measure.locked({"src0": 200e-9}, {"src0": 500e-9}, "low", 0.7)
    assert measure.locked({"src0": 2e-12}, {"src0": 500e-9}, "low", 0.3)


def test_tolerance_must_parse(tmp_path):
    for text in ["0", "-0.1", "1.5", "x"]:
        with pytest.raises(SystemExit):
            measure.main(["startup", "--data", str(tmp_path / "c.dat"), "--reference", "ramp",
                          "--event", "ramp:fast:1e-6:20e-6", "--tolerance", text])


# MISMATCH
def test_mismatch_sign_and_size(tmp_path, capsys):
    time = [0.0, 1e-6, 2e-6]
    columns = {"dut_low_src0": [510e-9] * 3, "dut_low_src1": [490e-9] * 3,
               "dut_low_snk0": [495e-9] * 3, "dut_low_snk1": [505e-9] * 3,
               "dut_high_src0": [5e-6] * 3, "dut_high_src1": [5e-6] * 3,
               "dut_high_snk0": [4.9e-6] * 3, "dut_high_snk1": [5.1e-6] * 3}
    write_columns(tmp_path / "c.dat", time, columns)
    assert measure.main(["mismatch", "--window", "0", "2e-6", "--data", str(tmp_path / "c.dat")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["src_lo = 4", "snk_lo = -2", "src_hi = 0", "snk_hi = -4"]
