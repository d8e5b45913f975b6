# ============================================================================
# carrier.py  --  output power, leakage and supply power
# ============================================================================

import sys

import numpy as np

from post.samples import LO_PERIOD, bit_names, phasor, run_folder, sample_windows
from post.spectrum import dbm
from post.waveform import BadData, crossings, read_table, window

SUPPLY_COLUMNS = ["v(vdda_src)", "i(vsup_a)", "v(vddd_src)", "i(vsup_d)"]
REPLICA_COLUMNS = ["v(replica_top)", "v(replica_p)", "v(replica_n)", "i(vreplica)"]


def load_pair_ohm(columns):
    """Both sides of the replica load pair in series, from its own DC drop."""
    current = -np.mean(columns["i(vreplica)"]) / 2
    drop = 2 * np.mean(columns["v(replica_top)"]) - np.mean(columns["v(replica_p)"]) - np.mean(columns["v(replica_n)"])
    if not current > 0 or not drop > 0:
        raise BadData("the replica load pair carries no current")
    return drop / current


def edge_ps(time, value, supply, rising):
    """Mean 20 to 80% transition time of one gate, in ps; None where the gate does not swing that far."""
    low, high = crossings(time, value, 0.2 * supply, rising), crossings(time, value, 0.8 * supply, rising)
    if rising:
        pairs = [(start, min(high[high > start], default=np.nan)) for start in low]
    else:
        pairs = [(start, min(low[low > start], default=np.nan)) for start in high]
    spans = [stop - start for start, stop in pairs if stop - start < LO_PERIOD / 2]
    return float(np.mean(spans) * 1e12) if len(spans) >= 2 else None


def crossing_share(time, first, second, supply):
    """Level at which two complementary gates cross, as a share of the supply (the lowest crossing)."""
    difference = first - second
    times = np.concatenate([crossings(time, difference, 0.0, True), crossings(time, difference, 0.0, False)])
    if len(times) < 2:
        raise BadData("the gates never cross")
    return float(np.min(np.interp(times, time, first)) / supply)


def cycle_spans(start, stop):
    """Whole LO cycles of a window, as (start, stop) pairs."""
    count = round((stop - start) / LO_PERIOD)
    return [(start + index * LO_PERIOD, start + (index + 1) * LO_PERIOD) for index in range(count)]


def negative_share(time, margin, spans):
    """Largest share of one LO cycle in which a margin is below zero."""
    worst = 0.0
    for start, stop in spans:
        inside = window(time, start, stop)
        step = np.diff(time[inside])
        below = (margin[inside][:-1] + margin[inside][1:]) / 2 < 0
        worst = max(worst, float(np.sum(step[below]) / (stop - start)))
    return worst


def swing(time, value, spans):
    """Largest peak-to-peak excursion of a node over one LO cycle."""
    return max(float(np.ptp(value[window(time, start, stop)])) for start, stop in spans)


def margin_at_top(time, margin, first, second):
    """Least margin halfway between successive crossings of a cell's two gates, where one gate is at its top."""
    difference = first - second
    times = np.sort(np.concatenate([crossings(time, difference, 0.0, True), crossings(time, difference, 0.0, False)]))
    if len(times) < 3:
        raise BadData("the gates cross fewer than three times")
    return float(np.min(np.interp((times[:-1] + times[1:]) / 2, time, margin)))


def figures(path, names):
    gate_names = [name for name in names if name.startswith("v(xdut.gp_")]
    margin_names = [name for name in names if name.startswith("margin_")]
    tail_names = [name for name in names if name.startswith("v(xdut.xcore.tail_")]
    if not gate_names or not margin_names or not tail_names:
        raise BadData(f"{path}: no gate, margin or tail columns")
    columns = read_table(path, ["time", "v(clk)", "v(outp)", "v(outn)", "v(xdut.vbn)", *SUPPLY_COLUMNS,
                                *REPLICA_COLUMNS, *bit_names(), *names])
    time, supply = columns["time"], float(np.mean(columns["v(vddd_src)"]))
    samples = sample_windows(columns, supply)
    codes = [sample.code for sample in samples]
    if 255 not in codes or 0 not in codes[codes.index(255):]:
        raise BadData(f"{path}: the codes {codes} hold no full-code sample followed by code 0")
    last_full = codes.index(0, codes.index(255)) - 1
    full, leak = samples[last_full], [sample for sample in samples[last_full:] if sample.code == 0][-1]

    differential = columns["v(outp)"] - columns["v(outn)"]
    carrier, leakage = phasor(time, differential, full), phasor(time, differential, leak)
    ratio = abs(leakage) / abs(carrier)
    code8 = abs(carrier) * 8 / 255

    inside = window(time, full.start, full.stop)
    power = columns["v(vdda_src)"] * -columns["i(vsup_a)"] + columns["v(vddd_src)"] * -columns["i(vsup_d)"]
    first = window(time, full.start, full.start + LO_PERIOD)
    last = window(time, full.stop - LO_PERIOD, full.stop)
    vbn = columns["v(xdut.vbn)"]

    edges = []
    for name in gate_names:
        twin = name.replace("gp_", "gn_")
        if twin not in columns:
            raise BadData(f"{path}: {name} has no twin {twin}")
        edges.append((edge_ps(time[inside], columns[name][inside], supply, True),
                      edge_ps(time[inside], columns[name][inside], supply, False),
                      crossing_share(time[inside], columns[name][inside], columns[twin][inside], supply),
                      float(np.min(columns[name][inside]) / supply), float(np.max(columns[name][inside]) / supply)))
    rises, falls = [edge[0] for edge in edges], [edge[1] for edge in edges]
    load = load_pair_ohm(columns)

    # margins over the cycles of the full-code window, timed by the first cell's gates
    spans = cycle_spans(full.start, full.stop)
    reference = gate_names[0]
    positive, negative = columns[reference][inside], columns[reference.replace("gp_", "gn_")][inside]

    return {
        "pout_dbm": dbm(carrier, load),
        "leak_dbc": float(20 * np.log10(ratio)),
        "leak_deg": float(np.degrees(np.arcsin(min(1.0, abs(leakage) / code8)))),
        "power_mw": float(np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3),
        "vbn_drift_mv": float(abs(np.mean(vbn[first]) - np.mean(vbn[last])) * 1e3),
        "tail_margin_mv": float(min(np.min(columns[name][inside]) for name in margin_names) * 1e3),
        "tail_margin_top_mv": min(margin_at_top(time[inside], columns[name][inside], positive, negative)
                                  for name in margin_names) * 1e3,
        "tail_negative_pct": max(negative_share(time, columns[name], spans) for name in margin_names) * 100,
        "tail_swing_mv": max(swing(time, columns[name], spans) for name in tail_names) * 1e3,
        "gate_rise_ps": None if None in rises else max(rises),
        "gate_fall_ps": None if None in falls else max(falls),
        "gate_cross_pct": min(edge[2] for edge in edges) * 100,
        "gate_low_pct": max(edge[3] for edge in edges) * 100,
        "gate_high_pct": min(edge[4] for edge in edges) * 100,
        "load_pair_ohm": load,
    }


def main():
    try:
        with open(run_folder() / "carrier.dat") as table:
            names = table.readline().split()
        found = figures(run_folder() / "carrier.dat",
                        [name for name in names if name.startswith(("v(xdut.g", "margin_", "v(xdut.xcore.tail_"))])
    except (BadData, OSError) as error:
        print(f"carrier post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if value is None:
            print(f"carrier post: {name} not printed, because a switch gate does not swing from 20 to 80% of vddd",
                  file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
