# ============================================================================
# test_system.py  Bit recovery and device count of the system bench
# ============================================================================

import pytest

from sauts import frontend, spice, system

PERIOD = 64 / 1.024e6


def write_record(path, bits, done_s, low=0.0, high=1.2):
    start = done_s - len(bits) * PERIOD
    rows = [(0.0, low), (start - 1e-6, low)]
    for index, bit in enumerate(bits):
        level = high if bit else low
        rows.append((start + index * PERIOD + 2e-9, level))
        rows.append((start + (index + 1) * PERIOD, level))
    path.write_text("\n".join(f"{time:.12e} {value:.6e}" for time, value in rows) + "\n")


def test_bits_come_back_in_order(tmp_path):
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
    path = tmp_path / "bitstream.txt"
    write_record(path, bits, 5e-3)
    assert system.steering_bits(path, 5e-3, len(bits), PERIOD, 1.2) == bits
    assert system.steering_bits(path, 5e-3, len(bits), PERIOD, 1.2)[::-1] != bits


def test_bits_need_the_whole_conversion(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("1.0e-3 0\n2.0e-3 1.2\n")
    with pytest.raises(spice.SimulationError):
        system.steering_bits(path, 2.1e-3, 256, PERIOD, 1.2)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("\n")
    with pytest.raises(spice.SimulationError):
        system.steering_bits(path, 1e-3, 4, PERIOD, 1.2)


def test_device_count_follows_the_hierarchy():
    text = """
.subckt leaf a b vssa
XM1 a b vssa vssa sg13_hv_nmos w=1u l=1u
XR1 a b vssa rppd w=1u l=2u
.ends
.subckt middle a b vssa
Xone a b vssa leaf
Xtwo a b vssa leaf
XQ a b vssa vssa npn13G2 Nx=1
.ends
.subckt sauts_analog a b vssa
Xm a b vssa middle
XC a b cap_cmim w=10u l=10u
.ends
"""
    assert system.device_count(text) == 6


def test_device_count_rejects_an_unknown_cell():
    text = ".subckt sauts_analog a b\nXu a b mystery\n.ends\n"
    with pytest.raises(spice.SimulationError):
        system.device_count(text)


def test_states_visit_each_dem_index_in_both_phh():
    assert sorted(frontend.STATES) == [(phh, dem) for phh in (0, 1) for dem in range(4)]
    level = frontend.controls(1, 2, 64)
    assert [level[f"usel{unit}"] for unit in range(4)] == [0, 0, 1, 0]
    assert level["phl"] == 1 and level["trim6"] == 1 and level["trim5"] == 0 and level["trim0"] == 0
    level = frontend.controls(0, 2, 5)
    assert [level[f"usel{unit}"] for unit in range(4)] == [1, 1, 0, 1]
    assert [level[f"trim{bit}"] for bit in range(7)] == [1, 0, 1, 0, 0, 0, 0]


def series_units(text, start="r2t", end="vssa"):
    edges = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("XR2u") and words[1] != words[2]:
            edges.setdefault(words[1], []).append(words[2])
    count, node = 0, start
    while node != end:
        if len(edges.get(node, [])) != 1:
            return None
        node, count = edges[node][0], count + 1
    return count


def test_alpha_edit_counts_units():
    from sauts import alpha_study
    nodes = ["r2t"] + [f"r2n{index}" for index in range(1, 48)] + ["vssa"]
    text = "\n".join(f"XR2u{index} {nodes[index]} {nodes[index + 1]} vssa rppd w=2.6u l=270u" for index in range(48))
    assert series_units(text) == 48
    for units in alpha_study.UNITS:
        assert series_units(alpha_study.with_r2_units(units)(text)) == units
    shorter = "\n".join(line if not line.startswith("XR2u46 ") else "XR2u46 r2n46 vssa vssa rppd w=2.6u l=270u"
                         for line in text.split("\n")[:-1])
    assert series_units(shorter) == 47
    for units in alpha_study.UNITS:
        assert series_units(alpha_study.with_r2_units(units)(shorter)) == units
    with pytest.raises(spice.SimulationError):
        alpha_study.with_r2_units(45)("XR1 a b vssa rppd")
    with pytest.raises(ValueError):
        alpha_study.with_r2_units(50)


# ----------------------------------------------------------------------------
# Clock edges and breakpoint brackets
# ----------------------------------------------------------------------------

def test_clock_edges_follow_the_oscillator():
    period = system.CLK_PERIOD_S
    assert system.clock_edge(0) == pytest.approx(0.5 * period + system.CLK_DELAY_S)
    assert system.clock_edge(5) - system.clock_edge(4) == pytest.approx(period)
    assert system.first_edge_after(5e-6) == 5
    assert system.clock_edge(system.first_edge_after(5e-6)) > 5e-6
    assert system.clock_edge(system.first_edge_after(5e-6) - 1) < 5e-6


def test_brackets_sit_on_the_edge_ticks_only():
    times = system.bracket_times(3, 3 + 2 * 8, 8, [0, 5])
    expected = [system.clock_edge(index) for index in (3, 8, 11, 16, 19)]
    assert times == pytest.approx(expected)
    assert system.bracket_times(3, 3 + 2 * 8, 8, [5, 0]) == times


@pytest.mark.parametrize("first, last, ticks, edge_ticks", [(4, 2, 8, [0]), (0, 10, 8, []), (0, 10, 8, [8]),
                                                           (-1, 10, 8, [0])])
def test_bad_brackets_fail(first, last, ticks, edge_ticks):
    with pytest.raises(spice.SimulationError):
        system.bracket_times(first, last, ticks, edge_ticks)


def test_bracket_source_corners_enclose_each_edge():
    edges = [1e-6, 3e-6]
    lines = system.bracket_source(edges)
    words = " ".join(line.lstrip("+") for line in lines).split("pwl(")[1].rstrip(") ").split()
    corners = [float(word) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    assert corners == pytest.approx([0] + expected_corners(edges))
    assert levels[:2] == [0, 0] and sorted(set(levels)) == [0, 1]
    assert all(len(line) <= 100 for line in lines)


def expected_corners(edges):
    before, after = system.BRACKET_S
    corners = []
    for edge in edges:
        corners.append(edge - before)
        if after is not None:
            corners.append(edge + after)
    return corners


def test_bracket_corner_after_the_edge_is_optional(monkeypatch):
    monkeypatch.setattr(system, "BRACKET_S", (1e-9, 3e-9))
    lines = system.bracket_source([1e-6, 3e-6])
    words = " ".join(line.lstrip("+") for line in lines).split("pwl(")[1].rstrip(") ").split()
    assert [float(word) for word in words[0::2]] == pytest.approx([0, 0.999e-6, 1.003e-6, 2.999e-6, 3.003e-6])
    assert [float(word) for word in words[1::2]] == [0, 0, 1, 1, 0]
    monkeypatch.setattr(system, "BRACKET_S", (1e-9, None))
    lines = system.bracket_source([1e-6, 3e-6])
    words = " ".join(line.lstrip("+") for line in lines).split("pwl(")[1].rstrip(") ").split()
    assert [float(word) for word in words[0::2]] == pytest.approx([0, 0.999e-6, 2.999e-6])


def test_strobe_edges_get_a_later_corner():
    edges = [1e-6, 3e-6]
    lines = system.bracket_source(edges, strobes=[3e-6])
    words = " ".join(line.lstrip("+") for line in lines).split("pwl(")[1].rstrip(") ").split()
    corners = [float(word) for word in words[0::2]]
    assert corners == pytest.approx([0] + expected_corners(edges) + [3e-6 + after for after in system.STROBE_CORNERS_S])
    assert corners == sorted(corners) and len(set(corners)) == len(corners)


def test_conversion_timing_counts_whole_clocks():
    scale = {"ticks": 64, "reset_clocks": 2, "conversion_clocks": 256, "reset_stages": 2}
    first, boundary, last, stop = system.timing(scale)
    assert first == system.first_edge_after(system.RESET_S) + 2
    assert (boundary - first) % 64 == 0
    assert system.clock_edge(boundary) > system.START_S
    assert last - boundary == 64 * 258 + 2
    assert stop > system.clock_edge(last)
    assert system.timing(scale, clocks=4)[2] - boundary == 64 * 6 + 2
