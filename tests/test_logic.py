# ----------------------------------------------------------------------------
# test_logic.py    logic bench and target sweep readers
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import spicerun  # noqa: E402
import sweep  # noqa: E402
import synthetic  # noqa: E402

LOG = """pass  reset: idle outputs
FAIL  manual entry: band steps once
      target 158: band 0011
FAIL  no clock: gives up after the last retry
3 cases, 2 failed
failures = 2
reset_unknowns = 7
"""

PLUSARG_TB = """module echo_tb;
    initial begin
        string path;
        if ($value$plusargs("lcvco_params=%s", path))
            $display("params %s", path);
        $display("failures = 0");
        $display("reset_unknowns = 0");
        $finish;
    end
endmodule
"""

FATAL_TB = """module fatal_tb;
    initial begin
        #5;
        $fatal(1, "stopped");
    end
endmodule
"""


def point(level, band="0011", done="1", fail="0", low=1.27e9, search=1.24e9, high=1.21e9):
    return f"point {level} {band} {done} {fail} 179 {low:.1f} {search:.1f} {high:.1f}"


def compiled(tmp_path, text, top):
    source = tmp_path / f"{top}.sv"
    source.write_text(text)
    return logic.build(tmp_path, top, [source])


# ----------------------------------------------------------------------------
# Logic bench figures
# ----------------------------------------------------------------------------

def test_figures_are_read():
    assert logic.figures(LOG) == {"failures": 2, "reset_unknowns": 7}
    assert logic.failed_cases(LOG) == ["manual entry: band steps once", "no clock: gives up after the last retry"]


def test_figure_order_does_not_matter():
    text = LOG.replace("failures = 2\nreset_unknowns = 7", "reset_unknowns = 7\nfailures = 2")
    assert logic.figures(text) == {"failures": 2, "reset_unknowns": 7}


def test_missing_figure_fails():
    with pytest.raises(spicerun.RunError, match="reset_unknowns printed 0 times"):
        logic.figures(LOG.replace("reset_unknowns = 7\n", ""))


def test_repeated_figure_fails():
    with pytest.raises(spicerun.RunError, match="printed 2 times"):
        logic.figures(LOG + "reset_unknowns = 0\n")


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 1.5", "failures ="])
def test_garbled_figure_fails(line):
    with pytest.raises(spicerun.RunError, match="unreadable"):
        logic.figures(LOG.replace("failures = 2", line))


def test_failures_must_match_the_fail_lines():
    with pytest.raises(spicerun.RunError, match="FAIL lines"):
        logic.figures(LOG.replace("failures = 2", "failures = 1"))
    with pytest.raises(spicerun.RunError, match="FAIL lines"):
        logic.figures(LOG.replace("FAIL  no clock", "pass  no clock"))


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def test_missing_tool_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="missing tool"):
        logic.run_tool(["lcvco_no_such_tool"], tmp_path / "tool.log")


def test_compile_error_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="iverilog exited"):
        compiled(tmp_path, "module broken_tb; initial begin $display(\"x\") end endmodule\n", "broken_tb")


def test_missing_source_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="missing source"):
        logic.build(tmp_path, "lcvco_search_tb", [tmp_path / "absent.sv"])


def test_fatal_simulation_fails(tmp_path):
    program = compiled(tmp_path, FATAL_TB, "fatal_tb")
    with pytest.raises(spicerun.RunError, match="vvp exited"):
        logic.simulate(program, tmp_path / "fatal.log")


def test_parameter_file_reaches_the_simulation(tmp_path):
    params = tmp_path / "tt.params"
    params.write_text("")
    program = compiled(tmp_path, PLUSARG_TB, "echo_tb")
    assert f"params {params}" in logic.simulate(program, tmp_path / "echo.log", params)
    assert not logic.simulate(program, tmp_path / "echo.log").startswith("params")


def test_missing_parameter_file_fails(tmp_path):
    program = compiled(tmp_path, PLUSARG_TB, "echo_tb")
    with pytest.raises(spicerun.RunError, match="no model parameter file"):
        logic.simulate(program, tmp_path / "echo.log", tmp_path / "absent.params")


def test_bench_gives_both_figures(tmp_path):
    values, missed = logic.run_logic(tmp_path, synthetic.write(tmp_path / "synthetic.params"))
    assert set(values) == {"failures", "reset_unknowns"}
    assert values["failures"] == len(missed)


def test_bench_needs_signoff():
    with pytest.raises(spicerun.RunError, match="not started by signoff"):
        logic.main()


# ----------------------------------------------------------------------------
# Target sweep
# ----------------------------------------------------------------------------

def test_targets_cover_the_range():
    assert sweep.target(1.25e9) == 157
    assert sweep.targets() == list(range(119, 171))


def test_served_interval_of_target_157():
    bottom, top = sweep.served(157)
    assert bottom == pytest.approx(1.24609375e9)
    assert top == pytest.approx(1.25390625e9)
    assert sweep.target(bottom + 1e3) == 157 and sweep.target(top - 1e3) == 157
    assert sweep.target(bottom - 1e3) == 156 and sweep.target(top + 1e3) == 158


def test_served_interval_is_clipped_to_the_range():
    assert sweep.served(119) == (pytest.approx(0.95e9), pytest.approx(122.5 / 128e-9))
    assert sweep.served(170) == (pytest.approx(172.5 / 128e-9), pytest.approx(1.35e9))


def test_points_are_read():
    text = "\n".join([point(157), point(158, band="0010"), "points = 2"])
    points = sweep.read_points(text, [157, 158])
    assert [entry["band"] for entry in points] == ["0011", "0010"]
    assert points[0]["f_0v4"] == pytest.approx(1.27e9)
    assert points[0]["f_1v4"] == pytest.approx(1.21e9)


@pytest.mark.parametrize("text", [
    point(157) + "\npoints = 1",
    point(157) + "\n" + point(159) + "\npoints = 2",
    point(157) + "\n" + point(158),
    point(157) + "\n" + point(158).replace(" 179 ", " 1x9 ") + "\npoints = 2",
    point(157) + "\n" + point(158) + "\npoints = 2\npoints = 2",
])
def test_missing_or_garbled_points_fail(text):
    with pytest.raises(spicerun.RunError):
        sweep.read_points(text, [157, 158])


def test_judge_needs_both_ends_of_the_interval():
    passing = sweep.read_points(point(157) + "\npoints = 1", [157])[0]
    assert sweep.judge(passing)
    assert not sweep.judge(passing | {"f_0v4": 1.25e9})
    assert not sweep.judge(passing | {"f_1v4": 1.25e9})
    assert not sweep.judge(passing | {"f_0v4": 1.21e9, "f_1v4": 1.27e9})


@pytest.mark.parametrize("change", [{"done": "0"}, {"fail": "1"}, {"band": "00x1"}])
def test_judge_needs_a_clean_search(change):
    passing = sweep.read_points(point(157) + "\npoints = 1", [157])[0]
    assert not sweep.judge(passing | change)


def test_margins_take_the_worst_point_in_either_order():
    wide = sweep.read_points(point(157) + "\npoints = 1", [157])[0]
    narrow = wide | {"f_0v4": 1.2589e9, "f_1v4": 1.2411e9}
    for points in ([wide, narrow], [narrow, wide]):
        low, high = sweep.margins(points)
        assert low == pytest.approx(1258.9 - 1253.90625)
        assert high == pytest.approx(1246.09375 - 1241.1)


def test_sweep_runs_every_target(tmp_path):
    points = sweep.sweep(tmp_path, synthetic.write(tmp_path / "synthetic.params"))
    assert [entry["target"] for entry in points] == sweep.targets()


def test_sweep_needs_an_output_folder():
    with pytest.raises(spicerun.RunError, match="usage"):
        sweep.main([])
