# ============================================================================
# test_generated.py  --  committed files equal their generators' output
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import code_vectors  # noqa: E402


def test_source_array_is_generated(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "circuits" / "make_source_array.py"), "--output", str(tmp_path / "a.sp")],
                   check=True)
    assert (tmp_path / "a.sp").read_text() == (ROOT / "circuits" / "source_array.sp").read_text()


def test_code_vectors_are_generated():
    for name, codes in code_vectors.SEQUENCES.items():
        assert code_vectors.vector_file(name, codes) == (ROOT / "tests" / "cases" / f"{name}.vec").read_text()


def test_model_schedule_is_generated():
    assert code_vectors.model_vector_file() == (ROOT / "tests" / "cases" / "model_cells.vec").read_text()


@pytest.mark.parametrize("deck", ["carrier", "staircase", "model_reference", "model_cells"])
def test_decks_stop_where_their_sequences_end(deck):
    found = re.search(r"^tran 1p ([0-9.]+)n ", (ROOT / "benches" / f"{deck}.sp").read_text(), re.MULTILINE)
    stop = code_vectors.model_stop_time() if deck == "model_cells" else code_vectors.stop_time(code_vectors.SEQUENCES[deck])
    assert float(found.group(1)) == pytest.approx(stop * 1e9, abs=1e-4)


def test_array_groups_are_common_centroid():
    text = (ROOT / "circuits" / "source_array.sp").read_text()
    places = {}
    for line in text.splitlines():
        if line.startswith("xu_r"):
            name, net = line.split()[:2]
            row, column = int(name[4:6]), int(name[8:10])
            places.setdefault(net, []).append((row, column))
    sizes = {net: len(spots) for net, spots in places.items()}
    assert sizes == {**{f"t{k}": 16 for k in range(1, 16)}, "b8": 8, "b4": 4, "b2": 2, "b1": 1, "d1": 1}
    for net, spots in places.items():
        if len(spots) >= 2:
            assert sum(row for row, _ in spots) / len(spots) == 7.5
            assert sum(column for _, column in spots) / len(spots) == 7.5
