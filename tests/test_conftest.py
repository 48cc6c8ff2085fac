"""The harness of the sign-off suite (tests/conftest.py) under pytest-xdist: a test's make target
must be up to date before the workers start (an up-to-date one is returned without running
make; one not made fails the test, naming it, where two workers could otherwise make one file
at once); each worker writes under its own WORK_ROOT; the modules whose module fixture runs a
long tool are one group each (one group per corner where that fixture has corners)."""
import pytest

import conftest
from asdlib import BUILD


@pytest.fixture
def as_worker(monkeypatch):
    monkeypatch.setattr(conftest, "WORKER", "gw99")


def test_up_to_date_target_is_returned(as_worker):
    made = BUILD / "vars.mk"
    assert made.is_file()
    assert conftest.make_targets(made) == [made]


def test_target_not_made_before_the_workers_fails(as_worker):
    """A target no stage made (a cell that does not exist): the test fails naming it, and make
    is not run."""
    target = BUILD / "gds" / "nokit_cell.gds"
    with pytest.raises(pytest.fail.Exception, match="build/gds/nokit_cell.gds`: not made before"):
        conftest.make_targets(target)
    assert not target.exists()


def test_worker_folder():
    if conftest.WORKER:
        assert conftest.WORK_ROOT == BUILD / "test" / conftest.WORKER
    else:
        assert conftest.WORK_ROOT == BUILD / "test"


def test_groups(request):
    """Every collected test of a shared-fixture module is grouped, by module and (test_recheck)
    by corner; a test of any other module is not."""
    items = request.session.items
    groups = {conftest.xdist_group(i) for i in items if i.module.__name__ == "test_recheck"}
    if groups:            # the session collected test_recheck (the whole suite does)
        assert groups == {"test_recheck-tt", "test_recheck-ss"}, groups
    assert conftest.xdist_group(request.node) is None
    others = [i for i in items if i.module.__name__ not in conftest.SHARED_FIXTURE_MODULES]
    assert all(conftest.xdist_group(i) is None for i in others)


def test_module_folder_exists_before_its_first_test(request):
    """The autouse module fixture made this module's folder (no test here writes it)."""
    assert conftest.module_folder(request.module.__name__).is_dir()


def misnamed_folders(sources: dict[str, str]) -> list[str]:
    """Module-level `NAME = WORK_ROOT / "<folder>"` lines whose folder is not the module's own
    name: the folder module_work_folder makes would not be the one the module writes into."""
    import re
    bad = []
    for module, text in sorted(sources.items()):
        for m in re.finditer(r'^\w+ = WORK_ROOT / "([^"]+)"', text, re.M):
            if m.group(1) != module:
                bad.append(f"{module}: {m.group(0)}")
    return bad


def test_every_module_writes_into_its_own_folder():
    tests = conftest.Path(conftest.__file__).parent
    sources = {p.stem: p.read_text() for p in tests.glob("test_*.py")}
    assert sum('= WORK_ROOT / "' in t for t in sources.values()) >= 30   # the check reads them
    assert misnamed_folders(sources) == []


def test_a_module_naming_another_folder_fails():
    good = 'WORK = WORK_ROOT / "test_char"    # decks\n'
    assert misnamed_folders({"test_char": good}) == []
    assert misnamed_folders({"test_chain": good}) == ['test_chain: WORK = WORK_ROOT / "test_char"']
    assert misnamed_folders({"test_char": good.replace("test_char", "test_cha")}) != []
