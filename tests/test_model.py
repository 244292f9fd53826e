import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import model  # noqa: E402
from measure import BenchDataError  # noqa: E402


def split_loop(eta=1.0, core=1.0, source=1.0, sink=1.0, returned=0.9, currents=None):
    """Columns of an ideal split loop: the pair in weak inversion, every mirror at its given ratio."""
    currents = currents or [200e-9 * k for k in range(1, 8)]
    thermal = model.thermal_voltage(27)
    columns = {
        "i(vi1)": list(currents),
        "i(vi2)": [returned * i for i in currents],
        "v(xa.vs)": [eta * thermal * math.log(8 / returned) for _ in currents],
        "i(vi1c)": [core * i for i in currents],
    }
    for k in range(4):
        columns[f"i(vs{k})"] = [-source * i for i in currents]
        columns[f"i(vk{k})"] = [-sink * i for i in currents]
    return columns


# PHYSICS
def test_thermal_voltage_at_room():
    assert model.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


def test_ideal_loop_runs_at_ut_ln8_over_r():
    rows = model.loop_table(split_loop(), 27)
    resistance = 110e3
    current = model.operating_point(rows, resistance, 27)
    assert current == pytest.approx(model.thermal_voltage(27) * math.log(8) / resistance, rel=1e-6)


def test_pair_factor_scales_the_loop():
    rows = model.loop_table(split_loop(eta=1.04), 27)
    assert rows[0]["eta"] == pytest.approx(1.04, rel=1e-9)
    current = model.operating_point(rows, 110e3, 27)
    assert current == pytest.approx(1.04 * model.thermal_voltage(27) * math.log(8) / 110e3, rel=1e-6)


def test_mirror_ratios_are_read_per_output_type():
    rows = model.loop_table(split_loop(core=1.002, source=0.99, sink=0.98), 27)
    assert rows[3]["core"] == pytest.approx(1.002)
    assert rows[3]["source"] == pytest.approx(0.99)
    assert rows[3]["sink"] == pytest.approx(0.98)


def test_loop_outside_the_sweep_fails():
    rows = model.loop_table(split_loop(), 27)
    with pytest.raises(BenchDataError):
        model.operating_point(rows, 10e3, 27)


def test_reversed_pair_fails():
    with pytest.raises(BenchDataError):
        model.loop_table(split_loop(returned=9.0), 27)


def test_missing_column_fails():
    columns = split_loop()
    del columns["i(vk2)"]
    with pytest.raises(BenchDataError):
        model.loop_table(columns, 27)


def test_dead_mirror_fails():
    with pytest.raises(BenchDataError):
        model.loop_table(split_loop(sink=-1.0), 27)


# FITS
def test_temperature_coefficients_are_recovered():
    room, tc1, tc2 = 1e5, 1.6e-4, 5e-7

    def value(celsius):
        heat = celsius - 27
        return room * (1 + tc1 * heat + tc2 * heat * heat)

    fit = model.quadratic_in_temperature({"COLD": value(-40), "ROOM": value(27), "HOT": value(125)})
    assert fit[0] == pytest.approx(room)
    assert fit[1] == pytest.approx(tc1, rel=1e-9)
    assert fit[2] == pytest.approx(tc2, rel=1e-9)


def test_swapped_temperatures_flip_the_slope():
    fit = model.quadratic_in_temperature({"COLD": 1.1e5, "ROOM": 1e5, "HOT": 0.9e5})
    assert fit[1] < 0


def test_supply_coefficient_both_ways():
    assert model.supply_coefficient({2.2: 0.99, 3.3: 1.0, 3.6: 1.004}) == pytest.approx(0.01)
    assert model.supply_coefficient({2.2: 1.004, 3.3: 1.0, 3.6: 0.99}) == pytest.approx(-0.01)


def test_interpolation_is_linear_in_log_current():
    rows = [{"current": 1e-7, "eta": 1.0}, {"current": 1e-5, "eta": 2.0}]
    assert model.interpolate(rows, "eta", 1e-6) == pytest.approx(1.5)
    with pytest.raises(BenchDataError):
        model.interpolate(rows, "eta", 2e-5)


# COMPARISON
def test_worst_error_in_both_orders():
    assert model.worst_error([1.0, 1.1], [1.0, 1.0]) == pytest.approx(10.0)
    assert model.worst_error([1.1, 1.0], [1.0, 1.0]) == pytest.approx(10.0)
    assert model.worst_error([0.5, 1.0], [1.0, 1.0]) == pytest.approx(50.0)


def test_worst_error_of_a_doubled_output():
    assert model.worst_error([2.0], [1.0]) == pytest.approx(100.0)


def test_unknown_model_output_fails():
    with pytest.raises(BenchDataError):
        model.worst_error([float("nan")], [1.0])
    with pytest.raises(BenchDataError):
        model.worst_error([1.0], [1.0, 1.0])


def circuit_log(skip=None, garble=None):
    lines = []
    for range_name, value in (("lo", 5e-7), ("hi", 5e-6)):
        for load_name in model.OUTPUTS:
            name = f"{range_name}_{load_name}"
            if name == skip:
                continue
            text = "garbled" if name == garble else f"{value:e}"
            lines.append(f"{name}             =  {text} from=  3.6e-05 to=  4.0e-05")
    return "\n".join(lines)


def test_circuit_currents_are_read():
    currents = model.circuit_currents(circuit_log())
    assert currents["LO"] == [5e-7] * 8
    assert currents["HI"] == [5e-6] * 8


@pytest.mark.parametrize("fault", [{"skip": "hi_xsnk3"}, {"garble": "lo_xsrc1"}])
def test_circuit_log_faults_fail(fault):
    with pytest.raises((BenchDataError, ValueError)):
        model.circuit_currents(circuit_log(**fault))


def test_power_down_needs_every_temperature():
    log = "ipd_-40             =  -1.0e-09\nipd_27              =  -2.0e-09\n"
    with pytest.raises(BenchDataError):
        model.power_down(log)
    values = model.power_down(log + "ipd_125             =  -5.0e-09\n")
    assert values == {"IPD_COLD": 1e-9, "IPD_ROOM": 2e-9, "IPD_HOT": 5e-9}
