"""Design constants of the PTAT core."""

from dataclasses import dataclass

# Kit figures for the typical corner, from the PDK's resistor models
HIGH_PO_SHEET = 325.0           # ohm/sq, body
HIGH_PO_HEAD = 345.8312         # ohm um, both heads together, no TC
HIGH_PO_WIDTH_BIAS = -0.001     # um
HIGH_PO_TC1 = 0.514e-3          # 1/K about 30 C
HIGH_PO_TC2 = 0.122e-5          # 1/K^2
GENERIC_PO_SHEET = 48.2         # ohm/sq
GENERIC_PO_WIDTH_LOSS = 0.056   # um
GENERIC_PO_TC1 = 8.916e-4       # 1/K about 27 C
GENERIC_PO_TC2 = 8.443e-7
GENERIC_PO_TNOM = 27.0
REFERENCE_C = 30.0


@dataclass(frozen=True)
class Segment:
    kind: str       # "high_po" or "generic_po"
    width: float    # um
    length: float   # um


# Degeneration resistor R, which analog/degeneration.py types out as a netlist
# The 2.85 um segments hold the heads' mismatch to a quarter of that of 0.35 um ones at
# the same head share. The generic segment is wide and long for the same reason.
DEGENERATION = tuple([Segment("high_po", 2.85, 0.51)] * 65 + [Segment("generic_po", 2.0, 42.0)])


def segment_parts(segment):
    """Split a segment into (zero-TC ohms, body ohms, tc1, tc2) about 30 C."""
    if segment.kind == "high_po":
        width = segment.width + HIGH_PO_WIDTH_BIAS - 0.0672 * max(0.69 - segment.width, 0.0)
        head = HIGH_PO_HEAD / (width + 0.1558)
        body = HIGH_PO_SHEET * (segment.length + 0.247) / width
        return head, body, HIGH_PO_TC1, HIGH_PO_TC2
    if segment.kind == "generic_po":
        nominal = GENERIC_PO_SHEET * segment.length / (segment.width - GENERIC_PO_WIDTH_LOSS)

        # Move the kit's 27 C reference to 30 C
        shift = REFERENCE_C - GENERIC_PO_TNOM
        scale = 1 + GENERIC_PO_TC1 * shift + GENERIC_PO_TC2 * shift ** 2
        tc1 = (GENERIC_PO_TC1 + 2 * GENERIC_PO_TC2 * shift) / scale
        tc2 = GENERIC_PO_TC2 / scale
        return 0.0, nominal * scale, tc1, tc2
    raise ValueError(f"unknown resistor kind {segment.kind!r}")


def composite(segments=DEGENERATION):
    """Return (R at 30 C in ohms, alpha, beta) of segments in series."""
    if not segments:
        raise ValueError("no segments")
    total = alpha = beta = 0.0
    for segment in segments:
        head, body, tc1, tc2 = segment_parts(segment)
        total += head + body
        alpha += body * tc1
        beta += body * tc2
    return total, alpha / total, beta / total


RESISTANCE_30C, ALPHA, BETA = composite()

# Typical trim constants, for readings before a part's own trim
# From the trim bench at tt on the extracted analog top (signoff sim of the trim bench at
# tt): f = 1.633283 MHz at 0 C and 2.155747 MHz at 100 C, fitted with ALPHA and BETA.
TYPICAL_A = 1.657234e-4         # s K
TYPICAL_B = 10.170e-9           # s
