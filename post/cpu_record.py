# ============================================================================
# cpu_record.py  --  CPU time of each simulation in a CI run
# ============================================================================

import argparse
import csv
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

POLL_S = 0.5
WRITE_EVERY_S = 10.0
COLUMNS = ["pid", "start_ticks", "command", "folder", "first_s", "last_s", "cpu_s"]
TICK_S = 1.0 / os.sysconf("SC_CLK_TCK")

# Run folders of signoff: .../signoff/CONFIG/spec/BENCH/CORNER[_sample_N], and the same under .../faults/FAULT/run/
# for a fault's rerun, whose sources are a copy of the project in a /var/tmp/signoff-* folder.
RUN_FOLDER = re.compile(r"/signoff/(?P<config>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?spec/(?P<bench>[^/]+)/"
                        r"(?P<corner>[^/]+?)(?:_sample_\d+)?(?:/|$)")
FAULT_FOLDER = re.compile(r"/signoff/(?P<config>[^/]+)/faults/")
COPY_FOLDER = "/signoff-"


class BadRecord(ValueError):
    pass


# ----------------------------------------------------------------------------
# Recording
# ----------------------------------------------------------------------------
def process(pid):
    """(start ticks, command, folder, CPU seconds) of one process, or None once it has gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    command = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # fields[0] is the state, so utime, stime and starttime sit at 11, 12 and 19
    return int(fields[19]), command, folder, (int(fields[11]) + int(fields[12])) * TICK_S


def write(path, seen):
    with open(path.with_suffix(".part"), "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(COLUMNS)
        for (pid, start), entry in sorted(seen.items()):
            writer.writerow([pid, start, entry["command"], entry["folder"], f"{entry['first']:.2f}", f"{entry['last']:.2f}",
                             f"{entry['cpu']:.2f}"])
    path.with_suffix(".part").replace(path)


def record(path, watched):
    """Poll /proc until stopped, keeping every process whose working folder lies under a watched one."""
    path, seen, stop = Path(path), {}, []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    written = time.time()
    while not stop:
        now = time.time()
        for name in os.listdir("/proc"):
            if not name.isdigit() or int(name) == os.getpid():
                continue
            found = process(int(name))
            if not found or not any(found[2].startswith(folder) for folder in watched):
                continue
            start, command, folder, cpu = found
            entry = seen.setdefault((int(name), start), {"command": command, "folder": folder, "first": now, "cpu": 0.0})
            entry["folder"], entry["last"], entry["cpu"] = folder, now, max(entry["cpu"], cpu)
        if now - written > WRITE_EVERY_S:
            write(path, seen)
            written = now
        time.sleep(POLL_S)
    write(path, seen)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path}: no such file")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise BadRecord(f"{path}: no process was recorded")
    try:
        for row in rows:
            for name in ("first_s", "last_s", "cpu_s"):
                row[name] = float(row[name])
            if row["last_s"] < row["first_s"] or row["cpu_s"] < 0:
                raise ValueError(f"times of pid {row['pid']} run backwards")
    except (KeyError, TypeError, ValueError) as error:
        raise BadRecord(f"{path}: a row is garbled ({error})") from None
    return rows


def summary(rows, start, whole):
    """Simulator CPU seconds by configuration, fault, bench and corner; phase wall times of the whole circuit's run.

    The fault phase of a configuration runs from the first to the last process of its faults' reruns. The
    build and extraction phase runs from start to the first simulation of the rows.
    """
    simulations = defaultdict(lambda: [0.0, 0])
    fault_cpu, rows_first, faults = defaultdict(float), None, []
    for row in rows:
        owner = FAULT_FOLDER.search(row["folder"])
        if owner:
            fault_cpu[owner["config"]] += row["cpu_s"]
            if owner["config"] == whole:
                faults.append(row)
        elif COPY_FOLDER in row["folder"]:
            fault_cpu["project copies"] += row["cpu_s"]
        found = RUN_FOLDER.search(row["folder"])
        if row["command"] != "ngspice" or not found:
            continue
        key = (found["config"], found["fault"] or "", found["bench"], found["corner"])
        simulations[key][0] += row["cpu_s"]
        simulations[key][1] += 1
        if not owner:
            rows_first = row["first_s"] if rows_first is None else min(rows_first, row["first_s"])
    if rows_first is None:
        raise BadRecord("no simulation of the rows was recorded")
    if not faults:
        raise BadRecord(f"no process of the faults of {whole} was recorded")
    faults_start, faults_end = min(row["first_s"] for row in faults), max(row["last_s"] for row in faults)
    phases = {"build and extraction": rows_first - start, "rows": faults_start - rows_first, "faults": faults_end - faults_start}
    return dict(simulations), phases, dict(fault_cpu)


def report(path, start, whole):
    simulations, phases, fault_cpu = summary(read(path), start, whole)
    print(f"{'Configuration':<14} {'Fault':<22} {'Bench':<12} {'Corner':<10} {'Runs':>5} {'CPU min':>8} {'CPU s a run':>11}")
    for (config, fault, bench, corner), (cpu, count) in sorted(simulations.items()):
        print(f"{config:<14} {fault or '-':<22} {bench:<12} {corner:<10} {count:>5} {cpu / 60:>8.2f} {cpu / count:>11.1f}")
    print()
    for name, seconds in phases.items():
        print(f"{name} phase of {whole}: {seconds / 60:.1f} minutes of wall time")
    for name, cpu in sorted(fault_cpu.items()):
        print(f"faults, {name}: {cpu / 60:.1f} CPU minutes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cpu_record")
    verbs = parser.add_subparsers(dest="verb", required=True)
    recording = verbs.add_parser("record")
    recording.add_argument("file")
    recording.add_argument("folders", nargs="+")
    reporting = verbs.add_parser("report")
    reporting.add_argument("file")
    reporting.add_argument("--start", type=float, required=True, help="epoch seconds at which CI started")
    reporting.add_argument("--whole", default="sokmix", help="the configuration whose phases are timed")
    args = parser.parse_args(argv)
    if args.verb == "record":
        record(args.file, args.folders)
        return 0
    try:
        report(args.file, args.start, args.whole)
    except BadRecord as error:
        print(f"cpu_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
