# The project's review table

One row per finding of the plan's design review (*Design review of the architecture,
round 1*), and of the second review's cases, each with the test or run that answers
it, or the issue that will. "Answered" means the named test or run exists and passes
on main; "open" names the issue or the `signoff/pending` row that holds it.

## Design review, round 1

| id | finding (short) | state | answered by |
|---|---|---|---|
| O1 | SDF column equals the model column by construction | open | the paths issue (SDF, architecture §10); `signoff/pending` row `brief:paths:sdf` |
| O2 | Driver fit and (25) treat Trise and Rtr differently | part | this issue fits (t0, Trise, Rtr) per edge and input-slew bin over lumped loads and reports its fit error (`reports/drivers_tt.md`, made by `netcorr char`); line loads and the unseen-line second simulation: the wires issue (`brief:drivers:line_loads`); kit-domain sets: the fit issue |
| O3 | Path gate can pass on an empty set; path faults cannot turn a pass into a fail | open | the paths issue (`brief:paths:gate`, `brief:fault:*`) |
| O4 | Repeater choice by (31) leaves out the repeater's own delay and mis-scales Co | open | the drive-strengths issue (`brief:repeaters:selection`, `brief:drivers:joint_ro_co`) |
| O5 | Clock paths give OpenSTA nothing to time | open | the paths issue (`brief:paths:opensta`) |
| O6 | Magic has RC corner styles: ss must use `ngspice(hrhc)` | open | the wires issue (`brief:wires:extraction`) |
| L1 | Held-out truth undecided at the high-loss corner | open | the line-study issue (`brief:lines:paper`) |
| L2 | The 2 ps floor decides the local line gate | open | the line-study issue (`brief:lines:paper`) |
| L3 | The cache key leaves out included files | answered | `tests/test_runner.py::test_cache_follows_nested_includes` (one byte changed in a file included by an included file changes the key, ngspice runs again and the delay moves); `tests/test_runner.py::test_copied_file_is_hashed` (the cell netlist copy is in the key); signoff's `[[fault]] channel_length` (the doubled channel length in characterisation's netlist copy misses the cache and is caught by `arcs`) |
| B1 | Planted faults rerun whole stages | part | the cache lives in `build/cache` (netcorr/spice/run.py) and is copied with the build; the `channel_length` fault's build (`make char`) remakes only characterisation; its time is in `docs/budget.md`; the other faults come with their parts |
| B2 | signoff runs the line bench at every corner | open | the line-study issue (`lines_paper` with `no_corners`) |
| B3 | Convergence rules cost about 45 s a point and can exhaust memory | open | the line-study issue |
| B4 | Characterisation that CI must redo cannot fit | part | corner models by one `.include` file listed from the `.lib` section (`netcorr/kit.py`); `netcorr startup` measured on 2026-12-19 (ngspice-45, best of 3, one buf_8 transient, 8 cores with other work running): 0.31 s with `.include` against 3.68 s with `.lib`, the same delay to every printed digit (8.396260e-11 s); `tests/test_char.py::test_model_include_equals_the_lib_section`; many points per process by `alterparam`/`reset` (`netcorr/spice/templates/nldm.sp`); the lockstep constraint search comes with the sequential cells (`brief:cells:sequential`) |
| B5 | The SPEF x 1000 fault crashes or runs too long | open | the paths issue (`brief:fault:spef_x1000`) |

## Second review of the plan (cases read from the plan, not simulated there)

Each case was first run as the shortest simulation that would show it:
`tests/cases/review2/run_review2.py` with the deck templates beside it; figures and
arithmetic in `reports/review2_cases.md` (ngspice-45 runs of 2026-12-19).

| id | case (short) | what the first simulation showed | state | answered by |
|---|---|---|---|---|
| R2-1 | One (25) set cannot meet 5 % on held-out points over the paper domain, because (25)'s ramp term depends only on Rtr/Z0 and Trise | The four delays hold (0.99992, 1.65466, 1.00 (ladder 1.00206 at N = 6400, LTRA 1.00002), 2.36448 tf), and a model A(rL/Z0) + g Trise with one shared g errs at least 17.5 %. But (25) is not of that form: its time-of-flight branch carries 0.15 (rL/Z0) Trise, and the paper's own set is within +4.0 % and -2.1 % at these four points. | the case does not hold as stated; the gate stays | the fit issue: the held-out gate is kept and the single set's worst error is reported beside it (`brief:fit:coefficients`); the rL/Z0 = 2.3 step point needed N = 6400 and still missed 0.1 % between N and 2N, which the line study's convergence rule (N at most 1600) will list |
| R2-2 | SDF wire delays too short on resistive wires: the pin time uses total capacitance | Thevenin 750 ohm into a distributed RC line, rL = 4 Rtr: driver pin at 0.148 T, far end at 2.249 T, pin to far end 2.101 T; the lumped-pin entry (far end less 0.69 T) is 1.559 T, 25.8 % short | holds | the paths issue: the pin time comes from the same Thevenin driving the line's RC pi model, and the most resistive path's entry is checked against ngspice (a) (`brief:paths:sdf`) |
| R2-3 | A push-out criterion cannot judge gating and removal edges where the output must stay still; "no 50 % crossing" accepts a runt | dlclkp_2 at tt, GATE falling before and rising after CLK's rise: GCLK's peak jumps from 1.8 V to 0.032 V within 1e-11 ps of the gating time; no runt between 10 % and 50 % of Vdd was found in 271 points. Near the boundary the latch resolves late and GCLK makes a full but late edge (up to about 1.4 ns after CLK). RESET_B removal was not simulated (dfrtp_4 is not characterised yet). | the runt does not appear for dlclkp_2; a late full edge does | the sequential-cells issue: a quiet-output constraint is judged by a stated peak-excursion limit (10 % of Vdd) over a window that covers the latch's resolution time, found by bisection, and push-out where an edge is expected; RESET_B removal with D = 1 is simulated there (`brief:constraint:quiet_output`) |
