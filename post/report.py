# ============================================================================
# report.py  --  print a bench's figures from its run folder
# ============================================================================

import sys

from post.samples import run_folder
from post.waveform import BadData


def print_figures(bench, figures, table):
    """Run figures() on a table of the run folder and print each as 'name = value'; 1 on bad data."""
    try:
        found = figures(run_folder() / table)
    except (BadData, OSError) as error:
        print(f"{bench} post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
