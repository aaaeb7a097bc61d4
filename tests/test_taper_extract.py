import re
import shutil
import subprocess

import pytest

from keel import netlist, stack
from keel.check_taper import measure

DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) \S+ (sg13_hv_[np]mos) .*\bw=([0-9.]+)u\b")
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


def extracted_widths(folder, cell):
    """Gate net to width in um of every device in the netlist that signoff extract writes."""
    found = {}
    for line in (folder / "build" / "extracted" / f"{cell}.spice").read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            _, gate, _, model, width = match.groups()
            found.setdefault((model, gate), []).append(float(width))
    return found


@pytest.mark.parametrize("chain", stack.CHAINS, ids=lambda chain: chain.name)
def test_layout_widths_equal_the_extracted_widths(tmp_path, chain):
    """The widths that the geometry check reads agree with the w= of Magic's extraction of the same layout."""
    from keel.cells import draw

    assert shutil.which("signoff"), "signoff is not on PATH, so the second measurement cannot run"
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    component = draw(chain.cell)
    component.write_gds(tmp_path / "build" / "gds" / f"{chain.cell}.gds", with_metadata=False)
    component.delete()
    netlist.write(tmp_path / "cells", [chain.cell])
    (tmp_path / "signoff" / "extract.toml").write_text(
        'kind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\n'
        f'cells = ["{chain.cell}"]\nlayout = "build/gds/{{cell}}.gds"\nschematic = "cells/{{cell}}.spice"\n')

    run = subprocess.run(["signoff", "extract", "signoff/extract.toml", chain.cell], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr

    extracted = extracted_widths(tmp_path, chain.cell)
    drawn = measure(tmp_path / "build" / "gds" / f"{chain.cell}.gds", chain)
    by_gate = [extracted.get((MODELS[chain.kind], gate)) for gate in chain.gates()]
    assert by_gate == [[width] for width in drawn]


def test_extracted_widths_read_every_device(tmp_path):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    (folder / "keel_test.spice").write_text(
        "* keel_test, extracted by Magic\n.subckt keel_test A B Y VDD VSS\n"
        "X0 n0 B VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1.2u l=0.45u pre_layout=0\n"
        "X1 Y A n0 VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1.02u l=0.45u pre_layout=0\n"
        "X2 Y A VDD VDD sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.8u l=0.4u pre_layout=0\n"
        "Cw0 A B 4.9e-16\n.ends\n")
    assert extracted_widths(tmp_path, "keel_test") == {
        ("sg13_hv_nmos", "B"): [1.2], ("sg13_hv_nmos", "A"): [1.02], ("sg13_hv_pmos", "A"): [1.8]}


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted_widths(tmp_path, "keel_test")
