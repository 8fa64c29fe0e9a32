# ----------------------------------------------------------------------------
# span.py    division ratio at both ends of the tuning range
# ----------------------------------------------------------------------------

import measure
import spicerun

# Band 0 at 0.3 V makes the highest frequency of the IP, band 15 at 1.5 V the lowest
CASES = {"top": (0, 0.3), "bottom": (15, 1.5)}

STEP = "10p"
STOP = 220e-9
MEASURE_FROM = 50e-9
OUTPUT_PERIODS = 30


def main():
    corner = spicerun.Corner()
    jobs = []
    for name, (band, vtune) in CASES.items():
        folder = corner.folder / name
        folder.mkdir(exist_ok=True)
        body = spicerun.pins(band) + f"\nv_tune_source vtune_in 0 {vtune}"
        control = "\n".join([
            "save tank_p tank_n clk_div4",
            f"tran {STEP} {STOP * 1e9:g}n 0 {STEP}",
            "wrdata span.txt v(tank_p) v(tank_n) v(clk_div4)",
        ])
        (folder / "span.sp").write_text(spicerun.deck(corner, f"span band {band} at {vtune} V", body, control))
        jobs.append((folder / "span.sp", ["span.txt"]))

    cpu = spicerun.run_all(jobs)

    # tank and divided output over one window
    for name in CASES:
        time, tank_p, tank_n, divided = measure.read_columns(corner.folder / name / "span.txt", 4)
        late = time >= MEASURE_FROM
        tank = measure.frequency(time[late], (tank_p - tank_n)[late])
        output = measure.frequency(time[late], divided[late], level=corner.vdd / 2, periods=OUTPUT_PERIODS)
        spicerun.figure(f"f_{name}_ghz", tank / 1e9)
        spicerun.figure(f"div_ratio_{name}", tank / output)

    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    spicerun.bench(main)
