"""Damage to a kept run result (asdlib.signoff.drc / lvs: result.json beside the run's report),
for the tests that read a stage's result instead of running the tool again: a file one byte
different, and a file cut in half."""
from pathlib import Path


def flip_last_byte(path: Path) -> None:
    """The file with its last byte changed (one bit): a GDS or CDL that is not the one run."""
    data = bytearray(Path(path).read_bytes())
    data[-1] ^= 1
    Path(path).write_bytes(bytes(data))


def cut_in_half(path: Path) -> None:
    """The file cut after its first half: a result no reader may take."""
    text = Path(path).read_text()
    Path(path).write_text(text[:len(text) // 2])
