"""asdlib.ci_time (docs/reports/ci_time.md from .ci/run's output) on made-up logs: a whole log
gives its commit, jobs, stages, total, slowest tests and pytest's closing line; a log without
the timing summary, without a total, with a line of the summary it cannot read, without the
slowest-durations block or without pytest's closing line is an error naming what is missing;
the slowest tests keep pytest's order (the longest first) and the table puts each run's
seconds in its own column, whichever run comes first."""
import pytest

from asdlib import ci_time as C

LOG = """=== stage cells: make -j2 cells
...
============================= slowest 15 durations =============================
349.10s call     tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[inner_cut-asdd_fasum_1]
121.00s setup    tests/test_leakage.py::test_no_negative_state[asdc_and2_1]
12.50s call     tests/test_unmet.py::test_committed_list_agrees

(5 durations < 0.005s hidden.  Use -vv to show these durations.)
905 passed in 3907.12s (1:05:07)
=== timing summary (wall seconds)
commit 10c5da7
jobs 2
  cells           248
  buildviews     3335
  test           4546
  total         10429
=== targets against docs/unmet.md
"""


def test_whole_log():
    r = C.parse(LOG)
    assert (r["commit"], r["jobs"], r["total"]) == ("10c5da7", 2, 10429)
    assert r["stages"] == [("cells", 248), ("buildviews", 3335), ("test", 4546)]
    assert [s for s, _, _ in r["slowest"]] == [349.10, 121.00, 12.50]
    assert r["slowest"][1][1:] == ("setup", "tests/test_leakage.py::test_no_negative_state[asdc_and2_1]")
    assert (r["closing"], r["pytest_s"]) == ("905 passed", 3907.12)


@pytest.mark.parametrize("cut, message", [
    ("=== timing summary (wall seconds)\n", "0 timing summaries"),
    ("  total         10429\n", "no stage or no total"),
    ("============================= slowest 15 durations =============================\n",
     "0 'slowest N durations' blocks"),
    ("905 passed in 3907.12s (1:05:07)\n", "no closing line"),
])
def test_a_part_removed_fails(cut, message):
    assert cut in LOG
    with pytest.raises(C.LogError, match=message):
        C.parse(LOG.replace(cut, ""))


def test_garbled_summary_line_fails():
    with pytest.raises(C.LogError, match="not read: '  buildviews  33x5'"):
        C.parse(LOG.replace("  buildviews     3335", "  buildviews  33x5"))


def test_durations_block_without_a_test_fails():
    text = LOG.replace("349.10s call ", "349.10 call ").replace("121.00s setup ", "x").replace(
        "12.50s call ", "y")
    with pytest.raises(C.LogError, match="lists no test"):
        C.parse(text)


@pytest.mark.parametrize("first", [0, 1])
def test_each_run_in_its_own_column(first):
    a = C.parse(LOG)
    b = C.parse(LOG.replace("10429", "2000").replace("commit 10c5da7", "commit abc1234")
                .replace("jobs 2", "jobs 8"))
    runs = [("2 cores", a, ""), ("8 cores", b, "")]
    runs = runs if first == 0 else runs[::-1]
    text = C.render(runs)
    row = next(l for l in text.splitlines() if l.startswith("| total |"))
    want = ["10429 s (173.8 min)", "2000 s (33.3 min)"]
    assert row == "| total | " + " | ".join(want if first == 0 else want[::-1]) + " |"
    assert "**8 cores**: commit abc1234, 8 jobs" in text


def test_a_run_given_as_printing_no_durations():
    """A run of a commit whose pytest printed no durations is read when given as such (its
    report section says so); a log given so that does print them, or one not given so that
    does not, fails."""
    head = "============================= slowest 15 durations ============================="
    no_block = "\n".join(l for l in LOG.splitlines() if l != head and not l.endswith("]")
                         and "test_committed_list_agrees" not in l) + "\n"
    r = C.parse(no_block, slowest_block=False)
    assert r["slowest"] == [] and r["total"] == 10429 and r["closing"] == "905 passed"
    with pytest.raises(C.LogError, match="given as printing no slowest durations, but it does"):
        C.parse(LOG, slowest_block=False)
    with pytest.raises(C.LogError, match="0 'slowest N durations' blocks"):
        C.parse(no_block)
    text = C.render([("a", r, ""), ("b", C.parse(LOG), "")])
    assert "Not printed: pytest ran without --durations" in text
    assert "| 349.1 | call |" in text
