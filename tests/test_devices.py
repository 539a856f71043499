"""Every MOS device of every transistor-level block carries its junction geometry and its mult.

The kit's MOS models take ad = as = pd = ps = 0 when they are not written (no drain or source
junction at all), and divide Vth mismatch by sqrt(l*w*mult) with mult = 1 unless written, so an
`m=N` device alone carries one unit's mismatch for all N units (design review of the first lane,
L1 and L2). This test reads every spice/*.spice (the blocks; spice/beh/ holds behavioural views):
each MOS instance must carry ad, as, pd and ps, and every `m=N` must have `mult=N` beside it with
the same value. A line the reader can't read fails the test; it is never skipped.
"""
import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice")))

MOS_MODEL = re.compile(r"^sky130_fd_pr__\w*[np]fet\w*$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
# first letters of the element lines a block may hold (ngspice element names)
ELEMENTS = set("abcdefghijklmnopqrstuvwxyz")


class Unreadable(Exception):
    """A line the reader does not understand."""


def logical_lines(text):
    """Join '+' continuation lines to the line before; drop comments. Yields (line number, text)."""
    out = []
    for num, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()  # inline comment
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise Unreadable(f"line {num}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:].strip())
            continue
        out.append((num, stripped))
    return out


def split_params(tokens, num):
    """Positional tokens, then key=value tokens; anything else is unreadable."""
    pos, params = [], {}
    for tok in tokens:
        if "=" in tok:
            key, _, value = tok.partition("=")
            if not key or not value:
                raise Unreadable(f"line {num}: can't read parameter {tok!r}")
            params[key.lower()] = value
        elif params:
            raise Unreadable(f"line {num}: positional token {tok!r} after parameters")
        else:
            pos.append(tok)
    return pos, params


def mos_devices(text):
    """Every MOS instance of a netlist: (line number, name, parameters). Raises Unreadable."""
    devices = []
    for num, line in logical_lines(text):
        if line.startswith("."):
            continue
        if line[0].lower() not in ELEMENTS:
            raise Unreadable(f"line {num}: can't read {line[:40]!r}")
        tokens = line.split()
        if " = " in line or line.endswith("=") or "= " in line:
            raise Unreadable(f"line {num}: spaced '=' in {line[:40]!r}")
        name = tokens[0]
        kind = name[0].lower()
        if kind not in ("x", "m"):
            continue
        pos, params = split_params(tokens[1:], num)
        if not pos:
            raise Unreadable(f"line {num}: instance {name} has no nodes or model")
        model = pos[-1]
        if kind == "m" or MOS_MODEL.match(model):
            if len(pos) != 5:
                raise Unreadable(f"line {num}: MOS {name} needs 4 nodes and a model, has {pos}")
            devices.append((num, name, params))
    return devices


def device_faults(text):
    """What is wrong with the MOS devices of a netlist, one string a fault."""
    faults = []
    for num, name, params in mos_devices(text):
        missing = [k for k in JUNCTION if k not in params]
        if missing:
            faults.append(f"line {num}: {name} has no {' '.join(missing)}")
        if "m" in params:
            if "mult" not in params:
                faults.append(f"line {num}: {name} has m={params['m']} and no mult")
            elif not same_value(params["m"], params["mult"]):
                faults.append(f"line {num}: {name} has m={params['m']} but mult={params['mult']}")
    return faults


def same_value(a, b):
    try:
        return float(a) == float(b)
    except ValueError:
        return a.strip("{}'\"") == b.strip("{}'\"")


def test_blocks_found():
    assert BLOCKS, "no spice/*.spice found"


@pytest.mark.parametrize("path", BLOCKS, ids=[os.path.basename(p) for p in BLOCKS])
def test_block_devices(path):
    with open(path) as f:
        text = f.read()
    faults = device_faults(text)
    assert not faults, f"{os.path.relpath(path, ROOT)}:\n" + "\n".join(faults)


# The reader itself, on small netlists written here.

def test_reader_passes_a_complete_device():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58\n"
            "+ pd=4.58 ps=4.58 m=4 mult=4   $ comment\n")
    assert device_faults(text) == []
    assert len(mos_devices(text)) == 1


def test_reader_finds_missing_junction_on_continuation():
    text = "XM1 d g s b sky130_fd_pr__pfet_01v8 W=2 L=0.15\n+ nf=1 ad=0.58 as=0.58 pd=4.58\n"
    assert device_faults(text) == ["line 1: XM1 has no ps"]


def test_reader_finds_m_without_mult_and_unequal_mult():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=1 as=1 pd=1 ps=1 m=6\n"
            "XM2 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=1 as=1 pd=1 ps=1 m=6 mult=3\n")
    assert device_faults(text) == ["line 1: XM1 has m=6 and no mult",
                                   "line 2: XM2 has m=6 but mult=3"]


def test_reader_ignores_subcircuit_instances_and_other_devices():
    text = (".subckt a x y vdd vss\n"
            "XR1 x y vss sky130_fd_pr__res_high_po W=0.69 L=35\n"
            "Xs x y vdd vss slicer\n"
            "C1 x vss 5f\n"
            ".ends a\n")
    assert mos_devices(text) == []


@pytest.mark.parametrize("text", [
    "XM1 d g s b sky130_fd_pr__nfet_01v8 W = 2 L=0.15 ad=1 as=1 pd=1 ps=1\n",
    "XM1 d g s sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=1 ps=1\n",
    "XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=1 ps=1 extra\n",
    "+ W=2\n",
    "@XM1 d g s b sky130_fd_pr__nfet_01v8\n",
])
def test_reader_fails_on_unreadable_lines(text):
    with pytest.raises(Unreadable):
        device_faults(text)
