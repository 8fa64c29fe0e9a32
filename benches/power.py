# ----------------------------------------------------------------------------
# power.py    supply power in the lowest and highest bands
# ----------------------------------------------------------------------------

import measure
import spicerun

BANDS = (0, 15)
STEP = "10p"
STOP = 45e-9
MEASURE_FROM = 30e-9


def main():
    corner = spicerun.Corner()
    jobs = []
    for band in BANDS:
        folder = corner.folder / f"band{band:02d}"
        folder.mkdir(exist_ok=True)
        body = spicerun.pins(band) + "\nv_tune_source vtune_in 0 0.9"
        control = "\n".join([
            "save tank_p tank_n vsupply#branch",
            f"tran {STEP} {STOP * 1e9:g}n 0 {STEP}",
            "wrdata supply.txt i(vsupply) v(tank_p) v(tank_n)",
        ])
        (folder / "power.sp").write_text(spicerun.deck(corner, f"power band {band}", body, control))
        jobs.append((folder / "power.sp", ["supply.txt"]))

    cpu = spicerun.run_all(jobs)

    worst = 0.0
    for band in BANDS:
        time, current, tank_p, tank_n = measure.read_columns(corner.folder / f"band{band:02d}" / "supply.txt", 4)
        # a silent tank fails here, so its supply current is never taken as power
        measure.frequency(time, tank_p - tank_n, start=MEASURE_FROM)
        power = -measure.average(time, current, start=MEASURE_FROM) * corner.vdd * 1e3
        spicerun.figure(f"band{band:02d}_mw", power)
        worst = max(worst, power)
    spicerun.figure("total_mw", worst)
    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    spicerun.bench(main)
