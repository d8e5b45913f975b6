# ============================================================================
# logic.py  --  decoder benches in Icarus and their failure count
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "equal_units.txt"
SOURCES = [ROOT / "rtl" / "decoder.sv", ROOT / "model" / "sokmix_model.sv"]
BENCH_FOLDER = ROOT / "benches"
BENCHES = ["decoder_check", "decoder_reset"]
TIME_LIMIT_S = 120


class BenchError(RuntimeError):
    pass


def read_counts(text, bench):
    """Checks and failures from a bench's log, each printed exactly once as 'name = N'."""
    counts = {}
    for name in ("checks", "failures"):
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{bench}: {len(found)} lines of '{name} = N' in its log, expected one")
        counts[name] = int(found[0])
    if counts["checks"] == 0:
        raise BenchError(f"{bench}: no check ran")
    if counts["failures"] > counts["checks"]:
        raise BenchError(f"{bench}: more failures ({counts['failures']}) than checks ({counts['checks']})")
    return counts["checks"], counts["failures"]


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    return result.returncode, text


def run_bench(bench, folder):
    """Compiles one bench with the decoder and the model, runs it, and returns its counts."""
    binary = folder / f"{bench}.vvp"
    binary.unlink(missing_ok=True)

    # compile
    # Icarus prints 'sorry' for a construct that it does not support, and may
    # still write a binary that simulates something else, so that fails too.
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(binary),
               "-P", f'{bench}.PARAMETERS="{PARAMETERS}"',
               *map(str, SOURCES), str(BENCH_FOLDER / f"{bench}.sv")]
    status, text = run(command, folder / f"{bench}.compile.log", folder)
    if status != 0 or "sorry" in text or not binary.is_file():
        raise BenchError(f"{bench}: compilation failed (exit {status})\n{text}")

    # simulate
    status, text = run(["vvp", "-n", str(binary)], folder / f"{bench}.log", folder)
    if status != 0:
        raise BenchError(f"{bench}: vvp exited with {status}\n{text[-2000:]}")
    return read_counts(text, bench)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for bench in BENCHES:
            checks, failures = run_bench(bench, folder)
            print(f"{bench}: {checks} checks, {failures} failed")
            total += failures
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
