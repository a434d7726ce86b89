from __future__ import annotations

import hashlib
import math
from dataclasses import asdict, dataclass

from ..spice.run import Runner, SpiceError
from ..char import nldm
from ..char.bench import Conditions
from ..char.table import bilinear
from .bench import Measure, Point, Wave
from .vectors import Case, Flop, PulseCase

CONSTRAINT_SLEWS = (0.01e-9, 0.40e-9, 1.50e-9)   # related and constrained pin transitions, s
CONSTRAINT_LOAD = 0.004e-12                       # output load of the constraint benches, F
SIDE_SLEW = 0.08e-9                               # table transition of the pins that set a state, s
PUSH_OUT = 0.10                                   # a constraint holds to this push-out of clock-to-Q
BRACKET = 0.6e-9                                  # the searched time spans this plus the two ramps either way, s
ROUNDS = 24                                       # search rounds after the bracket, at most
TOLERANCE = 0.25e-12                              # a search stops when its bracket is this narrow, s
CHECK_SHARE = 0.05                                # the second simulation moves a found value by this share
RAIL = 0.1                                        # an output within this share of the swing is at its rail
CONSTRAINT_STEP = 5e-12                            # largest step of a constraint or pulse point, s
MARGIN = 0.2e-9                                   # between one pin's settled edge and the next, s
# from the later vector's settled edge to the later clock edge, which must store it: edfxtp_1's
# DE at ss needs more than MARGIN there, and its quiet cases then never moved the output
STORE = 0.5e-9
SETTLE = 0.6e-9                                   # the output settles at the constraint load within this, s
# where the output must stay still, a try holds while its peak excursion over the quiet window
# stays within this share of Vdd (second review, case 3)
QUIET_LIMIT = 0.10
# a quiet window's least length: near the boundary dlclkp_2 made full edges up to about 1.4 ns
# after CLK, as its latch resolved
RESOLUTION = 2.0e-9
# a point between index points first tries this window either side of its grid's interpolation
WINDOW_SHARE = 0.10
WINDOW_S = 10e-12


class SearchError(RuntimeError):
    """A constraint search that cannot bracket or settle, or whose second simulation disagrees."""


def ramp(cond: Conditions, slew: float) -> float:
    return cond.full_ramp(slew, "rise")


def centre(cond: Conditions, crossing: float, level: int, full: float) -> float:
    """The 50 % point of an edge that passes the input threshold at ``crossing``."""
    mid = cond.in_mid("rise" if level else "fall")
    share = mid if level else 1.0 - mid
    return crossing - (share - 0.5) * full


@dataclass(frozen=True)
class Move:
    """The constrained pin's edge, ``offset`` after the clock's threshold (negative: before)."""
    pin: str
    level: int
    ramp: float
    offset: float


@dataclass
class Frame:
    waves: dict[str, Wave]
    t2: float                   # 50 % point of the measured clock edge
    t3: float                   # 50 % point of the later edge
    stop: float
    clock_in: float             # the measured clock edge's input threshold
    clock_ramp: float


def frame(f: Flop, cond: Conditions, setting: dict, before: dict, after: dict, clock_ramp: float, lead: float,
          trail: float, move: Move | None = None, clock_low: float | None = None, high: float | None = None,
          clocked: bool = True) -> Frame:
    """A clocked bench: the state set by a clock edge, the data pins at ``before`` after it, the
    measured clock edge with ``lead`` before it and ``trail`` after it free for ``move``, the data
    pins at ``after`` once that has passed, and a later clock edge that stores ``after``.

    ``clock_low`` holds the clock high from the first edge and drops it that long before the
    measured one (a low pulse); ``high`` ends the measured edge's high phase that long after it
    (a high pulse). Unless ``clocked``, no clock edge comes before the measured one: the state is
    the clear's, with the clock idle low."""
    side = ramp(cond, SIDE_SLEW)
    rc = clock_ramp
    phase = max(SETTLE, rc + MARGIN)
    waves = {f.clock: Wave(0)}
    for pin, level in sorted({**setting, **before, **after}.items()):
        waves.setdefault(pin, Wave(setting.get(pin, before.get(pin, level))))
    clock = waves[f.clock]
    t1 = 20e-12 + max(rc, side)
    if clocked:
        clock.to(t1, 1, rc)
    if clock_low is None:
        if clocked:
            clock.to(t1 + phase, 0, rc)
        settled = t1 + phase + rc / 2
    else:
        settled = t1 + SETTLE + rc / 2
    data_at = settled + side / 2 + MARGIN
    for pin in sorted(before):
        waves[pin].to(data_at, before[pin], side)
    t2 = data_at + side / 2 + MARGIN + lead + rc / 2
    if clock_low is not None:
        t2 = max(t2, settled + MARGIN + clock_low + rc)
        clock.to(t2 - clock_low, 0, rc)
    clock.to(t2, 1, rc)
    t2 = clock.last.time
    clock_in = clock.last.start + cond.in_mid("rise") * rc
    if move is not None:
        # the edge's start moves to the grid, so the try's time is good to half a grid step
        waves[move.pin].to(centre(cond, clock_in + move.offset, move.level, move.ramp), move.level, move.ramp)
    fall = t2 + (high if high is not None else max(SETTLE, trail + MARGIN, rc + MARGIN))
    clock.to(fall, 0, rc)
    after_at = max(fall, t2 + trail) + rc / 2 + side / 2 + MARGIN
    for pin in sorted(after):
        waves[pin].to(after_at, after[pin], side)
    clock.to(after_at + side / 2 + STORE + rc / 2, 1, rc)
    t3 = clock.last.time
    return Frame(waves=waves, t2=t2, t3=t3, stop=t3 + SETTLE + rc, clock_in=clock_in, clock_ramp=rc)


@dataclass
class Trial:
    """One simulated try of a constraint: the searched time, whether it held, and the delay or,
    where the output must stay still, its peak excursion."""
    x: float
    passed: bool
    delay: float | None = None
    excursion: float | None = None


def excursion(cond: Conditions, meta: dict, result: dict) -> float:
    """The output's largest distance from its rest level over the quiet window, V. A window
    shorter than RESOLUTION could end before a late edge, and fails."""
    start, end = meta["window"]
    if not end - start >= RESOLUTION:
        raise SearchError(f"the quiet window of {(end - start) * 1e9:.4g} ns ends before the latch's resolution, "
                          f"{RESOLUTION * 1e9:g} ns")
    rest = meta.get("rest", meta["state"]) * cond.vdd
    return max(result["v_peak"] - rest, rest - result["v_least"])


def outcome(cond: Conditions, meta: dict, result: dict, reference: float | None) -> Trial:
    """Whether a try held: the output started at its state, and either stayed within QUIET_LIMIT
    of its rest level over the quiet window (a quiet case) or moved within the push-out and stayed
    moved until the later edge."""
    v = cond.vdd
    start = meta["state"] * v
    if abs(result["v_before"] - start) > RAIL * v:
        raise SpiceError(f"the output is at {result['v_before']:.4g} V before the measured edge, not at {start:g} V")
    if meta["quiet"]:
        peak = excursion(cond, meta, result)
        return Trial(meta["x"], passed=peak <= QUIET_LIMIT * v, excursion=peak)
    early = result["t_out"] < meta["later"]
    if not early:
        return Trial(meta["x"], passed=False)
    delay = result["t_out"] - meta["reference_time"]
    stays = abs(result["v_late"] - meta["moves_to"] * v) <= RAIL * v
    held = reference is None or delay <= (1.0 + PUSH_OUT) * reference
    return Trial(meta["x"], passed=stays and held, delay=delay)


def measures_between(cond: Conditions, moves_to: int, before_at: float, watch_from: float, later: float,
                     quiet: bool = False, window_from: float | None = None) -> list[Measure]:
    """The output at ``before_at``, its first crossing after ``watch_from`` and its level just
    before ``later``; where it must stay still, its highest and lowest voltage from
    ``window_from`` (default ``watch_from``) to ``later`` too."""
    edge = "rise" if moves_to else "fall"
    out = [Measure("v_before", "find", "out", before_at),
           Measure("t_out", "when", "out", watch_from, cond.out_mid(edge), edge),
           Measure("v_late", "find", "out", later - 1e-12)]
    if quiet:
        start = watch_from if window_from is None else window_from
        out += [Measure("v_peak", "max", "out", start, stop=later),
                Measure("v_least", "min", "out", start, stop=later)]
    return out


def measures(cond: Conditions, fr: Frame, moves_to: int, watch_from: float, quiet: bool = False) -> list[Measure]:
    """A clocked frame's measures, watched from the measured edge to the later one."""
    return measures_between(cond, moves_to, watch_from, watch_from, fr.t3 - fr.clock_ramp / 2, quiet)


def bracket(cond: Conditions, clock_slew: float, pin_slew: float) -> tuple[float, float]:
    """The searched time's failing and passing ends: BRACKET and both ramps either way."""
    span = BRACKET + ramp(cond, clock_slew) + ramp(cond, pin_slew)
    return -span, span


def constraint_point(f: Flop, cond: Conditions, case: Case, kind: str, x: float, clock_slew: float,
                     pin_slew: float, pid: str) -> tuple[Point, dict]:
    """A setup or recovery try: the constrained pin passes its threshold ``x`` before the clock's;
    a hold or removal try: ``x`` after it."""
    rc, rd = ramp(cond, clock_slew), ramp(cond, pin_slew)
    lo, hi = bracket(cond, clock_slew, pin_slew)
    early = kind in ("setup", "recovery")
    lead = (hi if early else -lo) + rd
    trail = (-lo if early else hi) + rd
    if case.quiet:
        trail = max(trail, RESOLUTION)
    move = Move(case.pin, case.levels[1], rd, -x if early else x)
    fr = frame(f, cond, case.setting, case.before, case.after, rc, lead, trail, move, clocked=case.clocked)
    watch = fr.t2 - rc / 2
    point = Point(pid=pid, waves=fr.waves, measures=measures(cond, fr, case.moves_to, watch, case.quiet),
                  stop=fr.stop, step=CONSTRAINT_STEP, load=CONSTRAINT_LOAD)
    return point, dict(x=x, reference_time=fr.clock_in, later=fr.t3 - rc / 2, state=case.state,
                       moves_to=case.moves_to, quiet=case.quiet, window=(watch, fr.t3 - rc / 2))


def pulse_width(cond: Conditions, x: float, full: float, high: bool) -> float:
    """The time between the 50 % points of a pulse whose thresholds lie ``x`` apart."""
    rise, fall = cond.in_mid("rise"), cond.in_mid("fall")
    skew = (1.0 - fall - rise) * full
    return x - skew if high else x + skew


def least_pulse(cond: Conditions, full: float, high: bool) -> float:
    """The narrowest pulse that still reaches the rail, between its thresholds."""
    rise, fall = cond.in_mid("rise"), cond.in_mid("fall")
    skew = (1.0 - fall - rise) * full
    room = full + 2e-12
    return room + skew if high else room - skew


def clock_pulse_point(f: Flop, cond: Conditions, level: int, x: float, clock_slew: float,
                      pid: str, case: PulseCase) -> tuple[Point, dict]:
    """A high (level 1) or low (level 0) clock pulse, ``x`` between its thresholds, around the
    measured edge, which must store the state that the case's vector gives."""
    rc = ramp(cond, clock_slew)
    width = pulse_width(cond, x, rc, bool(level))
    kw = dict(high=width) if level else dict(clock_low=width)
    moves_to = 1 - case.state

    # the vector settles STORE before the measured edge too: sdfxtp_1's SCE at ss needs more than
    # MARGIN, and no pulse then stored
    fr = frame(f, cond, f.setting(case.state), case.vector, case.vector, rc, STORE, 0.0, **kw)
    point = Point(pid=pid, waves=fr.waves, measures=measures(cond, fr, moves_to, fr.t2 - rc / 2), stop=fr.stop,
                  step=CONSTRAINT_STEP, load=CONSTRAINT_LOAD)
    return point, dict(x=x, reference_time=fr.clock_in, later=fr.t3 - rc / 2, state=case.state,
                       moves_to=moves_to, quiet=False)


def clear_pulse_point(f: Flop, cond: Conditions, x: float, clear_slew: float, pid: str) -> tuple[Point, dict]:
    """A pulse of the clear, ``x`` between its thresholds, which must clear a stored 1; a later
    long pulse clears it whatever happened."""
    side, rr = ramp(cond, SIDE_SLEW), ramp(cond, clear_slew)
    off = f.inactive()[f.clear]
    waves = {f.clock: Wave(0), **{p: Wave(v) for p, v in f.following("D").items() if p != f.clear}, "D": Wave(1)}
    t1 = 20e-12 + side
    waves[f.clock].to(t1, 1, side).to(t1 + SETTLE, 0, side)
    width = pulse_width(cond, x, rr, off == 0)
    pulse = Wave(off)
    pulse.to(centre(cond, t1 + SETTLE + side + MARGIN + rr, 1 - off, rr), 1 - off, rr)
    first = pulse.last.time
    mid = cond.in_mid("rise" if off == 0 else "fall")
    start = pulse.last.start + (mid if off == 0 else 1.0 - mid) * rr
    pulse.to(first + width, off, rr)
    later = start + x + rr + SETTLE + MARGIN
    pulse.to(later, 1 - off, rr).to(later + SETTLE + rr, off, rr)
    waves[f.clear] = pulse
    ms = [Measure("v_before", "find", "out", start - rr),
          Measure("t_out", "when", "out", start - rr, cond.out_mid("fall"), "fall"),
          Measure("v_late", "find", "out", later - rr / 2 - 1e-12)]
    point = Point(pid=pid, waves=waves, measures=ms, stop=later + 2 * SETTLE + 2 * rr, step=CONSTRAINT_STEP,
                  load=CONSTRAINT_LOAD)
    return point, dict(x=x, reference_time=start, later=later - rr / 2, state=1, moves_to=0, quiet=False)


@dataclass
class Search:
    """One key's bracket: the failing end ``lo``, the passing end ``hi`` and their push-out
    margins (None where the output did not move in time)."""
    lo: float
    hi: float
    reference: float | None
    g_lo: float | None = None
    g_hi: float | None = None
    last: str = ""
    rounds: int = 0
    verify: bool = False        # the failing end is the bracket's, not yet tried

    def next(self) -> float:
        """Regula falsi where both ends have a margin, else bisection."""
        if self.g_lo is not None and self.g_hi is not None and self.g_lo > 0 >= self.g_hi:
            x = self.hi - self.g_hi * (self.hi - self.lo) / (self.g_hi - self.g_lo)
            width = self.hi - self.lo
            if self.lo + 0.02 * width < x < self.hi - 0.02 * width:
                return x
        return 0.5 * (self.lo + self.hi)

    def update(self, x: float, passed: bool, margin: float | None):
        # the Illinois rule: an end kept twice in a row has its margin halved
        if passed:
            if self.last == "hi" and self.g_lo is not None:
                self.g_lo *= 0.5
            self.hi, self.g_hi, self.last = x, margin, "hi"
        else:
            if self.last == "lo" and self.g_hi is not None:
                self.g_hi *= 0.5
            self.lo, self.g_lo, self.last = x, margin, "lo"
        self.rounds += 1

    def done(self) -> bool:
        return not self.verify and self.hi - self.lo <= TOLERANCE


def margin(trial: Trial, reference: float | None) -> float | None:
    if trial.delay is None or not reference:
        return None
    return trial.delay / reference - 1.0 - PUSH_OUT


@dataclass
class Group:
    """One table's search: its keys, how a try is built and judged, and its deck."""
    name: str
    keys: list
    point_of: object            # (key, x, pid) -> (Point, meta)
    judge: object               # (meta, result, reference) -> Trial
    deck_of: object             # (points, name) -> Deck
    bracket: dict                # key -> (failing end, passing end)
    least_shape: dict | None = None
    window: dict | None = None   # key -> (low, high) inside the bracket, tried first


def search(runner: Runner, groups: list[Group], stage: str) -> dict[str, dict]:
    """Every group's least passing time for each of its keys: all groups in lockstep, one ngspice
    process a group and round, the groups of a round side by side.

    The bracket's passing end gives each key's reference delay and must pass; its failing end
    must fail, except for a pulse whose least shape (``least_shape[key]``) passes: that shape is
    then its value. A key with a window tries both its ends in place of the failing end, and
    keeps the bracket's ends where the window does not hold the value.
    """
    tries = {g.name: {key: [] for key in g.keys} for g in groups}

    def run(xs: dict[str, dict], tag: str) -> dict[str, dict]:
        decks, metas = [], []
        for g in groups:
            if not xs.get(g.name):
                continue
            points, meta = [], {}
            for k, key in enumerate(g.keys):
                for m, x in enumerate(xs[g.name].get(key, ())):
                    pid = f"p{k}" if m == 0 else f"p{k}_{m}"
                    point, info = g.point_of(key, x, pid)
                    points.append(point)
                    meta[pid] = (key, info)
            decks.append(g.deck_of(points, f"{g.name}_{tag}"))
            metas.append((g.name, meta))
        out = {}
        for (name, meta), res in zip(metas, runner.run(decks, stage=f"{stage} {tag}")):
            out[name] = {}
            for pid, (key, info) in meta.items():
                out[name].setdefault(key, []).append((info, res[pid]))
        return out

    state: dict[str, dict] = {}
    passing = run({g.name: {key: [g.bracket[key][1]] for key in g.keys} for g in groups}, "pass")
    for g in groups:
        state[g.name] = {}
        for key, [(meta, result)] in passing[g.name].items():
            trial = g.judge(meta, result, None)
            tries[g.name][key].append(asdict(trial))
            if not trial.passed:
                raise SearchError(f"{g.name} {key}: fails at the bracket's passing end, {g.bracket[key][1] * 1e12:g} ps")
            low = (g.least_shape or {}).get(key, g.bracket[key][0])
            state[g.name][key] = Search(lo=low, hi=g.bracket[key][1], reference=trial.delay,
                                        g_hi=margin(trial, trial.delay))
    window = {g.name: g.window or {} for g in groups}
    failing = run({g.name: {key: list(window[g.name].get(key, (s.lo,))) for key, s in state[g.name].items()}
                   for g in groups}, "fail")
    for g in groups:
        for key, found in failing[g.name].items():
            s = state[g.name][key]
            trials = [g.judge(meta, result, s.reference) for meta, result in found]
            tries[g.name][key] += [asdict(t) for t in trials]
            if key in window[g.name]:
                low, high = trials
                if low.passed:
                    s.hi, s.g_hi, s.verify = low.x, margin(low, s.reference), True
                elif high.passed:
                    s.lo, s.g_lo, s.hi, s.g_hi = low.x, margin(low, s.reference), high.x, margin(high, s.reference)
                else:
                    s.lo, s.g_lo = high.x, margin(high, s.reference)
                continue
            (trial,) = trials
            if trial.passed:
                if g.least_shape is None or key not in g.least_shape:
                    raise SearchError(f"{g.name} {key}: passes at the bracket's failing end, {s.lo * 1e12:g} ps")
                s.hi = s.lo
            else:
                s.g_lo = margin(trial, s.reference)
    by_name = {g.name: g for g in groups}
    for r in range(ROUNDS):
        todo = {g.name: {key: [s.lo if s.verify else s.next()] for key, s in state[g.name].items() if not s.done()}
                for g in groups}
        if not any(todo.values()):
            break
        results = run(todo, f"r{r + 1}")
        for name, keys in results.items():
            for key, [(meta, result)] in keys.items():
                s = state[name][key]
                trial = by_name[name].judge(meta, result, s.reference)
                tries[name][key].append(asdict(trial))
                if s.verify:
                    if trial.passed:
                        raise SearchError(f"{name} {key}: passes at the bracket's failing end, {s.lo * 1e12:g} ps")
                    s.g_lo, s.verify = margin(trial, s.reference), False
                    s.rounds += 1
                    continue
                s.update(todo[name][key][0], trial.passed, margin(trial, s.reference))
    open_keys = [(name, key) for name, keys in state.items() for key, s in keys.items() if not s.done()]
    if open_keys:
        raise SearchError(f"{stage}: {len(open_keys)} points still wider than {TOLERANCE * 1e12:g} ps after "
                          f"{ROUNDS} rounds, among them {open_keys[0]}")
    return {name: {key: dict(value=s.hi, reference=s.reference, rounds=s.rounds, tries=tries[name][key])
                   for key, s in keys.items()} for name, keys in state.items()}


def _label(a: float, keys: list, related, constrained) -> str:
    """A row's name: s and its index on the first grid, where it is that grid's whole row, else its
    transition and a digest of its constrained transitions."""
    if a in related and [b for _, b in keys] == list(constrained):
        return f"s{list(related).index(a)}"
    digest = hashlib.sha256(repr([b for _, b in keys]).encode()).hexdigest()[:8]
    return f"r{a * 1e12:.6g}ps_{digest}".replace(".", "p")


def point_values(runner: Runner, cond: Conditions, deck_of, jobs: list, wanted: list[list[tuple]], stage: str,
                 grid: tuple | None = None, estimates: list | None = None) -> list[dict]:
    """Each job's value at each of its wanted (related, constrained) transitions, the largest over
    its cases: one search, a group a case and related transition. ``jobs`` are (its cases, (n, row)
    -> the group name of case n at row, (case, x, related, constrained, pid) -> (Point, meta));
    ``grid`` names the rows of the first grid as before; ``estimates[t][n]`` maps a point to an
    interpolated value of case n, around which its search first tries a window."""
    related, constrained = grid or ((), ())

    def judge(meta, result, reference):
        return outcome(cond, meta, result, reference)

    groups, owners = [], []
    for t, (found, name, point) in enumerate(jobs):
        rows: dict[float, list] = {}
        for a, b in sorted(set(wanted[t])):
            rows.setdefault(a, []).append((a, b))
        for n, case in enumerate(found):
            def point_of(key, x, pid, case=case, point=point):
                return point(case, x, key[0], key[1], pid)
            guess = estimates[t][n] if estimates else {}
            for a, keys in rows.items():
                ends = {k: bracket(cond, *k) for k in keys}
                window = {}
                for k in keys:
                    if k in guess:
                        half = max(WINDOW_SHARE * abs(guess[k]), WINDOW_S)
                        low, high = max(guess[k] - half, ends[k][0]), min(guess[k] + half, ends[k][1])
                        if low < high:
                            window[k] = (low, high)
                groups.append(Group(name(n, _label(a, keys, related, constrained)), keys, point_of, judge, deck_of,
                                    ends, window=window or None))
                owners.append((t, n))
    found_all = search(runner, groups, stage)
    out = [{} for _ in jobs]
    for g, (t, n) in zip(groups, owners):
        for key, r in found_all[g.name].items():
            entry = out[t].setdefault(key, dict(value=-math.inf, cases={}))
            entry["value"] = max(entry["value"], r["value"])
            entry["cases"][n] = dict(value=r["value"], rounds=r["rounds"])
    return out


def constraint_search(runner: Runner, cond: Conditions, deck_of, jobs: list, related, constrained,
                      stage: str) -> list[dict]:
    """Constraint tables over related x constrained transition, refined as the delay tables are:
    every table's midpoints searched, and an interval split where a midpoint misses half the
    specification's bound, for up to nldm.MAX_ROUNDS rounds and nldm.MAX_POINTS points an axis.
    Every table's searches of a round run side by side. Returns each table's axes, values (the
    largest over its cases), each case's values and rounds, its rounds of refinement and its last
    round's midpoints with the worst of them."""
    first = (list(related), list(constrained))
    axes = [first for _ in jobs]
    memo: list[dict] = [{} for _ in jobs]
    rounds = [0] * len(jobs)
    checks: list[list] = [[] for _ in jobs]
    active = set(range(len(jobs)))
    while active:
        # the grid first, with the decks of a search without refinement, then its midpoints
        wanted, estimates = [[] for _ in jobs], [[{} for _ in found] for found, _, _ in jobs]
        on_grid = set()
        for t in active:
            r, c = axes[t]
            wanted[t] = [(a, b) for a in r for b in c if (a, b) not in memo[t]]
            if wanted[t]:
                on_grid.add(t)
                continue
            checks[t] = nldm.midpoints(r, c) if len(r) > 1 and len(c) > 1 else []
            wanted[t] = [pt for pt in ((ck["slew"], ck["load"]) for ck in checks[t]) if pt not in memo[t]]
            for n in range(len(jobs[t][0])):
                grid = [[memo[t][(a, b)]["cases"][n]["value"] for b in c] for a in r]
                estimates[t][n] = {pt: bilinear(r, c, grid, *pt) for pt in wanted[t]}
        if any(wanted):
            for t, found in enumerate(point_values(runner, cond, deck_of, jobs, wanted, stage, first, estimates)):
                memo[t].update(found)
        for t in sorted(active - on_grid):
            r, c = axes[t]
            if not checks[t]:
                active.discard(t)
                continue
            values = [[memo[t][(a, b)]["value"] for b in c] for a in r]
            found = {(ck["slew"], ck["load"]): {"value": memo[t][(ck["slew"], ck["load"])]["value"]}
                     for ck in checks[t]}
            results, split_r, split_c = nldm.judge(r, c, {"value": values}, checks[t], found, ("value",))
            checks[t] = results
            grown = nldm.grow(r, c, split_r, split_c)
            if grown is None or rounds[t] >= nldm.MAX_ROUNDS:
                active.discard(t)
                continue
            axes[t] = grown
            rounds[t] += 1
    out = []
    for t, (found, _, _) in enumerate(jobs):
        r, c = axes[t]
        cases = [dict(values=[[memo[t][(a, b)]["cases"][n]["value"] for b in c] for a in r],
                      rounds=max(memo[t][(a, b)]["cases"][n]["rounds"] for a in r for b in c))
                 for n in range(len(found))]
        out.append(dict(related_slews=r, constrained_slews=c,
                        values=[[memo[t][(a, b)]["value"] for b in c] for a in r], cases=cases, refined=rounds[t],
                        midpoints=checks[t], worst_between=nldm.worst_of(checks[t]) if checks[t] else {}))
    return out


def table_fields(searched: dict) -> dict:
    """A searched table's fields as the Liberty and the reports read them, without its cases."""
    return {k: v for k, v in searched.items() if k != "cases"}


def searched_tables(runner: Runner, cond: Conditions, deck_of, jobs: list, related, constrained,
                    stage: str) -> list[dict]:
    """Each job's table from one refined search beside the others, with its cases' records."""
    searched = constraint_search(runner, cond, deck_of, [job for _, job in jobs], related, constrained, stage)
    return [dict(fields, **table_fields(table),
                 cases=[dict(case=case.record() if isinstance(case, Case) else case, **c)
                        for case, c in zip(job[0], table["cases"], strict=True)])
            for (fields, job), table in zip(jobs, searched, strict=True)]
