"""Well-diode list of the testbenches"""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_CARDS = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn": "diodeint",
    "sky130_fd_pr__model__parasitic__diode_ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn_diode",
}


def lines(path):
    with open(os.path.join(ROOT, path)) as handle:
        return [line.split() for line in handle if line.strip() and not line.startswith("*")]


def cell_diodes(cell):
    found = []
    for fields in lines(f"cells/{cell}.spice"):
        for model, card in MODEL_CARDS.items():
            if fields[0].lower().startswith("x") and model in fields:
                found.append(f"{fields[0].lower()}:{card}")
    return found


def expected_models():
    names = []
    for fields in lines("cells/wilstack.spice"):
        if not fields[0].lower().startswith("x"):
            continue
        instance = fields[0].lower()
        cards = [card for model, card in MODEL_CARDS.items() if model in fields]
        if cards:
            names.append(f"xdut.{instance}:{cards[0]}")
        else:
            names += [f"xdut.{instance}.{diode}" for diode in cell_diodes(fields[-1])]
    return names


def listed_models():
    with open(os.path.join(ROOT, "benches/fixture.inc")) as handle:
        text = handle.read()
    match = re.search(r"^set wellmodels = \((.*?)\)", text, re.S | re.M)
    assert match, "benches/fixture.inc sets no wellmodels list"
    return [word for word in match.group(1).split() if word != "+"]


def test_list_names_every_well_diode():
    print(f"comparing {len(expected_models())} well diodes in the cells with the bench list")
    assert sorted(listed_models()) == sorted(expected_models())


def test_every_reset_is_followed_by_the_fix():
    for name in sorted(os.listdir(os.path.join(ROOT, "benches"))):
        if not name.endswith(".sp"):
            continue
        text = open(os.path.join(ROOT, "benches", name)).read()
        resets = len(re.findall(r"^\s*reset\s*$", text, re.M))
        fixes = len(re.findall(r"^\s*foreach m \$wellmodels\s*\n\s*altermod \$m rs=0\s*\n\s*end", text, re.M))
        assert fixes >= max(resets, 1), f"{name}: {resets} resets, {fixes} well-diode fixes"


def test_block_benches_zero_their_own_diodes():
    folder = os.path.join(ROOT, "benches", "blocks")
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".sp"):
            continue
        text = open(os.path.join(folder, name)).read()
        placed = []
        for line in text.splitlines():
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            for model, card in MODEL_CARDS.items():
                if model in fields:
                    placed.append(f"{fields[0].lower()}:{card}")
        zeroed = [word.lower() for word in re.findall(r"^\s*altermod\s+(\S+)\s+rs=0", text, re.M)]
        print(f"{name}: {len(placed)} well diodes placed, {len(zeroed)} zeroed")
        for diode in placed:
            assert diode in zeroed, f"{name}: {diode} keeps the kit's series resistance"
