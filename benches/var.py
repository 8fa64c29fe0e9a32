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
    jobs = []

    # decks
    for band in BANDS:
        folder = corner.folder / f"band{band:02d}"
        folder.mkdir(exist_ok=True)
        body = spicerun.pins(band) + "\n.param tune_level=0.9\nv_tune_source vtune_in 0 {tune_level}"
        (folder / "var.sp").write_text(spicerun.deck(corner, f"var band {band}", body, tune.point_control(tune.VTUNE),
                                                   leaves=SCHEMATIC))
        jobs.append((folder / "var.sp", [f"point{index:02d}.txt" for index in range(len(tune.VTUNE))]))

    cpu = spicerun.run_all(jobs)

    # curves and ratios
    ratios = []
    for band in BANDS:
        folder = corner.folder / f"band{band:02d}"
        freqs = []
        for index in range(len(tune.VTUNE)):
            time, tank_p, tank_n = measure.read_columns(folder / f"point{index:02d}.txt", 3)
            freqs.append(measure.frequency(time, tank_p - tank_n, start=tune.MEASURE_FROM))
        curve = numpy.array(freqs)
        for index, vtune in enumerate(tune.VTUNE):
            spicerun.figure(f"band{band:02d}_f{int(round(vtune * 100)):03d}_ghz", curve[index] / 1e9)
        ratio = measure.kvco_ratio(tune.VTUNE, curve)
        spicerun.figure(f"band{band:02d}_kvco_ratio", ratio)
        ratios.append(ratio)

    spicerun.figure("kvco_ratio", max(ratios))
    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    spicerun.bench(main)
