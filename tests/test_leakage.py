import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import postrun
from wolcellkit import devices
from wolcellkit.measure.leakage import current_sum, worse
from wolcellkit.measure.read import BenchError, LostValue

VDD = 1.2
DECK = Path("benches/leakage.sp")
POST = Path("benches/post/leakage.py")
STUDY = Path("studies/leakage/offsum.py")

# post.log and lone_op.dat of the bench and the study at tt and tt_hot, written by tests/cases/leakage/make_fixture.py
RUN = Path("tests/cases/leakage")


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load(POST, "leakage_post")
offsum = load(STUDY, "leakage_offsum")


def write_table(path: Path, values: dict[str, float], scale: str = "vdd8q1") -> Path:
    names = [scale] + list(values)
    row = " ".join(f"{value:.10e}" for value in [VDD] + list(values.values()))
    path.write_text(" ".join(names) + "\n" + row + "\n")
    return path


# share of each cell's leakage by line held at vdd
SHARES = {"8": {"dd": 0.60, "w": 0.20, "blb": 0.15, "bl": 0.05}, "6": {"dd": 0.80, "blb": 0.15, "bl": 0.05}}


def cell_point(leak8=(40e-12, 30e-12), leak6=(31e-12, 31e-12), levels=None) -> dict[str, float]:
    """Branch currents that draw each stored value's leakage from the lines at vdd, in the shares of
    SHARES. The lines at 0 V carry nothing."""
    point = {"v(vdd8q1)": VDD}
    for prefix, leaks in (("8", leak8), ("6", leak6)):
        for value, leak in zip((1, 0), leaks):
            for line, share in SHARES[prefix].items():
                point[f"v{line}{prefix}q{value}#branch"] = -share * leak
            point[f"v(x{prefix}q{value}.q)"] = VDD if value else 0.0
            point[f"v(x{prefix}q{value}.qb)"] = 0.0 if value else VDD
    for name in post.LOW_NAMES + post.INNER_NAMES:
        point[name] = 0.0
    point.update(levels or {})
    return point


def run_post(folder: Path, point=None) -> subprocess.CompletedProcess:
    write_table(folder / "leakage_op.dat", cell_point() if point is None else point)
    return postrun.run("leakage", folder)


printed = postrun.printed


def wrdata_names(name: str) -> set[str]:
    block = re.search(rf"wrdata {re.escape(name)}(.*?)\n(?!\+)", DECK.read_text().lower(), re.S)[1]
    return set(block.replace("+", " ").split())


# limit, sign and the worse value

@pytest.mark.parametrize("ileak_na", [0.99, 1.01])
def test_hold_leakage_just_past_the_limit(tmp_path, ileak_na):
    done = run_post(tmp_path, cell_point(leak8=(ileak_na * 1e-9, 0.5e-9)))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["ileak_na"] == pytest.approx(ileak_na)
    assert (figures["ileak_na"] <= 1) == (ileak_na < 1)


@pytest.mark.parametrize("leak8, value", [((40e-12, 30e-12), 1), ((30e-12, 40e-12), 0)])
def test_worse_stored_value_in_both_orders(tmp_path, leak8, value):
    done = run_post(tmp_path, cell_point(leak8=leak8))
    figures = printed(done)
    assert figures["ileak_na"] == pytest.approx(0.04)
    assert figures["ileak_q1_na"] == pytest.approx(leak8[0] * 1e9)
    assert figures["ileak_q0_na"] == pytest.approx(leak8[1] * 1e9)
    assert f"sram8t leaks more storing {value}" in done.stdout


# W at vdd feeds N5's gate, so its current is drawn from vdd like the supply's

def test_w_drawing_2_na_fails_the_row(tmp_path):
    point = cell_point()
    point["vw8q1#branch"] = -2e-9
    figures = printed(run_post(tmp_path, point))
    assert figures["ileak_q1_na"] == pytest.approx(2 + 0.80 * 0.040)
    assert figures["ileak_na"] == pytest.approx(2.032) and figures["ileak_na"] > 1


@pytest.mark.parametrize("w_pa, value", [((22.0, 0.0), 1), ((0.0, 22.0), 0)])
def test_worse_stored_value_follows_w_in_both_orders(tmp_path, w_pa, value):
    point = cell_point(leak8=(30e-12, 30e-12))
    for stored, extra in zip((1, 0), w_pa):
        point[f"vw8q{stored}#branch"] -= extra * 1e-12
    done = run_post(tmp_path, point)
    figures = printed(done)
    assert figures[f"ileak_q{value}_na"] == pytest.approx(0.052)
    assert figures[f"ileak_q{1 - value}_na"] == pytest.approx(0.030)
    assert figures["ileak_na"] == pytest.approx(0.052)
    assert f"sram8t leaks more storing {value}" in done.stdout
    assert f"sram8t storing {value}, W {0.20 * 30 + 22:.2f} pA of it" in done.stdout


def test_lines_at_0_v_are_printed_but_not_added(tmp_path):
    levels = {name: -5e-12 for name in post.LOW_NAMES}
    done = run_post(tmp_path, cell_point(levels=levels))
    figures = printed(done)
    assert figures["ileak_q1_na"] == pytest.approx(0.040) and figures["ileak_q0_na"] == pytest.approx(0.030)
    assert "drawn from the lines at 0 V: WB 5.00 pA, WL 5.00 pA, R 5.00 pA" in done.stdout


def test_6t_adds_its_supply_and_bitlines_only():
    assert post.supplies("6", 1, post.CELLS[1][3]) == ("vdd6q1#branch", "vbl6q1#branch", "vblb6q1#branch")
    assert post.supplies("8", 0, post.CELLS[0][3]) == ("vdd8q0#branch", "vbl8q0#branch", "vblb8q0#branch",
                                                       "vw8q0#branch")


@pytest.mark.parametrize("values, key", [({1: 2.0, 0: 1.0}, 1), ({1: 1.0, 0: 2.0}, 0)])
def test_worse_picks_the_larger_in_both_orders(values, key):
    assert worse(values) == (key, 2.0)


def test_worse_of_nothing_is_refused():
    with pytest.raises(BenchError, match="no stored value"):
        worse({})


def test_6t_figures_beside(tmp_path):
    figures = printed(run_post(tmp_path, cell_point(leak6=(31e-12, 33e-12))))
    assert figures["ileak6t_q1_na"] == pytest.approx(0.031)
    assert figures["ileak6t_na"] == pytest.approx(0.033)


def test_current_drawn_from_every_source_adds_up():
    point = {"vdd#branch": -30e-12, "vbl#branch": -5e-12, "vblb#branch": 1e-12}
    assert current_sum(point, tuple(point)) == pytest.approx(34e-12)


def test_deck_writes_what_the_post_script_reads():
    read = post.OP_NAMES + post.LOW_NAMES + post.INNER_NAMES
    assert {name.lower() for name in read} <= wrdata_names("leakage_op.dat")


def test_every_line_at_vdd_in_the_deck_is_counted():
    held: dict[tuple[str, str], set[str]] = {}
    for line, prefix, value, level in re.findall(r"^V(\w+?)([86])q([01]) \S+ 0 (\S+)$", DECK.read_text(), re.M):
        held.setdefault((prefix, level), set()).add(line.lower())
    for _, _, prefix, lines in post.CELLS:
        assert held[(prefix, "{vdd}")] == set(lines)
    assert held[("8", "0")] == set(post.LOW_LINES)
    assert {"vdd" if line == "dd" else line for line in post.CELLS[0][3]} == set(offsum.HIGH)


def test_deck_writes_every_net_of_the_8t_that_the_study_reads():
    nets = {net.lower() for _, _, drain, gate, source in devices.SRAM8T_DEVICES for net in (drain, gate, source)}
    nets |= {"vdd", "vss"}
    ports = {port.lower() for port in devices.SRAM8T_PORTS}
    wanted = {f"v({net}8q{value})" if net in ports else f"v(x8q{value}.{net})"
              for value in (1, 0) for net in nets - {"vss"}}
    assert wanted == wrdata_names("leakage_bias.dat")
    for value in (1, 0):
        assert re.search(rf"^x8q{value} .* 0 sram8t$", DECK.read_text(), re.M)


# lost value

def test_cell_that_lost_its_value_prints_no_leakage(tmp_path):
    done = run_post(tmp_path, cell_point(levels={"v(x8q0.q)": 1.1, "v(x8q0.qb)": 0.1}))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert "ileak_na" not in figures and "ileak_q0_na" not in figures
    assert "sram8t lost its stored 0" in done.stdout and "ileak_na is not printed" in done.stdout
    assert figures["ileak_q1_na"] == pytest.approx(0.04)
    assert figures["ileak6t_na"] == pytest.approx(0.031)


# data files

def test_post_without_its_file(tmp_path):
    environment = os.environ | {"PYTHONPATH": "src", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
    assert done.returncode == 1 and f"no data file {tmp_path / 'leakage_op.dat'}" in done.stderr
    assert "Traceback" not in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("name", ["vw8q1#branch", "vw8q0#branch"])
def test_post_without_a_w_column(tmp_path, name):
    point = cell_point()
    del point[name]
    done = run_post(tmp_path, point)
    assert done.returncode == 1 and done.stderr.startswith("leakage: ") and f"0 columns named {name}" in done.stderr
    assert "Traceback" not in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("text", ["", " vdd8q1 v(vdd8q1)\n 1.2 1.2\n", " vdd8q1 v(vdd8q1)\n 1.2 ***\n",
                                  "\x00\xff not a table"], ids=["empty", "short", "stars", "binary"])
def test_post_with_a_garbled_operating_point(tmp_path, text):
    run_post(tmp_path)
    (tmp_path / "leakage_op.dat").write_text(text, encoding="latin-1")
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": "src", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and done.stderr.startswith("leakage: ") and "Traceback" not in done.stderr
    assert " = " not in done.stdout


# lone devices of a hand-made two-device cell: an inverter from q to qb, drain and source of N1 swapped
# as extraction may write them

PAIR_TABLE = (("P1", "pmos", "qb", "q", "VDD"), ("N1", "nmos", "qb", "q", "VSS"))
PAIR_PORTS = ("VDD", "VSS")
PAIR = """* hand-made
.subckt pair VDD VSS
X0 qb q VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p
+ ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 VSS q qb VSS sg13_lv_nmos ad=0.1445p pd=1.24u as=80f ps=0.88u w=0.5u l=0.13u pre_layout=0
C0 q qb 1e-16
.ends pair
.subckt other A B
X0 A B A B sg13_lv_nmos w=1u l=0.13u
.ends other
"""
HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
.include cells.spice
Vdd8q1 vdd8q1 0 {vdd}
"""


def pair_folder(folder: Path, cells: str = PAIR, run_deck: str = HEADER, bias=None) -> Path:
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(run_deck)
    levels = {"v(vdd8q1)": VDD, "v(x8q1.q)": 1.1999995, "v(x8q1.qb)": 5e-8,
              "v(vdd8q0)": VDD, "v(x8q0.q)": 2e-8, "v(x8q0.qb)": 1.1999997}
    write_table(folder / "leakage_bias.dat", levels if bias is None else bias)
    return folder


def prepare_pair(folder: Path) -> str:
    return offsum.prepare(folder, "pair", PAIR_TABLE, PAIR_PORTS)


def test_pair_becomes_lone_devices_at_the_bench_bias(tmp_path):
    deck = prepare_pair(pair_folder(tmp_path))
    lines = deck.splitlines()
    assert lines[0].startswith("* offsum: ") and lines[1] == ".lib /kit/models/cornerMOSlv.lib mos_tt"
    assert ".temp 27" in lines and ".include cells.spice" not in lines and "Vdd8q1 vdd8q1 0 {vdd}" not in lines
    assert ("x1_n1 n1_n1_d_vss n1_n1_g_q n1_n1_s_qb n1_n1_b_vss sg13_lv_nmos "
            "ad=0.1445p pd=1.24u as=80f ps=0.88u w=0.5u l=0.13u pre_layout=0") in lines
    assert ("x0_p1 n0_p1_d_qb n0_p1_g_q n0_p1_s_vdd n0_p1_b_vdd sg13_lv_pmos "
            "ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0") in lines
    assert "vn1_n1_g_q n1_n1_g_q 0 1.1999995" in lines and "vn0_p1_d_qb n0_p1_d_qb 0 1.1999997" in lines
    assert "vn1_p1_s_vdd n1_p1_s_vdd 0 1.2" in lines and "vn0_n1_d_vss n0_n1_d_vss 0 0.0" in lines
    assert sum(line.startswith("vn") for line in lines) == 16
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "let ids0_p1 = @n.x0_p1.nsg13_lv_pmos[ids]" in lines
    written = set(re.search(r"^wrdata lone_op\.dat (.*?)\n(?!\+)", deck, re.M | re.S)[1].replace("+", " ").split())
    assert len(written) == 2 * 2 * (4 * 2 + 1) and "vn1_n1_s_qb#branch" in written and "v(n0_p1_b_vdd)" in written


def lone_point(stored1: dict, stored0: dict) -> dict[str, float]:
    """Lone-device columns from (net, volts, amperes into the terminal) by device and terminal, and the
    channel current by device."""
    point = {}
    for value, devices_found in ((1, stored1), (0, stored0)):
        for device, (terminals, channel) in devices_found.items():
            for terminal, (net, volts, into) in terminals.items():
                key = f"n{value}_{device}_{terminal}_{net}"
                point[f"v({key})"] = volts
                point[f"v{key}#branch"] = -into
            point[f"ids{value}_{device}"] = channel
    return point


# stored 1: p1 off, drawing 5.5 pA from vdd (source and well); qb is left 0.1 pA short
# stored 0: n1 off with 7 pA through its channel; p1 on, drawing 8 pA
PAIR_CURRENTS = lone_point(
    {"p1": ({"d": ("qb", 5e-8, -5.7e-12), "g": ("q", 1.1999995, 0.2e-12), "s": ("vdd", VDD, 5.0e-12),
             "b": ("vdd", VDD, 0.5e-12)}, -5.0e-12),
     "n1": ({"d": ("vss", 0.0, -5.4e-12), "g": ("q", 1.1999995, -0.2e-12), "s": ("qb", 5e-8, 5.6e-12),
             "b": ("vss", 0.0, 0.0)}, 1e-15)},
    {"p1": ({"d": ("qb", 1.1999997, -7.9e-12), "g": ("q", 2e-8, -0.1e-12), "s": ("vdd", VDD, 7.6e-12),
             "b": ("vdd", VDD, 0.4e-12)}, -7.6e-12),
     "n1": ({"d": ("vss", 0.0, -7.2e-12), "g": ("q", 2e-8, 0.1e-12), "s": ("qb", 1.1999997, 7.1e-12),
             "b": ("vss", 0.0, 0.0)}, -7.0e-12)})


@pytest.mark.parametrize("value, off, offsum_pa, fullsum_pa, residual_pa",
                         [(1, ("p1",), 5.0, 5.5, 0.1), (0, ("n1",), 7.0, 8.0, 0.8)])
def test_pair_sums(tmp_path, value, off, offsum_pa, fullsum_pa, residual_pa):
    lones = offsum.read_lone(write_table(tmp_path / "lone_op.dat", PAIR_CURRENTS, scale="n1_p1_d_qb"))
    found = offsum.sums(lones, value, PAIR_TABLE, PAIR_PORTS)
    assert found.off == off
    assert found.offsum == pytest.approx(offsum_pa * 1e-12)
    assert found.fullsum == pytest.approx(fullsum_pa * 1e-12)
    assert found.residual == pytest.approx(residual_pa * 1e-12)


def test_pair_full_sum_counts_a_gate_on_w(tmp_path):
    point = {name.replace("n1_p1_g_q", "n1_p1_g_w"): amount for name, amount in PAIR_CURRENTS.items()}
    point["v(n1_p1_g_w)"] = VDD
    lones = offsum.read_lone(write_table(tmp_path / "lone_op.dat", point, scale="n1_p1_d_qb"))
    found = offsum.sums(lones, 1, PAIR_TABLE, PAIR_PORTS + ("W",))
    assert found.off == ("p1",)
    assert found.fullsum == pytest.approx(5.7e-12)


def test_lone_run_without_a_terminal_on_w_is_refused(tmp_path):
    lones = offsum.read_lone(write_table(tmp_path / "lone_op.dat", PAIR_CURRENTS, scale="n1_p1_d_qb"))
    with pytest.raises(BenchError, match="no lone device storing 1 has a terminal on w"):
        offsum.sums(lones, 1, PAIR_TABLE, PAIR_PORTS + ("W",))


@pytest.mark.parametrize("gate, off", [(VDD - 0.049, ("p1",)), (VDD - 0.051, ())])
def test_off_device_gate_just_inside_and_outside_its_slack(tmp_path, gate, off):
    point = dict(PAIR_CURRENTS) | {"v(n1_p1_g_q)": gate}
    lones = offsum.read_lone(write_table(tmp_path / "lone_op.dat", point))
    assert offsum.sums(lones, 1, PAIR_TABLE, PAIR_PORTS).off == off


def test_lone_device_with_a_terminal_missing_is_refused(tmp_path):
    point = {name: amount for name, amount in PAIR_CURRENTS.items() if name != "vn0_n1_b_vss#branch"}
    with pytest.raises(BenchError, match="n1 storing 0 lacks the into of terminal b"):
        offsum.read_lone(write_table(tmp_path / "lone_op.dat", point))


def test_lone_device_without_its_channel_current_is_refused(tmp_path):
    point = {name: amount for name, amount in PAIR_CURRENTS.items() if name != "ids1_p1"}
    with pytest.raises(BenchError, match="p1 storing 1 lacks its channel current"):
        offsum.read_lone(write_table(tmp_path / "lone_op.dat", point))


def test_lone_run_short_of_a_device_of_the_table_is_refused(tmp_path):
    point = {name: amount for name, amount in PAIR_CURRENTS.items() if "0_n1_" not in name and name != "ids0_n1"}
    lones = offsum.read_lone(write_table(tmp_path / "lone_op.dat", point))
    with pytest.raises(BenchError, match="storing 0 are \\['p1'\\], not those of the table"):
        offsum.sums(lones, 0, PAIR_TABLE, PAIR_PORTS)


@pytest.mark.parametrize("text, message", [
    (None, "no file"),
    ("", "no header line"),
    (" n1_p1_d_qb other\n 1.2 3.0\n", "holds no lone device"),
    (" n1_p1_d_qb ids1_p1\n 1.2 ***\n", "cannot be read as a table of numbers"),
    ("\x00\xff not a table", "not a text file"),
], ids=["missing", "empty", "no_lone_columns", "stars", "binary"])
def test_garbled_lone_run_is_refused(tmp_path, text, message):
    path = tmp_path / "lone_op.dat"
    if text is not None:
        path.write_text(text, encoding="latin-1")
    with pytest.raises(BenchError, match=message):
        offsum.read_lone(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "no file"),
    (lambda text: text.replace(".subckt pair", ".subckt pear"), "no subcircuit pair"),
    (lambda text: text.replace(".ends pair\n", ""), "has no .ends"),
    (lambda text: text.replace("X1 VSS q qb VSS", "X1 VSS q qb"), "not a four-terminal device line"),
    (lambda text: text.replace("C0 q qb 1e-16", "R0 q qb 1k"), "neither a kit device nor a capacitor"),
    (lambda text: text.replace("X1 VSS q qb VSS sg13_lv_nmos", "X1 VSS q qb VSS sg13_hv_nmos"),
     "0 extracted devices fit N1"),
    (lambda text: text.replace("C0 q qb 1e-16", "X2 qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u"),
     "2 extracted devices fit N1"),
    (lambda text: text.replace("C0 q qb 1e-16", "X2 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u"),
     "extracted X2 fit no device"),
    (lambda text: "\x00\xff", "not a text file"),
], ids=["missing", "other_cell", "no_ends", "three_nets", "resistor", "model", "twice", "extra", "binary"])
def test_garbled_cells_spice_is_refused(tmp_path, change, message):
    folder = pair_folder(tmp_path)
    changed = change(PAIR)
    if changed is None:
        (folder / "cells.spice").unlink()
    else:
        (folder / "cells.spice").write_text(changed, encoding="latin-1")
    with pytest.raises(BenchError, match=message):
        prepare_pair(folder)


@pytest.mark.parametrize("run_deck, message", [
    (None, "no file"),
    (HEADER.replace(".include cells.spice\n", ""), "no line .include cells.spice"),
    (HEADER.replace(".lib /kit/models/cornerMOSlv.lib mos_tt\n", ""), "names no model library"),
    (HEADER.replace("mos_tt", "mos_tt_mismatch"), "mismatch sample"),
], ids=["missing", "no_cells", "no_models", "mismatch"])
def test_run_deck_without_a_usable_header_is_refused(tmp_path, run_deck, message):
    folder = pair_folder(tmp_path, run_deck=run_deck or HEADER)
    if run_deck is None:
        (folder / "run.sp").unlink()
    with pytest.raises(BenchError, match=message):
        prepare_pair(folder)


def test_bias_without_a_net_of_the_cell_is_refused(tmp_path):
    folder = pair_folder(tmp_path, bias={"v(vdd8q1)": VDD, "v(x8q1.q)": VDD, "v(vdd8q0)": VDD, "v(x8q0.q)": 0.0,
                                         "v(x8q0.qb)": VDD})
    with pytest.raises(BenchError, match="0 columns named v\\(x8q1.qb\\)"):
        prepare_pair(folder)


def test_bias_without_a_file_is_refused(tmp_path):
    folder = pair_folder(tmp_path)
    (folder / "leakage_bias.dat").unlink()
    with pytest.raises(BenchError, match="no data file"):
        prepare_pair(folder)


def test_bias_of_a_cell_that_lost_its_value_is_refused(tmp_path):
    folder = pair_folder(tmp_path, bias={"v(vdd8q1)": VDD, "v(x8q1.q)": 0.3, "v(x8q1.qb)": 0.9,
                                         "v(vdd8q0)": VDD, "v(x8q0.q)": 0.0, "v(x8q0.qb)": VDD})
    with pytest.raises(LostValue, match="lost its stored 1"):
        prepare_pair(folder)


@pytest.mark.parametrize("text, message", [(None, "no file"), ("ileak_q0_na = 0.03\n", "prints no ileak_q1_na"),
                                           ("ileak_q1_na = 0.04?\n", "is not a number"),
                                           ("ileak_q1_na = nan\n", "is not a number"),
                                           ("ileak_q1_na = 0.04\nileak_q1_na = 0.05\n", "twice")],
                         ids=["missing", "no_figure", "garbled", "nan", "twice"])
def test_bench_figure_that_cannot_be_read_is_refused(tmp_path, text, message):
    path = tmp_path / "post.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        offsum.cell_leakage(path, 1)


# both sums against the cell, on the runs

def agreement(corner: str, value: int) -> tuple[float, float]:
    """Off-current sum and full sum over the cell's own hold leakage, less 1."""
    found = offsum.sums(offsum.read_lone(RUN / corner / "lone_op.dat"), value)
    cell = offsum.cell_leakage(RUN / corner / "post.log", value)
    return found.offsum / cell - 1, found.fullsum / cell - 1


@pytest.mark.parametrize("value, off", [(1, ("n2", "n4", "p1")), (0, ("n1", "n3", "p2"))])
def test_off_devices_of_each_stored_value_at_tt(value, off):
    assert offsum.sums(offsum.read_lone(RUN / "tt" / "lone_op.dat"), value).off == off


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="at tt, 27 C the off devices carry 27 % (stored 1) and "
                   "64 % (stored 0) of the hold leakage; the rest is gate tunneling through the on devices, "
                   "22.09 pA into each of N1's and N5's gates storing 1")
@pytest.mark.parametrize("value", [1, 0])
def test_offsum_agrees_within_10_percent_at_tt(value):
    assert abs(agreement("tt", value)[0]) <= 0.10


@pytest.mark.parametrize("value", [1, 0])
def test_full_sum_agrees_within_10_percent_at_tt(value):
    assert abs(agreement("tt", value)[1]) <= 0.10


@pytest.mark.parametrize("corner", ["tt", "tt_hot"])
@pytest.mark.parametrize("value", [1, 0])
def test_full_sum_meets_the_cell_within_10_fa(corner, value):
    found = offsum.sums(offsum.read_lone(RUN / corner / "lone_op.dat"), value)
    assert abs(found.fullsum - offsum.cell_leakage(RUN / corner / "post.log", value)) <= 10e-15


@pytest.mark.parametrize("value", [1, 0])
def test_both_sums_agree_within_10_percent_at_tt_hot(value):
    offsum_error, fullsum_error = agreement("tt_hot", value)
    assert abs(offsum_error) <= 0.10 and abs(fullsum_error) <= 0.10


# the study's table

table = load(Path("studies/leakage/table.py"), "leakage_table")


def test_table_reads_every_figure_of_a_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("ileak_q1_na = 0.066744\nileak_q0_na = 0.037765\nleakage: sram8t leaks more storing 1\n"
                   "ileak_na = 0.066744\nileak6t_na = 0.031375\n")
    assert table.figures(log) == {"ileak_q1_na": 0.066744, "ileak_q0_na": 0.037765, "ileak_na": 0.066744,
                                  "ileak6t_na": 0.031375}


@pytest.mark.parametrize("text, message", [
    ("ileak_q1_na = 0.06\nileak_q0_na = 0.03\nileak_na = nan!\nileak6t_na = 0.03\n", "which is no number"),
    ("ileak_q1_na = 0.06\nileak_q0_na = 0.03\nileak_na = nan\nileak6t_na = 0.03\n", "which is no number"),
    ("ileak_q1_na = 0.06\nileak_q0_na = 0.03\nileak6t_na = 0.03\n", "prints no ileak_na"),
    ("ileak_q1_na = 0.06\nileak_q1_na = 0.06\n", "twice")], ids=["garbled", "nan", "missing", "twice"])
def test_table_refuses_a_garbled_post_log(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(table.StudyError, match=message):
        table.figures(log)


def test_table_refuses_a_missing_post_log(tmp_path):
    with pytest.raises(table.StudyError, match=r"^no .*post\.log$"):
        table.figures(tmp_path / "post.log")
