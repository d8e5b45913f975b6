# ============================================================================
# test_cpu_record.py  --  CPU record of a CI run
# ============================================================================

import csv
import subprocess
import sys
import time
from pathlib import Path

import pytest

from post import cpu_record
from post.cpu_record import BadRecord

ROOT = Path(__file__).resolve().parents[1]
RUNS = "/work/p/build/signoff"


def write_rows(path, rows):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(cpu_record.COLUMNS)
        for number, (command, folder, first, last, cpu) in enumerate(rows):
            writer.writerow([100 + number, 5, command, folder, first, last, cpu])
    return path


def known_rows():
    return [
        ("ngspice", f"{RUNS}/sokmix/spec/staircase/typical", 1010.0, 2200.0, 1200.0),
        ("ngspice", f"{RUNS}/sokmix/spec/static/slow_cold_sample_3", 1012.0, 1050.0, 30.0),
        ("ngspice", f"{RUNS}/sokmix/spec/static/slow_cold_sample_4", 1050.0, 1100.0, 50.0),
        ("magic", f"{RUNS}/sokmix/cells/core", 1000.0, 1005.0, 5.0),
        ("ngspice", f"{RUNS}/core/spec/core_groups/fast_cold_sample_1", 1020.0, 1022.0, 2.0),
        ("ngspice", f"{RUNS}/core/faults/open_gate_strap/run/spec/core_groups/typical", 1400.0, 1410.0, 9.0),
        ("python3", "/var/tmp/signoff-x1/p", 2300.0, 2310.0, 4.0),
        ("ngspice", f"{RUNS}/sokmix/faults/binary_bits_swapped/run/spec/model/fast_cold", 2310.0, 2800.0, 400.0),
        ("ngspice", f"{RUNS}/sokmix/faults/cascode_on_vbn/run/spec/carrier/typical", 2305.0, 2600.0, 290.0),
    ]


def test_sums_by_bench_and_phase(tmp_path):
    simulations, phases, faults = cpu_record.summary(cpu_record.read(write_rows(tmp_path / "cpu.csv", known_rows())), 900.0, "sokmix")
    assert simulations[("sokmix", "", "static", "slow_cold")] == [80.0, 2]
    assert simulations[("sokmix", "", "staircase", "typical")] == [1200.0, 1]
    assert simulations[("sokmix", "binary_bits_swapped", "model", "fast_cold")] == [400.0, 1]
    assert ("sokmix", "", "magic", "core") not in simulations
    assert phases == {"build and extraction": 110.0, "rows": 1295.0, "faults": 495.0}
    assert faults == {"sokmix": 690.0, "core": 9.0, "project copies": 4.0}


def test_fault_phase_of_the_other_configuration_is_not_the_whole_circuits(tmp_path):
    rows = known_rows()
    rows[5] = ("ngspice", f"{RUNS}/core/faults/open_gate_strap/run/spec/core_groups/typical", 3000.0, 3010.0, 9.0)
    _, phases, _ = cpu_record.summary(cpu_record.read(write_rows(tmp_path / "cpu.csv", rows)), 900.0, "sokmix")
    assert phases["rows"] == 1295.0 and phases["faults"] == 495.0


@pytest.mark.parametrize("broken", ["missing", "empty", "garbled", "backwards", "no faults", "no rows"])
def test_bad_records_fail(tmp_path, broken):
    path = tmp_path / "cpu.csv"
    rows = known_rows()
    if broken == "empty":
        rows = []
    elif broken == "backwards":
        rows[0] = (*rows[0][:2], 2200.0, 1010.0, 1200.0)
    elif broken == "no faults":
        rows = [row for row in rows if "/sokmix/faults/" not in row[1]]
    elif broken == "no rows":
        rows = [row for row in rows if "/faults/" in row[1]]
    if broken != "missing":
        write_rows(path, rows)
    if broken == "garbled":
        path.write_text(path.read_text().replace("1200.0", "twelve hundred"))
    with pytest.raises(BadRecord):
        cpu_record.summary(cpu_record.read(path), 900.0, "sokmix")


def test_recorder_sees_a_busy_process(tmp_path):
    record = tmp_path / "cpu.csv"
    recorder = subprocess.Popen([sys.executable, "-m", "post.cpu_record", "record", str(record), str(tmp_path)], cwd=ROOT)
    time.sleep(0.3)
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 1.0\nwhile time.process_time() < end: pass"],
                   cwd=tmp_path, check=True)
    time.sleep(0.6)
    recorder.terminate()
    assert recorder.wait(10) == 0
    rows = [row for row in cpu_record.read(record) if row["folder"] == str(tmp_path)]
    assert len(rows) == 1
    assert 0.5 <= rows[0]["cpu_s"] <= 1.5
