# ------------------------------------------------------------------------
# runner.py  external tool run with its log kept
# ------------------------------------------------------------------------

import subprocess


def run_logged(command, log, timeout, error, cwd=None):
    """Run command, write its stdout and stderr to log and return stdout.

    A time-out or a non-zero exit raises error, so that a tool that did not
    finish never reads as a result."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=cwd)
    except subprocess.TimeoutExpired as expired:
        raise error(f"{command[0]} timed out after {timeout} s") from expired
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise error(f"{' '.join(command[:2])} ... exited with {result.returncode}, see {log}")
    return result.stdout
