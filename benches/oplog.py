# ----------------------------------------------------------------------------
# oplog.py    fails a deck run whose operating point fell back
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import sys

FALLBACK = re.compile(r"transient op|gmin stepping failed|source stepping failed", re.IGNORECASE)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("oplog: SIGNOFF_DIR is unset")
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"oplog: no {log}")
    found = FALLBACK.findall(log.read_text(errors="replace"))
    if found:
        sys.exit(f"oplog: {log} shows '{found[0]}': an operating point did not converge")
    print("op_fallbacks = 0")


if __name__ == "__main__":
    main()
