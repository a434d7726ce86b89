import json
import math
from pathlib import Path

import pytest

from netcorr.lines import exact
from netcorr.lines.bench import TF, Point, ladder_deck, ltra_deck, physical
from netcorr.lines.exact import ExactError, crossing, far_end
from netcorr.spice.run import Runner

FRONT_OVERSHOOT = Path(__file__).parent / "cases" / "lines" / "front_overshoot.json"

# a step whose edge ends well inside the 1e-6 tf the hand checks look at; the project's
# 1 fs step edge is 2e-5 tf at the paper scale
EDGE = 1e-9 * TF


def line(rl_z0, cl_cl, rtr_z0, trise_tf=0.0):
    return physical(Point("exact", rl_z0, cl_cl, rtr_z0, trise_tf))


def front_overshoot() -> Point:
    data = json.loads(FRONT_OVERSHOOT.read_text())
    return Point(data["name"], data["rl_z0"], data["cl_cl"], data["rtr_z0"], data["trise_tf"])


def test_lossless_open_line_by_hand():
    # first front 2 Z0 / (Z0 + Rtr) = 4/3; back at the far end after 2 tf more, times
    # GS = (0.5 - 1) / (0.5 + 1) = -1/3: 4/3 (1 - 1/3) = 8/9
    x = dict(line(0.0, 0.0, 0.5), tr=EDGE)
    assert far_end(x, TF * (1 - 1e-6)) == 0.0
    assert far_end(x, TF * (1 + 1e-6)) == pytest.approx(4 / 3, abs=1e-6)
    assert far_end(x, 3.5 * TF) == pytest.approx(8 / 9, abs=1e-6)
    # the front carries the far end past 0.5, so the crossing lies on the front's edge
    assert TF <= crossing(x) <= TF + EDGE


def test_lossy_front_by_hand():
    # 2 Z0 / (Z0 + Rtr) exp(-rL / 2 Z0) = exp(-0.8); the front's tail adds 3e-7 by 1e-6 tf
    x = dict(line(1.6, 0.0, 1.0), tr=EDGE)
    assert far_end(x, TF * (1 + 1e-6)) == pytest.approx(math.exp(-0.8), abs=1e-6)


def test_front_past_the_level_crosses_on_its_edge():
    # the first front, 2 Z0 / (Z0 + Rtr) exp(-rL / 2 Z0) = 1.6 exp(-0.15), rises over the project's
    # 1 fs step edge, so the far end reaches 0.5 at 0.5 / 1.377 of the edge; the line's tail adds
    # under 1e-4 of the swing over the edge
    x = line(0.3, 0.0, 0.25)
    edge = (crossing(x) - TF) / x["tr"]
    assert edge == pytest.approx(0.5 / (1.6 * math.exp(-0.15)), abs=1e-3)


def test_settles_to_the_swing():
    assert far_end(line(1.0, 0.1, 1.0), 40 * TF) == pytest.approx(1.0, abs=1e-4)


def test_matched_ramp_by_hand():
    # a matched source launches half the ramp, which the open end doubles: the source ramp tf later
    x = line(0.0, 0.0, 1.0, 1.0)
    assert far_end(x, 1.25 * TF) == pytest.approx(0.25, abs=1e-9)
    assert crossing(x) == pytest.approx(1.5 * TF, rel=1e-6)


def test_front_overshoot_point():
    # design review M2. by hand, expanding the front's tail in 1/s (Zc = Z0 sqrt(1 + rL/(s tf Z0)),
    # Rtr = Z0, open end), the far end is exp(-0.8) (1 + 0.72 t' - 0.198 t'^2) a time t' (in tf) after
    # the front, which reaches 0.5 at t' = 0.159 to first order and 0.164 to second; CL adds a
    # delay of Z0 CL = 0.002 tf. so 1.166 tf, and the orders shrink, so within 0.01 tf of it.
    # the ladder, crossing on its front's overshoot, gives 1.01 tf.
    t = crossing(physical(front_overshoot())) / TF
    assert 1.156 < t < 1.176
    assert t > 1.1


def test_ramp_point_against_ngspice(tmp_path):
    p = Point("exact_ramp", 2.0, 0.05, 0.5, 1.0)
    t = crossing(physical(p))
    runner = Runner(tmp_path, jobs=1)
    ladder, ltra = runner.run([ladder_deck([p], 800, "exact_check"), ltra_deck([p], "exact_check_ltra", 1600)],
                              stage="exact check")
    assert ladder["p0"]["td"] == pytest.approx(t, rel=1e-3)
    assert ltra["p0"]["td"] == pytest.approx(t, rel=2e-3)


def test_front_overshoot_against_ltra(tmp_path):
    # the ladder crosses on its own overshoot, early whatever N is; LTRA follows the exact line
    p = front_overshoot()
    exact_time = crossing(physical(p))
    ltra, ladder = Runner(tmp_path, jobs=2).run([ltra_deck([p], "front_overshoot_ltra", 1600),
                                                 ladder_deck([p], 800, "front_overshoot_ladder")], stage="exact check")
    assert ltra["p0"]["td"] == pytest.approx(exact_time, rel=5e-3)
    assert ladder["p0"]["td"] < 0.9 * exact_time


@pytest.mark.parametrize("change", [
    dict(cl=None), dict(r=math.nan), dict(r=-1.0), dict(tr=0.0), dict(c="1e-12"), dict(g=0.0)])
def test_garbled_line(change):
    x = line(1.0, 0.05, 1.0)
    for k, v in change.items():
        if v is None:
            del x[k]
        else:
            x[k] = v
    with pytest.raises(ExactError):
        far_end(x, 2 * TF)
    with pytest.raises(ExactError):
        crossing(x)


def test_level_never_reached(monkeypatch):
    # the same window of 10 max(tf, tr, elmore), in steps 20 times longer to keep the test short
    monkeypatch.setattr(exact, "BRACKET_STEPS", 20)
    monkeypatch.setattr(exact, "BRACKET_SHARE", 2)
    with pytest.raises(ExactError, match="does not reach 1.5"):
        crossing(line(5.0, 0.05, 1.0), 1.5)


@pytest.mark.parametrize("steps, found", [(99, False), (101, True)])
def test_bracket_at_its_limit(monkeypatch, steps, found):
    # the matched ramp crosses at 1.5 tf; steps of tf / 200 from tf end the window at 1.495 or 1.505 tf
    monkeypatch.setattr(exact, "BRACKET_SHARE", 200)
    monkeypatch.setattr(exact, "BRACKET_STEPS", steps)
    x = line(0.0, 0.0, 1.0, 1.0)
    if found:
        assert crossing(x) == pytest.approx(1.5 * TF, rel=1e-6)
    else:
        with pytest.raises(ExactError, match="does not reach"):
            crossing(x)


@pytest.mark.parametrize("level", [math.nan, 0.0, "0.5"])
def test_garbled_level(level):
    with pytest.raises(ExactError):
        crossing(line(1.0, 0.05, 1.0), level)
