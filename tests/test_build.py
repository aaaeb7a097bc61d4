import pathlib

import pytest

from keel import build

CASES = pathlib.Path(__file__).parent / "cases" / "build"
WHOLE = (CASES / "keel_hv_inv_1.lib").read_text()


def verilog(library, folder):
    return build.main(["verilog", "keel_hv_inv_1", "--lib", str(library), "--build", str(folder)])


@pytest.mark.parametrize("text", [None, "", WHOLE[:len(WHOLE) // 2], WHOLE.rstrip()[:-1]],
                         ids=["missing", "empty", "half", "last brace"])
def test_bad_liberty_fails_on_one_line(tmp_path, capsys, text):
    library = tmp_path / "keel_hv_tt.lib"
    if text is not None:
        library.write_text(text)
    assert verilog(library, tmp_path / "build") == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith(f"build: {library}: "), err
    assert not (tmp_path / "build").exists()


def test_whole_liberty_after_a_cut_one(tmp_path):
    library = tmp_path / "keel_hv_tt.lib"
    library.write_text(WHOLE.rstrip()[:-1])
    assert verilog(library, tmp_path / "build") == 1
    library.write_text(WHOLE)
    assert verilog(library, tmp_path / "build") == 0
    assert "  specify" in (tmp_path / "build" / "verilog" / "keel_hv_inv_1.v").read_text().splitlines()


def test_cells_step_builds_the_flip_flop(tmp_path):
    build.cells(tmp_path, ["keel_hv_dff_1"])
    assert (tmp_path / "gds" / "keel_hv_dff_1.gds").is_file()
    assert (tmp_path / "schematic" / "keel_hv_dff_1.spice").read_text().count("\nX") == 24
    assert "MACRO keel_hv_dff_1" in (tmp_path / "lef" / "keel_hv_dff_1.lef").read_text()
