# ----------------------------------------------------------------------------
# oplog.py    fails a deck run whose operating point fell back
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import sys

FALLBACK = re.compile(r"transient op", re.IGNORECASE)


def check(folder):
    """Raise ValueError where the run's log is missing or shows a fallback operating point."""
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"no {log}")
    found = FALLBACK.search(log.read_text(errors="replace"))
    if found:
        raise ValueError(f"{log} shows '{found.group(0)}': an operating point did not converge")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("oplog: SIGNOFF_DIR is unset")
    try:
        check(folder)
    except ValueError as error:
        sys.exit(f"oplog: {error}")
    print("op_fallbacks = 0")


if __name__ == "__main__":
    main()
