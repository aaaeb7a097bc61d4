import os
import pathlib
import re
import subprocess
import tomllib

import pytest

from keel import placed
from keel.placed import PlacedError

CASES = pathlib.Path(__file__).parent / "cases" / "placed"
ROOT = pathlib.Path(__file__).parent.parent
SMALL = (CASES / "small.def").read_text()


def test_def_masters_and_status():
    found = placed.read(CASES / "small.def")
    assert found == {"u1": ("keel_hv_inv_1", "PLACED"), "u2": ("keel_hv_nand3_1", "PLACED"),
                     "tap0": ("keel_hv_tap_1", "FIXED"), "u3": ("keel_hv_inv_1", "PLACED")}


def test_missing_cell_is_named():
    counts, missing, unplaced = placed.check(placed.read(CASES / "small.def"),
                                             ["keel_hv_inv_1", "keel_hv_nand3_1", "keel_hv_nor3_1", "keel_hv_tap_1"])
    assert counts == {"keel_hv_inv_1": 2, "keel_hv_nand3_1": 1, "keel_hv_tap_1": 1}
    assert missing == ["keel_hv_nor3_1"] and unplaced == []


def test_main_reports_the_missing_cell_by_name(tmp_path, capsys):
    config = tmp_path / "keel_hv.toml"
    config.write_text('[library]\ncells = ["keel_hv_inv_1", "keel_hv_buf_1"]\n')
    assert placed.main([str(CASES / "small.def"), str(config)]) == 1
    assert "placed: keel_hv_buf_1 is not placed in" in capsys.readouterr().out


def test_unplaced_instance_does_not_count(tmp_path):
    path = tmp_path / "unplaced.def"
    path.write_text(SMALL.replace("- u2 keel_hv_nand3_1\n      + PLACED ( 2400 0 ) N ;", "- u2 keel_hv_nand3_1 ;"))
    counts, missing, unplaced = placed.check(placed.read(path), ["keel_hv_nand3_1"])
    assert missing == ["keel_hv_nand3_1"] and unplaced == ["u2"]


@pytest.mark.parametrize("text, message", [
    (SMALL.replace("END COMPONENTS", ""), "no COMPONENTS section"),
    (SMALL.replace("COMPONENTS 4 ;", "COMPONENTS 5 ;"), "COMPONENTS says 5"),
    (SMALL.replace("- u1 keel_hv_inv_1", "u1 keel_hv_inv_1"), "cannot read component"),
    ("\x00\x13garbled", "no COMPONENTS section")])
def test_garbled_def_fails(tmp_path, text, message):
    path = tmp_path / "broken.def"
    path.write_text(text)
    with pytest.raises(PlacedError, match=message):
        placed.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlacedError, match="no such file"):
        placed.read(tmp_path / "6_final.odb")


def test_garbled_odb_fails(tmp_path):
    path = tmp_path / "broken.odb"
    path.write_bytes(b"not a database")
    with pytest.raises(PlacedError):
        placed.read(path)


@pytest.mark.parametrize("error, message", [
    (subprocess.TimeoutExpired(["openroad"], 600), "openroad did not finish reading the database in 600 s"),
    (PermissionError(13, "Permission denied"), r"openroad could not be started \(\[Errno 13\] Permission denied\)"),
])
def test_openroad_that_cannot_finish_fails_on_one_line(tmp_path, monkeypatch, capsys, error, message):
    path = tmp_path / "6_final.odb"
    path.write_bytes(b"any")

    def run(*args, **kwargs):
        raise error

    monkeypatch.setattr(placed.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(placed.subprocess, "run", run)
    assert placed.main([str(path), str(ROOT / "signoff" / "keel_hv.toml")]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert re.search(message, err)


def test_unreadable_def_fails_on_one_line(tmp_path, monkeypatch, capsys):
    path = tmp_path / "6_final.def"
    path.write_text(SMALL)

    def read_text(self, *args, **kwargs):
        raise PermissionError(13, "Permission denied", str(self))

    monkeypatch.setattr(pathlib.Path, "read_text", read_text)
    with pytest.raises(PlacedError, match=r"6_final.def: cannot be read \(Permission denied\)"):
        placed.read(path)


def test_odb_reads_as_the_def(tmp_path):
    """A database that OpenROAD makes from the DEF case lists the same instances."""
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set, so the kit's technology LEF cannot be found"
    lefs = [pathlib.Path(flow) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef", ROOT / "lef" / "keel_hv_site.lef"]
    lefs += [ROOT / "lef" / f"{name}.lef" for name in ("keel_hv_inv_1", "keel_hv_nand3_1", "keel_hv_tap_1")]
    script = tmp_path / "make.tcl"
    script.write_text("".join(f"read_lef {path}\n" for path in lefs)
                      + f"read_def {CASES / 'small.def'}\nwrite_db {tmp_path / 'small.odb'}\n")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert placed.read(tmp_path / "small.odb") == placed.read(CASES / "small.def")


# CONFIGURATION

BAD_CONFIGURATIONS = [
    ("empty.toml", "empty.toml: [library] cells is empty"),
    ("string.toml", "string.toml: [library] cells is a string, not a list"),
    ("number.toml", "number.toml: [library] cells holds 3, which is not a cell name"),
    ("blank.toml", "blank.toml: [library] cells holds '', which is not a cell name"),
    ("joined.toml", "joined.toml: [library] cells holds 'keel_hv_inv_1 keel_hv_nand3_1', which is not"),
    ("flat.toml", "flat.toml: library is not a table"),
    ("garbled.toml", "garbled.toml: cannot be read"),
    ("absent.toml", "absent.toml: no such file"),
    ("noinclude.toml", "absent.toml: no such file"),
    ("loop.toml", "loop.toml: includes itself"),
    ("badinclude.toml", "badinclude.toml: include is 3, not a path or a list of paths"),
    ("conflict.toml", "conflict.toml: [library] cells differs from the one in"),
]


@pytest.mark.parametrize("name, message", BAD_CONFIGURATIONS, ids=[name for name, _ in BAD_CONFIGURATIONS])
def test_bad_configuration_fails_on_one_line(capsys, name, message):
    assert placed.main([str(CASES / "small.def"), str(CASES / "signoff" / name)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and err.startswith("placed: ") and message in err, err


def test_garbled_bytes_in_configuration_fail(tmp_path, capsys):
    config = tmp_path / "keel_hv.toml"
    config.write_bytes(b'[library]\ncells = ["keel_hv_inv_1\xff"]\n')
    assert placed.main([str(CASES / "small.def"), str(config)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and "keel_hv.toml: cannot be read" in err, err


def test_cells_from_the_included_file():
    assert placed.library_cells(CASES / "signoff" / "included.toml") == ["keel_hv_inv_1", "keel_hv_nand3_1",
                                                                          "keel_hv_tap_1"]
    # Our own configuration sets its cells itself, and its locked include sets none.
    config = ROOT / "signoff" / "keel_hv.toml"
    assert placed.library_cells(config) == tomllib.loads(config.read_text())["library"]["cells"]


def test_block_without_the_tie_cell_fails(capsys):
    """A block whose spare inputs were left to the flow's tie insertion, which never runs on our netlist (R13)."""
    assert placed.main([str(CASES / "no_tie.def"), str(CASES / "signoff" / "with_tie.toml")]) == 1
    assert "placed: keel_hv_tie_1 is not placed in" in capsys.readouterr().out


def test_block_without_a_decap_master_fails(capsys):
    """Filler placement takes the masters widest first, so a block whose gaps all took decap_8 lacks decap_4."""
    assert placed.main([str(CASES / "no_decap.def"), str(CASES / "signoff" / "with_decaps.toml")]) == 1
    assert "placed: keel_hv_decap_4 is not placed in" in capsys.readouterr().out


# PENDING CELLS
PENDING = "keel_hv:routed:uses/keel_hv_buf_1    keel_hv_buf_1 waits for the next block\n"


def run_with_pending(tmp_path, cells, pending, capsys):
    config = tmp_path / "keel_hv.toml"
    config.write_text(f"[library]\ncells = {cells!r}\n".replace("'", '"'))
    rows = tmp_path / "pending"
    rows.write_text(pending)
    status = placed.main([str(CASES / "small.def"), str(config), "--pending", str(rows)])
    printed = capsys.readouterr()
    return status, printed.out + printed.err


def test_pending_cell_may_be_missing(tmp_path, capsys):
    status, out = run_with_pending(tmp_path, ["keel_hv_inv_1", "keel_hv_buf_1"], PENDING, capsys)
    assert status == 0
    assert "keel_hv_buf_1 is not placed in" in out and "pending: keel_hv_buf_1 waits for the next block" in out


def test_missing_cell_of_another_row_still_fails(tmp_path, capsys):
    status, out = run_with_pending(tmp_path, ["keel_hv_inv_1", "keel_hv_buf_1", "keel_hv_nor3_1"], PENDING, capsys)
    assert status == 1 and "placed: keel_hv_nor3_1 is not placed in" in out


@pytest.mark.parametrize("pending", [PENDING.replace("keel_hv:", "other:"), PENDING.replace("routed:", "lvs:")])
def test_row_of_another_design_or_check_does_not_count(tmp_path, capsys, pending):
    status, _ = run_with_pending(tmp_path, ["keel_hv_inv_1", "keel_hv_buf_1"], pending, capsys)
    assert status == 1


def test_pending_row_of_a_placed_cell_fails(tmp_path, capsys):
    status, out = run_with_pending(tmp_path, ["keel_hv_inv_1", "keel_hv_buf_1"],
                                   PENDING + "keel_hv:routed:uses/keel_hv_inv_1    made row\n", capsys)
    assert status == 1 and "keel_hv_inv_1 is placed, so its pending row routed:uses/keel_hv_inv_1 must go" in out


def test_pending_row_of_no_library_cell_fails(tmp_path, capsys):
    status, out = run_with_pending(tmp_path, ["keel_hv_inv_1"], PENDING, capsys)
    assert status == 1 and "names no library cell" in out


@pytest.mark.parametrize("pending, message", [("keel_hv:routed:uses/keel_hv_buf_1\n", "is not a key and a reason"),
                                              ("keel_hv:routed:uses/9bad  reason\n", "is not a cell name")])
def test_garbled_pending_list_fails(tmp_path, capsys, pending, message):
    status, out = run_with_pending(tmp_path, ["keel_hv_inv_1", "keel_hv_buf_1"], pending, capsys)
    assert status == 1 and message in out


def test_missing_pending_list_fails(tmp_path, capsys):
    config = tmp_path / "keel_hv.toml"
    config.write_text('[library]\ncells = ["keel_hv_inv_1"]\n')
    assert placed.main([str(CASES / "small.def"), str(config), "--pending", str(tmp_path / "pending")]) == 1
    assert "cannot be read" in capsys.readouterr().err
