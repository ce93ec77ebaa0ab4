# ----------------------------------------------------------------------------
# test_dividers.py  divider benches against the CML tails they read
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("buffer", ROOT / "bench" / "buffer.py")
buffer = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(buffer)
joined = buffer.spice_lines
LATCHES = {"div2_iq": ["xiq"], "div2": ["xd2", "xd3", "xdq"]}


def devices(cell_file, cell):
    """Device lines of one subcircuit with a model and parameters, split into words."""
    found, inside = [], False
    for line in joined((ROOT / "circuit" / cell_file).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5:
            found.append(words)
    assert found, "no subcircuit %s in %s" % (cell, cell_file)
    return found


def lists(deck):
    """The deck's `set NAME = ( ... )` word lists."""
    found = {}
    for line in joined((ROOT / "bench" / deck).read_text()):
        match = re.fullmatch(r"\s*set (\w+) = \((.*)\)\s*", line)
        if match:
            found[match.group(1)] = match.group(2).split()
    return found


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


# ----------------------------------------------------------------------------
# Tails read by the divider chain bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["div2_iq", "div2"])
def test_every_latch_tail_is_read(cell):
    tails = {words[1] for words in devices(cell + ".spice", cell + "_latch")
             if words[5] == "sg13_hv_nmos" and words[2] == "bias"}
    assert tails == {"tail"}
    read = lists("div_tb.spice")["iq_tail" if cell == "div2_iq" else "d2_tail"]
    wanted = ["%s.%s.tail" % (instance, latch)
              for instance in LATCHES[cell] for latch in ("xmaster", "xslave")]
    assert sorted(read) == sorted(wanted)


def test_every_buffer_tail_is_read():
    tails = [(words[1], words[3]) for words in devices("cml_buf.spice", "cml_buf")
             if words[5] == "npn13G2" and words[2] == "ibias" and words[1] not in ("ibias", "dref")]
    assert len(tails) == 5
    found = lists("div_tb.spice")
    read = list(zip(found["buf_tail_c"], found["buf_tail_e"]))
    wanted = [("%s.%s" % (instance, collector), "%s.%s" % (instance, emitter))
              for instance in ("xbufi", "xbufq") for collector, emitter in tails]
    assert sorted(read) == sorted(wanted)


# ----------------------------------------------------------------------------
# Tail units of the knee sweep
# ----------------------------------------------------------------------------

def knee_devices():
    """Instance lines of the knee sweep, by name."""
    return {line.split()[0]: line.split()
            for line in joined((ROOT / "bench" / "tail_knee.spice").read_text())}


@pytest.mark.parametrize("cell, unit", [("div2_iq", "XMIQ"), ("div2", "XMD2")])
def test_knee_sweep_nmos_is_a_tail_unit(cell, unit):
    tail = next(words for words in devices(cell + ".spice", cell + "_latch")
                if words[5] == "sg13_hv_nmos" and words[1] == "tail")
    swept = knee_devices()[unit]
    assert swept[5] == tail[5]
    for key in ("w", "l", "ng"):
        assert float(parameters(swept)[key]) == float(parameters(tail)[key])


@pytest.mark.parametrize("unit, resistor, collector", [("XQBT", "XRBT", "emit"),
                                                       ("XQBM", "XRBM", "mtail")])
def test_knee_sweep_npn_is_a_buffer_tail(unit, resistor, collector):
    cell = {words[0]: words for words in devices("cml_buf.spice", "cml_buf")}
    tail = next(words for words in cell.values()
                if words[5] == "npn13G2" and words[1] == collector and words[2] == "ibias")
    degeneration = next(words for words in cell.values()
                        if words[4] == "rppd" and words[1] == tail[3])
    deck = knee_devices()
    assert parameters(deck[unit])["Nx"] == parameters(tail)["Nx"]
    for key in ("w", "l"):
        assert float(parameters(deck[resistor])[key]) == float(parameters(degeneration)[key])


# ----------------------------------------------------------------------------
# Drawn clock replica
# ----------------------------------------------------------------------------

def metres(value):
    return float(value.replace("u", "e-6"))


def test_drawn_replica_is_the_schematic_one():
    text = (ROOT / "layout" / "devices.py").read_text()
    drawn = re.search(r'"replica":\s*\("rppd",\s*\{"w": "([^"]+)",\s*"l": "([^"]+)"', text)
    replicas = [parameters(words) for words in devices("div2_iq.spice", "div2_iq")
                if words[0].startswith("XRR")]
    assert len(replicas) == 4
    for resistor in replicas:
        assert metres(drawn.group(1)) == pytest.approx(float(resistor["w"]))
        assert metres(drawn.group(2)) == pytest.approx(float(resistor["l"]))


def test_replica_vcc_wire_meets_the_top_contact():
    # The resistors are placed at y = -20 with their contacts 0.28 um beyond the body.
    length = float(next(parameters(words)["l"] for words in devices("div2_iq.spice", "div2_iq")
                        if words[0] == "XRR1")) * 1e6
    script = (ROOT / "layout" / "div2_iq.tcl").read_text()
    block = script.split("# replica resistors")[1].split("# replica emitter followers")[0]
    assert "place replica $x -20.0" in block
    wires = [float(y) for y in re.findall(r"hwire m1 (-?[\d.]+) 124 ", block)]
    assert sorted(wires) == pytest.approx(sorted([-20.28, -20.0 + length + 0.28]))
