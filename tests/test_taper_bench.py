import pathlib
import re
import shutil

import pytest

from keel import stack
from keel.characterise import deck
from keel.characterise.__main__ import corners
from keel.characterise.run import Job, JobError, execute, run_jobs
from keel.circuits import circuit
from keel.taper import bench
from keel.taper.__main__ import plan

ROOT = pathlib.Path(__file__).resolve().parents[1]
INVERTER = ROOT / "tests" / "cases" / "taper" / "keel_hv_inv_1.spice"
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}


# FIGURE LINES
def log(step=5e-13, figures=(1.6e-10, 1.3e-10, 3.7e-10, 3.7e-10, 5e-15, -2e-15), fallen=0.0, risen=3.3,
        probe_risen=3.3, probe_fallen=0.0):
    values = (step, *figures, fallen, risen, probe_risen, probe_fallen)
    return "Note: x\nkeel " + " ".join(str(value) for value in values) + "\n"


# Settle tolerances at 3.3 V: 0.1 fJ over Y's 30 fF bound plus 5 fF, and over the probe's 5 fF plus 5 fF
OUTPUT_V = 0.1e-15 / 3.3 / 35e-15
PROBE_V = 0.1e-15 / 3.3 / 10e-15


def energies(short_circuit, lead=-2e-15):
    return log(figures=(1.6e-10, 1.3e-10, 3.7e-10, 3.7e-10, short_circuit, lead))


def test_figures_are_read_in_their_units():
    figures = bench.parse(log(), "job", 3.3)
    assert figures == pytest.approx({"delay_chain_ns": 0.16, "delay_other_ns": 0.13, "transition_chain_ns": 0.37,
                                     "fall_time_ns": 0.37, "short_circuit_fj": 5.0, "lead_fj": -2.0})


@pytest.mark.parametrize("edge, expected", [("fall", -2.0 + 3.3 * 1.5), ("rise", -2.0 + 3.3 * 0.5)])
def test_stepped_energy_takes_the_edge_terminal_charge_off(edge, expected):
    figures = bench.through(bench.parse(log(), "job", 3.3), edge, {"fall": -1.5e-15, "rise": -0.5e-15}, 3.3)
    assert "lead_fj" not in figures
    assert figures["short_circuit_stepped_fj"] == pytest.approx(expected)
    assert figures["short_circuit_fj"] == pytest.approx(5.0)


def test_energy_just_past_zero():
    assert bench.parse(energies(0.0), "job", 3.3)["short_circuit_fj"] == 0.0
    with pytest.raises(JobError, match="short_circuit_fj is -0.001 fJ, negative"):
        bench.parse(energies(-1e-18), "job", 3.3)


@pytest.mark.parametrize("text, message", [
    ("", "0 result lines"),
    (log() + log(), "2 result lines"),
    (log().replace("3.7e-10 3.7e-10", "3.7e-10"), "garbled"),
    (log().replace("1.6e-10", "nan"), "not finite"),
    (log().replace("1.3e-10", "1.3e-1x"), "not a number"),
    (log(fallen=1.01 * OUTPUT_V), "Y 0.874 mV from its rail at the end of its fall, past the settle tolerance of "
                                  "0.866 mV"),
    (log(fallen=-1.01 * OUTPUT_V), "Y 0.874 mV from its rail at the end of its fall"),
    (log(risen=3.3 - 1.01 * OUTPUT_V), "Y 0.874 mV from its rail at the end of its rise"),
    (log(probe_risen=3.3 - 1.01 * PROBE_V), "the probe's output 3.06 mV from its rail at the end of its rise, past "
                                            "the settle tolerance of 3.03 mV"),
    (log(probe_fallen=1.01 * PROBE_V), "the probe's output 3.06 mV from its rail at the end of its fall"),
    (log().replace(" 3.3 0.0\n", " 3.3\n"), "garbled"),
    (log(figures=(1.6e-10, -1e-12, 3.7e-10, 3.7e-10, 5e-15, 0)), "delay_other_ns is -1e-12 s, not positive"),
    (energies(-5e-15), "short_circuit_fj is -5 fJ, negative"),
    (energies("nan"), "not finite"),
    (energies("5e-1x"), "not a number"),
    (log().replace(" -2e-15", ""), "garbled"),
    (energies(5e-15, "-inf"), "not finite"),
    (log(step=3.71e-11), "transition_chain_ns 370.000 ps spans fewer than 10 steps"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(JobError, match=message):
        bench.parse(text, "job", 3.3)


def test_settled_just_inside_passes():
    assert deck.settle_tolerance(bench.WINDOW_LOAD_PF, 3.3) == pytest.approx(OUTPUT_V)
    assert deck.settle_tolerance(bench.WIRE_F * 1e12, 3.3) == pytest.approx(PROBE_V)
    bench.parse(log(fallen=0.99 * OUTPUT_V, risen=3.3 - 0.99 * OUTPUT_V, probe_risen=3.3 - 0.99 * PROBE_V,
                    probe_fallen=0.99 * PROBE_V, step=3.7e-11), "job", 3.3)


# PROBE INVERTER
def test_probe_brings_out_both_sources():
    text = bench.probe(INVERTER.read_text())
    assert f".subckt {bench.PROBE} A Y VDD VSS SN SP" in text
    devices = [line.split()[1:6] for line in text.splitlines() if line.startswith("X")]
    assert sorted(devices) == [["Y", "A", "SN", "VSS", "sg13_hv_nmos"], ["Y", "A", "SP", "VDD", "sg13_hv_pmos"]]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("A Y VDD VSS", "Y A VDD VSS", 1), "ports"),
    (lambda text: "\n".join(line for line in text.splitlines() if "sg13_hv_pmos" not in line), "one NMOS and one PMOS"),
    (lambda text: text.replace("Y A VSS VSS sg13_hv_nmos", "Y A n9 VSS sg13_hv_nmos"), "does not reach VSS"),
])
def test_bad_load_inverter_fails(edit, message):
    with pytest.raises(JobError, match=message):
        bench.probe(edit(INVERTER.read_text()))


# DECKS
# Windows of 33.3333 ps of ramp plus 1.5 ns plus 90 ns/pF of 30 fF, 4.2333 ns, from 100 ps
@pytest.mark.parametrize("cell, kind, chain, other, time, source, window", [
    ("keel_hv_nand3_1_a085", "nmos", "d_f", "d_r", "fall_time", "VSN", "from=100.0000p to=4333.3333p"),
    ("keel_hv_nor3_1_a085", "pmos", "d_r", "d_f", "rise_time", "VSP", "from=4333.3333p to=8566.6667p"),
])
def test_deck_takes_the_chain_edge(cell, kind, chain, other, time, source, window):
    text = bench.gate_deck(circuit(cell), kind, "cell.spice", "inv.spice", "probe.spice",
                           ["A", "B", "C", "Y", "VDD", "VSS"], TT, "B", 0.02)
    lines = text.splitlines()
    assert (f'echo "keel $step $&{chain} $&{other} $&{time} $&fall_time $&e_sc $&e_lead $&v_f $&v_r $&p_f $&p_r"'
            in lines)
    assert "let lead_n = (i(VSN) + abs(i(VSN))) / 2" in lines and "let lead_p = (i(VSP) + abs(i(VSP))) / 2" in lines
    assert "let smaller = (lead_n + lead_p - abs(lead_n - lead_p)) / 2" in lines
    assert f"meas tran q_sc integ smaller {window}" in lines
    assert "let e_sc = 3.3 * q_sc" in lines
    assert f"meas tran q_lead integ i({source}) {window}" in lines
    assert "let e_lead = 3.3 * q_lead" in lines
    assert "VA n_A 0 dc 3.3" in text or "VA n_A 0 dc 0" in text
    assert "meas tran v_f find v(n_Y) at=4333.3333p" in lines and "meas tran v_r find v(n_Y) at=8566.6667p" in lines
    assert "meas tran p_f find v(load0) at=4333.3333p" in lines and "meas tran p_r find v(load0) at=8566.6667p" in lines


def test_deck_steps_on_both_edges_of_y():
    text = bench.gate_deck(circuit("keel_hv_nand3_1_a085"), "nmos", "cell.spice", "inv.spice", "probe.spice",
                           ["A", "B", "C", "Y", "VDD", "VSS"], TT, "B", 0.02)
    lines = text.splitlines()
    # 20-piece ramps up at 100 ps and down at 4333.3333 ps, each 33.3333 ps long
    assert f"VIN n_B 0 pwl({deck.pulse(0.1, 0.02 / 0.6, 0.1 + 0.02 / 0.6 + 4.2, 3.3)})" in lines
    values = text.split("VIN n_B 0 pwl(")[1].split(")")[0].split()
    corners = len(deck.ramp(0.0, 1.0, 0.0, 1.0))
    assert len(values) == 2 * (1 + 2 * corners)
    assert values[2:6] == ["100.0000p", "0", "101.6667p", "0.165"]
    assert values[2 * (1 + deck.RAMP_PIECES):2 * (2 + deck.RAMP_PIECES)] == ["133.3333p", "3.3"]
    assert values[2 * (1 + corners):2 * (1 + corners) + 4] == ["4333.3333p", "3.3", "4335.0000p", "3.135"]
    control = lines[lines.index(".control"):]
    transient = deck.stepped_transient([("n_Y", False, None), ("n_Y", True, None)], 3.3, 8.5766667)
    start = control.index(transient[0])
    assert control[start - 1] == "option method=gear"
    assert control[start:start + len(transient)] == transient
    assert "meas tran edge0 trig v(n_Y) val=2.64 fall=1 targ v(n_Y) val=0.66 fall=1" in transient
    assert "meas tran edge1 trig v(n_Y) val=0.66 rise=1 targ v(n_Y) val=2.64 rise=1" in transient
    assert "tran $step 8576.6667p 0 $step" in transient


def test_reference_deck_runs_one_fixed_step():
    text = bench.gate_deck(circuit("keel_hv_nand3_1_a085"), "nmos", "cell.spice", "inv.spice", "probe.spice",
                           ["A", "B", "C", "Y", "VDD", "VSS"], TT, "B", 0.02, settle=(1.5, 200.0),
                           fixed_step_ns=0.00025)
    lines = text.splitlines()
    # the old window: 33.3333 ps plus 1.5 ns plus 200 ns/pF of 30 fF
    assert [line for line in lines if line.startswith("tran ")] == ["tran $step 15176.6667p 0 $step"]
    assert "set step = 2.500000e-13" in lines
    assert "option method=gear" not in lines and not any(line.startswith("meas tran edge") for line in lines)
    assert "meas tran q_sc integ smaller from=100.0000p to=7633.3333p" in lines


# EDGE OF THE CHAIN (review R9)
def plain(build, name, pin, slew):
    """Both 50 % delays and the 90 % to 10 % fall and 10 % to 90 % rise of one input position, from a plain
    deck at a fixed 0.5 ps step, in ns."""
    found = circuit(name)
    text = bench.gate_deck(found, stack.chains(name)[0].kind, build / "extracted" / f"{name}.spice",
                           build / "extracted" / "keel_hv_inv_1.spice", build / "taper" / f"{bench.PROBE}.spice",
                           deck.ports((build / "extracted" / f"{name}.spice").read_text(), name), TT, pin, slew)
    head = text[:text.index(".control")]
    vdd = TT["vdd"]
    stop = deck.START_NS + 2 * deck.window_ns(slew, bench.WINDOW_LOAD_PF, *bench.SETTLE) + 0.01
    lines = [head.rstrip("\n"), f".tran 0.5p {stop:.4f}n 0 0.5p",
             f".meas tran fall trig v(n_{pin}) val={vdd / 2:g} rise=1 targ v(n_Y) val={vdd / 2:g} fall=1",
             f".meas tran rise trig v(n_{pin}) val={vdd / 2:g} fall=1 targ v(n_Y) val={vdd / 2:g} rise=1",
             f".meas tran fall_time trig v(n_Y) val={0.9 * vdd:g} fall=1 targ v(n_Y) val={0.1 * vdd:g} fall=1",
             f".meas tran rise_time trig v(n_Y) val={0.1 * vdd:g} rise=1 targ v(n_Y) val={0.9 * vdd:g} rise=1",
             ".end"]
    output = execute(Job(f"plain_{name}", "\n".join(lines) + "\n", "plain"), build / "plain" / name)
    return {key: float(value) * 1e9 for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE)
            if key in ("fall", "rise", "fall_time", "rise_time")}


def on_chain_edge(figures, reference, edge):
    other = "rise" if edge == "fall" else "fall"
    # 2 %: the same circuit at another step; the two edges differ by far more
    assert figures["delay_chain_ns"] == pytest.approx(reference[edge], rel=0.02)
    assert figures["delay_other_ns"] == pytest.approx(reference[other], rel=0.02)
    assert figures["transition_chain_ns"] == pytest.approx(reference[f"{edge}_time"], rel=0.02)
    assert figures["fall_time_ns"] == pytest.approx(reference["fall_time"], rel=0.02)


@pytest.fixture(scope="module")
def variants(extract):
    built = {}
    for name in ("keel_hv_nand3_1_a100", "keel_hv_nor3_1_a100"):
        build = extract(name)
        shutil.copy(INVERTER, build / "extracted" / "keel_hv_inv_1.spice")
        built[name] = build
    return built


@pytest.mark.parametrize("name, edge", [("keel_hv_nand3_1_a100", "fall"), ("keel_hv_nor3_1_a100", "rise")])
def test_figures_are_taken_on_the_chain_edge(variants, monkeypatch, name, edge):
    build = variants[name]
    root = build.parent
    jobs = [job for job in plan(root, {"stack": [name]}, [TT], (0.02,)) if job.kind == "gate" and job.row["pin"] == "A"]
    texts = run_jobs(jobs, build / "runs", 2)
    figures = bench.parse(texts[jobs[0].name], jobs[0].name, TT["vdd"])
    reference = plain(build, name, "A", 0.02)
    assert abs(reference["fall"] / reference["rise"] - 1) > 0.1
    on_chain_edge(figures, reference, edge)

    # The same bench with the chain's edge swapped must fail the comparison.
    monkeypatch.setitem(bench.CHAIN_EDGE, stack.chains(name)[0].kind, "rise" if edge == "fall" else "fall")
    jobs = [job for job in plan(root, {"stack": [name]}, [TT], (0.02,)) if job.kind == "gate" and job.row["pin"] == "A"]
    texts = run_jobs(jobs, build / "swapped", 2)
    with pytest.raises(AssertionError):
        on_chain_edge(bench.parse(texts[jobs[0].name], jobs[0].name, TT["vdd"]), reference, edge)


# SHORT-CIRCUIT ENERGY AT LIGHT LOAD
def test_short_circuit_energy_at_one_inverter_without_wire(variants, monkeypatch):
    """The gate drives the probe inverter alone, with no wire on Y. The probe keeps its own 5 fF, as in the
    stepped run whose terminal charge the stepped figure takes off."""
    name = "keel_hv_nand3_1_a100"
    build = variants[name]
    monkeypatch.setattr(bench, "LOADS", 1)
    jobs = [job for job in plan(build.parent, {"nand3": [name]}, [TT], (0.02,))
            if job.kind == "reference" or job.row["pin"] == "A"]
    reference, gate = jobs
    wire = f"CW n_Y 0 {bench.WIRE_F:g}\n"
    assert wire in gate.deck and "XL1 " not in gate.deck
    gate.deck = gate.deck.replace(wire, "")
    texts = run_jobs(jobs, build / "light", 2)
    charges = bench.parse_reference(texts[reference.name], reference.name)
    figures = bench.through(bench.parse(texts[gate.name], gate.name, TT["vdd"]), "fall", charges, TT["vdd"])

    assert figures["short_circuit_fj"] > 0
    # The stepped figure's defect: at this load the lead's charge falls below the stepped run's terminal charge.
    assert figures["short_circuit_stepped_fj"] < 0


def test_variant_without_netlist_fails(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(INVERTER, tmp_path / "build" / "extracted" / "keel_hv_inv_1.spice")
    with pytest.raises(JobError, match="keel_hv_nand3_1_a090: no extracted netlist"):
        plan(tmp_path, {"nand3": ["keel_hv_nand3_1_a090"]}, [TT], (0.02,))


def test_missing_load_inverter_fails(tmp_path):
    with pytest.raises(JobError, match="keel_hv_inv_1.spice: no extracted load inverter"):
        plan(tmp_path, {"nand3": ["keel_hv_nand3_1_a090"]}, [TT], (0.02,))
