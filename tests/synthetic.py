# ----------------------------------------------------------------------------
# synthetic.py    model parameter files with known answers
# ----------------------------------------------------------------------------
"""Parameter files for lcvco_model whose frequency and amplitude follow by hand.

Every loss sits in the inductor's conductance, and the core's conductance is
linear in the amplitude, so the tank settles at BALANCE. The varactor's side
capacitance is C0 + C2 v^2 - SLOPE (vtune - 0.9), which the model's weighting
over the cycle turns into C0 + C2 a^2 / 4 - SLOPE (vtune - 0.9), against
C0 + C2 a^2 / 2 for a plain average.
"""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import modelfit  # noqa: E402

INDUCTANCE = 5e-9
INDUCTOR_CONDUCTANCE = 1e-3
BALANCE = 0.5
CORE_CAP = 1.4e-12
BAND_CAP = 1.1e-12
STEP_CAP = 0.58e-12
C0 = 2.5e-12
C2 = 1.6e-12
SLOPE = 0.8e-12


class Corner:
    name = "synthetic"
    vdd = 1.8


def varactor_side(vtune, amplitude, weighted=True):
    return C0 + C2 * amplitude ** 2 / (4 if weighted else 2) - SLOPE * (vtune - 0.9)


def frequency(band, vtune, weighted=True):
    side = varactor_side(vtune, BALANCE, weighted) + BAND_CAP + STEP_CAP * band + CORE_CAP
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * side / 2))


def write(path):
    voltages, tuning = modelfit.VOLTAGES, modelfit.TUNING
    amplitudes = modelfit.AMPLITUDES
    loss_rows = len(modelfit.LOSS_TUNING)
    freq = numpy.linspace(0.6e9, 1.8e9, 13)
    varactor = numpy.array([[C0 + C2 * volt ** 2 - SLOPE * (level - 0.9) for volt in voltages] for level in tuning])
    band = numpy.array([[BAND_CAP + STEP_CAP * code for _ in voltages] for code in range(16)])
    # the passive loss of one side is twice the inductor's differential conductance
    core = numpy.array([[-2 * INDUCTOR_CONDUCTANCE * (1 + (BALANCE - peak) / 0.1) for peak in amplitudes]
                        for _ in range(16)])
    zero = numpy.zeros((loss_rows, len(amplitudes)))
    modelfit.write_parameters(path, Corner(), {
        "inductor": numpy.column_stack([freq, numpy.full(freq.size, INDUCTANCE),
                                        numpy.full(freq.size, INDUCTOR_CONDUCTANCE)]),
        "varactor_cap": varactor,
        "band_cap": band,
        "core_cap": numpy.full((16, len(amplitudes)), CORE_CAP),
        "core_conductance": core,
        "varactor_conductance_low": zero,
        "varactor_conductance_high": zero,
        "band_conductance_low": numpy.zeros((16, 1)),
        "band_conductance_high": numpy.zeros((16, 1)),
        "tail_current": numpy.full((8, 16), 4e-3),
    })
    return path
