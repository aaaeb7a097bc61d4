import pathlib
import subprocess
import sys

import pytest

from keel import function

ROOT = pathlib.Path(__file__).resolve().parents[1]
VIEW_WRITERS = ("keel.verilog", "keel.liberty", "keel.lef", "keel.netlist")


@pytest.mark.parametrize("text, tree", [
    ("!(A & B & C)", ("!", [("&", ["A", "B", "C"])])),
    ("A | B & C", ("|", ["A", ("&", ["B", "C"])])),
    ("(A | B) & !C", ("&", [("|", ["A", "B"]), ("!", ["C"])])),
    ("A ^ B & C", ("&", [("^", ["A", "B"]), "C"])),
])
def test_parse(text, tree):
    assert function.Parser(text, {"A", "B", "C"}).parse() == tree


@pytest.mark.parametrize("text, said", [
    ("", "empty"),
    ("A & ", "ends early"),
    ("(A & B", "unbalanced"),
    ("A B", "no operator after A"),
    ("A & D", "D is not an input"),
    ("A + B", "cannot translate"),
])
def test_refused(text, said):
    with pytest.raises(ValueError, match=said):
        function.Parser(text, {"A", "B", "C"}).parse()


def test_support_in_input_order():
    assert function.support("!(C | A)", ("A", "B", "C")) == ["A", "C"]
    assert function.support("1", ("A",)) == []


def test_characteriser_imports_no_view_writer():
    loaded = subprocess.run([sys.executable, "-c", "import sys, keel.characterise.logic; "
                             f"print(sorted(name for name in sys.modules if name in {VIEW_WRITERS!r}))"],
                            capture_output=True, text=True, cwd=ROOT, check=True).stdout.strip()
    assert loaded == "[]"
