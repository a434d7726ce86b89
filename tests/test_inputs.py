import json
import shutil
import subprocess
from pathlib import Path

import pytest

from netcorr import cli
from netcorr.library import characterise as char_module
from netcorr.char import startup as startup_module
from netcorr.drivers import checks
from netcorr.spice import run as run_module
from netcorr.wires import extract
from netcorr.wires.draw import wires as drawn
from netcorr.wires.extract import STYLES
from netcorr.wires.line import Line, WireError, load_lines, save_lines

ROOT = Path(__file__).resolve().parents[1]
CELL = "buf_8"


def wires_file(path: Path, corner: str, style: str | None = None) -> Path:
    """A wires file as netcorr wires writes it: every drawn layer and width, at a corner in a style."""
    style = style or STYLES[corner]
    scale = 1.16 if style == STYLES["ss"] else 1.0      # ss: more resistance, as Magic's hrhc gives
    lines = [Line(layer, width, r=scale * 0.125e6 / width, c=80e-12, style=style)
             for layer, width in dict.fromkeys((x[0], x[1]) for x in drawn())]
    return save_lines(lines, path, corner=corner, style=style, eps_r=3.9, run="test", magic_s=1.0, wires=[])


@pytest.fixture
def built(tmp_path, monkeypatch):
    """A build folder after a run: both corners' wires, tt's drivers and held-out study, and reports.
    The tests run in tmp_path, so that a default folder lands there too."""
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"
    for corner in STYLES:
        wires_file(build / "wires" / f"{corner}.json", corner)
    (build / "char" / "tt").mkdir(parents=True)
    (build / "char" / "tt" / "drivers.json").write_text('{"built": "before"}\n')
    (build / "lines").mkdir()
    (build / "lines" / "kit_heldout_tt.json").write_text('{"built": "before"}\n')
    (tmp_path / "reports").mkdir()
    for name in ("char_tt.md", "drivers_tt.md", "wires.md"):
        (tmp_path / "reports" / name).write_text("the committed report\n")
    return build


@pytest.fixture(autouse=True)
def no_decks(monkeypatch):
    """Any deck that would run fails the test."""
    def refuse(*args, **kwargs):
        raise AssertionError("a deck ran")
    monkeypatch.setattr(run_module.Runner, "run", refuse)
    monkeypatch.setattr(run_module, "run_deck", refuse)
    monkeypatch.setattr(startup_module, "run_deck", refuse)


def snapshot(folder: Path) -> dict:
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def refused(capsys, command: str) -> str:
    """The one line on stderr, ``netcorr COMMAND: ...``, with no traceback."""
    err = capsys.readouterr().err
    assert "Traceback" not in err
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith(f"netcorr {command}: "), lines[0]
    return lines[0]


def char(build: Path, *more: str) -> list[str]:
    return ["char", "--corner", "tt", "--cells", CELL, "--build", str(build), "--wires", str(build / "wires"),
            *more]


# the table of the issue, a test a row

def test_wires_of_another_corner_are_refused_and_nothing_is_rewritten(tmp_path, built, capsys):
    shutil.copy(built / "wires" / "ss.json", built / "wires" / "tt.json")
    before = snapshot(tmp_path)
    assert cli.main(char(built)) == 1
    line = refused(capsys, "char")
    assert "tt.json" in line and "'ss'" in line and "ngspice(hrhc)" in line
    assert snapshot(tmp_path) == before


def test_wires_in_another_style_are_refused(tmp_path, built, capsys):
    wires_file(built / "wires" / "tt.json", "tt", style=STYLES["ss"])
    data = json.loads((built / "wires" / "tt.json").read_text())
    data["style"] = STYLES["tt"]                 # the file says tt's style, its lines another
    (built / "wires" / "tt.json").write_text(json.dumps(data))
    before = snapshot(tmp_path)
    assert cli.main(char(built)) == 1
    assert "ngspice(hrhc)" in refused(capsys, "char")
    assert snapshot(tmp_path) == before


def test_load_lines_checks_the_corner(tmp_path):
    path = wires_file(tmp_path / "tt.json", "tt")
    assert load_lines(path, "tt") == load_lines(path)
    with pytest.raises(WireError, match="asked for corner 'ss'"):
        load_lines(path, "ss")
    with pytest.raises(WireError, match="no wires at corner 'ff'"):
        load_lines(path, "ff")
    save_lines(load_lines(path), tmp_path / "bare.json")     # records no corner
    with pytest.raises(WireError, match="corner None"):
        load_lines(tmp_path / "bare.json", "tt")


JOBS = {
    "char": lambda build: char(build),
    "driver-rule": lambda build: ["driver-rule", "--build", str(build), "--wires", str(build / "wires")],
    "lines": lambda build: ["lines", "--build", str(build)],
    "lines-kit": lambda build: ["lines-kit", "--corner", "tt", "--build", str(build), "--wires",
                                str(build / "wires")],
    "gap": lambda build: ["gap", "--build", str(build)],
}


@pytest.mark.parametrize("command", list(JOBS))
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_is_refused(tmp_path, built, capsys, command, jobs):
    before = snapshot(tmp_path)
    with pytest.raises(SystemExit) as e:
        cli.main(JOBS[command](built) + ["--jobs", jobs])
    assert e.value.code == 2
    line = refused(capsys, command)
    assert "--jobs" in line and f"{jobs} is below 1" in line
    assert snapshot(tmp_path) == before


def test_repeats_below_one_is_refused(tmp_path, built, capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["startup", "--build", str(built), "--repeats", "0"])
    assert e.value.code == 2
    assert "--repeats" in refused(capsys, "startup")


class Captured(Exception):
    pass


def test_char_without_reports_leaves_the_committed_reports_alone(tmp_path, built, monkeypatch):
    def capture(request):
        raise Captured(request)
    monkeypatch.setattr(char_module, "characterise", capture)
    with pytest.raises(Captured) as e:
        cli.main(char(built))
    assert Path(e.value.args[0].reports) == built / "reports"
    with pytest.raises(Captured) as e:
        cli.main(char(built, "--reports", "reports"))
    assert Path(e.value.args[0].reports) == Path("reports")


def test_wires_without_reports_leaves_the_committed_report_alone(tmp_path, built, monkeypatch, capsys):
    def corner(c, build, eps_r, run):
        return {"corner": c, "style": STYLES[c], "lines": [], "magic_s": 1.0, "wires": 0,
                "path": build / "wires" / f"{c}.json"}
    monkeypatch.setattr(extract, "extract_corner", corner)
    monkeypatch.setattr(extract, "run_name", lambda command: "a test")
    committed = snapshot(tmp_path / "reports")
    assert cli.main(["wires", "--corners", "tt", "--build", str(built)]) == 0
    assert snapshot(tmp_path / "reports") == committed
    assert (built / "reports" / "wires.md").is_file()


def test_derive_without_reports_leaves_the_committed_report_alone(tmp_path, built, monkeypatch):
    (tmp_path / "reports" / "derivation.md").write_text("the committed report\n")
    committed = snapshot(tmp_path / "reports")
    assert cli.main(["derive"]) == 0
    assert snapshot(tmp_path / "reports") == committed
    assert (tmp_path / "build" / "reports" / "derivation.md").is_file()


def make_commands(*targets: str) -> dict[str, str]:
    """The netcorr commands that make would run for ``targets``, by subcommand (lines --study-only apart)."""
    out = subprocess.run(["make", "-n", *targets], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    found = {}
    for line in out.splitlines():
        if "netcorr.cli " in line:
            words = line.split("netcorr.cli ", 1)[1].split()
            found.setdefault(words[0] + (" --study-only" if "--study-only" in words else ""), []).append(line)
    return {k: " ; ".join(v) for k, v in found.items()}


def test_make_names_reports_for_the_named_run_alone():
    # the named run's targets name reports/: make char and the wires it extracts first, make fit's
    # held-out paper study and fit, make driver-rule and the estimates it commits
    char, fit, rule = make_commands("char"), make_commands("fit"), make_commands("driver-rule")
    for line in (char["wires"], char["char"], fit["char"], fit["lines --study-only"], fit["fit"], rule["driver-rule"]):
        assert "--reports reports" in line, line
    assert "--estimates tests/cases/drivers/unseen_estimates.json" in rule["driver-rule"]
    # CI's sample and line studies, and the wires alone, leave reports/ alone
    for line in list(make_commands("char-sample", "lines").values()) + list(make_commands("wires").values()):
        assert "--reports reports" not in line, line
    assert "--reports reports" not in make_commands("driver-rule")["wires"]


def bad_input(bad: str, build: Path, argv: list[str], monkeypatch) -> tuple[list[str], str]:
    """The command with one bad input, and what its line must name."""
    if bad == "cell":
        return [a.replace(CELL, "nokit_buf") for a in argv], "nokit_buf"
    if bad == "corner":
        return ["ff" if a in ("tt", "tt,ss") else a for a in argv], "'ff'"
    if bad == "kit":
        return argv + ["--kit", "nokit"], "'nokit'"
    if bad == "pdk_root":
        monkeypatch.delenv("PDK_ROOT", raising=False)
        return argv, "PDK_ROOT"
    if bad == "wires":
        (build / "wires" / "tt.json").write_text('{"lines": [')
        return argv, "tt.json"
    assert bad == "ngspice"
    monkeypatch.setenv("PATH", str(build / "nothing"))
    return argv, "ngspice is not on PATH"


BAD = ("cell", "corner", "kit", "pdk_root", "wires", "ngspice")
COMMANDS = {
    "char": lambda build: char(build),
    "driver-rule": lambda build: ["driver-rule", "--corners", "tt,ss", "--cells", CELL, "--build", str(build),
                                  "--wires", str(build / "wires")],
    "gap": lambda build: ["gap", "--corners", "tt,ss", "--cells", CELL, "--build", str(build)],
    "startup": lambda build: ["startup", "--corner", "tt", "--build", str(build)],
}
CASES = [(c, b) for c in COMMANDS for b in BAD
         if not (c in ("gap", "startup") and b == "wires") and not (c == "startup" and b == "cell")]


@pytest.mark.parametrize("command, bad", CASES)
def test_a_bad_input_is_one_line_before_any_deck(tmp_path, built, capsys, monkeypatch, command, bad):
    argv, named = bad_input(bad, built, COMMANDS[command](built), monkeypatch)
    before = snapshot(tmp_path)
    assert cli.main(argv) == 1
    assert named in refused(capsys, command)
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("command", ["char", "driver-rule"])
def test_a_garbled_fresh_line_file_is_refused_before_any_deck(tmp_path, built, capsys, monkeypatch, command):
    garbled = tmp_path / "unseen_lines.toml"
    garbled.write_text("[[line]]\nlayer = \"met1\"\nwidth_um = 0.14\nlength_um = \n")
    monkeypatch.setattr(checks, "FRESH_FILE", garbled)
    before = snapshot(tmp_path)
    assert cli.main(COMMANDS[command](built)) == 1
    assert "unseen_lines.toml" in refused(capsys, command)
    assert snapshot(tmp_path) == before


def test_a_fresh_line_the_wires_lack_is_refused_before_any_deck(tmp_path, built, capsys, monkeypatch):
    text = checks.FRESH_FILE.read_text() + '\n[[line]]\nlayer = "met2"\nwidth_um = 0.5\nlength_um = 1000\n'
    (tmp_path / "unseen_lines.toml").write_text(text)
    monkeypatch.setattr(checks, "FRESH_FILE", tmp_path / "unseen_lines.toml")
    before = snapshot(tmp_path)
    assert cli.main(char(built)) == 1
    assert "met2_w0.5_1000um" in refused(capsys, "char")
    assert snapshot(tmp_path) == before


def test_lines_reads_the_committed_sets_before_its_study(tmp_path, built, capsys):
    before = snapshot(tmp_path)
    assert cli.main(["lines", "--build", str(built), "--fits", str(tmp_path / "nofits")]) == 1
    assert "paper.json" in refused(capsys, "lines")
    assert snapshot(tmp_path) == before


def test_undecodable_pending_list_is_named(tmp_path, built, capsys):
    pending = tmp_path / "pending"
    pending.write_bytes(b"brief:corner:ss  the ss corner \xff\xfe is not there\n")
    before = snapshot(tmp_path)
    assert cli.main(["pending", "--file", str(pending), "--build", str(built)]) == 1
    line = refused(capsys, "pending")
    assert str(pending) in line and "0xff" in line
    assert snapshot(tmp_path) == before


# main() and the project's own errors

def test_a_project_error_is_one_line(tmp_path, built, capsys):
    (tmp_path / "fits").mkdir()
    before = snapshot(tmp_path)
    assert cli.main(["fit", "--build", str(built), "--fits", str(tmp_path / "fits")]) == 1
    assert "paper_training.json" in refused(capsys, "fit")
    assert snapshot(tmp_path) == before


def test_a_bug_still_traces_back(tmp_path, built, monkeypatch):
    def bug(args):
        raise KeyError("a bug")
    monkeypatch.setattr(cli, "cmd_fit", bug)
    with pytest.raises(KeyError):
        cli.main(["fit", "--build", str(built)])

    def unnamed(args):
        raise OSError("no file named")
    monkeypatch.setattr(cli, "cmd_fit", unnamed)
    with pytest.raises(OSError):
        cli.main(["fit", "--build", str(built)])


def lines_kit(build: Path, *more: str) -> list[str]:
    return ["lines-kit", "--build", str(build), "--wires", str(build / "wires"), *more]


@pytest.fixture
def drivers(monkeypatch):
    from test_kit_lines import drivers_with
    monkeypatch.setattr(checks, "load", lambda path: drivers_with())


def test_lines_kit_with_wires_of_another_corner_is_refused(tmp_path, built, drivers, capsys):
    shutil.copy(built / "wires" / "ss.json", built / "wires" / "tt.json")
    before = snapshot(tmp_path)
    assert cli.main(lines_kit(built, "--corner", "tt")) == 1
    assert "'ss'" in refused(capsys, "lines-kit")
    assert snapshot(tmp_path) == before


def test_lines_kit_without_its_committed_sets_is_refused_before_its_study(tmp_path, built, drivers, capsys):
    (tmp_path / "fits").mkdir()
    before = snapshot(tmp_path)
    assert cli.main(lines_kit(built, "--corner", "tt", "--fits", str(tmp_path / "fits"))) == 1
    assert "kit_local_tt.json: no fitted set" in refused(capsys, "lines-kit")
    assert snapshot(tmp_path) == before


def test_lines_kit_without_a_corner_names_the_two_ways_to_give_one(tmp_path, built, drivers, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(lines_kit(built)) == 1
    assert refused(capsys, "lines-kit") == "netcorr lines-kit: no corner: give --corner or set SIGNOFF_CORNER"
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert cli.main(lines_kit(built)) == 1
    assert "no kit domain at corner 'ff'" in refused(capsys, "lines-kit")
