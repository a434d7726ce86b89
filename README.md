# elongated-net-correlator (netcorr)

A characterisation kit that tests one interconnect model, the unified RC/RLC delay and
repeater-insertion model of *Compact Distributed RLC Interconnect Models, Part IV*
(Venkatesan, Davis, Meindl), on sky130_fd_sc_hd register-to-register and clock paths:
where the model and OpenSTA disagree with transistor-level ngspice, and by how much.

Built so far:

- straight wires of li1 and met1 to met5, drawn by the project and extracted by Magic
  at tt (style `ngspice()`) and ss (`ngspice(hrhc)`), with r, c, l, Z0 and tf per unit
  length;
- every drive strength of the repeaters (buf_1 to buf_16, clkbuf_1 to clkbuf_16) at tt
  and ss: delay and transition tables on the project's own index grid, input pin
  capacitance and each corner's Liberty;
- the launch and capture flops dfrtp_4, sdfxtp_1 and edfxtp_1 at tt and ss: clock-to-Q
  (and clear-to-Q) tables, setup and hold of every data pin, recovery and removal over
  clock x pin transition (a lockstep search to a 10 % push-out of clock-to-Q, each table
  checked again at one point), the least pulse of the clock and the clear, each pin's
  capacitance, and the Q driver models (`reports/flops_CORNER.md`); the ff groups and the
  pins' functions come from the kit's Liberty, and Yosys maps a small design onto the
  Liberty that holds them (CI's sample; the written full library holds none of them now,
  below);
- the latch dlxtp_1 and the clock gate dlclkp_2 at tt and ss, in the same report: the latch's
  GATE-to-Q and open D-to-Q tables, setup and hold of D against GATE's fall and GATE's least
  high pulse, with its `latch` group; the clock gate's CLK-to-GCLK tables (GATE held high),
  GATE's setup and hold against CLK's rise as clock-gating checks, CLK's least low pulse, with
  the kit's `clock_gating_integrated_cell`, statetable and pin flags; the Q and GCLK driver
  models. Each latch and clock-gate constraint is the larger over two histories: GATE opened
  shortly before its closing edge or open since the operating point, and CLK idle low or
  running (a pulse at least 7 ns before the checked rise). Where the output must stay still
  (removal, the latch's hold, GCLK with GATE low across CLK's rise) a constraint holds while
  the output's peak excursion stays within 10 % of Vdd over a window of at least 2 ns from the
  edge, long enough for a late edge as a latch resolves; each search and each pulse width is
  checked again at one point. A constraint table starts on 10, 400 and 1500 ps on both pins
  and gains an index point wherever a search at a midpoint misses bilinear interpolation by
  more than half the specification's bound, as the delay tables do (up to 13 points an axis,
  the worst misses first); `netcorr
  constraint-between` searches again the points of
  `tests/cases/constraints/between.toml` and the centre of each named table's last interval and
  judges the written Liberty there (`reports/between_tt.md`);
- the drivers' Ceff Thevenin: the cell's own tables give the ramp (t0, Trise) at Ceff of the line's
  RC pi model, and its resistance R comes from the cell's DC output characteristic (an ngspice
  sweep of the output from its rail, a flop's state set by a clock edge first), by the rule that
  the training loads chose (`netcorr driver-rule`, `reports/driver_rule.md`); each driver is
  checked against the cell in ngspice on fresh lines that no fit or rule saw, with the far-end
  transition and its effect on the next cell's delay; the table-only Ceff Thevenin (Rd from the
  transition slope) and the plain Thevenin (one resistor fitted to delays) are reported beside
  it; and the joint Ro, Co of the minimum repeater across the drive strengths
  (`reports/drivers_CORNER.md`). `build/char/CORNER/drivers.json` keeps every edge with its
  verdict: the path model and the SDF entries use every stage's driver, an edge that missed its
  unseen lines too, and mark it; the misses stand in `signoff/pending`;
- the unified model's equations (16) to (40) and Condition I in
  `netcorr.model.unified`, with their constants re-derived in sympy
  (`reports/derivation.md`);
- the line studies, run by signoff: the paper domain (`netcorr lines`) and the kit
  domain per layer class and corner (`netcorr lines-kit`), each an ngspice RLC ladder
  checked against LTRA over Latin hypercubes; where the ladder does not converge, LTRA
  decides and the exact line (the line's two-port in the Laplace domain, inverted with
  mpmath) checks it;
- the fit of (25): a minimax linear program per bin of each domain, the paper domain cut
  on the height of the first front and each kit class on the ramp's share. Each kit class
  also trains on the domain's corners (long lines behind the lower Rtr, on both sides of
  each share edge). The sets are committed in `fits/` (`make fit`, `reports/fit.md`), and
  signoff judges them on held-out points that no fit saw, with the point that sets each
  worst ratio; the local and intermediate classes are judged on held-out corner points too.
  The global class at the least Rtr on long met5 is not held by (25): its fresh points
  there are survivors;
- the survivors, fresh points past the bound committed with their inputs
  in `tests/cases/lines/survivors.toml`: the kit bench reruns each at its corner, judges it
  with the committed sets (and, in the named run, with the refit) as an unseen point and
  prints it, and no fit takes it as a training point. A survivor that misses stands in
  `signoff/pending` with its measured error (`netcorr pending --survivor-rows` prints the
  rows from the build); one that passes there makes its row stale, which fails CI.

What the brief asks for and is not built yet, or misses, stands in `signoff/pending`. The
ss corner's Liberty is among them: with the flops in, its median error against the kit's ss
tables passes signoff's limit of 25 %, so it is left out of the written library; the
corner gap study (`netcorr gap`, `reports/gap.md`) measures how much of that the kit's
layout capacitance explains. The written tt library holds the repeaters, dlxtp_1 and
dlclkp_2. dfrtp_4 is left out: its recovery table misses the bound between index points with
13 on each axis. sdfxtp_1 and edfxtp_1 are not built yet by the method above. The ss reports
come from an earlier run, before the latch's and the clock gate's second histories, the
split at half the bound and the searches to 0.25 ps. All of these stand in
`signoff/pending`.

li1 is drawn, extracted and in the line study, but it is no path or repeater layer: a few
hundred um of it is 15 to 30 kohm.

## Set-up on a fresh machine

First, what the two commands below do not install. The versions are the ones this
project runs:

| needs | version run | check with |
|---|---|---|
| Python, as `PYTHON` (`requires-python` in `pyproject.toml`) | 3.11 (3.11.7) | `python3 --version` |
| `ngspice` on PATH | ngspice-45, with KLU | `ngspice -v` |
| `magic` on PATH | 8.3.629 | `magic -dnull -noconsole --version` |
| OpenSTA's `sta` on PATH | 3.1.0 | `sta -version` |
| `yosys` on PATH | 0.69 | `yosys -V` |
| `signoff` on PATH | 1.6c | `signoff --version` |
| the sky130A kit, with sky130_fd_sc_hd, in `$PDK_ROOT/sky130A` | open_pdks 1.0.493 | `ls $PDK_ROOT/sky130A` |
| `make`, `git`, `patch` | any | |

`make setup` makes `.venv` with `PYTHON`, which is `python3` unless you name another, and
refuses a Python that `requires-python` excludes, and a `.venv` made by one, with one line
that says which Python it is. Choose the Python on the command line, and remove a `.venv`
that another Python made first:

    rm -rf .venv
    make setup PYTHON=python3.11        # or a path, e.g. PYTHON=$HOME/.pyenv/versions/3.11.7/bin/python3

`make test` stops first, with one line, when a program of the table is not on PATH or the
kit is not under `$PDK_ROOT`.

Run the main job on its embedded default (the wires at tt and ss, the twelve
repeaters, the three flops, the latch and the clock gate at tt and at ss with their drivers checked at every
input-slew bin, and the
line studies' held-out points judged with the committed sets of `fits/`; writes `build/wires/CORNER.json`,
`build/lib/CORNER/netcorr_CORNER.lib`, `build/char/CORNER/drivers.json`,
`build/lines/*.json`, `reports/wires.md`, `reports/char_CORNER.md`, `reports/flops_CORNER.md`,
`reports/drivers_CORNER.md` and `build/reports/lines_paper.md`):

    make all

and sign off the full library it wrote (`reports/signoff_full.md` is the short report of
the last such run, `netcorr signoff-report --out reports/signoff_full.md` after it):

    make signoff-full

The named run is `make char`, `make fit` and `make signoff-full`: the full library with
every constraint table, the kit line study's training points and its refit
(`netcorr lines-kit --training`), judged by `signoff/netcorr_full.toml`.

Pass the tests:

    make test

Both create `.venv` (Python 3.11) and install the package with its dependencies
first. Long ngspice stages report progress on stderr: decks finished of the total,
cache hits and elapsed time, as a bar on a terminal and otherwise as a line at each
tenth done. `.ci/run` installs the system packages, calls `make test`, rebuilds CI's
sample with `make char-sample` and the line studies with `make lines`, runs the sign-off
and checks the pending list. CI's sample (`make char-sample`, architecture section 15):

- at tt, buf_8, clkbuf_8, dfrtp_4 and dlclkp_2: delay and transition tables, pin capacitance,
  dfrtp_4's constraint and pulse-width tables each at its checked grid point alone (related
  pin 10 ps, constrained pin 400 ps, as the sample's Liberty header says), and the drivers
  with their fresh unseen lines at four input slews (the first, one off the grid, one in the
  last interval and the last); its Liberty goes to `build/sample/lib/tt` and is
  compared with `lib/sample/netcorr_tt.lib`;
- at ss, the same cells' delay and transition tables and drivers, with no Liberty;
- at both corners, the other ten drive strengths' driver models on three input slews and
  four loads, with their output characteristics, no line load and no unseen line;
- the line studies' held-out points: the paper domain's and its named line, and the kit
  domain's at both corners, judged by the committed sets of `fits/`.

sdfxtp_1, edfxtp_1, dlxtp_1, dlclkp_2's gating checks and low pulse, the full constraint
tables and the six lines that chose the method (reported as seen beside the fresh ones, not
judged) are the named run's; the committed full Liberty `lib/netcorr_tt.lib` is what the
Yosys test reads for them, and its register mappings are listed misses while it holds no
flip-flop. Job counts follow
the CPU affinity, so `taskset -c 0,1 .ci/run` runs two workers.

## Reports and bad inputs

The committed reports in `reports/` are the named run's. Every command writes its reports under
`BUILD/reports` (`build/reports`) unless `--reports` (`--out`) names another folder, and only the targets
that make the committed reports name `reports/`: the named run's `make char` (with the wires it extracts
first) and `make fit`, and `make driver-rule`. CI's `make char-sample` and `make lines`, `make wires` alone
and a command run by hand leave `reports/` alone.

A bad input (an unknown cell, corner or kit, `PDK_ROOT` unset, ngspice off PATH, a wires file of
another corner or extraction style, a garbled input file, `--jobs` below 1) ends a command with one line
on stderr that names it, `netcorr COMMAND: ...`, and exit 1 (2 for a bad option), with no traceback.
A command reads and checks every input it can before its first simulation and before it writes
anything, so a refused run loses nothing built before. `NETCORR_TRACEBACK=1` lets the error through with its traceback.

## Tools the project needs

The table of the set-up section: `ngspice`, `magic`, OpenSTA's `sta`, `yosys` and `signoff`
on PATH, the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off, of CI's sample
and of the full library:

    signoff run signoff/netcorr.toml
    signoff run signoff/netcorr_full.toml

Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is listed in `signoff/pending`; it is not a sign-off.

## Other commands

    .venv/bin/netcorr wires       extract the drawn wires with Magic (make wires; make char runs it first)
    make bench-char               old and new time-step rules side by side on one buf_8 row and one dfrtp_4
                                  clock-to-Q row
    make driver-rule              the candidate rules for the driver's R on the training loads at both corners
                                  (reports/driver_rule.md) and the fresh lines' far-end transition estimates
                                  (tests/cases/drivers/unseen_estimates.json); fails if the model uses another rule
    .venv/bin/netcorr lines       the paper domain's held-out points and named line, judged with fits/paper.json;
                                  writes build/reports/lines_paper.md (make fit: reports/lines_paper.md)
    .venv/bin/netcorr lines-kit   the kit domain at a corner (after make char): its held-out points judged with
                                  the committed sets; --training adds the training and seen points and a refit
                                  compared with the committed sets (make fit, the named run)
    make lines                    the two studies, both corners
    make fit                      the paper domain's training study, the held-out studies and the fit of (25);
                                  writes fits/ (commit it) and reports/fit.md
    .venv/bin/netcorr fit         the fit alone, on the studies in build/lines
    .venv/bin/netcorr derive      re-derive the model's constants in sympy; writes build/reports/derivation.md
                                  (--reports reports: the committed one)
    .venv/bin/netcorr gap         buf_8 and dfrtp_4 on the kit's netlist and on its layout extracted with C
                                  (Magic), each against the kit's tables; writes build/reports/gap.md
                                  (--reports reports: the committed one)
    .venv/bin/netcorr pending     print signoff/pending; fail if an accuracy gate stands on it
    .venv/bin/netcorr pending --driver-rows
                                  the rows of the driver edges that miss their unseen lines, for signoff/pending
    .venv/bin/netcorr pending --survivor-rows
                                  the rows of the survivors that the committed sets miss, for signoff/pending
    .venv/bin/netcorr startup     design review B4: ngspice start-up with .include against .lib

## Layout

    netcorr/kit.py           kit paths, corners, Liberty header reader, model include
    netcorr/spice/           run.py (runner, cache), progress.py, measure.py, templates/*.sp
    netcorr/wires/           draw.py (.mag writer), extract.py (Magic), tech.py, line.py (r c l Z0 tf), ladder.py
    netcorr/char/            nldm.py, steps.py, pincap.py, bench.py, lineload.py (the line-load bench that the
                             buffers, the flops and the drivers' checks share), table.py, startup.py; extracted.py
                             and gap.py (the corner gap)
    netcorr/seq/             the flops: function.py (Liberty functions), vectors.py (the benches' input vectors),
                             bench.py (decks), search.py (the lockstep search), tables.py (clock-to-Q, constraints,
                             pulse widths, the Q line loads), latch.py and gate.py (the latch and the clock gate)
    netcorr/drivers/         output.py (the DC output characteristic), ceff.py, thevenin.py, joint.py (Ro and Co),
                             resistance.py, checks.py (unseen lines, hand checks), models.py (driver files); the
                             hand check's own committed line in tests/cases/drivers/hand_line.toml
    netcorr/library/         characterise.py (one corner's run), liberty.py, report.py (the char, flop and driver
                             reports), between.py (the constraint tables between index points), benchmark.py
                             (make bench-char)
    netcorr/model/           unified.py (the paper's equations), derive.py (sympy derivations), fit.py
    netcorr/lines/           bench.py (ladder and LTRA decks), study.py (Latin hypercubes, truth), exact.py (the
                             exact line), kit.py (kit domain), domains.py (samples, bins, fits, refit check),
                             survivors.py (the survivors), report.py, fitreport.py
    netcorr/yosys.py         Yosys mapping of a small design onto a written Liberty
    netcorr/pending.py       checks on signoff/pending
    netcorr/review.py        checks on the design review table
    signoff/                 netcorr.toml (CI's sample), netcorr_full.toml (the full library), pending
    lib/                     the committed Liberty of tt, the full library and CI's sample in sample/ (generated
                             by netcorr char); the ss corner's Liberty is built but left out of the written
                             library (signoff/pending)
    fits/                    committed sets of (25), one file a domain (generated by netcorr fit)
    reports/                 committed short reports (generated; each names its run)
    doc/                     design_review.rst (the design review table), budget.rst
    tests/                   pytest; cases/ (inputs the project writes, wires/*.mag among them); fixtures/; faults/

Imports run down the stages as listed: char/ imports neither seq/ nor drivers/, seq/ does not
import drivers/, and library/ (the corner's run, the Liberty and the reports, which read all
three) stands above them; tests/test_layers.py walks the package's imports and fails on one
that runs up.

The plan is the architecture document of the project (*elongated-net-correlator:
architecture*); the design review's findings, each with its severity and the test or
run that covers it, are in `doc/design_review.rst`.
