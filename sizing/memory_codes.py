# ============================================================================
# memory_codes.py  --  code sequence of the bias-memory deck
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from code_vectors import FIRST_EDGE, SAMPLE, vector_file  # noqa: E402

# References first: code 8 held, code 128 after a 16-unit step and full code held
# three samples. Then the large steps, each from a code held two samples.
CODES = [8, 8, 112, 128, 255, 255, 255, 8, 0, 0, 128, 0, 0, 255]


def main():
    text = vector_file("memory", CODES).replace("code_vectors.py", "memory_codes.py")
    (ROOT / "sizing" / "memory.vec").write_text(text)
    print(f"tran stop {(FIRST_EDGE + len(CODES) * SAMPLE + 0.1e-9) * 1e9:.4f} ns")


if __name__ == "__main__":
    main()
