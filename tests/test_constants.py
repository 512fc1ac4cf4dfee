# ============================================================================
# test_constants.py  Package constants as benches read them
# ============================================================================

import pytest

from sauts import constants


def test_package_gives_the_reading_scale():
    values = constants.read()
    assert 600 < values["gain"] < 900
    assert -320 < values["offset"] < -230
    assert values["ticks"] == 64
    assert values["conversion_clocks"] == 256


def test_scale_follows_the_text(tmp_path):
    text = constants.PACKAGE.read_text()
    text = text.replace("A_MILLI = ", "A_MILLI = 1").replace("B_MILLI = -", "B_MILLI = -2")
    changed = tmp_path / "sauts_pkg.sv"
    changed.write_text(text)
    original = constants.read()
    values = constants.read(changed)
    assert values["gain"] == pytest.approx(1000 + original["gain"])
    assert values["offset"] == pytest.approx(original["offset"] - 2000)


@pytest.mark.parametrize("name", ["A_MILLI", "B_MILLI", "CONV_CLOCKS"])
def test_garbled_package_fails(tmp_path, name):
    text = constants.PACKAGE.read_text()
    line = next(line for line in text.splitlines() if f" {name} " in line and "=" in line)
    broken = tmp_path / "sauts_pkg.sv"
    broken.write_text(text.replace(line, line.replace("=", "= 3.5 +")))
    with pytest.raises(constants.PackageError):
        constants.read(broken)


def test_doubled_constant_fails(tmp_path):
    text = constants.PACKAGE.read_text()
    line = next(line for line in text.splitlines() if " A_MILLI " in line)
    broken = tmp_path / "sauts_pkg.sv"
    broken.write_text(text.replace(line, line + "\n" + line))
    with pytest.raises(constants.PackageError):
        constants.read(broken)


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        constants.read(tmp_path / "absent.sv")


def test_scale_fit_known_line():
    from sauts import scale
    gain, offset = scale.fit([(0.3, 0.3 * 750 - 280), (0.5, 0.5 * 750 - 280), (0.4, 0.4 * 750 - 280)])
    assert gain == pytest.approx(750.0)
    assert offset == pytest.approx(-280.0)
    gain, offset = scale.fit([(0.5, 95.0), (0.3, -55.0)])
    assert gain == pytest.approx(750.0) and offset == pytest.approx(-280.0)
    with pytest.raises(ValueError):
        scale.fit([(0.4, 10.0), (0.4, 20.0)])
    with pytest.raises(ValueError):
        scale.fit([(0.4, 10.0)])


def test_edge_ticks_come_from_the_phase_table(tmp_path):
    values = constants.read()
    assert values["edge_ticks"] == [0, 30, 31, 32, 62, 63]
    assert values["strobe_tick"] == 62
    assert values["reset_stages"] == 2
    text = constants.PACKAGE.read_text().replace("STROBE_RISE = 62", "STROBE_RISE = 61")
    text = text.replace("PH1D_FALL   = 31", "PH1D_FALL   = 29")
    changed = tmp_path / "sauts_pkg.sv"
    changed.write_text(text)
    moved = constants.read(changed)
    assert moved["edge_ticks"] == [0, 29, 30, 32, 61, 62, 63]
    assert moved["strobe_tick"] == 61


def test_every_edge_name_is_in_the_package():
    text = constants.PACKAGE.read_text()
    for name in constants.EDGES:
        assert f" {name} " in text
    assert "PH1D_RISE" not in text and "PHH_FALL" not in text
