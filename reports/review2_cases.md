# Second review of the plan: the three unsimulated cases

Evidence only: the kit parts these cases concern are not built yet, so nothing here
goes through `netcorr`. Every figure below comes from ngspice-45 runs made by
`tests/cases/review2/run_review2.py` with the deck templates beside it
(`case1_rlc_line.cir.in`, `case1_ltra_line.cir.in`, `case2_rc_line.cir.in`,
`case3_dlclkp_gate.cir.in`). The script writes runnable copies into a scratch folder
in the system temp directory. Case 3 also needs the generated `.lib tt` include and
the cell subckt, both taken from `$PDK_ROOT` when the script runs. Each ngspice
process is single-threaded, at most 3 run at once, and no waveform is written to disk.

| command | what it produces | wall time |
| --- | --- | --- |
| `python3 run_review2.py` | case 1 ladders N = 200/400/800 and LTRA cross-check, case 2, case 3 coarse sweeps | 53 s |
| `python3 run_review2.py case1x` | case 1, rL/Z0 = 2.3 step point at N = 1600/3200/6400 | 500 s (the N = 6400 run sets it) |
| `python3 run_review2.py case3fine 110 120 0.1 fall` (and `-60 -50 0.1 rise`) | 0.1 ps sweeps across the GCLK boundary | 39 s each |
| `python3 run_review2.py case3zoom fall 114.015 114.016 9` (and `rise -51.562 -51.561 9`) | 9 zoom rounds of 11 points down to 1e-11 ps | 38 s each |

Verdicts: case 1 **partly holds**, case 2 **holds**, case 3 **does not hold**.

## Case 1: fit domain of a shared ramp coefficient

**Setup.** An ideal PWL source (0 to 1 V over Trise, starting at t = 0; the step is a
1 fs edge) drives the line through a series Rtr = 0.25 Z0. The line is a uniform RLC
line with an open far end (CL = 0), Z0 = 50 ohm and tf = 50 ps over unit length, so
c = 1 pF, l = 2.5 nH, and r = (rL/Z0) x 50 ohm. It is modelled as N pi sections
(R/N and L/N in series, C/N at inner nodes and C/2N at the two ends), simulated with
trap integration at a time step and maximum step of tf/(4N) out to 5 tf. Only the
source and far-end nodes are saved. The delay is the far end's first 50 % rise,
measured from t = 0. Cross-check: the same bench with ngspice's LTRA lossy-line
model.

**Far-end 50 % delay / tf (ladder):**

| rL/Z0 | Trise/tf | N = 200 | N = 400 | N = 800 | 400 vs 800 | LTRA, dt = tf/3200 |
| --- | --- | --- | --- | --- | --- | --- |
| 0.1 | 0 (step) | 0.99974 | 0.99985 | 0.99992 | 0.006 % | 0.99982 |
| 0.1 | 2 | 1.65475 | 1.65466 | 1.65466 | 0.000 % | 1.65467 |
| 2.3 | 0 (step) | 1.02043 | 1.01293 | 1.00817 | **0.470 %** | 1.00002 |
| 2.3 | 2 | 2.36448 | 2.36448 | 2.36448 | 0.000 % | 2.36442 |

Time per run: N = 200: 0.3 s; N = 400: 1.2 s; N = 800: 4.8 s. LTRA runs take
0.4–0.6 s at dt = tf/800 and 6–8 s at dt = tf/3200.

At rL/Z0 = 2.3 the step point does not meet the 0.1 % N-vs-2N criterion by N = 800.
The open-end front reaches only 1.6 x exp(-1.15) = 0.507 of Vdd, so the 50 % crossing
lies on the ladder's dispersed front. That front narrows as N^(-2/3), and the
simulated error shrinks by a factor of about 1.58 per doubling:

| N | 1600 | 3200 | 6400 |
| --- | --- | --- | --- |
| delay / tf | 1.00516 | 1.00326 | 1.00206 |
| vs N/2 | 0.30 % | 0.19 % | 0.12 % |
| run time | 18.9 s | 79.9 s | 500.4 s |

N = 12800 was not run (estimated at more than 30 min). Richardson extrapolation with
exponent 2/3 on the 3200/6400 pair gives 1.00002 tf, which matches LTRA (1.00000 at
dt = tf/800, 1.00002 at dt = tf/3200). The other three points converge within 0.01 %
by N = 400.

**Minimax over a shared g** (model delay = A(rL/Z0) + g·Trise, with A taken from the
step delays; N = 800 figures, Trise = 2 tf):

- A1 = 0.99992, D1 = 1.65466 (rL/Z0 = 0.1); A2 = 1.00817, D2 = 2.36448 (rL/Z0 = 2.3).
- Relative errors: e1(g) = (A1 + 2g − D1)/D1 and e2(g) = (A2 + 2g − D2)/D2. The step
  points have zero error. Each line alone would need g1 = (D1 − A1)/2 = 0.3274 or
  g2 = (D2 − A2)/2 = 0.6782.
- Both errors rise with g, so the worst error is smallest where e1 = −e2:
  g·(2/D1 + 2/D2) = 2 − A1/D1 − A2/D2, that is, g·(1.20871 + 0.84585) = 2 − 0.60431 − 0.42638,
  so g·2.05456 = 0.96931 and g* = 0.4718.
- e1 = (0.99992 + 0.94357 − 1.65466)/1.65466 = +17.46 %;
  e2 = (1.00817 + 0.94357 − 2.36448)/2.36448 = −17.46 %.
- Taking the converged step delay A2 = 1.00002 (LTRA) instead gives g* = 0.4735 and ±17.65 %.
  The claim's own rounded delays (1.00, 1.66, 1.00, 2.37) give g* = 0.4762 and ±17.6 %,
  not the "about 12 %" stated.

**Against the paper's (26)** (same arithmetic, CL = 0, Rtr/Z0 = 0.25; Compact
Distributed RLC Interconnect Models, Part IV, Section II-D):

| point | (26) gives | simulated | error |
| --- | --- | --- | --- |
| rL/Z0 = 0.1, step | 1.0000 | 0.99992 | +0.01 % |
| rL/Z0 = 0.1, 2 tf | 1.6550 | 1.65466 | +0.02 % |
| rL/Z0 = 2.3, step | 1.0403 | 1.00817 (N = 800) / 1.00002 (LTRA) | +3.2 % / +4.0 % |
| rL/Z0 = 2.3, 2 tf | 2.3150 | 2.36448 | −2.1 % |

The claim's premise is that the ramp term of (25) depends only on Rtr/Z0 and Trise.
That is not true of (25): its time-of-flight branch carries 0.15 (rL/Z0)·Trise inside
the max. With that term, (26) stays within 4 % at all four points, although it does
exceed the paper's stated 2 % at rL/Z0 = 2.3.

**Verdict: partly holds.** The simulated delays match the claim: 1.00 / 1.65 / 1.00 / 2.36 tf.
No model of the form A(rL/Z0) + g·Trise with a shared g gets within 5 %; the best
possible worst-case error is ±17.5 %, larger than the claimed 12 %. The claim is
wrong about (25) itself, whose rL-dependent ramp term fits these points within 4 %.

## Case 2: SDF pin time on a resistive wire

**Setup.** The driver is a 10 ps ramp (0 to 1 V) behind Rtr = 750 ohm. It drives a
distributed RC line with rL = 3 kohm = 4 Rtr and C = cL = 1 pF, and no far-end load,
so T = Rtr·C = 750 ps. The line is N pi sections, N = 5/20/200/400/800, at a time step and
maximum step of T/4000, out to 4 T. Times are measured from the source's 50 % crossing
(5 ps).

**Measured:**

| N | driver pin 50 % | far end 50 % | pin to far end | run time |
| --- | --- | --- | --- | --- |
| 5 | 0.15072 T | 2.24943 T | 2.09871 T | 0.1 s |
| 20 | 0.14797 T | 2.24869 T | 2.10072 T | 0.1 s |
| 200 | 0.14792 T | 2.24865 T | 2.10073 T | 0.6 s |
| 400 | 0.14792 T | 2.24865 T | 2.10073 T | 1.1 s |
| 800 | 0.14792 T | 2.24865 T | 2.10073 T | 2.0 s |

From N = 200 upward the rows are identical to the six digits ngspice prints, so the
400 vs 800 difference is under 0.001 %. The N = 5 and N = 20 rows show that the
ladder size does take effect.

- Claimed far-end formula 0.377·rL·C + 0.693·Rtr·C = 2.2010 T against the measured
  2.2487 T: the formula is 2.1 % low.
- Measured driver-pin 50 %: 0.148 T = 111 ps (claimed 0.15 T). The lumped pin time
  0.69 T = 518 ps overstates it by 0.54 T.
- Lumped-pin interconnect figure: measured far-end delay − 0.69 T = 1.5587 T. The
  measured pin-to-far-end delay is 2.1007 T, so the lumped figure is **25.8 % low**.
  Using the claim's formula-based 1.51 T instead, it is 28.1 % low.

**Verdict: holds.** The measured pin 0.148 T, far end 2.249 T and pin-to-far-end 2.101 T
are close to the claimed 0.15 / 2.20 / 2.05 T. Splitting the delay as a lumped pin
time plus interconnect delay understates the true pin-to-far-end delay by about 26 %,
although the sum matches the far-end time by construction.

## Case 3: quiet-output criterion on sky130_fd_sc_hd__dlclkp_2

**Setup.** The corner is tt, 1.8 V, 25 C. The models come from the `.param`/`.include`
lines of the `.lib tt` section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,
copied at run time with absolute paths into the scratch folder. The cell is the
`.subckt` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`.
The run folder's `.spiceinit` sets ngbehavior=hsa, and `.control` sets num_threads=1.

The bench holds VPWR = VPB = 1.8 V and VGND = VNB = 0. CLK is low and its 50 % crossing
is at 2 ns. CLK and GATE ramps are linear over 166.7 ps, which is 100 ps from 20 % to
80 %. GCLK drives 10 fF. The transient runs to 4 ns at a 1 ps step and maximum step,
with default tolerances. For each point the script records the GCLK peak (`meas max`
from 1.9 ns to 4 ns), GCLK at 4 ns, and the time of GCLK's 50 % rise. tg is swept with
`alterparam` and `reset` inside one `.control` loop, one ngspice process per sweep.

- GATE falling: GATE starts high and falls with its 50 % crossing at 2 ns − tg, so tg
  is positive when GATE falls before CLK rises.
- GATE rising: GATE starts low and rises with its 50 % crossing at 2 ns + tg, so tg is
  positive when GATE rises after CLK rises.

**GATE falling.**

- Coarse sweep, tg = −300 … 400 ps in 10 ps steps: 71 points, 25.4 s, 0.36 s per point.
  The peak is 1.8000 V up to tg = 110 ps and 0.0131 V at 120 ps. No point lies between
  10 % and 50 %.
- 0.1 ps sweep: 101 points, 38.7 s. The peak is 1.8000 V at 114.0 ps and 0.0294 V at 114.1 ps.
- Zoom rounds (11 points each, 4.0–4.7 s per round), one decade finer per round, down
  to a step of 1e-11 ps. Every round shows the same jump. The last clean bracket puts
  the full pulse at tg = 114.01571335168 ps (1.8000 V, GCLK 50 % at CLK + 1395 ps) and
  the quiet output at 114.01571335169 ps (0.0321 V).
- At a 1e-12 ps step the outcome alternates between neighbouring points. This is the
  limit of the simulator's resolution, and no intermediate peak appears there either.
- Approaching the boundary from the pulse side, GCLK's 50 % rise moves from CLK + 152 ps
  (nominal) to 200 ps (tg = 110), 429 ps (114.0), 559 ps, … up to 1395 ps. That is a
  metastable latch resolving late: GCLK stays low while the latch hangs, then makes a
  full swing.
- On the quiet side the peak stays at 0.0321 V (1.78 % Vdd) right up to the boundary.

**GATE rising.**

- Coarse sweep: 71 points, 27.4 s.
- 0.1 ps sweep: 101 points, 39.3 s.
- Zoom: 9 rounds, 37.8 s.
- The boundary is at tg = −51.5615023866 ps, between a full pulse at −51.561502386615 ps
  (GCLK 50 % at CLK + 1321 ps) and the quiet output at −51.561502386614 ps (0.0013 V).
- GATE rising at or after the CLK edge (tg ≥ −50 ps, including every tg > 0) leaves GCLK
  at 0.0004–0.0010 V, at most 0.06 % Vdd. GATE rising just after CLK rises is quiet.

**Summary:**

| | GATE falling | GATE rising |
| --- | --- | --- |
| tg where the peak crosses 50 % Vdd | 114.015713351685 ± 0.000000000005 ps | −51.5615023866145 ± 0.0000000000005 ps |
| tg where the peak crosses 10 % Vdd | same bracket | same bracket |
| window between the two criteria | < 1e-11 ps (not resolved) | < 1e-12 ps (not resolved) |
| highest peak under 50 % | 0.0321 V = 1.78 % Vdd | 0.0013 V = 0.07 % Vdd |
| points with 10 % < peak < 50 % | 0 of 71 + 101 + 99 | 0 of 71 + 101 + 99 |

**Verdict: does not hold.** No tg gives a GCLK runt between 10 % and 50 % Vdd, so
"no 50 % crossing" and "no 10 % crossing" accept the same set of tg.

**Observation.** The hazard near the boundary is a late full-swing GCLK edge, up to
about 1.4 ns after CLK at the resolution reached here, rather than a runt. A quiet-output
check that looks for a 50 % crossing only within a short window after the CLK edge
would accept these points. The window has to span the metastable resolution time, or
the constraint has to be placed with margin from the boundary.
