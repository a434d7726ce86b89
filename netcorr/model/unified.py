from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

class ModelError(ValueError):
    """An input outside the model's domain."""


@dataclass(frozen=True)
class Coefficients:
    """The eight coefficients of (25), as products of the paper's printed constants.

    (25) = max(tf + tof_ramp (rL/Z0) Trise, distributed r c L^2 + driver Rtr c L)
           + (ramp + ramp_driver Rtr/Z0) Trise
           + CL (load_line rL + load_driver Rtr + load_z0 Z0)
    """

    name: str
    tof_ramp: float
    distributed: float
    driver: float
    ramp: float
    ramp_driver: float
    load_line: float
    load_driver: float
    load_z0: float

    def __post_init__(self):
        for f in fields(self)[1:]:
            v = getattr(self, f.name)
            if not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
                raise ModelError(f"coefficient set {self.name!r}: {f.name} must be a finite number >= 0, got {v!r}")

    @classmethod
    def from_file(cls, path: Path) -> "Coefficients":
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no coefficient set")
        try:
            data = json.loads(path.read_text())
            return cls(**data)
        except (json.JSONDecodeError, TypeError) as e:
            raise ModelError(f"{path}: cannot read a coefficient set: {e}") from None

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1)


# the paper's set: 0.693 (rL + 0.65 Rtr + 0.36 Z0) of (20) expands to three products
PAPER = Coefficients(name="paper", tof_ramp=0.15, distributed=0.377, driver=0.693, ramp=0.25,
                     ramp_driver=0.25, load_line=0.693, load_driver=0.693 * 0.65,
                     load_z0=0.693 * 0.36)


def _positive(**values) -> None:
    for k, v in values.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ModelError(f"{k} must be finite and > 0, got {v!r}")


def _non_negative(**values) -> None:
    for k, v in values.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise ModelError(f"{k} must be finite and >= 0, got {v!r}")


def z0(l: float, c: float) -> float:
    _positive(l=l, c=c)
    return math.sqrt(l / c)


def tf(l: float, c: float, length: float) -> float:
    """Time of flight, the paper's L sqrt(lc)."""
    _positive(l=l, c=c, length=length)
    return length * math.sqrt(l * c)


@dataclass(frozen=True)
class Ratios:
    """The basis variables of (1) and the ramp's Trise/tf."""
    rl_z0: float
    cl_cl: float
    rtr_z0: float
    trise_tf: float


def ratios(r: float, l: float, c: float, length: float, rtr: float, cl: float, trise: float = 0.0) -> Ratios:
    _line_args(r, l, c, length, rtr, cl, trise)
    zo = z0(l, c)
    return Ratios(r * length / zo, cl / (c * length), rtr / zo, trise / tf(l, c, length))


def distributed(coef: Coefficients, r: float, c: float, length: float) -> float:
    """The distributed line term, 0.377 r c L^2 in the paper: the only place its coefficient is applied."""
    return coef.distributed * r * c * length ** 2


def _load(coef: Coefficients, r: float, length: float, rtr: float, cl: float, zo: float) -> float:
    """The load term of (20): 0.693 CL (rL + 0.65 Rtr + 0.36 Z0)."""
    return cl * (coef.load_line * r * length + coef.load_driver * rtr + coef.load_z0 * zo)


def _line_args(r, l, c, length, rtr, cl, trise=0.0):
    _positive(l=l, c=c, length=length)
    _non_negative(r=r, rtr=rtr, cl=cl, trise=trise)


def eq16_sakurai_rc(r, l, c, length, rtr, cl, coef: Coefficients = PAPER) -> float:
    """(16), Sakurai's RC delay: 0.377 r c L^2 + 0.693 (Rtr c L + r L CL + Rtr CL).

    The set's driver coefficient serves both lumped driver terms and its load_line the r L CL term.
    """
    _line_args(r, l, c, length, rtr, cl)
    return (distributed(coef, r, c, length)
            + coef.driver * (rtr * c * length + rtr * cl) + coef.load_line * r * length * cl)


def eq20_rlc(r, l, c, length, rtr, cl, coef: Coefficients = PAPER) -> float:
    """(20), the RLC delay: tf + 0.693 CL (rL + 0.65 Rtr + 0.36 Z0)."""
    _line_args(r, l, c, length, rtr, cl)
    return tf(l, c, length) + _load(coef, r, length, rtr, cl, z0(l, c))


def eq21_modified_rc(r, l, c, length, rtr, cl, coef: Coefficients = PAPER) -> float:
    """(21), the modified RC delay: 0.377 r c L^2 + 0.693 Rtr c L + 0.693 CL (rL + 0.65 Rtr + 0.36 Z0)."""
    _line_args(r, l, c, length, rtr, cl)
    return distributed(coef, r, c, length) + coef.driver * rtr * c * length + _load(coef, r, length, rtr, cl, z0(l, c))


def eq22_max(inductive: float, resistive: float) -> float:
    """The max of (22), which (25), (26) and (31) take too: the only place it is applied."""
    return max(inductive, resistive)


def eq22_unified_step(r, l, c, length, rtr, cl, coef: Coefficients = PAPER) -> float:
    """(22), the step-input delay: max((20), (21)); the load term stands outside the max."""
    return eq22_max(eq20_rlc(r, l, c, length, rtr, cl, coef), eq21_modified_rc(r, l, c, length, rtr, cl, coef))


def eq25_ramp(r, l, c, length, rtr, cl, trise, coef: Coefficients = PAPER) -> float:
    """(25), the ramp-input delay, counted from the start of the source ramp of duration Trise.

    The paper's symbols in SI units: r, l, c per metre, L = length, Rtr the driver's
    resistance, CL the far-end load.
    """
    _line_args(r, l, c, length, rtr, cl, trise)
    zo, t_f = z0(l, c), tf(l, c, length)
    inductive = t_f + coef.tof_ramp * (r * length / zo) * trise
    resistive = distributed(coef, r, c, length) + coef.driver * rtr * c * length
    return (eq22_max(inductive, resistive) + (coef.ramp + coef.ramp_driver * rtr / zo) * trise
            + _load(coef, r, length, rtr, cl, zo))


def eq26_branches(x: Ratios, coef: Coefficients = PAPER) -> tuple[float, float]:
    """The two branches of the max of (26) over tf: time of flight, and the RC charge of (33)."""
    _non_negative(rl_z0=x.rl_z0, cl_cl=x.cl_cl, rtr_z0=x.rtr_z0, trise_tf=x.trise_tf)

    # the distributed term over tf is 0.377 rL/Z0, since c L Z0 = tf
    dist = distributed(coef, x.rl_z0, 1.0, 1.0)
    return 1.0 + coef.tof_ramp * x.rl_z0 * x.trise_tf, dist + coef.driver * x.rtr_z0


def eq26_ramp_ratio(x: Ratios, coef: Coefficients = PAPER) -> float:
    """(26), (25) over tf in the basis ratios."""
    return (eq22_max(*eq26_branches(x, coef))
            + (coef.ramp + coef.ramp_driver * x.rtr_z0) * x.trise_tf
            + x.cl_cl * (coef.load_line * x.rl_z0 + coef.load_driver * x.rtr_z0 + coef.load_z0))


def _repeater_args(r, l, c, length, ro, co, k, h):
    _positive(l=l, c=c, length=length, ro=ro, co=co, k=k, h=h)
    _non_negative(r=r)


def _repeater_load(coef, r, length, ro, co, k, h, zo):
    """The repeaters' load part of (28): 0.693 Co (h rL + 0.65 k Ro + 0.36 h k Z0)."""
    return co * (coef.load_line * h * r * length + coef.load_driver * k * ro + coef.load_z0 * h * k * zo)


def eq32_rc_charge(r, l, c, length, ro, co, k, h, coef: Coefficients = PAPER) -> float:
    """(32)'s left side: 0.377 r c L^2 / k + 0.693 Ro c L / h."""
    _repeater_args(r, l, c, length, ro, co, k, h)
    return k * distributed(coef, r, c, length / k) + coef.driver * ro * c * length / h


def eq28_repeated_rlc(r, l, c, length, ro, co, k, h, coef: Coefficients = PAPER) -> float:
    """(28), k repeaters of size h, RLC: tf + 0.693 Co (h rL + 0.65 k Ro + 0.36 h k Z0)."""
    _repeater_args(r, l, c, length, ro, co, k, h)
    return tf(l, c, length) + _repeater_load(coef, r, length, ro, co, k, h, z0(l, c))


def eq29_repeated_rc(r, l, c, length, ro, co, k, h, coef: Coefficients = PAPER) -> float:
    """(29), k repeaters of size h, RC: (32)'s left side plus the load part of (28)."""
    return (eq32_rc_charge(r, l, c, length, ro, co, k, h, coef)
            + _repeater_load(coef, r, length, ro, co, k, h, z0(l, c)))


def eq31_repeated(r, l, c, length, ro, co, k, h, coef: Coefficients = PAPER) -> float:
    """(31) = (30) = max((28), (29)): max(tf, (32)'s left side) + the load part."""
    return eq22_max(eq28_repeated_rlc(r, l, c, length, ro, co, k, h, coef),
               eq29_repeated_rc(r, l, c, length, ro, co, k, h, coef))


def eq33_regime(r, l, c, length, ro, co, k, h, coef: Coefficients = PAPER) -> tuple[float, str]:
    """(33): 0.377 rL/(k Z0) + 0.693 Ro/(h Z0), and 'inductive' where it is <= 1, else 'resistive'."""
    value = eq32_rc_charge(r, l, c, length, ro, co, k, h, coef) / tf(l, c, length)
    return value, ("inductive" if value <= 1.0 else "resistive")


def eq35_size_at_boundary(r, l, c, length, ro, k, coef: Coefficients = PAPER) -> float:
    """(35): the size h that puts k repeaters on the boundary (34), 0.693 k Ro / (k Z0 - 0.377 rL)."""
    _positive(l=l, c=c, length=length, ro=ro, k=k)
    _non_negative(r=r)

    # (34) solved for h: the distributed part over tf leaves 1 - 0.377 rL/(k Z0) for the driver part
    spare = 1.0 - k * distributed(coef, r, c, length / k) / tf(l, c, length)
    if spare <= 0.0:
        raise ModelError(f"(35): k Z0 - 0.377 rL <= 0 (k = {k:g}): the segments are resistive at any size, "
                         "no h reaches the boundary")
    return coef.driver * ro / (z0(l, c) * spare)


def optimum_constants(coef: Coefficients = PAPER) -> tuple[float, float, float]:
    """K, H and D of (36) and (37) for a coefficient set: k = K rL/Z0, h = H Ro/Z0,
    t = tf + D rL Ro Co / Z0.

    Along (35), with k = kappa rL/Z0, (31) is tf + (rL Ro Co / Z0) g(kappa) where
    g = a (c1 kappa + c3 kappa^2) / (kappa - b) + c2 kappa; g' = 0 gives
    kappa = b + sqrt(a b (b c3 + c1) / (a c3 + c2)). derive.py re-derives it in sympy.
    """
    a, b = coef.driver, distributed(coef, 1.0, 1.0, 1.0)
    c1, c2, c3 = coef.load_line, coef.load_driver, coef.load_z0
    if not (a > 0 and b > 0 and a * c3 + c2 > 0):
        raise ModelError(f"coefficient set {coef.name!r} has no RLC optimum")
    kappa = b + math.sqrt(a * b * (b * c3 + c1) / (a * c3 + c2))
    g = a * (c1 * kappa + c3 * kappa ** 2) / (kappa - b) + c2 * kappa
    return kappa, a * kappa / (kappa - b), g


def eq36_rlc_optimum(r, l, c, length, ro, coef: Coefficients = PAPER) -> tuple[float, float]:
    """(36): k_opt = 0.9513 rL/Z0 and h_opt = 1.1479 Ro/Z0 (the constants recomputed for the set)."""
    _positive(l=l, c=c, length=length, ro=ro, r=r)
    K, H, _ = optimum_constants(coef)
    zo = z0(l, c)
    return K * r * length / zo, H * ro / zo


def eq37_rlc_optimum_delay(r, l, c, length, ro, co, coef: Coefficients = PAPER) -> float:
    """(37): tf + 1.496 rL Ro Co / Z0 (the constant recomputed for the set)."""
    _positive(l=l, c=c, length=length, ro=ro, co=co)
    _non_negative(r=r)
    _, _, D = optimum_constants(coef)
    return tf(l, c, length) + D * r * length * ro * co / z0(l, c)


def eq39_rc_optimum(r, l, c, length, ro, co, coef: Coefficients = PAPER) -> tuple[float, float]:
    """(39), Bakoglu's optimum: k = sqrt(0.377 r c L^2 / (0.693 Ro Co)), h = sqrt(Ro c / (Co r))."""
    _positive(l=l, c=c, length=length, ro=ro, co=co, r=r)
    return (math.sqrt(distributed(coef, r, c, length) / (coef.driver * ro * co)),
            math.sqrt(ro * c / (co * r)))


BAKOGLU_DELAY = 2.5     # (40) as printed, from Bakoglu's own 0.4 and 0.7


def eq40_rc_optimum_delay(r, l, c, length, ro, co) -> float:
    """(40): 2.5 sqrt(Ro Co r c) L, the delay at Bakoglu's optimum."""
    _positive(l=l, c=c, length=length, ro=ro, co=co)
    _non_negative(r=r)
    return BAKOGLU_DELAY * math.sqrt(ro * co * r * c) * length


def condition_one(r, l, c, length, ro, co, coef: Coefficients = PAPER) -> tuple[float, str]:
    """Condition I as derived: (33) at the RC optimum (39), which is 1.204 sqrt(r Ro Co / l)
    with the paper's set. Returns the value and 'rlc' (use (36), (37)) where it is <= 1, else 'rc'."""
    k, h = eq39_rc_optimum(r, l, c, length, ro, co, coef)
    value, _ = eq33_regime(r, l, c, length, ro, co, k, h, coef)
    return value, ("rlc" if value <= 1.0 else "rc")


CONDITION_ONE_PRINTED = 1.332


def condition_one_printed(r, l, c, length, ro, co) -> tuple[float, str]:
    """Condition I as printed, 1.332 sqrt(rL Ro Co / Z0), with the 1/tf it needs to be dimensionless."""
    _positive(l=l, c=c, length=length, ro=ro, co=co)
    _non_negative(r=r)
    value = CONDITION_ONE_PRINTED * math.sqrt(r * length * ro * co / (z0(l, c) * tf(l, c, length)))
    return value, ("rlc" if value <= 1.0 else "rc")
