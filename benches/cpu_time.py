"""Prints the analysis time of a deck's run as cpu_s. ngspice runs on one thread, so it is the CPU time.
A run whose operating point fell back to a transient one is refused, since its figures rest on no operating point."""

import os
import re
import sys
from pathlib import Path


def analysis_seconds(text):
    found = [float(value) for value in re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)]
    if not found:
        raise ValueError("the log has no 'Total analysis time' line; the deck must end its control block with rusage")
    return found[-1]


def operating_point_fallback(text):
    """True when ngspice replaced a failed operating point with a transient one."""
    return "Transient op started" in text


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"cpu_time: {log} is missing", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    if operating_point_fallback(text):
        print("cpu_time: the operating point failed and ngspice fell back to a transient one", file=sys.stderr)
        return 1
    try:
        print(f"cpu_s = {analysis_seconds(text):.2f}")
    except ValueError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
