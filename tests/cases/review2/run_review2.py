import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
# decks and logs go to the system temp directory, never the source tree; no waveform is saved
WORK = os.path.join(tempfile.gettempdir(), "netcorr_review2")
MAX_JOBS = 3
TF = 50e-12  # case 1 time unit (time of flight)
MEAS_RE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def fill(template, **values):
    with open(os.path.join(HERE, template)) as fh:
        text = fh.read()
    for key, val in values.items():
        text = text.replace("@%s@" % key, str(val))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError("unfilled placeholders %s in %s" % (left, template))
    return text


def run_deck(name, text, spiceinit=None):
    """Write deck to its own folder under WORK, run ngspice -b, return (stdout, seconds)."""
    folder = os.path.join(WORK, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".cir")
    with open(deck, "w") as fh:
        fh.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(spiceinit or "* no options\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.time()
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    secs = time.time() - t0
    with open(os.path.join(folder, name + ".log"), "w") as fh:
        fh.write(proc.stdout)
    if proc.returncode != 0:
        raise RuntimeError("ngspice failed on %s (rc %d), see %s" % (name, proc.returncode, folder))
    return proc.stdout, secs


def meas(stdout):
    out = {}
    for key, val in MEAS_RE.findall(stdout):
        try:
            out[key.lower()] = float(val)
        except ValueError:
            pass
    return out


def rlc_ladder(n):
    """n pi sections: series R, L per section; C/n at inner nodes, C/2n at both ends."""
    lines = [".param nsec=%d" % n]
    for k in range(1, n + 1):
        a = "n%d" % (k - 1)
        b = "far" if k == n else "n%d" % k
        lines.append("R%d %s m%d {rtot/nsec}" % (k, a, k))
        lines.append("L%d m%d %s {ltot/nsec}" % (k, k, b))
    for k in range(0, n + 1):
        node = "far" if k == n else "n%d" % k
        frac = "ctot/(2*nsec)" if k in (0, n) else "ctot/nsec"
        lines.append("C%d %s 0 {%s}" % (k, node, frac))
    return "\n".join(lines)


def rc_ladder(n):
    """n pi sections from node pin to node far: R/n series, C/n inner, C/2n at both ends."""
    lines = [".param nsec=%d" % n]
    for k in range(1, n + 1):
        a = "pin" if k == 1 else "n%d" % (k - 1)
        b = "far" if k == n else "n%d" % k
        lines.append("R%d %s %s {rtot/nsec}" % (k, a, b))
    for k in range(0, n + 1):
        node = "pin" if k == 0 else ("far" if k == n else "n%d" % k)
        frac = "ctot/(2*nsec)" if k in (0, n) else "ctot/nsec"
        lines.append("C%d %s 0 {%s}" % (k, node, frac))
    return "\n".join(lines)


def pool_run(jobs):
    """jobs: list of (key, name, text, spiceinit). Returns {key: (stdout, secs)}."""
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as ex:
        futs = {key: ex.submit(run_deck, name, text, init) for key, name, text, init in jobs}
        return {key: f.result() for key, f in futs.items()}


# case 1
CASE1_POINTS = [(0.1, 0.0), (0.1, 2.0), (2.3, 0.0), (2.3, 2.0)]  # (rL/Z0, Trise/tf)


def case1(ns=(200, 400, 800), points=CASE1_POINTS):
    full = list(points) == CASE1_POINTS
    jobs = []
    for rr, tr in points:
        for n in ns:
            trise = max(tr * TF, 1e-15)  # a step is a 1 fs edge
            tstep = TF / (4 * n)
            text = fill("case1_rlc_line.cir.in", RRATIO=rr, TRISE="%.6g" % trise,
                        LADDER=rlc_ladder(n), TSTEP="%.6g" % tstep, TSTOP="%.6g" % (5 * TF))
            name = "c1_r%g_t%g_n%d" % (rr, tr, n)
            jobs.append(((rr, tr, n), name, text, None))
    res = pool_run(jobs)
    print("CASE 1: far-end 50 % delay from source ramp start, units of tf = 50 ps")
    print("%-8s %-9s %s" % ("rL/Z0", "Trise/tf", "  ".join("N=%-5d t50/tf  run_s" % n for n in ns)))
    best = {}
    for rr, tr in points:
        row = []
        for n in ns:
            out, secs = res[(rr, tr, n)]
            d = meas(out)["t50far"] / TF
            row.append("%-7s %.5f %6.1f" % ("", d, secs))
            best[(rr, tr, n)] = d
        conv = ", ".join("%d->%d: %.3f %%" % (a, b, 100 * abs(best[(rr, tr, b)] / best[(rr, tr, a)] - 1))
                         for a, b in zip(ns[:-1], ns[1:]))
        print("%-8g %-9g %s   [%s]" % (rr, tr, "  ".join(row), conv))
    print("  runtime total (s): %.1f" % sum(s for _, s in res.values()))
    if not full:
        return
    n = ns[-1]
    a1, d1 = best[(0.1, 0.0, n)], best[(0.1, 2.0, n)]
    a2, d2 = best[(2.3, 0.0, n)], best[(2.3, 2.0, n)]
    # model delay = A_i + g*Trise, A_i = step delay; errors at the ramp points:
    # e1(g) = (a1 + 2g - d1)/d1, e2(g) = (a2 + 2g - d2)/d2 (Trise = 2 tf)
    # minimax: e1 = -e2 -> (a1+2g-d1)/d1 + (a2+2g-d2)/d2 = 0
    g = (2 - a1 / d1 - a2 / d2) / (2 / d1 + 2 / d2)
    e1 = (a1 + 2 * g - d1) / d1
    e2 = (a2 + 2 * g - d2) / d2
    print("minimax with N=%d figures: A(0.1)=%.4f, A(2.3)=%.4f, D(0.1,2tf)=%.4f, D(2.3,2tf)=%.4f" % (n, a1, a2, d1, d2))
    print("  g per line alone: g1=(D1-A1)/2=%.4f, g2=(D2-A2)/2=%.4f" % ((d1 - a1) / 2, (d2 - a2) / 2))
    print("  g* = (2 - A1/D1 - A2/D2) / (2/D1 + 2/D2) = %.4f ; errors e1 = %+.2f %%, e2 = %+.2f %%" % (g, 100 * e1, 100 * e2))
    print("paper eq. (26) with CL = 0, Rtr/Z0 = 0.25, evaluated at the same points against the N=%d figures:" % n)
    for rr, tr in points:
        model = max(1 + 0.15 * rr * tr, 0.377 * rr + 0.693 * 0.25) + 0.25 * (1 + 0.25) * tr
        print("  rL/Z0=%-4g Trise/tf=%g: eq.(26) %.4f tf, simulated %.4f tf, error %+.2f %%"
              % (rr, tr, model, best[(rr, tr, n)], 100 * (model / best[(rr, tr, n)] - 1)))


def case1_ltra(divs=(800, 3200)):
    """Cross-check with ngspice's LTRA line model; time step tf/div."""
    jobs = []
    for rr, tr in CASE1_POINTS:
        for div in divs:
            text = fill("case1_ltra_line.cir.in", RRATIO=rr, TRISE="%.6g" % max(tr * TF, 1e-15),
                        TSTEP="%.6g" % (TF / div), TSTOP="%.6g" % (5 * TF))
            jobs.append(((rr, tr, div), "c1ltra_r%g_t%g_d%d" % (rr, tr, div), text, None))
    res = pool_run(jobs)
    print("CASE 1 cross-check, LTRA line: far-end 50 % delay / tf")
    for rr, tr in CASE1_POINTS:
        print("%-8g %-9g %s" % (rr, tr, "  ".join("dt=tf/%d: %.5f (%.1f s)" % (
            d, meas(res[(rr, tr, d)][0])["t50far"] / TF, res[(rr, tr, d)][1]) for d in divs)))


# case 2
def case2(ns=(5, 20, 200, 400, 800)):
    T = 750e-12
    jobs = []
    for n in ns:
        text = fill("case2_rc_line.cir.in", LADDER=rc_ladder(n), TSTEP="%.6g" % (T / 4000),
                    TSTOP="%.6g" % (4 * T))
        jobs.append((n, "c2_n%d" % n, text, None))
    res = pool_run(jobs)
    print("CASE 2: Rtr=750 ohm, C=1 pF, rL=3 kohm, T=Rtr*C=750 ps; times from source 50 %")
    prev = None
    for n in ns:
        out, secs = res[n]
        m = meas(out)
        pin, far = m["dpin"] / T, m["dfar"] / T
        line = "N=%-4d pin50 = %.5f T  far50 = %.5f T  pin->far = %.5f T  run %.1f s" % (n, pin, far, far - pin, secs)
        if prev:
            line += "  [far vs previous N: %.4f %%, pin: %.4f %%]" % (100 * abs(far / prev[1] - 1), 100 * abs(pin / prev[0] - 1))
        print(line)
        prev = (pin, far)
    pin, far = prev
    lumped = far - 0.69
    print("  lumped-pin interconnect figure: far50 - 0.69 T = %.4f T ; measured pin->far %.4f T ; error %+.2f %%"
          % (lumped, far - pin, 100 * (lumped / (far - pin) - 1)))
    print("  claimed formula 0.377*rL*C + 0.693*Rtr*C = %.4f T vs measured far50 %.4f T (%+.2f %%)"
          % (0.377 * 4 + 0.693, far, 100 * ((0.377 * 4 + 0.693) / far - 1)))


# case 3
def pdk_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    combined = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    lines, inside = [], False
    with open(os.path.join(combined, "sky130.lib.spice")) as fh:
        for raw in fh:
            s = raw.strip()
            if s.lower() == ".lib tt":
                inside = True
                continue
            if inside and s.lower().startswith(".endl"):
                break
            if inside:
                if s.lower().startswith(".param"):
                    lines.append(s)
                elif s.lower().startswith(".include"):
                    rel = s.split(None, 1)[1].strip().strip('"')
                    lines.append('.include "%s"' % os.path.join(combined, rel))
    if not lines:
        raise SystemExit(".lib tt section not found")
    os.makedirs(WORK, exist_ok=True)
    models = os.path.join(WORK, "models_tt.spice")
    with open(models, "w") as fh:
        fh.write("* generated from the .lib tt section of sky130.lib.spice\n" + "\n".join(lines) + "\n")
    cell_lines, inside = [], False
    spice = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    with open(spice) as fh:
        for raw in fh:
            if raw.lower().startswith(".subckt sky130_fd_sc_hd__dlclkp_2 "):
                inside = True
            if inside:
                cell_lines.append(raw.rstrip("\n"))
                if raw.lower().startswith(".ends"):
                    break
    cell = os.path.join(WORK, "sky130_fd_sc_hd__dlclkp_2.spice")
    with open(cell, "w") as fh:
        fh.write("\n".join(cell_lines) + "\n")
    return models, cell


GATE_SRC = {
    "fall": "VGATE gate 0 PWL(0 {vdd} {tclk-tg-tr/2} {vdd} {tclk-tg+tr/2} 0)",
    "rise": "VGATE gate 0 PWL(0 0 {tclk+tg-tr/2} 0 {tclk+tg+tr/2} {vdd})",
}
SPICEINIT_HSA = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def case3_deck(mode, tgs, tag):
    models, cell = pdk_files()
    tg_list = " ".join("%.17gp" % (t * 1e12) for t in tgs)
    text = fill("case3_dlclkp_gate.cir.in", MODELS='"%s"' % models, CELL='"%s"' % cell,
                MODE=mode, GATE_SOURCE=GATE_SRC[mode], TG_LIST=tg_list,
                TSTEP="1p", TSTOP="4n", TMAX="1p", TFROM="1.9n")
    return ("c3_%s_%s" % (mode, tag), "c3_%s_%s" % (mode, tag), text, SPICEINIT_HSA)


def parse_points(stdout):
    pts = []
    for line in stdout.splitlines():
        if line.startswith("POINT"):
            _, tg, pk, vend, t50g = line.split()[:5]
            tgv = float(tg.lower().rstrip("p")) if tg.lower().endswith("p") else float(tg) * 1e12
            pts.append((tgv, float(pk), float(vend), float(t50g)))
    return pts


def brackets(pts, level):
    """Neighbouring sweep points (tg in ps) between which the peak crosses level."""
    return [(a[0], b[0]) for a, b in zip(pts[:-1], pts[1:]) if (a[1] - level) * (b[1] - level) < 0]


def report_case3(mode, stdout, secs):
    pts = sorted(parse_points(stdout))
    print("CASE 3 (%s): %d points, run %.1f s (%.2f s/point)" % (mode, len(pts), secs, secs / max(len(pts), 1)))
    for tg, pk, vend, t50g in pts:
        dly = "GCLK 50 %% at CLK50+%.1f ps" % ((t50g - 2e-9) * 1e12) if t50g > 0 else "no GCLK 50 % crossing"
        print("  tg=%9.3f ps  peak=%.4f V (%.1f %% Vdd)  GCLK at 4 ns=%.4f V  %s" % (tg, pk, 100 * pk / 1.8, vend, dly))
    fmt = lambda br: ", ".join("(%.17g, %.17g)" % ab for ab in br) or "none"
    print("  peak crosses 50 %% Vdd between tg points %s ; 10 %% Vdd between %s" % (fmt(brackets(pts, 0.9)), fmt(brackets(pts, 0.18))))
    runts = [p for p in pts if 0.18 < p[1] < 0.9]
    under = [p for p in pts if p[1] < 0.9]
    print("  points with 10 %% < peak < 50 %%: %d" % len(runts))
    if under:
        w = max(under, key=lambda p: p[1])
        print("  highest peak under 50 %%: %.4f V (%.2f %% Vdd) at tg=%.17g ps" % (w[1], 100 * w[1] / 1.8, w[0]))


def case3(args):
    jobs = []
    if not args:
        coarse = [t * 1e-12 for t in range(-300, 401, 10)]
        jobs = [case3_deck("fall", coarse, "coarse"), case3_deck("rise", coarse, "coarse")]
    else:
        lo, hi, step, mode = float(args[0]), float(args[1]), float(args[2]), args[3]
        count = int(round((hi - lo) / step)) + 1
        tgs = [(lo + i * step) * 1e-12 for i in range(count)]
        jobs = [case3_deck(mode, tgs, "fine_%g_%g" % (lo, hi))]
    res = pool_run(jobs)
    for key, _, _, _ in jobs:
        out, secs = res[key]
        report_case3(key.split("_")[1], out, secs)


def case3zoom(mode, lo, hi, rounds, points=11):
    """Repeated sweeps (one ngspice process each) zooming into the tg interval where the peak
    changes most between neighbouring points; lo, hi in ps."""
    total = 0.0
    for rnd in range(rounds):
        step = (hi - lo) / (points - 1)
        tgs = [(lo + i * step) * 1e-12 for i in range(points)]
        key, name, text, init = case3_deck(mode, tgs, "zoom%d" % rnd)
        out, secs = run_deck(name, text, init)
        total += secs
        pts = sorted(parse_points(out))
        mid = [p for p in pts if 0.18 < p[1] < 0.9]
        print("round %d: tg %.17g .. %.17g ps, step %.3g ps, %.1f s; peaks %s" % (
            rnd, lo, hi, step, secs, " ".join("%.4f" % p[1] for p in pts)))
        print("   GCLK 50 %% rise after CLK 50 %% (ps): %s" % " ".join(
            "%.1f" % ((p[3] - 2e-9) * 1e12) if p[3] > 0 else "-" for p in pts))
        for p in mid:
            print("   runt 10-50 %%: tg=%.17g ps peak=%.4f V (%.1f %% Vdd)" % (p[0], p[1], 100 * p[1] / 1.8))
        jumps = [(abs(b[1] - a[1]), a[0], b[0]) for a, b in zip(pts[:-1], pts[1:])]
        _, lo, hi = max(jumps)
    print("zoom total run time %.1f s" % total)


USAGE = """usage: python3 run_review2.py [case1] [case1x] [case1ltra] [case2] [case3]
       [case3fine LO HI STEP MODE] [case3zoom MODE LO HI ROUNDS] ...
Runs the second review's three cases in ngspice and prints the measured figures.
With no argument, case1, case1ltra, case2 and case3 (coarse sweeps) are run; case1x (N up to 6400,
several minutes) and case3fine (tg from LO to HI ps by STEP ps, MODE fall or rise) only when named."""


def main(argv):
    if "-h" in argv or "--help" in argv:
        print(USAGE)
        return
    if not argv:
        argv = ["case1", "case1ltra", "case2", "case3"]
    i = 0
    while i < len(argv):
        a = argv[i]
        if a == "case1":
            case1()
        elif a == "case1x":  # the slow-converging step point at rL/Z0 = 2.3 with larger N
            case1(ns=(1600, 3200, 6400), points=[(2.3, 0.0)])
        elif a == "case1ltra":
            case1_ltra()
        elif a == "case2":
            case2()
        elif a == "case3":
            case3([])
        elif a == "case3zoom":
            case3zoom(argv[i + 1], float(argv[i + 2]), float(argv[i + 3]), int(argv[i + 4]))
            i += 4
        elif a == "case3fine":
            case3(argv[i + 1:i + 5])
            i += 4
        else:
            raise SystemExit("unknown argument " + a + "\n" + USAGE)
        i += 1


if __name__ == "__main__":
    main(sys.argv[1:])
