# ----------------------------------------------------------------------------
# core.py    tank swing with the drawn core pair
# ----------------------------------------------------------------------------

import measure
import spicerun

# Only the core comes from signoff, so that its row judges the drawn pair alone
SCHEMATIC = ("lcvco_band", "lcvco_var", "lcvco_tail", "lcvco_cml", "lcvco_lvl", "lcvco_div4")

BANDS = (0, 15)
TUNE = 0.9
STEP = "10p"
STOP = 45e-9
MEASURE_FROM = 30e-9


def main():
    corner = spicerun.Corner()
    jobs = []
    for band in BANDS:
        folder = corner.folder / f"band{band:02d}"
        folder.mkdir(exist_ok=True)
        body = spicerun.pins(band) + f"\nv_tune_source vtune_in 0 {TUNE}"
        control = "\n".join([
            "save tank_p tank_n",
            f"tran {STEP} {STOP * 1e9:g}n 0 {STEP}",
            "wrdata tank.txt v(tank_p) v(tank_n)",
        ])
        (folder / "core.sp").write_text(spicerun.deck(corner, f"core swing band {band}", body, control, leaves=SCHEMATIC))
        jobs.append((folder / "core.sp", ["tank.txt"]))

    spicerun.run_all(jobs)

    # wrdata with one scale writes time, tank_p, tank_n
    swings = []
    for band in BANDS:
        time, tank_p, tank_n = measure.read_columns(corner.folder / f"band{band:02d}" / "tank.txt", 3)
        # a silent tank fails here rather than print the kick's decay as a swing
        measure.frequency(time, tank_p - tank_n, start=MEASURE_FROM)
        swing = measure.peak_to_peak(time, tank_p - tank_n, start=MEASURE_FROM)
        spicerun.figure(f"band{band:02d}_vpp", swing)
        swings.append(swing)
    spicerun.figure("swing_vpp", min(swings))


if __name__ == "__main__":
    spicerun.bench(main)
