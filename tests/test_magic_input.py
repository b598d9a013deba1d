# ==============================================================================
# test_magic_input.py : flat GDS and emitter windows for Magic
# ==============================================================================

import gdstk
import pytest

from railclamp import magic_input


def drawing(tmp_path):
    """A resistor leg whose implant lies in the cell that places it twice, and one emitter window."""
    leg = gdstk.Cell("leg")
    leg.add(gdstk.rectangle((0, 0), (0.5, 10), layer=5))
    leg.add(gdstk.Label("inner", (0.25, 5), layer=8, texttype=25))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(leg, (0, 0)), gdstk.Reference(leg, (2, 0)))
    top.add(gdstk.rectangle((-1, -1), (3.5, 11), layer=111))
    top.add(gdstk.rectangle((5, 0), (5.07, 0.9), layer=33))
    top.add(gdstk.Label("VDD", (0.25, 1), layer=8, texttype=25))
    library = gdstk.Library("test")
    library.add(leg, top)
    path = tmp_path / "top.gds"
    library.write_gds(str(path))
    return path


def test_flat_cell_holds_every_layer_and_only_top_labels(tmp_path):
    library, flat = magic_input.flatten(drawing(tmp_path), "top")
    assert [cell.name for cell in library.cells] == ["top"]
    assert not flat.references
    assert len(flat.get_polygons(layer=5, datatype=0)) == 2
    assert len(flat.get_polygons(layer=111, datatype=0)) == 1
    assert [label.text for label in flat.labels] == ["VDD"]


def test_listing_names_labels_and_windows(tmp_path):
    _, flat = magic_input.flatten(drawing(tmp_path), "top")
    assert magic_input.listing(flat).splitlines() == ["label VDD", "emitter 5.0000 0.0000 5.0700 0.9000 -"]


def test_windows_counted_once_and_given_their_device(tmp_path):
    """Two devices under TRANS, one window drawn twice, and a window outside every device."""
    top = gdstk.Cell("top")
    top.add(gdstk.rectangle((0, 0), (4, 2), layer=26), gdstk.rectangle((0, 10), (2, 12), layer=26))
    for x in (1, 2, 3):
        top.add(gdstk.rectangle((x, 0.5), (x + 0.07, 1.4), layer=33))
    top.add(gdstk.rectangle((1, 10.5), (1.07, 11.4), layer=33), gdstk.rectangle((1, 10.5), (1.07, 11.4), layer=33))
    top.add(gdstk.rectangle((8, 0.5), (8.07, 1.4), layer=33))
    found = magic_input.windows(top)
    assert found == [((1.0, 0.5, 1.07, 1.4), "d1"), ((1.0, 10.5, 1.07, 11.4), "d2"), ((2.0, 0.5, 2.07, 1.4), "d1"),
                     ((3.0, 0.5, 3.07, 1.4), "d1"), ((8.0, 0.5, 8.07, 1.4), "-")]


def test_missing_cell_and_file_fail(tmp_path, capsys):
    with pytest.raises(magic_input.FlattenError, match="no cell other"):
        magic_input.flatten(drawing(tmp_path), "other")
    assert magic_input.main([str(tmp_path / "none.gds"), "top", str(tmp_path / "flat.gds"), str(tmp_path / "list")]) == 1
    (tmp_path / "garbled.gds").write_bytes(b"not a gds file")
    assert magic_input.main([str(tmp_path / "garbled.gds"), "top", str(tmp_path / "flat.gds"), str(tmp_path / "list")]) == 1
