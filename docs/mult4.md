# mult4_asdc: the signed 4x4 multiplier of our cells

`demo/mult4/gen_netlist.py` writes it (the width is a parameter: the same code makes
`mult8_asdc`, see "The 8x8" below); `make mult4` places and routes it with ORFS, signs it off (kit DRC and LVS of the merged GDS),
times it (OpenSTA, tt and ss), routes the same multiply from RTL in the kit's cells, measures
the cycle time and writes `docs/reports/mult4.md`. The numbers live there.

## Architecture
```
 A, B (dual-rail)                                                      P (dual-rail)
   |                                                                       ^
 [16 AND2 partial products]-[R layer]-[Wallace stage 1]-[RREG cut]-[Wallace stage 2]-[R layer]-[Kogge-Stone adder]
   |<------------------ input half ------------------>|<------------------ output half ------------------>|
```
- Partial products a_i & b_j: asdc_and2_1. Baugh-Wooley: where exactly one of i, j is the
  sign bit the term is complemented, which in dual rail is the same cell with its output
  rails swapped. The constants 2^4 and 2^7 are folded into the logic: a dual-rail constant
  would never go null, so every gate is built through a constant-propagating builder (an adder
  fed a 1 becomes an XNOR2 and an OR2; an XOR with 1 a rail swap; AND with 0 vanishes).
- Wallace tree: full adders (asdc_fasum_1 + asdc_facarry_1 on the same three inputs), half
  adders (asdc_xor2_1 + asdc_and2_1), column by column until two rows remain. Each stage
  meets the height of rows grouped in threes (`stage_target`: 4 -> 3 -> 2, 8 -> 6 -> 4 -> 3
  -> 2): a column of two is half-added too where the carries from its right neighbour would
  lift it over that height, so a carry never ripples from stage to stage.
- Final adder: Kogge-Stone carry-lookahead: per bit generate (and2) and propagate (xor2), the
  prefix of asdc_ao21_1 (G = P_hi & G_lo | G_hi) and asdc_and2_1 (P = P_hi & P_lo), sums xor2.
- An RREG (asdc_rreg_1) on every live signal after the first Wallace stage splits the block
  into an input half and an output half; a layer of R cells (asdc_rcell_1) sits mid-block in
  each half (after the partial products; before the final adder). All on RESET.
- asdc_buf_2 where a signal drives more than 4 input pins.
- Ports `A_T[3:0] A_F[3:0] B_T[3:0] B_F[3:0] RESET P_T[7:0] P_F[7:0]`; VDD / VSS by the flow.

## Protocol (one RESET)
```
           null phase           valid phase          null phase
RESET    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____
A, B     ====null============X===valid k==========X====null============X===valid k+1
P        ==old==X===null==========X====P(k)=======X=====null===========X===
                 <- null time ->    <- eval time ->
```
For each vector: RESET = 1 with the inputs null until every P rail is low; then RESET = 0
and the inputs valid until P is the product. The R cells null their half as soon as RESET
rises, without waiting for the null wave from the inputs; the RREGs null on RESET and, once
RESET is low, take the first valid value that reaches them. Icarus checks exactly this
(`demo/mult4/gen_bench.py`, `tests/test_mult4.py`): all 256 operand pairs, corner operands
and random ones, null before each, P against Python's integer product, on the generated
netlist and on the routed netlist, each with the models' specify delays and zero-delay.

## What the STA times (`asdlib/signoff/block_sta.py`)
Three figures per corner, each required (a missing one stops `make mult<N>` with an error naming
it):
- evaluation: the longest path from a data input rail rising to a product rail rising;
- null, data: the longest path from a data input rail falling to where its null wave ends. The
  RREG keeps its value while its input returns to null, until RESET clears it (its Liberty has
  the input -> output arc for the rise only), and every path from A, B to P runs through the
  RREG cut, so no data input's fall reaches P: the wave ends at the RREGs' data pins, which
  must be null before RESET falls and the RREGs take the next value. OpenSTA ends a path only
  at a checked pin, which an RREG data pin is not, so the STA reports each of those pins'
  worst falling arrival with its path (an error if that path starts at RESET and is later
  than every data input's: the data figure would be undecided);
- null, RESET: the longest path from RESET rising to a product rail falling.
The null phase must cover both null figures; the report gives both, and `mult<N>.json` both
(`null_data_ns`, `null_reset_ns`) and the longer (`null_ns`).

## The kit twin in Icarus
`make mult<N>` also runs the kit twin's routed netlist (`mult<N>_kit`) zero-delay with the
same vectors (`demo/mult4/kit_icarus.py`): a copy of the kit's cell models with their
`specify` blocks removed is written to `build/mult<N>_kit/sg13g2_stdcell_nodelay.v`, and the
bench (single-rail: A, B applied, P checked against Python's product) must print ALL_PASS
(`build/mult<N>_kit/kit_icarus.json`). `make test` runs the same bench on the twin's RTL
synthesised by yosys into the kit's cells (`tests/test_mult_gates.py`), not on the routed twin,
whose ORFS run is not part of `make test`.

## Overlapped operation of the two halves (split RESETs)
The RREG cut lets the halves work on different vectors. With one RESET per layer
(`RESET_IN` for the input half's R cells, `RESET_CUT` for the RREGs, `RESET_OUT` for the
output half's R cells; `gen_netlist.py --split`), a cycle has three phases:
```
phase        1 (t1)                      2 (capture)      3 (t3)
RESET_IN   ____________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____
RESET_CUT  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________________________|‾‾‾‾
RESET_OUT  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________________________|‾‾‾‾
A, B       ===valid k================================X===null=============X=valid k+1
input half   evaluates k                                  nulls
output half  nulls (P null at the end)    takes k         evaluates k (P(k) at the end)
```
Phase 1: the input half evaluates vector k while the RREGs and the output half null.
Phase 2 (0.2 ns): the cut is released with the inputs still valid; the RREGs take the value.
Phase 3: the input half nulls while the output half evaluates from the RREGs. The next
vector's phase 1 again overlaps the output half's null. The cycle is t1 + 0.2 + t3 against the
single-RESET cycle's null + valid time; `demo/mult4/cycle.py` measures both in Icarus with the
models' tt delays (the report gives them).

## The 8x8 (`make mult8`)
`mult8_asdc` is the same generator at width 8 (`--width 8`): 64 partial products, a Wallace
tree of four stages (8 -> 6 -> 4 -> 3 -> 2, the RREG cut after the second), the 16-bit
Kogge-Stone adder (four prefix levels), ports `A_T[7:0] A_F[7:0] B_T[7:0] B_F[7:0] RESET
P_T[15:0] P_F[15:0]`. The Makefile makes both widths from one set of rules (`MULT_WIDTHS`,
`MULT_RULES`, `BLOCK_FLOW` with `MULT_W` for the ORFS configs `demo/mult4/config.mk` and
`demo/mult4/kit/config.mk`): `make mult8` routes it and its kit-cell twin (`mult8_kit`),
signs it off (`mult8block`: kit DRC and LVS of the merged GDS), times both at tt and ss and
writes `docs/reports/mult8.md` with `demo/mult4/report.py --width 8`. `tests/test_mult8.py`
runs the protocol bench (corner operands -128, 127, 0, -1, 1 against each other and 200
random pairs, null before each) on the generated netlist with the models built under
`build/lib`, with and without their specify delays, in `make test`; the routed 8x8 is not
built by `make test` or CI: `make mult8` runs the same bench on its routed netlist
(`demo/mult4/icarus_bench.py`, `build/mult8_asdc/routed_icarus.json`) and fails on a mismatch.
ngspice on the extracted routed 8x8 (`build/mult8_asdc/spice.json`, 8 vectors at 100 MHz, 487
extracted cells with the SPEF loads) is slow: on the first run it had not finished after 48
minutes of wall time (41 CPU minutes, on a loaded machine) and was stopped; `make mult8` does
not run it (the Makefile's MULT_SPICE_WIDTHS), its report says so and the figure is a row of
`docs/unmet.md`.
Every full adder's sum is one asdc_fasum_1 (two XOR2 stages in one cell, `docs/layout_plans.md`);
the half adders' and the final adder's sums are asdc_xor2_1.
