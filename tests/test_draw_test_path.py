# ==============================================================================
# test_draw_test_path.py : drawn sizes against the schematic and well include
# ==============================================================================

import pytest

from scripts import draw_test_path


def test_committed_schematic_matches_the_drawing():
    draw_test_path.check_schematic()


def test_committed_well_junction_matches_the_drawing():
    draw_test_path.check_well_junction()


def test_drawn_well_size():
    area, perimeter = draw_test_path.well_size()
    assert area == pytest.approx(9.7 * 5.6)
    assert perimeter == pytest.approx(2 * (9.7 + 5.6))


def test_changed_width_fails(tmp_path):
    text = draw_test_path.SCHEMATIC.read_text().replace("xp2 RTOP TEST_B TPAD VDD sg13_hv_pmos w=2u", "xp2 RTOP TEST_B TPAD VDD sg13_hv_pmos w=4u")
    changed = tmp_path / "test_path.spice"
    changed.write_text(text)
    with pytest.raises(ValueError, match="xp2: drawn w=2u"):
        draw_test_path.check_schematic(changed)


@pytest.mark.parametrize("old, new", [("ab=5.432000e-11", "ab=1.086400e-10"), ("pb=3.060000e-05", "pb=1.530000e-05")])
def test_well_junction_off_by_two_fails(tmp_path, old, new):
    text = draw_test_path.WELLS.read_text()
    assert old in text
    changed = tmp_path / "railclamp_wells.spice"
    changed.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match="xtest_well"):
        draw_test_path.check_well_junction(changed)


def test_missing_well_junction_fails(tmp_path):
    changed = tmp_path / "railclamp_wells.spice"
    changed.write_text("\n".join(line for line in draw_test_path.WELLS.read_text().splitlines()
                                 if not line.startswith("xtest_well")))
    with pytest.raises(ValueError, match="no xtest_well"):
        draw_test_path.check_well_junction(changed)


def test_device_step_leaves_no_empty_gds_or_stamp(tmp_path, monkeypatch):
    import sys
    fake = tmp_path / "python"
    fake.write_text(f"#!{sys.executable}\nimport sys, gdstk\n"
                    "gdstk.Library().write_gds(sys.argv[sys.argv.index('--device-out') + 1])\n")
    fake.chmod(0o755)
    monkeypatch.setattr(draw_test_path, "DEVICE_DIR", tmp_path / "devices")
    monkeypatch.setenv("PYTHON_EXE", str(fake))
    with pytest.raises(draw_test_path.DeviceError, match="PYTHON_EXE"):
        draw_test_path.device_gds("xp1")
    assert not list((tmp_path / "devices").glob("*"))
