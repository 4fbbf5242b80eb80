"""Every deck that judges device voltages saves every node of the tank device list.

benches/tank_devices.py names the terminals of every device on the tank (pair, varactor,
bank, amp_ctl); a deck whose save list misses one of them fails only when its post script
runs, after minutes of simulation (design notes, failure 58). This reads the decks' save
lines instead.
"""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tank_devices as td  # noqa: E402

DECKS = ["cal", "window", "startup", "hop", "hop_dev"]


def saved(deck):
    with open(os.path.join(ROOT, "benches", f"{deck}.sp")) as f:
        lines = [ln for ln in f if ln.lstrip().lower().startswith("save ")]
    return set(re.findall(r"v\([^)]*\)", " ".join(lines)))


@pytest.mark.parametrize("deck", DECKS)
def test_deck_saves_every_tank_device_node(deck):
    need = td.saved(td.pair() + td.varactor() + td.bank() + td.amp_ctl())
    missing = [n for n in need if n not in saved(deck)]
    assert not missing, f"{deck}.sp does not save {missing}"


def test_bank_group_names_the_switch_gates_and_pull_downs():
    nodes = td.saved(td.bank())
    for k in range(4):
        for n in (f"m{k}p", f"m{k}n", f"g{k}", f"pd{k}"):
            assert f"v(xdut.xbank.{n})" in nodes
