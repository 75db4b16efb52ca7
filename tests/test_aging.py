import numpy as np
import pytest

from halbit import aging, kit, spice
from halbit.waveform import read_values

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SIZE = "l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38"


def test_delvto_path_and_sign_convention():
    assert aging.delvto_path("xpop.xcell17.xpullup_q", PFET) == \
        "@m.xpop.xcell17.xpullup_q.msky130_fd_pr__pfet_01v8[delvto]"
    assert aging.delvto_change(PFET, 0.02) == -0.02
    assert aging.delvto_change(NFET, 0.02) == 0.02
    with pytest.raises(ValueError):
        aging.delvto_change("sky130_fd_pr__res_high_po", 0.02)


def test_step_commands_shift_each_pullup_by_the_state():
    cell = aging.AgingCell(q="v(q0)", qb="v(qb0)", pullup_q="@a[delvto]", pullup_qb="@b[delvto]", model=PFET)
    lines = aging.step_commands([cell], step=0.02)
    assert "alter @a[delvto] = halbit_value + (-0.02)*halbit_state" in lines
    assert "alter @b[delvto] = halbit_value + (0.02)*halbit_state" in lines
    assert lines[-1] == f"altermod {aging.RETEMPER_MODEL} rsh = 1"
    assert not any(line.startswith("reset") for line in lines)


@pytest.mark.parametrize("model", [NFET, PFET])
def test_higher_threshold_lowers_drain_current(model, tmp_path):
    nodes = "d g 0 0" if model == NFET else "d g vdd vdd"
    deck = "\n".join([
        f"delvto sign of {model}", kit.kit_header("tt").rstrip(),
        "vdd vdd 0 1.8", "vg g 0 0.9", "vd d 0 {}".format(1.8 if model == NFET else 0),
        f"x1 {nodes} {model} {SIZE}",
        ".control", "set num_threads=1",
        f"let base = {aging.delvto_path('x1', model)}",
        "op", "let id0 = abs(i(vd))", 'echo "base $&id0" > id.txt',
        f"alter {aging.delvto_path('x1', model)} = base + {aging.delvto_change(model, 0.03)}",
        "op", "let id_up = abs(i(vd))", 'echo "up $&id_up" >> id.txt',
        f"alter {aging.delvto_path('x1', model)} = base + {aging.delvto_change(model, -0.03)}",
        "op", "let id_down = abs(i(vd))", 'echo "down $&id_down" >> id.txt',
        ".endc", ".end"]) + "\n"
    spice.ngspice(deck, tmp_path, "sign")
    current = {words[0]: value for words, value in read_values(tmp_path / "id.txt", 2)}
    assert current["up"] < 0.9 * current["base"]
    assert current["down"] > 1.1 * current["base"]


def test_step_keeps_the_drawn_mismatch_and_acts_in_the_resumed_transient(tmp_path):
    # cell a holds q high and cell b q low, each pull-up at a fixed bias with its own draw
    devices = {"a_q": ("qa", "qba", 1), "a_qb": ("qa", "qba", -1), "b_q": ("qb_", "qbb", 1), "b_qb": ("qb_", "qbb", -1)}
    lines = ["two mismatched pull-up pairs", kit.kit_header("tt", mismatch=True, seed=7).rstrip(),
             aging.retemper_netlist().rstrip(), "vdd vdd 0 1.8", "vg g 0 0.9",
             "vqa qa 0 1.8", "vqba qba 0 0", "vqb_ qb_ 0 0", "vqbb qbb 0 1.8"]
    for name in devices:
        lines.append(f"vd_{name} d_{name} 0 0")
        lines.append(f"x{name} d_{name} g vdd vdd {PFET} {SIZE}")
    paths = {name: aging.delvto_path(f"x{name}", PFET) for name in devices}
    cells = [aging.AgingCell(q="v(qa)", qb="v(qba)", pullup_q=paths["a_q"], pullup_qb=paths["a_qb"], model=PFET),
             aging.AgingCell(q="v(qb_)", qb="v(qbb)", pullup_q=paths["b_q"], pullup_qb=paths["b_qb"], model=PFET)]
    control = ["set num_threads=1", "stop when time > 1e-6", "tran 10n 2e-6"]
    control += aging.readback_commands(paths, "draws.txt", "before")
    control += [f"let before_{name} = abs(i(vd_{name})[length(time)-1])" for name in devices]
    control += aging.step_commands(cells)
    control += aging.readback_commands(paths, "draws.txt", "after")
    control += ["delete all", "resume"]
    control += [f"let after_{name} = abs(i(vd_{name})[length(time)-1])" for name in devices]
    for name in devices:
        control += [f'echo "before {name} $&before_{name}" >> currents.txt',
                    f'echo "after {name} $&after_{name}" >> currents.txt']
    deck = "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"
    spice.ngspice(deck, tmp_path, "aging")

    draws = {(words[0], words[1]): value for words, value in read_values(tmp_path / "draws.txt", 3)}
    currents = {(words[0], words[1]): value for words, value in read_values(tmp_path / "currents.txt", 3)}
    before = np.array([draws[("before", name)] for name in devices])
    assert np.all(np.abs(before) > 1e-4) and len(set(np.round(before, 6))) == 4
    expected = {"a_q": -0.02, "a_qb": 0.02, "b_q": 0.02, "b_qb": -0.02}
    for name, change in expected.items():
        assert draws[("after", name)] - draws[("before", name)] == pytest.approx(change, abs=1e-6)
        # a higher |VTH| (delvto down) must lower the current in the resumed run
        ratio = currents[("after", name)] / currents[("before", name)]
        assert (ratio < 0.9) if change < 0 else (ratio > 1.1), f"{name}: current ratio {ratio:.3f}"


@pytest.mark.parametrize("model", [NFET, PFET])
def test_drawn_sigma_matches_the_kit_expression(model, tmp_path):
    count = 200
    header = kit.kit_header("tt", mismatch=True, seed=11)
    lines = [f"mismatch of {count} devices", header.rstrip(), "vg g 0 0"]
    lines += [f"x{i} g g 0 0 {model} {SIZE}" for i in range(count)]
    paths = {str(i): aging.delvto_path(f"x{i}", model) for i in range(count)}
    control = ["set num_threads=1", "op"] + aging.readback_commands(paths, "draws.txt", "draw")
    spice.ngspice("\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n", tmp_path, "sigma")
    draws = np.array([value for _, value in read_values(tmp_path / "draws.txt", 3)])
    sigma = kit.mismatch_sigma(header, model, 0.15, 0.42)
    sampling = sigma / np.sqrt(2 * (count - 1))
    assert abs(draws.std(ddof=1) - sigma) < 3 * sampling
    assert abs(draws.mean()) < 3 * sigma / np.sqrt(count)


@pytest.mark.parametrize("at, state", [(1e-6, 1), (None, -1)])
def test_step_takes_the_state_at_the_given_time(at, state, tmp_path):
    # the cell holds q high until 1.5 us and q low after, and the run stops at 2 us
    lines = ["state at a past time", kit.kit_header("tt").rstrip(), aging.retemper_netlist().rstrip(),
             "vdd vdd 0 1.8", "vq q 0 pwl(0 1.8 1.5u 1.8 1.6u 0)", "vqb qb 0 pwl(0 0 1.5u 0 1.6u 1.8)",
             f"xq dq qb vdd vdd {PFET} {SIZE}", f"xqb dqb q vdd vdd {PFET} {SIZE}", "vdq dq 0 0", "vdqb dqb 0 0"]
    paths = {"q": aging.delvto_path("xq", PFET), "qb": aging.delvto_path("xqb", PFET)}
    cell = aging.AgingCell(q="v(q)", qb="v(qb)", pullup_q=paths["q"], pullup_qb=paths["qb"], model=PFET)
    control = ["set num_threads=1", "stop when time > 2e-6", "tran 10n 3e-6"]
    control += aging.readback_commands(paths, "draws.txt", "before")
    control += aging.step_commands([cell], at=at)
    control += aging.readback_commands(paths, "draws.txt", "after")
    spice.ngspice("\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n", tmp_path, "state")
    draws = {(words[0], words[1]): value for words, value in read_values(tmp_path / "draws.txt", 3)}
    # a cell in state 1 raises the |VTH| of the q-side pull-up, which lowers its delvto
    assert draws[("after", "q")] - draws[("before", "q")] == pytest.approx(-0.02 * state, abs=1e-9)
    assert draws[("after", "qb")] - draws[("before", "qb")] == pytest.approx(0.02 * state, abs=1e-9)
