import collections
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import hinlog_core  # noqa: E402


def schematic_units():
    """Units per bottom-plate net in ip/hinlog_sc.sp, all with inm on top."""
    counts = collections.Counter()
    with open(os.path.join(ROOT, "ip", "hinlog_sc.sp")) as handle:
        for line in handle:
            match = re.match(r"x\S+\s+inm\s+(\S+)\s+cap_cmim\s+w=1\.14u\s+l=1\.145u\s*$", line)
            if match:
                counts[match.group(1)] += 1
    return counts


NETS = hinlog_core.sc_arrangement()


def test_units_match_schematic():
    drawn = collections.Counter(net for net in NETS.values() if net not in (None, "tap"))
    assert drawn == schematic_units()
    assert sum(drawn.values()) == 257


def test_every_group_centred():
    groups = collections.defaultdict(list)
    for position, net in NETS.items():
        if net not in (None, "tap"):
            groups[net].append(position)
    for net, positions in groups.items():
        assert sum(column for column, _ in positions) == 0, net
        assert sum(row for _, row in positions) == 0, net
    assert NETS[(0, 0)] == "plate0"


def test_tap_neighbours_balanced():
    row = -hinlog_core.SC_HALF_ROWS
    assert NETS[(0, row)] == "tap"
    assert {NETS[(-1, row)], NETS[(1, row)]} == {"f", "col"}
    assert NETS[(0, row + 1)] is None


def test_tracks_fit_under_plates():
    slots = hinlog_core.sc_slots(NETS)
    for row in range(-hinlog_core.SC_HALF_ROWS, hinlog_core.SC_HALF_ROWS + 1):
        used = [slot for (net, line), slot in slots.items() if line == row]
        assert len(used) == len(set(used))
    low = min(slot for (net, line), slot in slots.items() if line == -hinlog_core.SC_HALF_ROWS)
    assert low == 2
