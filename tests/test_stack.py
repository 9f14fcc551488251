import pytest

from veegrid.layout.stack import Part, StackError, assemble
from veegrid.layout.tcl import Box, Layout


def part(name, pins, width=10.0, height=5.0, x0=0.2):
    drawn = Layout(name)
    for index, pin in enumerate(pins):
        box = Box(x0, 1.0 + index * 0.6, x0 + 0.3, 1.3 + index * 0.6)
        drawn.paint("m2", box)
        drawn.port(pin, "m2", box)
    drawn.boundary = Box(0, 0, width, height)
    return drawn


def test_parts_stack_and_each_net_gets_one_line():
    top = Layout("top")
    parts = [Part("Xa", part("a", ["p", "q"]), {"p": "n1", "q": "n2"}),
             Part("Xb", part("b", ["r"]), {"r": "n1"})]
    lines, extent = assemble(top, parts)
    assert sorted(lines) == ["n1", "n2"]
    assert [p.y for p in top.placements] == [0.0, 6.5]
    assert lines["n1"].y0 < 1.15 and lines["n1"].y1 > 7.65
    assert extent.height == 11.5
    assert all(line.x1 < 0 for line in lines.values())


def test_pin_away_from_the_left_edge_refused():
    with pytest.raises(StackError, match="not on met2 at the left edge"):
        assemble(Layout("top"), [Part("Xa", part("a", ["p"], x0=3.0), {"p": "n1"})])


def test_missing_and_unjoined_pins_refused():
    with pytest.raises(StackError, match="has no pin s"):
        assemble(Layout("top"), [Part("Xa", part("a", ["p"]), {"p": "n1", "s": "n2"})])
    with pytest.raises(StackError, match="joins no net"):
        assemble(Layout("top"), [Part("Xa", part("a", ["p", "q"]), {"p": "n1"})])


def test_net_without_a_line_refused():
    with pytest.raises(StackError, match="no bus line for n2"):
        assemble(Layout("top"), [Part("Xa", part("a", ["p", "q"]), {"p": "n1", "q": "n2"})], order=["n1"])
