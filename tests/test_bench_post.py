# ============================================================================
# test_bench_post.py  --  bench figures from synthetic runs
# ============================================================================

import numpy as np
import pytest

from post import carrier, staircase, static
from post.samples import LO_HZ, LO_PERIOD, bit_names
from post.waveform import BadData

SUPPLY = 1.2
SAMPLE = 16 * LO_PERIOD
STEP = 2e-12


def bits_of(code):
    return [SUPPLY * (code >> 4 > index) for index in range(15)] + [SUPPLY * (code >> index & 1) for index in range(4)]


def synthetic_run(codes, amplitude_of, phase_of, extra=None):
    """A run whose output in each sample is a carrier of known amplitude and phase, codes from the clock."""
    time = np.arange(0, (len(codes) + 1) * SAMPLE + 0.3e-9, STEP)
    edge = 100e-12 + SAMPLE * np.arange(len(codes) + 1)
    clock = SUPPLY * (((time - 100e-12) % SAMPLE) < SAMPLE / 2) * (time >= 100e-12)
    index = np.clip(np.searchsorted(edge, time, side="right") - 1, 0, len(codes) - 1)
    code = np.array(codes)[index]
    amplitude = np.array([amplitude_of(value) for value in codes])[index]
    phase = np.radians(np.array([phase_of(value) for value in codes])[index])
    signal = amplitude * np.cos(2 * np.pi * LO_HZ * time + phase) / 2
    columns = {"time": time, "v(clk)": clock, "v(outp)": 1.0 + signal, "v(outn)": 1.0 - signal}
    bits = np.array([bits_of(value) for value in range(256)])[code]
    for position, name in enumerate(bit_names()):
        columns[name] = bits[:, position]
    columns.update(extra(time) if extra else {})
    return columns


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        np.savetxt(table, data, fmt="%.10e")
    return path


# ----------------------------------------------------------------------------
# static
# ----------------------------------------------------------------------------

def static_table(path, order, levels, held=False):
    """The deck's table: one whole step per code, and with held, a half step ahead of each that carries its code."""
    steps, values = np.arange(len(order), dtype=float), levels[order]
    if held:
        rows = [0] + [row for index in range(1, len(order)) for row in (-index, index)]
        order = order[np.abs(rows)]
        steps = np.array([abs(row) - 0.5 * (row < 0) for row in rows])
        values = np.array([0.0 if row < 0 else values[row] for row in rows])
    columns = {"v-sweep": steps, "level": values, "v(vddd)": np.full(len(order), SUPPLY)}
    bits = np.array([bits_of(code) for code in order])
    for position, name in enumerate(bit_names()):
        columns[name] = bits[:, position]
    return write_table(path, columns)


def test_static_figures_in_any_order(tmp_path):
    levels = 0.001 + 0.00125 * np.arange(256)
    levels[200:] += 0.4 * 0.00125
    expected_dnl = 0.4 * (1 - 1 / 255) / (1 + 0.4 / 255)
    for order in (np.arange(256), np.random.default_rng(3).permutation(256)):
        found = static.figures(static_table(tmp_path / "static.dat", order, levels))
        assert found["dnl_lsb"] == pytest.approx(expected_dnl, abs=2e-3)
        assert found["inl_lsb"] == pytest.approx(0.4 * 199 / 255 / (1 + 0.4 / 255), abs=1e-4)


def test_static_half_steps_are_left_out(tmp_path):
    levels = 0.001 + 0.00125 * np.arange(256)
    levels[200:] += 0.4 * 0.00125
    order = np.random.default_rng(5).permutation(256)
    plain = static.figures(static_table(tmp_path / "plain.dat", order, levels))
    held = static.figures(static_table(tmp_path / "held.dat", order, levels, held=True))
    assert held == pytest.approx(plain, abs=1e-12)


def overwrite(path, line, column, word):
    """Replace one word of a written table, for garbled-input cases."""
    text = path.read_text().splitlines()
    row = text[line].split()
    row[column] = word
    text[line] = " ".join(row)
    path.write_text("\n".join(text) + "\n")
    return path


def test_static_step_off_the_half_grid_fails(tmp_path):
    path = static_table(tmp_path / "static.dat", np.arange(256), 0.001 + 0.00125 * np.arange(256), held=True)
    with pytest.raises(BadData):
        static.figures(overwrite(path, 41, 0, "2.0300000000e+01"))


def test_static_missing_or_repeated_code_fails(tmp_path):
    levels = 0.001 + 0.00125 * np.arange(256)
    order = np.arange(256)
    order[17] = 16
    with pytest.raises(BadData):
        static.figures(static_table(tmp_path / "static.dat", order, levels))


def test_static_bit_between_levels_fails(tmp_path):
    path = static_table(tmp_path / "static.dat", np.arange(256), 0.001 + 0.00125 * np.arange(256))
    with pytest.raises(BadData):
        static.figures(overwrite(path, 40, 5, "0.6"))


# ----------------------------------------------------------------------------
# staircase
# ----------------------------------------------------------------------------

SEQUENCE = [0, 8, 8, *staircase.STAIRCASE[1:], 128, 0, 128]


def lo_columns(time):
    source = SUPPLY * ((time % LO_PERIOD) < LO_PERIOD / 2)
    return {"v(lo_src_p)": source, "v(xdut.lo_p)": np.interp(time - 40e-12, time, source),
            "v(vddd)": np.full_like(time, SUPPLY - 0.01), "v(vddd_src)": np.full_like(time, SUPPLY)}


def test_staircase_known_amplitude_and_phase(tmp_path, monkeypatch):
    def amplitude(code):
        return 0.8 * code / 255 + (0.8 / 255 * 1.5 if code == 128 else 0.0)

    def phase(code):
        return {8: 6.0, 255: 1.0}.get(code, 2.0)

    write_table(tmp_path / "staircase.dat", synthetic_run(SEQUENCE, amplitude, phase, lo_columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = staircase.figures(tmp_path / "staircase.dat")
    assert found["ampm_deg"] == pytest.approx(5.0, abs=0.1)
    assert found["phase_code8_deg"] == pytest.approx(5.0, abs=0.1)
    assert found["amam_error_lsb"] == pytest.approx(1.5, abs=0.05)
    assert found["amam_jump_lsb"] == pytest.approx(1.5, abs=0.05)
    assert found["memory_lsb"] == pytest.approx(1.5, abs=0.05)
    assert found["lo_arrival_ps"] == pytest.approx(40.0, abs=1.0)
    assert found["vddd_min_v"] == pytest.approx(SUPPLY - 0.01)


def test_staircase_phase_sign_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for eight, other in ((-4.0, 2.5), (2.5, -4.0)):
        write_table(tmp_path / "staircase.dat", synthetic_run(
            SEQUENCE, lambda code: 0.8 * code / 255, lambda code: {8: eight, 24: other}.get(code, 0.0), lo_columns))
        found = staircase.figures(tmp_path / "staircase.dat")
        assert found["ampm_deg"] == pytest.approx(4.0, abs=0.1)
        assert found["phase_code8_deg"] == pytest.approx(eight, abs=0.1)


def test_staircase_memory_against_the_bowed_staircase_in_both_orders(tmp_path, monkeypatch):
    # the staircase reads +1 LSB at 123 and +2 LSB at 140, so it stands at 1 + 5/17 LSB at 128
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sequence = [0, 8, 8, *staircase.STAIRCASE[1:], 8, 0, 0, 255, 128, 0, 0, 128]
    lsb = 0.8 / 255
    for from_full, from_zero in ((0.3, -0.9), (-0.9, 0.3)):
        entries = iter([from_full, from_zero])
        levels = []
        for index, code in enumerate(sequence):
            bow = {123: 1.0, 140: 2.0}.get(code, 0.0)
            if index > len(staircase.STAIRCASE) + 1 and code == 128:
                bow = 1 + 5 / 17 + next(entries)
            levels.append(code * lsb + bow * lsb)
        run = synthetic_run(list(range(len(sequence))), lambda index: levels[index], lambda index: 0.0, lo_columns)
        codes = np.array(sequence)[np.clip(np.searchsorted(100e-12 + SAMPLE * np.arange(len(sequence) + 1),
                                                           run["time"], side="right") - 1, 0, len(sequence) - 1)]
        bits = np.array([bits_of(value) for value in range(256)])[codes]
        for position, name in enumerate(bit_names()):
            run[name] = bits[:, position]
        write_table(tmp_path / "staircase.dat", run)
        found = staircase.figures(tmp_path / "staircase.dat")
        assert found["memory_lsb"] == pytest.approx(0.9, abs=0.03)
        assert found["amam_error_lsb"] == pytest.approx(2.0, abs=0.03)


def test_staircase_memory_of_a_code_off_the_staircase_fails():
    with pytest.raises(BadData):
        staircase.memory_lsb(staircase.STAIRCASE, [0.0] * len(staircase.STAIRCASE), [4], [0.0])


def test_staircase_without_its_steps_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    broken = [code for code in SEQUENCE if code != 140]
    write_table(tmp_path / "staircase.dat", synthetic_run(broken, lambda code: 0.8 * code / 255, lambda code: 0.0, lo_columns))
    with pytest.raises(BadData):
        staircase.figures(tmp_path / "staircase.dat")


# ----------------------------------------------------------------------------
# carrier
# ----------------------------------------------------------------------------

def carrier_columns(time):
    gate = SUPPLY * np.clip(np.abs(((time % LO_PERIOD) / LO_PERIOD) * 2 - 1) * 6 - 2.5, 0, 1)
    twin = SUPPLY * np.clip(np.abs((((time + LO_PERIOD / 2) % LO_PERIOD) / LO_PERIOD) * 2 - 1) * 6 - 2.5, 0, 1)
    flat = np.ones_like(time)
    return {"v(xdut.vbn)": 0.5 + 1e-4 * time / time[-1], "v(vdda_src)": 1.2 * flat, "i(vsup_a)": -0.005 * flat,
            "v(vddd_src)": SUPPLY * flat, "i(vsup_d)": -0.004 * flat, "v(replica_top)": 1.2 * flat,
            "v(replica_p)": 1.2 - 50.0 * 0.003 * flat, "v(replica_n)": 1.2 - 50.0 * 0.003 * flat,
            "i(vreplica)": -0.006 * flat, "v(xdut.gp_t1)": gate, "v(xdut.gn_t1)": twin,
            "margin_t1": 0.12 + 0.01 * np.sin(time * 1e10), "v(xdut.xcore.tail_t1)": 0.4 * flat}


def dip(time, depth, width):
    """A triangular dip of the given depth and half width (in LO cycles) at each gate crossing."""
    phase = (time % LO_PERIOD) / LO_PERIOD
    return sum(depth * np.clip(1 - np.abs(phase - centre) / width, 0, 1) for centre in (0.25, 0.75))


CARRIER_NAMES = ["v(xdut.gp_t1)", "v(xdut.gn_t1)", "margin_t1", "v(xdut.xcore.tail_t1)"]


def test_carrier_known_power_and_leakage(tmp_path):
    codes = [0, 255, 255, 255, 0, 0]
    amplitude = {255: 0.4, 0: 0.4 * 10 ** (-45 / 20)}
    write_table(tmp_path / "carrier.dat", synthetic_run(codes, amplitude.get, lambda code: 0.0, carrier_columns))
    found = carrier.figures(tmp_path / "carrier.dat", CARRIER_NAMES)
    assert found["load_pair_ohm"] == pytest.approx(100.0)
    assert found["pout_dbm"] == pytest.approx(10 * np.log10(0.4 ** 2 / 200 / 1e-3), abs=0.02)
    assert found["leak_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(1.2 * 5 + 1.2 * 4, rel=1e-3)
    assert found["tail_margin_mv"] == pytest.approx(110.0, abs=1.0)
    time_end = (len(codes) + 1) * 16 * LO_PERIOD + 0.3e-9
    assert found["vbn_drift_mv"] == pytest.approx(0.1 * 7 * LO_PERIOD / time_end, rel=0.02)
    assert found["gate_cross_pct"] == pytest.approx(50.0, abs=0.5)
    assert found["gate_rise_ps"] == pytest.approx(LO_PERIOD / 20 * 1e12, abs=0.5)
    assert found["gate_fall_ps"] == pytest.approx(LO_PERIOD / 20 * 1e12, abs=0.5)
    assert found["gate_low_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["gate_high_pct"] == pytest.approx(100.0, abs=1e-6)


def test_carrier_gate_that_never_falls_gives_no_edge(tmp_path):
    def shallow(time):
        columns = carrier_columns(time)
        columns["v(xdut.gp_t1)"] = 0.3 * SUPPLY + 0.7 * columns["v(xdut.gp_t1)"]
        return columns

    codes = [0, 255, 255, 255, 0, 0]
    write_table(tmp_path / "carrier.dat", synthetic_run(codes, lambda code: 0.4, lambda code: 0.0, shallow))
    found = carrier.figures(tmp_path / "carrier.dat", CARRIER_NAMES)
    assert found["gate_rise_ps"] is None and found["gate_fall_ps"] is None
    assert found["gate_low_pct"] == pytest.approx(30.0, abs=0.1)


def test_carrier_without_code_zero_fails(tmp_path):
    write_table(tmp_path / "carrier.dat", synthetic_run([0, 255, 255, 255], lambda code: 0.4, lambda code: 0.0, carrier_columns))
    with pytest.raises(BadData):
        carrier.figures(tmp_path / "carrier.dat", CARRIER_NAMES)


def test_carrier_margin_share_top_and_swing_in_both_orders(tmp_path):
    # margins 0.1 V, dipping by 0.3 V over 0.05 cycles at each crossing: negative for 2/3 of each dip
    codes = [0, 255, 255, 255, 0, 0]
    for shallow, deep in (("margin_t1", "margin_b1"), ("margin_b1", "margin_t1")):
        def columns(time):
            found = carrier_columns(time)
            found[shallow] = 0.1 - dip(time, 0.15, 0.05)
            found[deep] = 0.1 - dip(time, 0.3, 0.05)
            ripple = np.sin(2 * np.pi * LO_HZ * time)
            found["v(xdut.xcore.tail_t1)"] = 0.4 + (0.05 if deep == "margin_t1" else 0.02) * ripple
            found["v(xdut.xcore.tail_b1)"] = 0.4 + (0.02 if deep == "margin_t1" else 0.05) * ripple
            return found

        write_table(tmp_path / "carrier.dat", synthetic_run(codes, lambda code: 0.4, lambda code: 0.0, columns))
        found = carrier.figures(tmp_path / "carrier.dat", CARRIER_NAMES + ["margin_b1", "v(xdut.xcore.tail_b1)"])
        assert found["tail_margin_mv"] == pytest.approx(-200.0, abs=5.0)
        assert found["tail_margin_top_mv"] == pytest.approx(100.0, abs=1.0)
        assert found["tail_negative_pct"] == pytest.approx(100 * 2 * 2 * 0.05 * (1 - 0.1 / 0.3), abs=0.3)
        assert found["tail_swing_mv"] == pytest.approx(100.0, abs=1.0)


def test_carrier_without_tail_columns_fails(tmp_path):
    write_table(tmp_path / "carrier.dat", synthetic_run([0, 255, 255, 255, 0, 0], lambda code: 0.4, lambda code: 0.0, carrier_columns))
    with pytest.raises(BadData):
        carrier.figures(tmp_path / "carrier.dat", CARRIER_NAMES[:3])
