"""Made-up calibration results (asdlib.char.kitcal's JSON form) for the tests: one arc of a
cell "c" whose every value of a table kind is the kit's times a given ratio."""
from asdlib.char.kitcal import TABLES


def result(ratio_of_kind: dict, corner: str = "tt") -> dict:
    """ratio_of_kind[kind]: one ratio for a 1 x 1 table, or a list of ratios, one per entry
    of a 1 x n table; a kind not given: 1."""
    kit, ours = {}, {}
    for t in TABLES:
        r = ratio_of_kind.get(t, 1.0)
        rs = r if isinstance(r, list) else [r]
        kit[t] = [[0.1] * len(rs)]
        ours[t] = [[0.1 * x for x in rs]]
    return {"corner": corner, "cells": ["c"],
            "arcs": [{"cell": "c", "pin": "A", "out": "Y", "sense": "negative_unate",
                      "side": {}, "when": "", "index_1": [0.1], "index_2": [0.01],
                      "kit": kit, "ours": ours}]}
