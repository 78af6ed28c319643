"""Design constant tests."""

import pytest

from model.design import ALPHA, BETA, DEGENERATION, HIGH_PO_TC1, RESISTANCE_30C, Segment, composite

# res_high_po at w = 0.35 um, from the kit's model
BODY_WIDTH = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
HEAD = 345.8312 / (BODY_WIDTH + 0.1558)


def test_long_body_takes_the_body_coefficient():
    print("case: a long res_high_po segment has the body's TC")
    total, alpha, beta = composite([Segment("high_po", 0.35, 10000.0)])
    assert alpha == pytest.approx(HIGH_PO_TC1, rel=1e-3)
    assert total == pytest.approx(325.0 * 10000.247 / BODY_WIDTH + HEAD, rel=1e-9)


def test_short_segments_dilute_the_coefficient():
    print("case: half the resistance in zero-TC heads halves alpha")
    length = HEAD * BODY_WIDTH / 325.0 - 0.247
    total, alpha, _ = composite([Segment("high_po", 0.35, length)])
    assert alpha == pytest.approx(HIGH_PO_TC1 / 2, rel=1e-6)
    assert total == pytest.approx(2 * HEAD, rel=1e-9)


def test_degeneration_constants():
    print("case: the drawn degeneration resistor")
    assert len(DEGENERATION) == 66
    assert 13.5e3 < RESISTANCE_30C < 14.5e3
    assert 2.5e-4 < ALPHA < 4.0e-4
    assert 0 < BETA < 1.22e-6


def test_refuses_unknown_or_empty():
    print("case: unknown resistor kind and an empty resistor")
    with pytest.raises(ValueError, match="unknown resistor kind"):
        composite([Segment("xhigh_po", 0.35, 1.0)])
    with pytest.raises(ValueError, match="no segments"):
        composite([])


def test_degeneration_netlist_is_generated():
    print("case: analog/degeneration.spice is what analog/degeneration.py writes from the constants")
    from analog.degeneration import OUT, netlist
    assert OUT.read_text() == netlist()
    text = netlist()
    assert text.count("sky130_fd_pr__res_high_po w=2.85 l=0.51") == 65
    assert "XRG1 r65 bottom sky130_fd_pr__res_generic_po w=2 l=42" in text
    assert ".subckt degeneration top bottom vss" in text
    with pytest.raises(ValueError, match="unknown resistor kind"):
        netlist([Segment("xhigh_po", 0.35, 1.0)])
    with pytest.raises(ValueError, match="no segments"):
        netlist([])

