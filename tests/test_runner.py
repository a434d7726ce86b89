import io
import json
import math
import re
from pathlib import Path

import pytest

from netcorr.spice.run import Deck, Runner, SpiceError, cache_key, fill

R_OHM = 1.0e3
C_F = (1.0e-12, 2.0e-12)


def rc_text(title="rc", netlist="r1 in out {rr}\nc1 out 0 {cl}", cl=C_F, extra="",
            meas_val="0.5", echo=None):
    """A step through R into C; one transient per point, each after ``alterparam`` and ``reset``."""
    blocks = []
    for k, c in enumerate(cl):
        tau = R_OHM * c
        blocks.append(f"alterparam cl={c:.12g}\nreset\n" if k else "")
        blocks[-1] += (f"tran 1p {6 * tau:.12g} 0 2p\n"
                       f"meas tran d_rise trig v(in) val=0.5 rise=1 targ v(out) val={meas_val} rise=1\n"
                       + (echo or f"echo NETCORR id=p{k} d_rise=$&d_rise") + "\n")
    return (f"* {title}\n"
            f".param rr={R_OHM:.12g} cl={cl[0]:.12g}\n"
            "vin in 0 pwl(0 0 100p 0 101p 1 1u 1)\n"
            f"{netlist}\n{extra}"
            ".control\nset num_threads=1\n" + "".join(blocks) + "quit\n.endc\n.end\n")


def rc_deck(name, n=2, **kw) -> Deck:
    cl = kw.pop("cl", C_F[:n])
    return Deck(name=name, text=rc_text(cl=cl, **kw), expect={f"p{k}": ["d_rise"] for k in range(len(cl))})


def cache_entries(runner: Runner) -> set:
    return set(runner.cache.glob("*.json")) if runner.cache.is_dir() else set()


def test_good_deck_hand_value(tmp_path):
    runner = Runner(tmp_path / "build", jobs=1)
    (res,) = runner.run([rc_deck("rc_good")])
    assert set(res) == {"p0", "p1"} and runner.started == 1
    for k, c in enumerate(C_F):
        hand = 0.693 * R_OHM * c          # 50 % point of an RC step response: ln 2 x RC
        assert abs(res[f"p{k}"]["d_rise"] / hand - 1.0) < 0.005
    assert res["p1"]["d_rise"] / res["p0"]["d_rise"] == pytest.approx(2.0, rel=0.005)


def test_measure_that_cannot_trigger(tmp_path):
    runner = Runner(tmp_path / "build", jobs=1)
    with pytest.raises(SpiceError, match="rc_notrig"):
        runner.run([rc_deck("rc_notrig", meas_val="1.5")])      # above the 1 V step
    assert not cache_entries(runner)


@pytest.mark.parametrize("bad", [
    "r2 out",                       # ngspice ignores it with a warning and still runs
    "d1 out 0 nosuchmodel",         # undefined model
    "xbad in out nosuchsub",        # undefined subcircuit
])
def test_failed_run(tmp_path, bad):
    runner = Runner(tmp_path / "build", jobs=1)
    with pytest.raises(SpiceError, match="rc_bad"):
        runner.run([rc_deck("rc_bad", extra=bad + "\n")])
    assert not cache_entries(runner)


def test_unparsed_line(tmp_path):
    runner = Runner(tmp_path / "build", jobs=1)
    with pytest.raises(SpiceError, match="rc_unparsed.*t=abc"):
        runner.run([rc_deck("rc_unparsed", n=1, echo="echo NETCORR id=p0 t=abc")])


def test_cache_follows_nested_includes(tmp_path):
    inner = tmp_path / "inner.inc"
    outer = tmp_path / "outer.inc"
    inner.write_text("* inner\n.param cl=1p\n")
    outer.write_text("* outer\n.include inner.inc\nr1 in out {rr}\nc1 out 0 {cl}\n")
    deck = Deck(name="rc_inc",
                text=rc_text(netlist=f".include {outer}", cl=(1e-12,)).replace(" cl=1e-12\n", "\n", 1),
                expect={"p0": ["d_rise"]})
    assert ".param rr=1000\n" in deck.text
    runner = Runner(tmp_path / "build", jobs=1)
    (first,) = runner.run([deck])
    key1 = runner.key(deck)
    assert runner.started == 1 and runner.hits == 0
    assert cache_entries(runner) == {runner.cache / f"{key1}.json"}

    (again,) = runner.run([deck])
    assert again == first and runner.started == 1 and runner.hits == 1
    fresh = Runner(tmp_path / "build", jobs=1)               # the cache is on disk, not in the object
    assert fresh.run([deck]) == [first] and fresh.started == 0 and fresh.hits == 1

    inner.write_text("* inner\n.param cl=2p\n")              # one byte of the nested file
    key2 = runner.key(deck)
    assert key2 != key1
    (changed,) = runner.run([deck])
    assert runner.started == 2 and runner.hits == 1
    assert changed["p0"]["d_rise"] / first["p0"]["d_rise"] == pytest.approx(2.0, rel=0.005)

    edited = Deck(name="rc_inc", text=deck.text.replace("* rc\n", "* rc edited\n"), expect=deck.expect)
    assert runner.key(edited) not in (key1, key2)

    before = cache_entries(runner)
    broken = Deck(name="rc_inc_broken", text=deck.text.replace(".control", "r2 out\n.control"),
                  expect=deck.expect)
    with pytest.raises(SpiceError, match="rc_inc_broken"):
        runner.run([broken])
    assert runner.started == 3
    assert cache_entries(runner) == before


def test_copied_file_is_hashed(tmp_path):
    src = tmp_path / "src_rc.inc"
    src.write_text("r1 in out {rr}\nc1 out 0 {cl}\n")
    deck = Deck(name="rc_copied", text=rc_text(netlist=".include rc_part.inc", cl=(1e-12,)),
                expect={"p0": ["d_rise"]}, files={"rc_part.inc": src})
    runner = Runner(tmp_path / "build", jobs=1)
    key1 = runner.key(deck)
    (res,) = runner.run([deck])
    assert res["p0"]["d_rise"] == pytest.approx(0.693 * R_OHM * 1e-12, rel=0.005)
    assert (runner.runs / "w0" / "rc_part.inc").read_text() == src.read_text()
    src.write_text("r1 in out {rr}\nc1 out 0 {cl}\n\n")
    assert runner.key(deck) != key1
    assert cache_key(deck, runner.runs) == runner.key(deck)


def test_pool_keeps_deck_order(tmp_path):
    cls = (3e-12, 1e-12, 2e-12)
    decks = [rc_deck(f"rc_pool{k}", cl=(c,)) for k, c in enumerate(cls)]
    runner = Runner(tmp_path / "build", jobs=2)
    results = runner.run(decks)
    assert runner.started == 3
    for res, c in zip(results, cls):
        assert res["p0"]["d_rise"] == pytest.approx(math.log(2) * R_OHM * c, rel=0.005)
    names = {json.loads(p.read_text())["deck"] for p in cache_entries(runner)}
    assert names == {d.name for d in decks}


def test_progress_of_a_pool_and_of_its_cached_rerun(tmp_path):
    decks = [rc_deck(f"rc_progress{k}", cl=(c,)) for k, c in enumerate((1e-12, 2e-12, 3e-12))]
    runner = Runner(tmp_path / "build", jobs=2)
    runner.progress_stream = io.StringIO()
    runner.run(decks, stage="rc pool")
    lines = runner.progress_stream.getvalue().splitlines()
    assert [re.sub(r", \d+ s$", "", line) for line in lines] == [
        f"netcorr: rc pool: {k}/3 decks, 0 cache hits" for k in range(4)]
    runner.progress_stream = io.StringIO()
    runner.run(decks, stage="rc pool")
    assert runner.progress_stream.getvalue().startswith("netcorr: rc pool: 3/3 decks, 3 cache hits, ")


def test_spice_imports_nothing_from_char():
    spice = Path(__file__).resolve().parent.parent / "netcorr" / "spice"
    for source in spice.glob("*.py"):
        assert not re.search(r"^\s*(from|import)\s+(\.\.char|netcorr\.char)", source.read_text(), re.M), source


def test_fill():
    assert fill("tran {{tstep}} {{tstop}}", tstep="1p", tstop="6n") == "tran 1p 6n"
    with pytest.raises(SpiceError, match="tstop"):
        fill("tran {{tstep}} {{tstop}}", tstep="1p")
    with pytest.raises(SpiceError, match="tmax"):
        fill("tran {{tstep}} {{tstop}}", tstep="1p", tstop="6n", tmax="2p")


def test_ngspice_identity_is_in_the_key(tmp_path, monkeypatch):
    from netcorr.spice import run as runmod
    deck = rc_deck("rc_ident", n=1)
    key1 = runmod.cache_key(deck, tmp_path)
    assert runmod.ngspice_identity().startswith(runmod.ngspice_version() + " ")
    monkeypatch.setattr(runmod, "ngspice_identity", lambda exe="ngspice": "ngspice-45 another-build")
    assert runmod.cache_key(deck, tmp_path) != key1


def test_revision_ignores_the_reports(tmp_path, monkeypatch):
    import subprocess
    from netcorr.files import revision
    run = dict(cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["git", "init", "-q"], **run)
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "a.md").write_text("one\n")
    (tmp_path / "code.py").write_text("x = 1\n")
    subprocess.run(["git", "add", "."], **run)
    subprocess.run(["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qm", "c"], **run)
    monkeypatch.chdir(tmp_path)
    assert not revision().endswith("-dirty")
    (tmp_path / "reports" / "a.md").write_text("two\n")
    assert not revision().endswith("-dirty")
    (tmp_path / "code.py").write_text("x = 2\n")
    assert revision().endswith("-dirty")

    # outside any checkout
    bare = tmp_path / "reports" / "elsewhere"
    bare.mkdir()
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path / "reports"))
    monkeypatch.chdir(bare)
    assert revision() == "no git revision"


def test_lanes_keep_their_run_folders_apart(tmp_path):
    a, b = Runner(tmp_path, jobs=2, lane="lane0"), Runner(tmp_path, jobs=2, lane="lane1")
    assert a.runs != b.runs and a.runs.parent == b.runs.parent == tmp_path / "runs"
    assert a.cache == b.cache == tmp_path / "cache"


def test_cache_key_does_not_follow_the_build_folder(tmp_path):
    # a fault's copy of the build sits elsewhere and must hit the cache for every cell it does not touch
    from netcorr.char.bench import conditions, netlist_copy
    from netcorr.char.nldm import nldm_deck
    from netcorr.kit import Kit
    kit = Kit()
    keys = []
    for folder in ("one", "two"):
        build = tmp_path / folder
        cond = conditions(kit, "tt", build)
        deck = nldm_deck(kit, cond, "buf_2", "A", "X", netlist_copy(kit, "buf_2", build),
                         [(10e-12, 1e-15)], "key", 8e3)
        assert str(build) not in deck.text
        keys.append(Runner(build).key(deck))
    assert keys[0] == keys[1]


@pytest.mark.parametrize("jobs", [1, 2])
def test_ngspice_cpu_is_counted_once(tmp_path, jobs):
    decks = [rc_deck(f"rc_cpu{k}_{jobs}", cl=(c,)) for k, c in enumerate((1e-12, 2e-12))]
    runner = Runner(tmp_path / "build", jobs=jobs)
    runner.run(decks)
    first = runner.cpu_s
    assert 0 < first < 60
    runner.run(decks)
    assert runner.cpu_s == first and runner.hits == 2


def nested_deck(tmp_path) -> tuple[Deck, Path, Path]:
    """A deck that includes outer.inc by absolute path, which includes inner.inc, and copies a part."""
    inner, outer, part = tmp_path / "inner.inc", tmp_path / "outer.inc", tmp_path / "src_part.inc"
    inner.write_text("* inner\n.param cl=1p\n")
    outer.write_text("* outer\n.include inner.inc\nr1 in out {rr}\n")
    part.write_text("c1 out 0 {cl}\n")
    deck = Deck(name="rc_memo", text=rc_text(netlist=f".include {outer}\n.include part.inc", cl=(1e-12,)),
                expect={"p0": ["d_rise"]}, files={"part.inc": part})
    return deck, inner, part


def test_key_reads_each_file_once_until_it_changes(tmp_path, monkeypatch):
    from netcorr.spice import run as runmod
    monkeypatch.setattr(runmod, "_SETTLED_NS", 0)      # memoise the files just written
    deck, inner, part = nested_deck(tmp_path)
    key1 = cache_key(deck, tmp_path)
    digests, includes = runmod._digest.cache_info(), runmod._included.cache_info()
    assert cache_key(deck, tmp_path) == key1
    assert runmod._digest.cache_info().misses == digests.misses
    assert runmod._digest.cache_info().hits == digests.hits + 4          # outer, inner, part twice
    assert runmod._included.cache_info().misses == includes.misses
    assert runmod._included.cache_info().hits == includes.hits + 3

    inner.write_text("* inner\n.param cl=22p\n")
    key2 = cache_key(deck, tmp_path)
    assert key2 != key1
    part.write_text("c1 out 0 {cl} \n")
    key3 = cache_key(deck, tmp_path)
    assert key3 not in (key1, key2)

    extra = tmp_path / "extra.inc"                    # copied but not included
    extra.write_text("* one\n")
    copied = Deck(name=deck.name, text=deck.text, expect=deck.expect, files={**deck.files, "extra.inc": extra})
    key4 = cache_key(copied, tmp_path)
    extra.write_text("* one two\n")
    assert cache_key(copied, tmp_path) not in (key3, key4)


def test_key_follows_a_rewrite_within_one_timestamp_tick(tmp_path, monkeypatch):
    # timestamps of one second, as on a coarse filesystem: a rewrite of the same size keeps the signature
    from netcorr.spice import run as runmod
    tick = 1_000_000_000
    signature = runmod._signature

    def coarse(path, what):
        mtime, size, inode, ctime = signature(path, what)
        return mtime // tick * tick, size, inode, ctime // tick * tick

    monkeypatch.setattr(runmod, "_signature", coarse)
    deck, inner, _ = nested_deck(tmp_path)
    key1 = cache_key(deck, tmp_path)
    inner.write_text("* inner\n.param cl=2p\n")
    assert cache_key(deck, tmp_path) != key1


def test_key_of_a_deck_whose_file_went_missing(tmp_path, monkeypatch):
    from netcorr.spice import run as runmod
    monkeypatch.setattr(runmod, "_SETTLED_NS", 0)
    deck, inner, part = nested_deck(tmp_path)
    cache_key(deck, tmp_path)
    inner.unlink()
    with pytest.raises(SpiceError, match="inner.inc.*missing"):
        cache_key(deck, tmp_path)
    inner.write_text("* inner\n.param cl=1p\n")
    cache_key(deck, tmp_path)
    part.unlink()
    with pytest.raises(SpiceError, match="part.inc.*missing"):
        cache_key(deck, tmp_path)


def test_jobs_follow_the_cpu_affinity(tmp_path, monkeypatch):
    import os
    from netcorr import cli
    from netcorr.library.characterise import run_name
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    runner = Runner(tmp_path / "build")
    assert runner.jobs == 2
    assert "2 workers on 2 cores" in run_name("tt", ["buf_8"], runner.jobs, "grid")
    assert "2 workers on 2 cores" in cli._lines_run("netcorr lines", runner.jobs)
    assert "3 workers on 2 cores" in cli._lines_run("netcorr lines", Runner(tmp_path / "build", jobs=3).jobs)


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True])
def test_workers_below_one_or_not_whole_fail(tmp_path, jobs):
    with pytest.raises(SpiceError, match="a whole number of 1 or more"):
        Runner(tmp_path / "build", jobs=jobs)
    assert Runner(tmp_path / "build", jobs=1).jobs == 1


@pytest.mark.parametrize("text, fault", [
    ('{"deck": "rc_garbled", "results": {"p0": {"d_rise": 6.9', "not JSON"),      # cut short
    ("NETCORR id=p0 d_rise=6.9e-10\n", "not JSON"),
    ('{"deck": "rc_garbled", "results": {"p0": {"d_rise": 6.9e-10}, "p1": {}}}', "point p1 lacks d_rise"),
    ('{"deck": "rc_garbled", "results": {"p0": {"d_rise": 6.9e-10}}}', "lacks point p1"),
    ('["rc_garbled"]', "holds no results"),
])
def test_garbled_cache_entry_is_named_and_not_run_again(tmp_path, monkeypatch, text, fault):
    import subprocess
    deck = rc_deck("rc_garbled")
    runner = Runner(tmp_path / "build", jobs=1)
    entry = runner.cache / f"{runner.key(deck)}.json"        # the key reads ngspice's identity first
    entry.parent.mkdir(parents=True)
    entry.write_text(text)

    def no_process(*args, **kwargs):
        raise AssertionError(f"a process was started: {args}")

    monkeypatch.setattr(subprocess, "Popen", no_process)
    with pytest.raises(SpiceError) as e:
        runner.run([deck])
    message = str(e.value)
    assert "\n" not in message
    assert str(entry) in message and fault in message
    assert "remove that file and the run makes it again" in message
    assert runner.started == 0 and runner.hits == 0
    assert entry.read_text() == text                          # left for the user to see and remove
