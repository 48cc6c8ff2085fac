"""Deliberate test bugs: damaged copies of the library's whole LEF, each changing ONE macro in
one known way so that the LEF check (asdlib.unmet.check_pins over every cell) must fail on that
cell alone while the others still pass.

Made at test time from the committed lib/whetra_asd.lef text:
- size:      the macro's SIZE one placement site (0.48 um) wider than its prBoundary;
- pin_gone:  one PIN block removed, so the GDS label has no LEF pin;
- off_metal: one pin's RECTs moved 0.5 um in x, off its labelled Metal1 (tests/cases/lef_damage.py);
- cut:       the text cut in the middle of the macro (everything from its second PIN on lost).
"""
import re

from cases.lef_damage import shift_pin

SITE_UM = 0.48      # one placement site: the widened SIZE stays on the site grid


def _macro(text: str, cell: str) -> str:
    m = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", text, re.M | re.S)
    if not m:
        raise ValueError(f"no MACRO {cell} in the LEF")
    return m.group(0)


def size(text: str, cell: str) -> str:
    mac = _macro(text, cell)
    m = re.search(r"^  SIZE ([0-9.]+) BY ([0-9.]+) ;", mac, re.M)
    wider = mac.replace(m.group(0), f"  SIZE {float(m.group(1)) + SITE_UM:.3f} BY {m.group(2)} ;")
    return text.replace(mac, wider)


def pin_gone(text: str, cell: str, pin: str) -> str:
    mac = _macro(text, cell)
    block = re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}\n", mac, re.M | re.S)
    return text.replace(mac, mac.replace(block.group(0), ""))


def off_metal(text: str, cell: str, pin: str) -> str:
    return shift_pin(text, cell, pin)


def cut(text: str, cell: str) -> str:
    mac = _macro(text, cell)
    second_pin = [m.start() for m in re.finditer(r"^  PIN ", mac, re.M)][1]
    return text[:text.index(mac) + second_pin]
