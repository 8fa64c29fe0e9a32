# ----------------------------------------------------------------------------
# test_oplog.py    operating-point fallback detection
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import oplog  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_clean_log_passes():
    oplog.check(CASES / "oplog_clean")


def test_fallback_fails():
    with pytest.raises(ValueError, match="did not converge"):
        oplog.check(CASES / "oplog_fallback")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no "):
        oplog.check(tmp_path)
