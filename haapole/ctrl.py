# ------------------------------------------------------------------------
# ctrl.py  control logic bench and reset test in Icarus
# ------------------------------------------------------------------------
"""Run as `python3 -m haapole.ctrl` from the project root. Prints
`failures = N` and `reset_unknowns = N`."""

import os
import re
import shutil
import sys
import tempfile

from haapole.runner import run_logged

RTL = "rtl/haapole_ctrl.sv"
TIMEOUT_S = 600

# figure, bench, counter in the bench's summary line
BENCHES = [
    ("failures",       "haapole_ctrl_tb",       "failures"),
    ("reset_unknowns", "haapole_ctrl_reset_tb", "unknowns"),
]


class BenchError(RuntimeError):
    """A bench that did not build, run or report."""


def parse_summary(text, bench, counter):
    """The counter of the one summary line `BENCH: checks = N COUNTER = M`.

    Every line that starts with `BENCH: checks` must match exactly, there
    must be one of them, and it must report at least one check."""
    pattern = re.compile(rf"{re.escape(bench)}: checks = (\d+) {re.escape(counter)} = (\d+)")
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(f"{bench}: checks"):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise BenchError(f"{bench}: garbled summary {line!r}")
        found.append((int(match.group(1)), int(match.group(2))))
    if len(found) != 1:
        raise BenchError(f"{bench}: {len(found)} summary lines, expected one")
    checks, count = found[0]
    if checks == 0:
        raise BenchError(f"{bench}: no check was made")
    return count


def _run(command, log, timeout):
    return run_logged(command, log, timeout, BenchError)


def run_bench(root, folder, bench, counter, timeout=TIMEOUT_S):
    """Compile and run one bench; its counter from the summary line."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    sources = [os.path.join(root, RTL), os.path.join(root, "rtl", f"{bench}.sv")]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} missing")
    image = os.path.join(folder, f"{bench}.vvp")
    _run(["iverilog", "-g2012", "-Wall", "-o", image, *sources],
         os.path.join(folder, f"{bench}.compile.log"), timeout)
    output = _run(["vvp", "-n", image], os.path.join(folder, f"{bench}.log"), timeout)
    return parse_summary(output, bench, counter)


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="haapole_ctrl_")
    os.makedirs(folder, exist_ok=True)
    status = 0
    for figure, bench, counter in BENCHES:
        try:
            count = run_bench(root, folder, bench, counter)
        except BenchError as error:
            print(f"ctrl: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{figure} = {count}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
