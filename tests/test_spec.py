"""The specification (spec.toml) against every file that states its values, by the checks of
asdlib/signoff/spec_check.py: the block SDC files under demo/, the ORFS configs naming SDC and
Liberty files, the Makefile's CI corners and Liberty names, the block STA script
asdlib/signoff/block_sta.py writes, the ORFS platform's RC rules, the committed Liberty files of
every corner, asdlib.corners and the characterisation config.
Damaged copies, each made in tmp_path from the real file, must fail: a clock period 1 % off and
one off by 1e-6 (the stated values are exact), a timing derate of 1.01, an SDC or STA script
with a command the check does not read (set_clock_latency) or a line cut short, the platform's
other RC rules file, a Liberty limit 1 % off, a corner's voltage 1 % off in a Liberty header,
an STA script with a clock of its own, a config threshold moved; the same copy left undamaged
passes, so each failure is the damage's."""
import importlib.util
import re
import shutil
import subprocess
import sys

import pytest

from asdlib import ROOT
from asdlib.char import config, recheck
from asdlib.corners import CI_CORNERS, CORNERS, EXTRA_CORNERS
from asdlib.signoff import block_sta
from asdlib.signoff import spec_check as S
from asdlib.spec import SPEC, SPEC_FILE, load, sdc, sdc_kinds

KINDS = sdc_kinds()


def copy(src, tmp_path, name=None):
    dst = tmp_path / (name or src.name)
    shutil.copyfile(src, dst)
    return dst


def edit(path, pattern, repl):
    """Replace pattern once in the file (the test fails if the pattern is not there)."""
    text = path.read_text()
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, f"{pattern!r} not in {path.name}"
    path.write_text(new)
    return path


# --- the spec itself ----------------------------------------------------------------------------
def test_spec_reads_with_the_standard_library_only():
    """The Makefile runs `python3 -m asdlib.corners` outside the venv: without site-packages
    it must still give the extra corners and suffixes."""
    for args, want in ((["extra"], " ".join(EXTRA_CORNERS)),
                       (["suffix", "ss"], CORNERS["ss"].lib_suffix)):
        p = subprocess.run([sys.executable, "-S", "-m", "asdlib.corners", *args], cwd=ROOT,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert p.returncode == 0, p.stderr
        assert p.stdout.split() == want.split()


def test_every_corner_has_one_typical_rc_set():
    assert sorted(SPEC["rc"]) == ["typical"]
    assert {c.rc for c in CORNERS.values()} == {"typical"}


# --- SDC ----------------------------------------------------------------------------------------
def test_sdc_files_match_the_spec():
    assert S.check_sdc_files() == []


def test_block_configs_name_the_spec_sdc_and_keep_the_platform_rc():
    assert S.check_block_configs() == []
    assert S.check_block_rc() == []
    assert S.check_block_libs() == []


def test_makefile_corners_and_liberty_names_are_the_spec():
    assert S.check_makefile(ROOT / "Makefile") == []


def test_makefile_with_another_ci_corner_fails(tmp_path):
    f = edit(copy(ROOT / "Makefile", tmp_path), r"^CORNERS\s*:=.*$", "CORNERS := tt ss ff")
    errs = S.check_makefile(f)
    assert errs and all("CORNERS" in e for e in errs), errs


def test_block_config_with_another_slow_liberty_fails(tmp_path):
    (tmp_path / "demo" / "allcells").mkdir(parents=True)
    mk = copy(ROOT / "demo" / "allcells" / "config.mk", tmp_path / "demo" / "allcells")
    assert S.check_block_libs(tmp_path) == []
    edit(mk, r"slow_1p08V_125C", "slow_1p35V_125C")
    assert any("ADDITIONAL_SLOW_LIBS" in e for e in S.check_block_libs(tmp_path))


@pytest.mark.parametrize("kind", KINDS)
def test_sdc_period_one_percent_off_fails(kind, tmp_path):
    real = ROOT / sdc(kind)["file"]
    assert S.check_sdc(copy(real, tmp_path), kind) == []          # the copy as it is passes
    p = sdc(kind)["period_ns"]
    bad = edit(copy(real, tmp_path, "bad.sdc"), r"-period\s+\S+", f"-period {p * 1.01!r}")
    errs = S.check_sdc(bad, kind)
    assert errs and all("period" in e for e in errs), errs


def test_sdc_period_off_by_far_less_than_a_tolerance_fails(tmp_path):
    real = ROOT / sdc("dualrail")["file"]
    p = sdc("dualrail")["period_ns"]
    bad = edit(copy(real, tmp_path), r"-period\s+\S+", f"-period {p * (1 + 1e-6)!r}")
    assert any("period" in e for e in S.check_sdc(bad, "dualrail"))


def test_sdc_same_numbers_in_another_notation_pass(tmp_path):
    """The comparison is of numbers, not of text."""
    real = ROOT / sdc("dualrail")["file"]
    f = copy(real, tmp_path)
    edit(f, r"-period\s+\S+", f"-period {sdc('dualrail')['period_ns']:g}")
    edit(f, r"^set_load\s+\S+", f"set_load {sdc('dualrail')['load_pf']:e}")
    assert f.read_text() != real.read_text()
    assert S.check_sdc(f, "dualrail") == []


@pytest.mark.parametrize("cmd,key", [("set_input_transition", "input_transition_ns"),
                                     ("set_load", "load_pf"),
                                     ("set_input_delay", "input_delay_ns")])
def test_sdc_io_value_moved_fails(cmd, key, tmp_path):
    v = sdc("dualrail")[key]
    bad = edit(copy(ROOT / sdc("dualrail")["file"], tmp_path), rf"^{cmd}\s+\S+",
               f"{cmd} {v * 1.01 if v else 0.001!r}")
    errs = S.check_sdc(bad, "dualrail")
    assert errs and all(cmd in e for e in errs), errs


@pytest.mark.parametrize("kind", KINDS)
def test_sdc_derate_fails_unless_one(kind, tmp_path):
    real = ROOT / sdc(kind)["file"]
    one = copy(real, tmp_path, "one.sdc")
    one.write_text(one.read_text() + f"set_timing_derate -late {SPEC['derate']['timing']}\n")
    assert S.check_sdc(one, kind) == []
    bad = copy(real, tmp_path, "bad.sdc")
    bad.write_text(bad.read_text() + "set_timing_derate -late 1.01\n")
    errs = S.check_sdc(bad, kind)
    assert errs and all("derate" in e for e in errs), errs


@pytest.mark.parametrize("kind", KINDS)
def test_sdc_with_a_command_the_check_does_not_read_fails(kind, tmp_path):
    """set_clock_latency moves every path's timing: an SDC holding it (or any command the
    check does not read) fails, the error naming the command."""
    real = ROOT / sdc(kind)["file"]
    bad = copy(real, tmp_path)
    bad.write_text(bad.read_text() + "set_clock_latency 0.2 [get_clocks vclk]\n")
    errs = S.check_sdc(bad, kind)
    assert errs and all("'set_clock_latency' is not a command" in e for e in errs), errs


def test_sdc_with_a_constraint_inside_brackets_fails(tmp_path):
    """A command substitution runs its command: a load set inside one is not a query."""
    bad = copy(ROOT / sdc("dualrail")["file"], tmp_path)
    bad.write_text(bad.read_text() + "puts [set_load 0.5 [all_outputs]]\n")
    errs = S.check_sdc(bad, "dualrail")
    assert any("'[set_load' is not a query" in e for e in errs), errs


def test_sdc_with_a_cut_line_fails(tmp_path):
    """A line cut after its first letters is a command the check does not know."""
    bad = copy(ROOT / sdc("dualrail")["file"], tmp_path)
    bad.write_text(bad.read_text() + "set_inp\n")
    errs = S.check_sdc(bad, "dualrail")
    assert errs and all("'set_inp' is not a command" in e for e in errs), errs


def test_an_sdc_the_spec_does_not_name_fails(tmp_path):
    (tmp_path / "demo" / "x").mkdir(parents=True)
    for k in KINDS:
        f = tmp_path / sdc(k)["file"]
        f.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / sdc(k)["file"], f)
    assert S.check_sdc_files(tmp_path) == []
    shutil.copyfile(ROOT / sdc("dualrail")["file"], tmp_path / "demo" / "x" / "other.sdc")
    assert any("does not name" in e for e in S.check_sdc_files(tmp_path))


def test_spec_moved_makes_the_real_sdc_fail(tmp_path):
    """The comparison runs both ways: a spec whose period moved fails the real SDC."""
    spec = load(edit(copy(SPEC_FILE, tmp_path), r"^period_ns\s*=\s*\S+", "period_ns = 5.5"))
    assert S.check_sdc(ROOT / sdc("dualrail", spec)["file"], "dualrail", spec)


# --- the block STA script -------------------------------------------------------------------------
def sta_script(kind, tmp_path):
    f = tmp_path / f"sta_{kind}.tcl"
    f.write_text(block_sta.script(tmp_path / "6_final.odb", tmp_path / "6_final.spef",
                                  block_sta.liberty_files("tt", ours=(kind == "dualrail")), kind))
    return f


@pytest.mark.parametrize("kind", KINDS)
def test_block_sta_reads_the_spec_sdc_only(kind, tmp_path):
    assert list(block_sta.KINDS) == KINDS
    assert S.check_sta_script(sta_script(kind, tmp_path).read_text(), kind) == []


@pytest.mark.parametrize("kind", KINDS)
def test_block_sta_with_its_own_clock_fails(kind, tmp_path):
    f = sta_script(kind, tmp_path)
    edit(f, r"^(read_sdc .*)$", r"\1\ncreate_clock -name vclk -period 10.0")
    assert any("create_clock" in e for e in S.check_sta_script(f.read_text(), kind))


@pytest.mark.parametrize("cmd", ["set_clock_latency 0.2 [all_clocks]", "source extra.tcl"])
def test_block_sta_running_a_command_the_check_does_not_know_fails(cmd, tmp_path):
    f = sta_script("dualrail", tmp_path)
    edit(f, r"^(read_sdc .*)$", rf"\1\n{cmd}")
    errs = S.check_sta_script(f.read_text(), "dualrail")
    assert errs and all(f"'{cmd.split()[0]}' is not a command" in e for e in errs), errs


def test_block_sta_reading_another_sdc_fails(tmp_path):
    f = sta_script("single", tmp_path)
    assert any("reads SDC" in e for e in S.check_sta_script(f.read_text(), "dualrail"))


# --- RC -------------------------------------------------------------------------------------------
def test_platform_rc_rules_are_the_spec_set():
    assert S.check_rc(S.platform_dir() / "config.mk") == []
    assert S.check_rc_files(S.platform_dir()) == []


def test_other_rc_rules_fail(tmp_path):
    cfg = copy(S.platform_dir() / "config.mk", tmp_path)
    assert S.check_rc(cfg) == []
    other = "IHP_rcx_patterns.rules"
    assert (S.platform_dir() / other).is_file()
    edit(cfg, r"^(\s*(?:export\s+)?RCX_RULES\s*[:?]?=\s*\S*/)rcx_patterns\.rules",
         rf"\g<1>{other}")
    errs = S.check_rc(cfg)
    assert errs and all("RCX_RULES" in e for e in errs), errs


def test_corner_paired_with_another_rc_fails(tmp_path):
    spec = load(edit(copy(SPEC_FILE, tmp_path), r'^rc = "typical"', 'rc = "slow"'))
    assert any("RC 'slow'" in e for e in S.check_rc(S.platform_dir() / "config.mk", spec))


# --- Liberty --------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_liberty_matches_the_spec(corner):
    lib = ROOT / "lib" / f"{CORNERS[corner].liberty_name}.lib"
    assert S.check_liberty(lib, corner) == []


def test_no_liberty_file_of_another_corner():
    assert S.check_liberty_files() == []


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_voltage_one_percent_off_fails(corner, tmp_path):
    f = copy(ROOT / "lib" / f"{CORNERS[corner].liberty_name}.lib", tmp_path)
    assert S.check_liberty(f, corner) == []
    edit(f, r"nom_voltage : [^;]+;", f"nom_voltage : {CORNERS[corner].vdd * 1.01:g};")
    errs = S.check_liberty(f, corner)
    assert errs and all("nom_voltage" in e for e in errs), errs


def test_liberty_voltage_off_by_far_less_than_a_tolerance_fails(tmp_path):
    f = copy(ROOT / "lib" / f"{CORNERS['tt'].liberty_name}.lib", tmp_path)
    edit(f, r"(operating_conditions \(\w+\) \{[^}]*voltage : )[^;]+;",
         rf"\g<1>{CORNERS['tt'].vdd * (1 + 1e-6)!r};")
    assert any("operating_conditions.voltage" in e for e in S.check_liberty(f, "tt"))


@pytest.mark.parametrize("attr,key", [("default_max_transition", "max_transition_ns"),
                                      ("default_max_capacitance", "max_capacitance_pf")])
def test_liberty_limit_one_percent_off_fails(attr, key, tmp_path):
    f = copy(ROOT / "lib" / f"{CORNERS['ss'].liberty_name}.lib", tmp_path)
    edit(f, rf"{attr} : [^;]+;", f"{attr} : {SPEC['liberty'][key] * 1.01:.5f};")
    errs = S.check_liberty(f, "ss")
    assert errs and all(attr in e for e in errs), errs


def test_liberty_pin_limit_one_percent_off_fails(tmp_path):
    f = copy(ROOT / "lib" / f"{CORNERS['tt'].liberty_name}.lib", tmp_path)
    lim = SPEC["liberty"]["max_capacitance_pf"]
    text = f.read_text()
    head, cells = text.split("\n  cell (", 1)
    cells = re.sub(r"(\n\s+max_capacitance : )[^;]+;", rf"\g<1>{lim * 1.01:.5f};", cells, count=1)
    f.write_text(head + "\n  cell (" + cells)
    errs = S.check_liberty(f, "tt")
    assert errs and all("pin max_capacitance" in e for e in errs), errs


def test_liberty_threshold_moved_fails(tmp_path):
    f = copy(ROOT / "lib" / f"{CORNERS['tt'].liberty_name}.lib", tmp_path)
    edit(f, r"slew_upper_threshold_pct_rise : [^;]+;", "slew_upper_threshold_pct_rise : 90;")
    assert any("slew_upper_threshold_pct_rise" in e for e in S.check_liberty(f, "tt"))


# --- corners and the characterisation config ------------------------------------------------------
def test_corners_are_the_spec():
    assert S.check_corners(CORNERS, CI_CORNERS) == []


def test_a_corner_moved_fails():
    import dataclasses
    moved = dict(CORNERS, ss=dataclasses.replace(CORNERS["ss"], vdd=CORNERS["ss"].vdd * 1.01))
    assert any("corner ss vdd" in e for e in S.check_corners(moved, CI_CORNERS))


def test_characterisation_config_is_the_spec():
    assert S.check_char_config(config, recheck.TOLERANCE) == []


def load_config_copy(tmp_path, pattern, repl):
    f = edit(copy(ROOT / "asdlib" / "char" / "config.py", tmp_path, "config_copy.py"),
             pattern, repl)
    spec = importlib.util.spec_from_file_location("config_copy", f)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("pattern,repl,what", [
    (r'_SIGNOFF\["func_low"\]', "0.101", "FUNC_LOW"),
    (r'^HOLD_MIN_NS = .*$', "HOLD_MIN_NS = 99.0", "HOLD_MIN_NS"),
    (r'^SLEWS_NS = \((.*), [\d.]+\)$', r"SLEWS_NS = (\1, 0.5)", "SLEWS_NS"),
])
def test_config_copy_moved_fails(tmp_path, pattern, repl, what):
    same = load_config_copy(tmp_path, r"^(MID = .*)$", r"\1")
    assert S.check_char_config(same, recheck.TOLERANCE) == []
    bad = load_config_copy(tmp_path, pattern, repl)
    errs = S.check_char_config(bad, recheck.TOLERANCE)
    assert errs and all(what in e for e in errs), errs


def test_recheck_tolerance_moved_fails():
    tol = SPEC["signoff"]["recheck_tolerance"]
    assert any("TOLERANCE" in e for e in S.check_char_config(config, tol * 1.01))


def test_every_check_passes_on_the_repository():
    assert S.check_all() == []
