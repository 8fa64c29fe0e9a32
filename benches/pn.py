# ----------------------------------------------------------------------------
# pn.py    Leeson estimate from the pn bench's tank and tail runs
# ----------------------------------------------------------------------------
"""Phase noise at 1 MHz from 1.25 GHz, estimated from .ac and .noise.

ngspice has no periodic noise analysis, so this is an estimate: the tank's
differential parallel resistance and Q come from its impedance peak, the
amplitude is the current-limited one, 2/pi times the tail current times
that resistance, and the noise factor is that of Rael and Abidi for a
tail-fed cross-coupled pair (1 + gamma + 4/9 of the tail noise at twice the
carrier over the tank's own noise), with gamma = 2/3.
"""
import os
import pathlib
import re
import sys

import numpy

import measure
import oplog

CARRIER = 1.25e9
OFFSET = 1e6
GAMMA = 2 / 3


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    oplog.check(folder)

    found = re.findall(r"(?m)^itail_a = (\S+)$", (folder / "run.log").read_text(errors="replace"))
    if len(found) != 1:
        raise measure.MeasureError("run.log holds no single itail_a line")
    current = float(found[0])
    freq, impedance = measure.read_columns(folder / "tank.txt", 2)
    centre, resistance, quality = measure.resonance(freq, impedance)
    freq, density = measure.read_columns(folder / "noise.txt", 2)
    if not freq[0] <= 2 * centre <= freq[-1]:
        raise measure.MeasureError("the noise sweep does not reach twice the resonance")
    tail_noise = float(numpy.interp(2 * centre, freq, density)) ** 2

    amplitude = 2 / numpy.pi * current * resistance
    factor = 1 + GAMMA + 4 / 9 * tail_noise * resistance / (4 * measure.BOLTZMANN * kelvin)
    for name, value in (("f0_ghz", centre / 1e9), ("q", quality), ("rp_ohm", resistance), ("itail_ma", current * 1e3),
                        ("tail_noise_pa", tail_noise ** 0.5 * 1e12), ("amplitude_v", amplitude), ("noise_factor", factor),
                        ("l_1mhz_dbc", measure.leeson(OFFSET, CARRIER, quality, resistance, amplitude, factor, kelvin))):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, measure.MeasureError) as error:
        sys.exit(f"pn: {error}")
