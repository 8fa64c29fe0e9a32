# ----------------------------------------------------------------------------
# test_model.py    model fit measurements and the model's equations
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import model  # noqa: E402
import modelfit  # noqa: E402
import synthetic  # noqa: E402
from measure import MeasureError  # noqa: E402


def triangle_current(time, capacitance, conduction):
    voltage = modelfit.triangle_voltage(time)
    slope = numpy.gradient(voltage, time)
    return capacitance(voltage) * slope + conduction(voltage)


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------

def test_triangle_gives_capacitance_without_conduction():
    time = numpy.linspace(0, modelfit.triangle_times()[2], 20001)
    current = triangle_current(time, lambda v: 2e-12 + 1e-12 * v, lambda v: 1e-3 * v ** 2 + 2e-4 * v)
    found = modelfit.triangle_capacitance(time, current)
    assert found == pytest.approx(2e-12 + 1e-12 * modelfit.VOLTAGES, rel=2e-3)


def test_triangle_capacitance_sign():
    time = numpy.linspace(0, modelfit.triangle_times()[2], 20001)
    current = triangle_current(time, lambda v: 3e-12 + 0 * v, lambda v: 0 * v)
    assert numpy.all(modelfit.triangle_capacitance(time, -current) < 0)


def test_triangle_fails_on_a_short_run_or_a_wide_grid():
    time = numpy.linspace(0, modelfit.triangle_times()[1], 2001)
    with pytest.raises(MeasureError):
        modelfit.triangle_capacitance(time, numpy.zeros(time.size))
    time = numpy.linspace(0, modelfit.triangle_times()[2], 2001)
    with pytest.raises(MeasureError):
        modelfit.triangle_capacitance(time, numpy.zeros(time.size), numpy.array([-0.9, 0.0, 0.9]))


@pytest.mark.parametrize("conductance", [-5e-3, 2e-3])
def test_fundamental_gives_capacitance_and_conductance(conductance):
    frequency, amplitude = 1.1e9, 0.5
    time = numpy.linspace(0, 8 / frequency, 16001)
    phase = 2 * math.pi * frequency * time
    current = (1.5e-12 * amplitude * 2 * math.pi * frequency * numpy.cos(phase)
               + conductance * amplitude * numpy.sin(phase) + 1e-3 * numpy.sin(3 * phase))
    capacitance, found = modelfit.fundamental(time, current, frequency, amplitude)
    assert capacitance == pytest.approx(1.5e-12, rel=1e-3)
    assert found == pytest.approx(conductance, rel=1e-3)


def test_fundamental_fails_on_too_few_periods():
    time = numpy.linspace(0, 2 / 1.1e9, 1001)
    with pytest.raises(MeasureError):
        modelfit.fundamental(time, numpy.zeros(time.size), 1.1e9, 0.5)


def test_inductor_table_of_a_series_loss():
    freq = numpy.array([1e9, 1.2e9])
    omega = 2 * math.pi * freq
    impedance = 1.8 + 1j * omega * 5e-9
    inductance, conductance = modelfit.inductor_table(freq, impedance.real, impedance.imag)
    assert inductance == pytest.approx(5e-9 * (1 + (1.8 / (omega * 5e-9)) ** 2), rel=1e-9)
    assert conductance == pytest.approx(1.8 / numpy.abs(impedance) ** 2, rel=1e-9)


def test_inductor_table_fails_when_not_inductive():
    with pytest.raises(MeasureError):
        modelfit.inductor_table([1e9], [1.0], [-30.0])


def test_parameters_refuse_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(MeasureError):
        modelfit.write_parameters(tmp_path / "bad.params", synthetic.Corner(), {"band_cap": numpy.array([[1.0, math.nan]])})


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def test_model_lines_are_read():
    points = model.read_model("point 3 0.900 1.2e9 -2.4e8 0.93\nnoise\npoint 3 0.400 1.3e9 -1.1e8 0.90\n")
    assert points[(3, 90)] == (1.2e9, -2.4e8, 0.93)
    assert model.model_frequency(points, 3, 0.4) == 1.3e9


@pytest.mark.parametrize("text", ["point 3 0.900 1.2e9 -2.4e8", "point 3 0.900 fast -2.4e8 0.9",
                                  "point 3 0.900 nan -2.4e8 0.9",
                                  "point 3 0.900 1.2e9 -2.4e8 0.9\npoint 3 0.900 1.2e9 -2.4e8 0.9"])
def test_garbled_model_lines_fail(text):
    with pytest.raises(MeasureError):
        model.read_model(text)


def test_missing_or_dead_model_point_fails():
    points = model.read_model("point 3 0.900 0 0 0\n")
    with pytest.raises(MeasureError):
        model.model_frequency(points, 3, 0.9)
    with pytest.raises(MeasureError):
        model.model_frequency(points, 4, 0.9)


def test_worst_error_in_both_orders():
    assert model.worst_error_pct([1.01, 0.97], [1.0, 1.0]) == pytest.approx(3.0)
    assert model.worst_error_pct([0.97, 1.01], [1.0, 1.0]) == pytest.approx(3.0)
    assert model.worst_error_pct([2.0], [1.0]) == pytest.approx(100.0)


def test_worst_error_fails_on_bad_input():
    with pytest.raises(MeasureError):
        model.worst_error_pct([1.0, 1.0], [1.0])
    with pytest.raises(MeasureError):
        model.worst_error_pct([1.0], [0.0])


# ----------------------------------------------------------------------------
# Model equations, through Icarus
# ----------------------------------------------------------------------------

def test_model_follows_its_equations(tmp_path):
    params = synthetic.write(tmp_path / "synthetic.params")
    program = logic.build(tmp_path, "model_eval", [logic.MODEL, model.EVALUATION])
    points = model.read_model(logic.simulate(program, tmp_path / "eval.log", params))
    for band in (0, 7, 15):
        for vtune in (0.4, 0.9, 1.4):
            found = model.model_frequency(points, band, vtune)
            assert found == pytest.approx(synthetic.frequency(band, vtune), rel=2e-4)
            assert abs(found / synthetic.frequency(band, vtune, weighted=False) - 1) > 1e-3
        assert points[(band, 90)][2] == pytest.approx(2 * synthetic.BALANCE, rel=1e-4)
    # the synthetic varactor loses capacitance as vtune rises, so Kvco is positive here
    differential = (synthetic.varactor_side(0.9, 0.5) + synthetic.BAND_CAP + 7 * synthetic.STEP_CAP + synthetic.CORE_CAP) / 2
    slope = synthetic.frequency(7, 0.9) / (2 * differential) * synthetic.SLOPE / 2
    assert points[(7, 90)][1] == pytest.approx(slope, rel=2e-3)


def test_model_needs_its_parameter_file(tmp_path):
    program = logic.build(tmp_path, "model_eval", [logic.MODEL, model.EVALUATION])
    with pytest.raises(Exception):
        logic.simulate(program, tmp_path / "eval.log")
