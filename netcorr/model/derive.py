from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import sympy as sp
from scipy.integrate import quad
from scipy.optimize import fsolve

from ..files import atomic_write, revision
from .unified import CONDITION_ONE_PRINTED

# the paper's printed constants, exact
A = sp.Rational(693, 1000)       # 0.693
B = sp.Rational(377, 1000)       # 0.377
P65 = sp.Rational(65, 100)
P36 = sp.Rational(36, 100)
P15 = sp.Rational(15, 100)
P25 = sp.Rational(25, 100)

PRINTED = {"K": 0.9513, "H": 1.1479, "D": 1.496, "condition_one": CONDITION_ONE_PRINTED,
           "fit_slope": 0.45, "fit_intercept": 0.25}

# the named point of the (23) comparison: tf exceeds the RC part there
POINT_23 = {"rl_z0": 0.3, "rtr_z0": 0.25, "cl_cl": 0.1}
FIT_RANGE = (0.25, 1.0)          # Rtr/Z0 over which (12) is fitted to (11)

r, l, c, L, rtr, cl, trise = sp.symbols("r l c L R_tr C_L T_rise", positive=True)
ro, co = sp.symbols("R_o C_o", positive=True)
Z0 = sp.sqrt(l / c)
TF = L * sp.sqrt(l * c)


def load_term():
    return A * cl * (r * L + P65 * rtr + P36 * Z0)


def eq22():
    rlc = TF + load_term()
    rc = B * r * c * L ** 2 + A * rtr * c * L + load_term()
    return sp.Max(rlc, rc)


def eq25():
    return (sp.Max(TF + P15 * (r * L / Z0) * trise, B * r * c * L ** 2 + A * rtr * c * L)
            + P25 * (1 + rtr / Z0) * trise + load_term())


def step_reduces_25_to_22() -> bool:
    """(25) at Trise = 0 is max(a, b) + x and (22) is max(a + x, b + x), with the same a, b and x.

    sympy keeps max(a + x, b + x) as it stands, so the two are matched term by term: each
    argument of (22)'s max is an argument of (25)'s max plus what (25) adds outside it,
    and max(a + x, b + x) = max(a, b) + x is then checked as a piecewise identity.
    """
    e25, e22 = eq25().subs(trise, 0), eq22()
    m25, m22 = e25.atoms(sp.Max), e22.atoms(sp.Max)
    if len(m25) != 1 or len(m22) != 1:
        return False
    (m25,), (m22,) = m25, m22
    outside = e25 - m25
    if sp.simplify(e22 - m22) != 0 or len(m25.args) != len(m22.args):
        return False
    matched = all(any(sp.simplify(u - v - outside) == 0 for v in m25.args) for u in m22.args)
    a_, b_, x_ = sp.symbols("a b x", real=True)
    identity = sp.simplify((sp.Max(a_ + x_, b_ + x_) - sp.Max(a_, b_) - x_).rewrite(sp.Piecewise)) == 0
    return matched and identity


def printed_23_gap(point: dict = POINT_23) -> dict:
    """(22) and (23) as printed, over tf, at a point in the ratio notation of (1)."""
    x, rt, cr = point["rl_z0"], point["rtr_z0"], point["cl_cl"]
    rc = 0.377 * x + 0.693 * rt
    load = 0.693 * cr * (x + 0.65 * rt + 0.36)
    eq22_tf = max(1.0, rc) + load
    eq23_tf = max(1.0, rc + load)
    return dict(point=point, rc_tf=rc, load_tf=load, eq22_tf=eq22_tf, eq23_tf=eq23_tf,
                gap=(eq23_tf - eq22_tf) / eq22_tf)


def optimum():
    """k, h and the delay constant of (36) and (37), by minimising (31) along (35)."""
    kappa = sp.symbols("kappa", positive=True)
    k = kappa * r * L / Z0
    h = A * k * ro / (k * Z0 - B * r * L)                                 # (35)
    delay = TF + A * co * (h * r * L + P65 * k * ro + P36 * h * k * Z0)   # (31) on the boundary
    g = sp.simplify((delay - TF) / (r * L * ro * co / Z0))
    if g.free_symbols != {kappa}:
        raise RuntimeError(f"(31) along (35) does not reduce to a function of kappa alone: {g}")
    roots = [x for x in sp.solve(sp.diff(g, kappa), kappa) if x.is_real and x > B]
    if len(roots) != 1:
        raise RuntimeError(f"(31) along (35) has {len(roots)} stationary points above kappa = 0.377")
    K = roots[0]
    H = sp.simplify(A * K / (K - B))
    return dict(K=K, H=H, D=sp.simplify(g.subs(kappa, K)))


def condition_one():
    """(33) at (39): the constant in front of sqrt(r Ro Co / l), and the printed form's units."""
    k = sp.sqrt(B * r * c * L ** 2 / (A * ro * co))
    h = sp.sqrt(ro * c / (co * r))
    value = B * r * L / (k * Z0) + A * ro / (h * Z0)
    constant = sp.simplify(value / sp.sqrt(r * ro * co / l))
    if constant.free_symbols:
        raise RuntimeError(f"(33) at (39) is not a constant times sqrt(r Ro Co / l): {constant}")
    # rL Ro Co / Z0 is a time; over tf it is r Ro Co / l, dimensionless
    over_tf = sp.simplify(r * L * ro * co / Z0 / TF - r * ro * co / l)
    return dict(constant=constant, printed_over_tf_is_r_ro_co_over_l=(over_tf == 0))


def line_fit(a: float, b: float) -> tuple[float, float]:
    """Least-squares line through ln(4 / (3 - x)) over a <= x <= b: (11) against (12)."""
    x, m, q = sp.symbols("x m q", real=True)
    f = sp.log(4 / (3 - x))
    a_, b_ = sp.nsimplify(a), sp.nsimplify(b)
    error = sp.integrate((f - m * x - q) ** 2, (x, a_, b_))
    sol = sp.solve([sp.diff(error, m), sp.diff(error, q)], [m, q], dict=True)
    if len(sol) != 1:
        raise RuntimeError(f"the line fit over [{a}, {b}] has {len(sol)} solutions")
    return float(sol[0][m]), float(sol[0][q])


def _numeric_fit(a: float, b: float) -> tuple[float, float]:
    """The least-squares line through ln(4 / (3 - x)) over [a, b], by quadrature."""
    def f(x):
        return math.log(4.0 / (3.0 - x))

    w = b - a
    mean_x = (a + b) / 2.0
    var_x = w * w / 12.0
    mean_f = quad(f, a, b, epsabs=1e-14, epsrel=1e-13)[0] / w
    mean_xf = quad(lambda x: x * f(x), a, b, epsabs=1e-14, epsrel=1e-13)[0] / w
    slope = (mean_xf - mean_x * mean_f) / var_x
    return slope, mean_f - slope * mean_x


def printed_fit_range() -> tuple[float, float] | None:
    """The Rtr/Z0 interval over which the printed pair (0.45, 0.25) is the least-squares line."""
    target = (PRINTED["fit_slope"], PRINTED["fit_intercept"])

    # centre and log half-width keep the interval proper while the solver moves it
    def miss(v):
        centre, half = v[0], math.exp(v[1])
        a, b = centre - half, centre + half
        if b >= 3.0:
            return [1.0, 1.0]
        slope, intercept = _numeric_fit(a, b)
        return [slope - target[0], intercept - target[1]]

    start = [sum(FIT_RANGE) / 2.0, math.log((FIT_RANGE[1] - FIT_RANGE[0]) / 2.0)]
    root, _, ok, _ = fsolve(miss, start, full_output=True, xtol=1e-13)
    if ok != 1 or max(abs(v) for v in miss(root)) > 1e-9:
        return None
    a, b = root[0] - math.exp(root[1]), root[0] + math.exp(root[1])
    return (float(a), float(b)) if 0.0 <= a < b < 3.0 else None


@dataclass
class Derivation:
    step_identity: bool
    gap_23: dict
    K: float
    H: float
    D: float
    K_exact: str
    condition_one: float
    condition_units: bool
    fit: tuple[float, float]
    fit_range: tuple[float, float] | None


def derive() -> Derivation:
    opt = optimum()
    cond = condition_one()
    return Derivation(step_identity=step_reduces_25_to_22(), gap_23=printed_23_gap(),
                      K=float(opt["K"]), H=float(opt["H"]), D=float(opt["D"]), K_exact=sp.sstr(opt["K"]),
                      condition_one=float(cond["constant"]),
                      condition_units=bool(cond["printed_over_tf_is_r_ro_co_over_l"]),
                      fit=line_fit(*FIT_RANGE), fit_range=printed_fit_range())


def report_text(d: Derivation, run: str) -> str:
    g = d.gap_23
    p = g["point"]
    fr = (f"[{d.fit_range[0]:.3f}, {d.fit_range[1]:.3f}]" if d.fit_range
          else "none found: no interval makes the printed pair the least-squares line")
    lines = [
        "# Derivations of the unified model",
        "",
        f"Generated by netcorr/model/derive.py from the run {run}.",
        "",
        "Each constant is recomputed in sympy from the paper's own equations and printed "
        "constants (0.377, 0.693, 0.65, 0.36); the recomputed value is the one the code uses "
        "and the tests check. The paper's printed value stands beside it.",
        "",
        "| item | recomputed | printed |",
        "|---|---|---|",
        f"| K of (36), k_opt = K rL/Z0 | {d.K:.5f} | {PRINTED['K']} |",
        f"| H of (36), h_opt = H Ro/Z0 | {d.H:.5f} | {PRINTED['H']} |",
        f"| constant of (37), t = tf + D rL Ro Co / Z0 | {d.D:.5f} | {PRINTED['D']} |",
        f"| Condition I: (33) at (39) | {d.condition_one:.5f} sqrt(r Ro Co / l) | "
        f"{PRINTED['condition_one']} sqrt(rL Ro Co / Z0) |",
        f"| slope of (12) fitted to (11), Rtr/Z0 in [{FIT_RANGE[0]:g}, {FIT_RANGE[1]:g}] | {d.fit[0]:.4f} | {PRINTED['fit_slope']} |",
        f"| intercept of the same fit | {d.fit[1]:.4f} | {PRINTED['fit_intercept']} |",
        "",
        f"K in closed form: {d.K_exact}.",
        "",
        "## Condition I",
        "",
        "Substituting (39) in (33) gives the sum of sqrt(0.377 x 0.693) and 0.693 times "
        f"sqrt(r Ro Co / l), that is {d.condition_one:.4f} sqrt(r Ro Co / l). The printed "
        f"form, {PRINTED['condition_one']} sqrt(rL Ro Co / Z0), is a square root of a time; "
        "over tf, rL Ro Co / (Z0 tf) "
        + ("equals" if d.condition_units else "does not equal")
        + " r Ro Co / l, so with the missing 1/tf the two forms differ in their constant only. "
        f"Between sqrt(r Ro Co / l) = 1/{PRINTED['condition_one']} = {1 / PRINTED['condition_one']:.4f} "
        f"and 1/{d.condition_one:.4f} = {1 / d.condition_one:.4f} the verdicts differ: the derived "
        "form says RLC optimum, the printed one RC. The code uses the derived constant; the "
        "path report prints both verdicts.",
        "",
        "## Step input: (25) against (22) and (23)",
        "",
        "With Trise = 0, (25) is max(a, b) + x and (22) = max((20), (21)) is max(a + x, b + x), "
        "with a = tf, b the RC part and x the load term. "
        + ("sympy matches the three terms of the two equations and proves max(a + x, b + x) = "
           "max(a, b) + x as a piecewise identity: the step input reduces (25) to (22), whose "
           "load term stands outside the max." if d.step_identity
           else "sympy does NOT match the terms of the two equations: (25) at Trise = 0 is not (22)."),
        "",
        "(23) and (24) as printed put the load term inside the max. At the named point "
        f"rL/Z0 = {p['rl_z0']:g}, Rtr/Z0 = {p['rtr_z0']:g}, CL/cL = {p['cl_cl']:g}, where tf exceeds "
        f"the RC part ({g['rc_tf']:.4f} tf), (22) gives {g['eq22_tf']:.4f} tf and the printed (23) "
        f"{g['eq23_tf']:.4f} tf: {100 * g['gap']:+.2f} %. The code implements (22).",
        "",
        "## Time origin",
        "",
        "Delays count from the start of the source ramp. In (25), a matched lossless line "
        "(Rtr = Z0, r = 0, CL = 0) gives tf + 0.5 Trise and an open lossless line driven "
        "through Rtr = 0.25 Z0 gives tf + 0.3125 Trise; the model's tests check both.",
        "",
        "## The linear fit of (11) to (12)",
        "",
        f"Least squares, uniform in Rtr/Z0 over [{FIT_RANGE[0]:g}, {FIT_RANGE[1]:g}], gives "
        f"ln(4 / (3 - Rtr/Z0)) about {d.fit[0]:.4f} Rtr/Z0 + {d.fit[1]:.4f}. The printed pair "
        f"(0.45, 0.25) is the least-squares line over Rtr/Z0 in {fr}.",
    ]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None, prog: str = "netcorr derive") -> int:
    from ..inputs import Parser
    ap = Parser(prog=prog, description="re-derive the unified model's constants in sympy")
    ap.add_argument("--reports", default="build/reports",
                    help="folder of derivation.md (default: build/reports; give reports for the committed one)")
    args = ap.parse_args(argv)
    d = derive()
    run = f"`{prog}` at {revision()}, sympy {sp.__version__}, {date.today().isoformat()}"
    path = atomic_write(Path(args.reports) / "derivation.md", report_text(d, run))
    print(f"K {d.K:.5f}, H {d.H:.5f}, D {d.D:.5f}, Condition I {d.condition_one:.5f}, "
          f"fit {d.fit[0]:.4f} {d.fit[1]:.4f} -> {path}")
    return 0 if d.step_identity else 1


if __name__ == "__main__":
    sys.exit(main(prog="python -m netcorr.model.derive"))
