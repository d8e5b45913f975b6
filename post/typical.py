# ============================================================================
# typical.py  --  one table of the figures of the typical run
# ============================================================================

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sokmix.limits.toml"
BENCHES = ["staircase", "carrier", "static", "model"]
LOGS = ["run.log", "post.log", "command.log"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BadRun(ValueError):
    pass


def figures(folder):
    """Every 'name = number' line of one run folder's logs, in order; a value that is no number fails."""
    folder = Path(folder)
    found = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise BadRun(f"{path}: {match[1]} is not a number ({match[2]})") from None
            if not math.isfinite(value):
                raise BadRun(f"{path}: {match[1]} is not finite")
            found[match[1]] = value
    if not found:
        raise BadRun(f"{folder}: no figure was printed")
    return found


def limits(path=LIMITS):
    """The specification's bound of each figure that a row judges, as text."""
    bounds = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        words = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
        text = " and ".join(word for word in words if word) + (f" {row['unit']}" if "unit" in row else "")
        bounds.setdefault(row["figure"], []).append(text + (" (stretch)" if row.get("stretch") else ""))
    return {figure: ", ".join(dict.fromkeys(texts)) for figure, texts in bounds.items()}


def table(out, corner="typical", benches=BENCHES):
    rows = []
    bounds = limits()
    for bench in benches:
        for name, value in figures(Path(out) / "spec" / bench / corner).items():
            rows.append((bench, name, f"{value:.4g}", bounds.get(f"{bench}.{name}", "")))
    widths = [max(len(row[column]) for row in rows + [("Bench", "Figure", "Value", "Limit")]) for column in range(4)]
    lines = []
    for row in [("Bench", "Figure", "Value", "Limit")] + rows:
        lines.append("  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m post.typical RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(argv[0]))
    except (BadRun, OSError) as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
