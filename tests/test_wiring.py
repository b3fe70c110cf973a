# ==============================================================================
# tests/test_wiring.py   wiring limits of extracted netlists
# ==============================================================================

import pytest

from inilay import sizing, wiring
from inilay.wiring import WiringError
from support import CASES, ROOT

ngspice = pytest.mark.ngspice

FOLDER = CASES / "wiring"

# Device figures that put each case's timing node where its name says:
# syn 6.00 of 24.00 fF, ramp 2.00 of 10.00 fF, mem 8.00 of 32.00 fF, each
# with its wiring as drawn in the case.
TERMINALS = {
    ("dpi_synapse", "syn"):  5.5e-15,
    ("pulse_gen",   "ramp"): 2.555e-15,
    ("lif_neuron",  "mem"):  9.955e-15,
}


def misses_of(*names, pairs=None):
    blocks = wiring.read_blocks([FOLDER / name for name in names])
    _, misses = wiring.check(blocks, TERMINALS, pairs)
    return {miss.key: miss.figure for miss in misses}


def run(*names, pending=None, pairs=None):
    return wiring.run([FOLDER / name for name in names], pending and FOLDER / pending, pairs, TERMINALS)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_synapse_at_every_limit_passes():
    text, status = run("synapse.spice")
    assert status == 0 and text.endswith("WIRING PASS\n")
    lines = text.splitlines()
    assert "  syn               6.00   timing node" in lines
    for net in ("son", "sw", "x"):
        assert f"  {net:<12}      3.00      3.00" in lines
    assert "  wiring            6.00    0.2500" in lines
    assert "  MiM              12.50    0.5208" in lines
    assert "  total            24.00" in lines


def test_synapse_just_past_share_and_net_limits():
    assert misses_of("synapse_over.spice") == {
        "inilay:wiring:dpi_synapse:syn": "0.2501",
        "inilay:wiring:dpi_synapse:son": "3.01 fF",
    }
    text, status = run("synapse_over.spice")
    assert status == 1 and text.endswith("WIRING FAIL\n")


def test_pulse_generator_judges_inner_nets_and_pre_n_only():
    assert misses_of("pulse_gen.spice") == {"inilay:wiring:pulse_gen:xs": "3.01 fF"}
    lines = run("pulse_gen.spice")[0].splitlines()
    assert "  in                5.00" in lines
    assert "  set_n             3.00      3.00" in lines
    assert "  pre_n             3.00      3.00" in lines
    assert "  wiring            2.00    0.2000" in lines


def test_neuron_just_past_share_and_net_limits():
    assert misses_of("neuron.spice") == {
        "inilay:wiring:lif_neuron:mem": "0.2501",
        "inilay:wiring:lif_neuron:rf":  "3.01 fF",
    }


def test_cell_without_limits_is_only_printed():
    text, status = run("pair.spice")
    assert status == 0 and "  syn_a            12.30" in text.splitlines()


# ------------------------------------------------------------------------------
# A and B nets
# ------------------------------------------------------------------------------

# the larger of each pair: syn and son on A, sw and x on B
@pytest.mark.parametrize("a, b, figure", [
    ("syn_a", "syn_b", None),
    ("sw_a",  "sw_b",  None),
    ("son_a", "son_b", "0.21 fF"),
    ("x_a",   "x_b",   "0.21 fF"),
    ("pa",    "pb",    None),
])
@pytest.mark.parametrize("flip", [False, True])
def test_pair_just_inside_and_past_in_either_order(a, b, figure, flip):
    if flip:
        a, b = b, a
    found = misses_of("pair.spice", pairs={"synapse_pair": [(a, b)]})
    assert found == ({} if figure is None else {f"inilay:wiring:synapse_pair:{a}/{b}": figure})


def test_every_pair_at_once():
    pairs = [("syn_a", "syn_b"), ("x_a", "x_b"), ("son_a", "son_b"), ("sw_a", "sw_b"), ("pa", "pb")]
    assert misses_of("pair.spice", pairs={"synapse_pair": pairs}) == {
        "inilay:wiring:synapse_pair:x_a/x_b":     "0.21 fF",
        "inilay:wiring:synapse_pair:son_a/son_b": "0.21 fF",
    }


def test_pair_with_a_missing_net_raises():
    with pytest.raises(WiringError, match="no net syn_c in synapse_pair"):
        misses_of("pair.spice", pairs={"synapse_pair": [("syn_a", "syn_c")]})


def test_pairs_of_a_cell_not_read_raise():
    with pytest.raises(WiringError, match="pairs given for synapse_pair"):
        misses_of("synapse.spice", pairs={"synapse_pair": [("syn_a", "syn_b")]})


def test_pair_option_from_the_command_line(capsys):
    with pytest.raises(SystemExit) as done:
        wiring.main([str(FOLDER / "pair.spice"), "--pair", "synapse_pair:son_a=son_b", "--pair", "synapse_pair:pa=pb"])
    assert done.value.code == 1
    out = capsys.readouterr().out
    assert "inilay:wiring:synapse_pair:son_a/son_b" in out and "pa/pb" not in out


@pytest.mark.parametrize("text", ["synapse_pair:son_a", "son_a=son_b", "synapse_pair:son_a=son_a"])
def test_bad_pair_option_is_refused(text):
    with pytest.raises(SystemExit) as done:
        wiring.main([str(FOLDER / "pair.spice"), "--pair", text])
    assert done.value.code == 2


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def test_misses_pending_with_their_figures_pass():
    text, status = run("synapse_over.spice", pending="pending_listed.txt")
    assert status == 0 and text.endswith("WIRING OPEN\n")


@pytest.mark.parametrize("pending", ["pending_wrong.txt", "pending_longer.txt"])
def test_miss_pending_with_another_figure_fails(pending):
    text, status = run("synapse_over.spice", pending=pending)
    assert status == 1 and "pending without the figure 3.01 fF" in text


def test_pending_row_under_which_nothing_fails_fails():
    text, status = run("synapse_over.spice", pending="pending_stale.txt")
    assert status == 1
    assert "inilay:wiring:dpi_synapse:sw" in text and "nothing fails under this pending row" in text


def test_pending_rows_of_cells_not_read_are_left_alone():
    text, status = run("pulse_gen.spice", "neuron.spice", pending="pending_listed.txt")
    assert status == 1 and "nothing fails" not in text


@pytest.mark.parametrize("pending, message", [
    ("pending_twice.txt",     "listed twice"),
    ("pending_short_key.txt", "is not inilay:wiring:CELL:NET"),
    ("pending_none.txt",      "no such pending list"),
])
def test_garbled_or_missing_pending_list_raises(pending, message):
    with pytest.raises(WiringError, match=message):
        run("synapse_over.spice", pending=pending)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("port_twice.spice",    "port vw listed twice"),
    ("name_twice.spice",    "element Cw4 named twice"),
    ("self_cap.spice",      "capacitor Cw5 from sw to itself"),
    ("mim_plates.spice",    "MiM with both plates on syn"),
    ("unparsed.spice",      "unparsed line 'R0 syn vss 120'"),
    ("value_garbled.spice", "'2e-15ff' is not a capacitance"),
    ("unknown_model.spice", "no known device model"),
    ("no_ends.spice",       "has no .ends"),
    ("no_timing.spice",     "no timing node syn in dpi_synapse"),
    ("none.spice",          "no such netlist"),
])
def test_garbled_or_missing_netlist_raises(name, message):
    with pytest.raises(WiringError, match=message):
        run(name)


def test_garbled_netlist_exits_with_its_message(capsys):
    with pytest.raises(SystemExit) as done:
        wiring.main([str(FOLDER / "name_twice.spice")])
    assert "element Cw4 named twice" in str(done.value.code)


def test_one_cell_read_twice_raises():
    with pytest.raises(WiringError, match="dpi_synapse is read from"):
        run("synapse.spice", "synapse_over.spice")


def test_timing_node_without_device_figure_raises():
    blocks = wiring.read_blocks([FOLDER / "synapse.spice"])
    with pytest.raises(WiringError, match="no device capacitance for dpi_synapse syn"):
        wiring.check(blocks, {})


def test_device_on_a_timing_node_needs_a_probe_level(tmp_path):
    path = tmp_path / "synapse.spice"
    path.write_text((FOLDER / "synapse.spice").read_text().replace("syn vtau vss vss", "syn vbias vss vss"))
    with pytest.raises(WiringError, match="no probe level for net vbias"):
        wiring.terminal_deck(wiring.read_blocks([path]))


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

def test_terminal_deck_keeps_the_drawn_junctions():
    deck, probes = wiring.terminal_deck(wiring.read_blocks([FOLDER / "synapse.spice"]))
    assert [label for _, _, label in probes] == [f"dpi_synapse_{k}" for k in range(4)]
    assert "x_dpi_synapse_0 t_dpi_synapse_0 h_pre_n h_vdd h_vdd sky130_fd_pr__pfet_01v8 " \
           "ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.15" in deck.splitlines()


def test_node_deck_reaches_an_inner_node_and_holds_the_rest_on_request():
    block = wiring.read_blocks([FOLDER / "synapse.spice"])["dpi_synapse"]
    free, held = wiring.node_deck(block).splitlines(), wiring.node_deck(block, hold=True).splitlines()
    assert ".global syn" in free and ".global syn son sw x" in held
    assert "xblock pre_n post vw vtau vdd vss dpi_synapse" in free
    assert "vp_node  syn      0 0.9 ac 1" in free


def test_node_deck_of_a_port_node_needs_no_global():
    block = wiring.read_blocks([FOLDER / "neuron.spice"])["lif_neuron"]
    assert not any(line.startswith(".global") for line in wiring.node_deck(block).splitlines())


@ngspice
def test_device_probe_gives_the_sizing_model_on_the_schematic_synapse():
    blocks = wiring.read_blocks([ROOT / "cells" / "dpi_synapse.spice"])
    found = wiring.probe_terminals(blocks)
    assert found[("dpi_synapse", "syn")] == pytest.approx(sum(sizing.NODE_CAPS["syn"].values()), rel=2e-3, abs=0)


# The model's Mi1p term is 3.545 fF and a fit of the present cell gives
# 3.680 fF; the model was not refitted.
@ngspice
@pytest.mark.xfail(strict=True, reason="NODE_CAPS['mem'] differs from a fit of the present neuron; the model is not refitted")
def test_device_probe_gives_the_sizing_model_on_the_schematic_neuron():
    blocks = wiring.read_blocks([ROOT / "cells" / "lif_neuron.spice"])
    found = wiring.probe_terminals(blocks)
    model = sizing.NODE_CAPS["mem"]
    assert found[("lif_neuron", "mem")] == pytest.approx(sum(model.values()) - model["2xMsyn"], rel=2e-3, abs=0)


@ngspice
def test_whole_node_held_is_the_sum_of_its_parts():
    blocks = wiring.read_blocks([FOLDER / "synapse.spice"])
    block = blocks["dpi_synapse"]
    node = wiring.timing_node(block, wiring.wiring(block), wiring.probe_terminals(blocks))
    assert node.wiring + node.mim == pytest.approx(18.5e-15, rel=1e-9, abs=0)
    assert 1e-15 < node.devices < 10e-15
    assert wiring.probe_node(block, hold=True) == pytest.approx(node.total, rel=2e-3, abs=0)


def test_probe_of_netlists_without_a_timing_node_exits_with_its_message():
    with pytest.raises(SystemExit) as done:
        wiring.main([str(FOLDER / "pair.spice"), "--probe"])
    assert "no timing node among the netlists to probe" in str(done.value.code)
