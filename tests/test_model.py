# ============================================================================
# test_model.py  --  model fit, sweep table and figures against known answers
# ============================================================================

import re

import numpy as np
import pytest

from post.model import (CELLS, CHECK_CODES, check_bits, check_log, code_cells, code_of_cells, figures, fit, flat_deck,
                        predict, read_schedule, read_sweep, run_model, segment_windows, write_parameters, READ_CYCLES)
from post.samples import LO_PERIOD, bit_names
from post.waveform import BadData

FIT_CODES = [32, 64, 96, 160, 192, 224, 248]


def known_model(leak=0.02 + 0.01j, c1=-0.03 + 0.01j, c2=-0.02 - 0.005j):
    rotation = np.exp(1j * np.radians(12.0))
    cells = {cell: (16.0 if cell.startswith("t") else float(cell[1:])) * (1 + 0.002 * index) * rotation
             for index, cell in enumerate(CELLS)}
    return {"leak": leak, "cells": cells, "c1": c1, "c2": c2, "full_scale": abs(sum(cells.values()))}


def runs(model, codes=FIT_CODES + CHECK_CODES):
    """Segments as the cells run gives them: code 0, each cell alone, then codes."""
    segments = [(frozenset(), model["leak"])]
    segments += [(frozenset([cell]), predict(model, 0) + (predict_cells(model, [cell]) - model["leak"])) for cell in CELLS]
    segments += [(frozenset(code_cells(code)), predict(model, code)) for code in codes]
    return segments


def predict_cells(model, cells):
    from post.model import compression
    total = sum(model["cells"][cell] for cell in cells)
    return model["leak"] + compression(abs(total) / model["full_scale"], model["c1"], model["c2"]) * total


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def test_fit_recovers_a_known_model():
    truth = known_model()
    found = fit(runs(truth), passes=30)
    assert found["leak"] == truth["leak"]
    assert found["c1"] == pytest.approx(truth["c1"], abs=1e-6)
    assert found["c2"] == pytest.approx(truth["c2"], abs=1e-6)
    for cell in CELLS:
        assert found["cells"][cell] == pytest.approx(truth["cells"][cell], rel=1e-6)
    assert predict(found, 255) == pytest.approx(predict(truth, 255), rel=1e-6)


def test_leakage_is_counted_once():
    truth = known_model(leak=0.5, c1=0j, c2=0j)
    found = fit(runs(truth))
    assert predict(found, 240) == pytest.approx(predict(truth, 240), rel=1e-9)
    assert predict(found, 240) - sum(found["cells"][cell] for cell in code_cells(240)) == pytest.approx(0.5)


def test_check_codes_stay_out_of_the_fit():
    truth = known_model(c1=0j, c2=0j)
    segments = runs(truth)
    spoiled = [(cells, value * (1.5 if code_of_cells(cells) in CHECK_CODES and len(cells) > 1 else 1.0))
               for cells, value in segments]
    found = fit(spoiled)
    assert found["c1"] == pytest.approx(0, abs=1e-9) and found["c2"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("spoil", ["code255", "no_leak", "no_cell", "stray"])
def test_incomplete_runs_fail(spoil):
    segments = runs(known_model())
    if spoil == "code255":
        segments.append((frozenset(code_cells(255)), 1.0))
    elif spoil == "no_leak":
        segments = segments[1:]
    elif spoil == "no_cell":
        segments = [segment for segment in segments if segment[0] != frozenset(["t7"])]
    else:
        segments.append((frozenset(["t2", "t5"]), 1.0))
    with pytest.raises(BadData):
        fit(segments)


def test_code_of_cells():
    assert code_of_cells(code_cells(171)) == 171
    assert code_of_cells({"t1", "t3"}) is None
    assert code_cells(19) == {"t1", "b2", "b1"}


# ----------------------------------------------------------------------------
# Schedule and windows
# ----------------------------------------------------------------------------
def schedule_text(lines):
    return "* test\n" + "\n".join(lines) + "\n"


def test_schedule_and_windows(tmp_path):
    zeros = " ".join(["0s"] * 19)
    only_b1 = " ".join(["0s"] * 18 + ["1s"])
    only_t15 = " ".join(["1s"] + ["0s"] * 18)
    path = tmp_path / "cells.vec"
    path.write_text(schedule_text([f"0 {zeros}", f"4.282292n {only_b1}", f"7.615625n {only_t15}"]))
    schedule = read_schedule(path)
    assert [cells for _, cells in schedule] == [frozenset(), {"b1"}, {"t15"}]
    assert schedule[1][0] == pytest.approx(4.282292e-9)
    windows = segment_windows(schedule, 26 * LO_PERIOD)
    for (_, first, last), end in zip(windows, (10, 18, 26)):
        assert (first, last) == pytest.approx(((end - READ_CYCLES) * LO_PERIOD, end * LO_PERIOD))


@pytest.mark.parametrize("line", ["1n 0s 1s", "2n " + " ".join(["0s"] * 18 + ["x"]), "0.5n " + " ".join(["0s"] * 19)])
def test_garbled_schedule_fails(tmp_path, line):
    path = tmp_path / "cells.vec"
    path.write_text(schedule_text(["1n " + " ".join(["0s"] * 19), line]))
    with pytest.raises(BadData):
        read_schedule(path)


def bit_columns(high):
    time = np.linspace(0.0, 1e-9, 11)
    return time, {name: np.full(len(time), 1.2 if name in high else 0.0) for name in bit_names()}


def test_bits_follow_their_cells():
    time, columns = bit_columns({"v(therm0)", "v(bin3)"})
    check_bits(columns, time, 1.2, {"t1", "b8"}, 0.2e-9, 0.8e-9)
    for cells in ({"t15", "b8"}, {"t1", "b1"}, {"t1"}):
        with pytest.raises(BadData):
            check_bits(columns, time, 1.2, cells, 0.2e-9, 0.8e-9)


def test_bit_between_levels_fails():
    time, columns = bit_columns({"v(therm0)"})
    columns["v(therm0)"][5:] = 0.6
    with pytest.raises(BadData):
        check_bits(columns, time, 1.2, {"t1"}, 0.2e-9, 0.8e-9)


def test_short_segment_fails():
    schedule = [(0.0, frozenset()), ((READ_CYCLES - 1) * LO_PERIOD + 1e-10, frozenset(["b1"]))]
    with pytest.raises(BadData):
        segment_windows(schedule, 10 * LO_PERIOD)


# ----------------------------------------------------------------------------
# Sweep table and figures
# ----------------------------------------------------------------------------
def sweep_text(values):
    rows = [f"{code},{value.real},{value.imag},{abs(value)},0" for code, value in enumerate(values)]
    return "code,out_re,out_im,amplitude,phase_deg\n" + "\n".join(rows) + "\n"


def test_figures_of_a_known_sweep():
    codes = np.arange(256)
    bow = 1.5 * 4 * (codes / 255) * (1 - codes / 255)
    sweep = (codes + bow) * np.exp(1j * np.radians(0.02 * (255 - codes)))
    measured = {code: sweep[code] for code in CHECK_CODES}
    measured[127] = sweep[127] * (1 + 0.4 / abs(sweep[127]))
    found = figures(sweep, sweep[255] * 10 ** (0.3 / 20), measured)
    assert found["amam_inl_lsb"] == pytest.approx(1.5, abs=1e-3)
    assert found["full_code_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert found["check_error_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert found["ampm_deg"] == pytest.approx(0.02 * 247, abs=1e-9)


def test_full_code_error_is_absolute_in_both_orders():
    sweep = np.arange(256) + 0j
    measured = {code: sweep[code] for code in CHECK_CODES}
    high = figures(sweep, 255 * 10 ** (-0.2 / 20), measured)["full_code_error_db"]
    low = figures(sweep, 255 * 10 ** (0.2 / 20), measured)["full_code_error_db"]
    assert high == pytest.approx(0.2) and low == pytest.approx(0.2)


def test_worst_check_code_in_both_orders():
    sweep = np.arange(256) + 0j
    first = {15: 15.3, 127: 127.0, 240: 240.6}
    second = {15: 14.4, 127: 127.0, 240: 240.2}
    assert figures(sweep, 255, first)["check_error_lsb"] == pytest.approx(0.6)
    assert figures(sweep, 255, second)["check_error_lsb"] == pytest.approx(0.6)


@pytest.mark.parametrize("spoil", ["missing", "short", "order", "nan", "garbled"])
def test_garbled_sweep_fails(tmp_path, spoil):
    values = list(np.arange(256) + 0j)
    path = tmp_path / "sweep.csv"
    text = sweep_text(values)
    if spoil == "short":
        text = sweep_text(values[:255])
    elif spoil == "order":
        text = text.replace("\n3,", "\n4,", 1)
    elif spoil == "nan":
        text = text.replace("\n77,77.0", "\n77,nan", 1)
    elif spoil == "garbled":
        text = text.replace("\n12,12.0", "\n12,twelve", 1)
    if spoil != "missing":
        path.write_text(text)
    with pytest.raises(BadData):
        read_sweep(path)


# ----------------------------------------------------------------------------
# Model in Icarus and the deck
# ----------------------------------------------------------------------------
def test_icarus_model_follows_its_equation(tmp_path):
    truth = known_model()
    write_parameters(truth, tmp_path / "parameters.txt")
    sweep = run_model(tmp_path, tmp_path / "parameters.txt")
    for code in (0, 1, 16, 127, 200, 255):
        assert sweep[code] == pytest.approx(predict(truth, code), rel=1e-7, abs=1e-9)


def test_icarus_model_refuses_a_garbled_parameter_file(tmp_path):
    write_parameters(known_model(), tmp_path / "parameters.txt")
    text = (tmp_path / "parameters.txt").read_text().replace("t7 ", "t8 ", 1)
    (tmp_path / "parameters.txt").write_text(text)
    with pytest.raises(BadData):
        run_model(tmp_path, tmp_path / "parameters.txt")


def test_flat_deck_takes_cells_from_the_netlist(tmp_path):
    from post.model import BENCHES
    deck = flat_deck(BENCHES / "model_cells.sp", "HEADER", "NETLIST")
    lines = deck.splitlines()
    assert lines[0].startswith("* ====")
    assert lines[1:3] == [".include HEADER", ".include NETLIST"]
    assert sum(line.lower().startswith(".include") for line in lines) == 2
    assert ".subckt sokmix" in deck and ".subckt core" not in deck and "$ROOT" not in deck


CLEAN_LOG = """Note: Starting source stepping
Note: Source stepping completed

Circuit: * ====
Override trtol to 15 for xspice 'A' devices
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

No. of Data Rows : 7536
Note: Simulation executed from .control section
"""


def test_clean_log_passes():
    check_log("model_cells", CLEAN_LOG)


@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Unable to open input file",
    "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted",
])
def test_log_of_a_failed_run_stops_the_bench(line):
    with pytest.raises(BadData):
        check_log("model_cells", CLEAN_LOG.replace("Note: Source stepping completed", line))


def test_model_decks_share_solver_settings():
    from post.model import BENCHES

    def settings(name):
        text = (BENCHES / f"{name}.sp").read_text()
        return (re.findall(r"^\.option .*$", text, re.MULTILINE), re.findall(r"^set xtrtol=\S+$", text, re.MULTILINE),
                re.findall(r"^tran 1p \S+ 0 (\S+)$", text, re.MULTILINE))

    cells, reference = settings("model_cells"), settings("model_reference")
    assert all(len(found) == 1 for found in cells)
    assert cells == reference
