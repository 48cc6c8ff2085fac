"""Characterisation settings: table indexes, stimulus and functional-check parameters.

The bench choices (table indexes, stimulus, transient settings) are set here; the measurement
thresholds and the sign-off limits are the project's specification and come from spec.toml
([liberty], [signoff]) through asdlib.spec. Every bench imports them here.
"""
from asdlib.spec import SPEC as _SPEC

_LIB, _SIGNOFF = _SPEC["liberty"], _SPEC["signoff"]

# NLDM table indexes (ns, pF): what a router meets for small dual-rail cells; they reach the
# Liberty limits of spec.toml (max_transition_ns, max_capacitance_pf), so nothing is extrapolated
SLEWS_NS = (0.02, 0.05, 0.12, 0.3, 0.6)
LOADS_PF = (0.001, 0.004, 0.01, 0.025, 0.05)
MID = 2                      # middle index: used for the Verilog specify block and the recheck

# thresholds (fractions of VDD), written into the Liberty header as well
DELAY_TH = _LIB["delay_threshold"]
SLEW_LO, SLEW_HI = _LIB["slew_lower_threshold"], _LIB["slew_upper_threshold"]

# functional sign-off stimulus
FUNC_SLEW_NS = 0.1           # input 20-80 % transition
FUNC_LOAD_PF = 0.01          # fixed load on every output rail
FUNC_HIGH, FUNC_LOW = _SIGNOFF["func_high"], _SIGNOFF["func_low"]   # output rail levels, fractions
                             # of VDD; FUNC_LOW is also the charge-sharing glitch limit
RESET_NULL_MAX_NS = _SIGNOFF["reset_null_max_ns"]   # RESET rising forces an R cell's outputs null
                                                    # within this
S2D_LEAD_NS = 0.5            # a single-rail input is set this long before RESET falls and
                             # held this long after RESET rises (the converter's protocol)

# energy-per-cycle bench (sizing sweep): each valid vector once, evaluate for half a cycle,
# null for the other half, at this cycle rate; same input slew and output load as the
# functional check
ENERGY_FREQ_MHZ = 100.0

# dynamic (ASDDL) cells: each valid vector is held this long, its evaluated value must hold
# at least HOLD_MIN_NS (required at ss 1.08 V 125 C; checked at every corner)
HOLD_WINDOW_NS = _SIGNOFF["hold_window_ns"]
HOLD_MIN_NS = _SIGNOFF["hold_min_ns"]

# a functional schedule longer than this many entries is cut into decks of at most this many,
# consecutive decks sharing one entry, run at once (asdlib.char.functional.schedule_parts): a
# 2-input ASDDL cell's 4 * 4 + 1 = 17 entries stay one deck, a 3-input one's 8 * 8 + 1 = 65
# become 4 decks of 17. The cut depends on the schedule and this count only, never on the host.
FUNC_PART_ENTRIES = 17

# the independent re-simulation (asdlib.char.recheck) matches a Liberty delay within this
RECHECK_TOLERANCE = _SIGNOFF["recheck_tolerance"]

# transient settings
TSTEP_NS = 0.002
TMAX_NS = 0.02               # largest step; edges are resolved by the truncation-error control (trtol=1)
# the timing tables' transients (asdlib.char.bench.arc_points: one transient per table point):
# a tighter truncation-error factor resolves each output edge, a longer largest step lets the
# settled stretches pass in few steps (docs/reports/char_speed.md: accuracy and cost)
ARC_TRTOL = 0.05
ARC_TMAX_NS = 0.1
SETTLE_NS = 2.5              # time allowed for an output to settle after an input edge
KIT_SETTLE_NS = 10.0         # ... for a kit cell's output at the kit's largest load (0.3 pF) and
                             # slew (2.5 ns) in the calibration (asdlib.char.kitcal)

# pin-capacitance bench
CAP_SLEW_NS = 0.1
CAP_LOAD_PF = 0.004


def full_ramp(slew_ns: float) -> float:
    """0-100 % ramp time of a linear edge whose 20-80 % time is slew_ns."""
    return slew_ns / (SLEW_HI - SLEW_LO)
