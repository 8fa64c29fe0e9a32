# ----------------------------------------------------------------------------
# var.py    Kvco flatness with the drawn varactors
# ----------------------------------------------------------------------------

import numpy

import measure
import spicerun
import tune

# Only the varactor comes from signoff, so that its row judges the drawn block alone
SCHEMATIC = ("lcvco_core", "lcvco_band", "lcvco_tail", "lcvco_cml", "lcvco_lvl", "lcvco_div4")

BANDS = (0, 15)


def main():
    corner = spicerun.Corner()
    cpu = spicerun.run_all([tune.grid_job(corner, band, "var", SCHEMATIC) for band in BANDS])

    # curves and ratios
    ratios = []
    for band in BANDS:
        curve = numpy.array([measure.frequency(time, tank_p - tank_n, start=tune.MEASURE_FROM)
                             for _, time, tank_p, tank_n in tune.grid_points(corner, band)])
        for index, vtune in enumerate(tune.VTUNE):
            spicerun.figure(f"band{band:02d}_f{int(round(vtune * 100)):03d}_ghz", curve[index] / 1e9)
        ratio = measure.kvco_ratio(tune.VTUNE, curve)
        spicerun.figure(f"band{band:02d}_kvco_ratio", ratio)
        ratios.append(ratio)

    spicerun.figure("kvco_ratio", max(ratios))
    spicerun.figure("cpu_s", cpu)

if __name__ == "__main__":
    spicerun.bench(main)
