CI time budget
==============

The plan's budget (architecture, section 15) is 2 cores and 60 minutes in all,
shared as installs 2, unit tests 4, characterisation 15 (with the drivers' unseen
lines), line studies 10, paths 10, signoff checks 6, faults 10 and a margin of 3
minutes; the runs before run J were judged against the earlier shares (installs 3,
unit tests 3, characterisation 12, line study 8, signoff re-simulation 10). Each issue
measures its part on a cold clone and records it here.

Repeaters buf_8 and clkbuf_8 at tt
----------------------------------

Measured on 2026-12-19 on a machine with 8 cores, ngspice-45.

**Run A** is the whole of ``.ci/run`` on a cold clone: ``git clone`` of main into an
empty folder, ``HOME`` empty, ``CI=true``, 8 workers. The stage times are the
``[ci]`` stamps of ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
   * - apt installs (make, patch, git; the package lists were already fetched)
     - 3 s
   * - pip installs into ``.venv``
     - 33 s
   * - ``make test`` (134 tests, with their small ngspice benches)
     - 10 s
   * - ``make char`` (66 ngspice processes, no cache)
     - 114 s: 105 s tables and pin capacitance, 9 s driver fits and hand check
   * - ``signoff run`` whole: the liberty, logic, reference and arcs checks, then
       the channel_length fault
     - 111 s, of which the fault takes 109 s
   * - ``make pending``
     - under 1 s
   * - **total**
     - **271 s**

**Run B** is characterisation with 2 workers, standing in for the 2-core CI machine:
``netcorr char --jobs 2`` into an empty build folder.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - wall time
     - 290 s (280 s tables and pin capacitance, 9 s drivers)
   * - CPU time
     - 526 s user, 16 s system
   * - peak memory
     - 186 MB
   * - ngspice processes
     - 66

The Liberty it wrote equals the one from run A, line for line apart from the
run-name comment.

**Run C** is ``.ci/run`` again on a cold clone of 5537011 (2026-12-20, 8 cores, the
same settings as run A), after the move of the documents and the runner's progress
lines. It took 508 s: installs 65 s, ``make test`` 24 s (169 tests), ``make char``
209 s (187 s tables and pin capacitance, 20 s drivers) and ``signoff run`` 210 s,
of which the fault took 206 s. The same 66 ngspice processes ran. The start-up run
below shows ngspice start-up on this machine 1.5 to 1.9 times slower than on 2026-12-19, which
is in line with the longer stages.

Wires and line-load driver fits
-------------------------------

**Run D** is ``.ci/run`` on a cold clone of 918a92d (2026-12-20, 8 cores, the same
settings as run A), the first with the drawn wires and the line-load driver fits.
It took 647 s.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
   * - apt installs
     - 5 s
   * - pip installs into ``.venv``
     - 61 s
   * - ``make test`` (with two Magic extractions and three small ngspice benches
       of the wire and ladder tests)
     - 42 s
   * - ``make wires``: 36 wires at tt and again at ss, one Magic process a corner
     - about 6 s, of which Magic 2.6 s a corner
   * - ``make char`` (123 ngspice processes, no cache)
     - 270 s: 188 s tables and pin capacitance, 83 s line loads, driver fits,
       the unseen line and the hand check
   * - ``signoff run`` whole
     - 263 s, of which the channel_length fault takes 258 s
   * - **total**
     - **647 s**

The driver stage grew from 20 s to 83 s: 19 line-load decks (the cell driving six
fit lines and the unseen line at each input-slew bin of its table), 38 fits over
13 lumped and 6 line loads (about 2.5 s of CPU each, run on one process a core) and
38 Thevenin line decks. The fault's build re-simulates the line loads of the
changed cells too, so it grew by about as much.

**Run E** is characterisation with 2 workers at 918a92d, ``netcorr char --jobs 2``
into a fresh build folder, on 2026-12-20. It shared the machine with the line study
of run F for about its last 10 minutes, so its figures are upper bounds: 785 s wall
(509 s tables and pin capacitance, 276 s drivers), 1439 s user CPU, 187 MB peak,
121 ngspice processes. On 2 cores characterisation of the two repeaters at tt is
already over its 12-minute share; issue 11's lower cost per point is the way back.

Line study, paper domain
------------------------

**Run F** is ``netcorr lines`` on a cold cache at 5569c0a with 6 workers on 8 cores
(2026-12-20, with run E's 2 workers beside it): 73 points (24 and 24 training, 12 and
12 held-out, and the named line), 33 ngspice processes, 616 s wall and 883 s of
ngspice CPU. All ramp points and the named line converge by N = 400; 16 of the 36
step points go on to N = 800 and 6 of them to N = 1600, where a deck of 8 points at
tf/6400 steps costs the most.
On 2 cores that is about 7.5 minutes, where the whole line study, both domains, has
8. The held-out sets are kept as drawn; the training sets were drawn again at 48
step and 48 ramp points for the fit (run H below).

Every drive strength at tt and ss
---------------------------------

Twelve cells (buf_1 to buf_16, clkbuf_1 to clkbuf_16) at two corners, with each
point's largest time step following its own output edges (``netcorr.char.steps``).

**Step rule.** ``make bench-char`` at 1e6598e runs one buf_8 row (13 loads at a
10 ps input, ngspice-45, one core each) under both rules, side by side.

.. list-table::
   :header-rows: 1

   * - rule
     - CPU
     - CPU a point
     - peak memory
   * - fixed step of at least 50 steps over the input ramp (e86aa0b)
     - 46.6 s
     - 3.59 s
     - 182 MB
   * - step follows the edges
     - 4.7 s
     - 0.36 s
     - 35 MB

That is 10.0 times less CPU a point. The 52 delays and transitions moved by at most
0.27 % (0.78 ps, buf_8 fall delay at 150 fF).

**Run G** is ``.ci/run`` on a cold clone of 1e6598e (2026-12-20, 8 cores, the same
settings as run A).

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt installs
     - 4 s
     -
   * - pip installs
     - 65 s
     -
   * - ``make test`` (307 tests)
     - 47 s
     -
   * - ``make char``, tt: 819 ngspice processes
     - 394 s: 343 s tables, pin capacitance and line loads, 51 s fits and checks
     - 1911 s of ngspice
   * - ``make char``, ss: 616 ngspice processes
     - 257 s: 206 s and 50 s
     - 1130 s of ngspice
   * - ``signoff run`` whole
     - 203 s, of which the channel_length fault takes 193 s
     -
   * - **total**
     - **976 s**
     -

The fault's build re-simulated only buf_8 and clkbuf_8: 185 ngspice processes (385 s
of CPU) against 1247 cache hits. The Python side of characterisation (the driver fits
above all) is not in the ngspice figure; a tt run at 5a334f6 under ``/usr/bin/time``
gave it 324 s of CPU. An earlier cold run at 5a334f6, before the CPU was counted, took 1174 s.

**On 2 cores**, from the CPU figures: characterisation needs about 3,040 s of ngspice
and about 650 s of Python, some 31 minutes, against its 12-minute share: **over by
about 19 minutes**. The fault needs about 385 s of ngspice and about 400 s of fits,
some 7 minutes of its 10. Installs, tests and signoff's other checks take about 4
minutes. The whole run would take about 42 minutes of the 60, but only because the
line study and the paths, 18 minutes of shares, are not in CI yet. The overrun is in
characterisation: twelve cells at two corners is 24 characterisations where the share
was sized for fewer.

Line studies in CI
------------------

Both studies run in ``.ci/run`` (``make lines``) and again in signoff's benches
lines_paper and lines_kit, which find every deck in the cache. The paper domain has 48
and 48 training points, 12 and 12 held-out and the named line; the kit domain has 384
training and 96 held-out points for each of three classes at each corner. The fit
(``make fit``) is not in CI while its sets miss the gate.

**Run H** is ``.ci/run`` on a cold clone of 9f71c01 (2026-12-20, 8 cores, the same
settings as run A).

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 55 s
     -
   * - ``make test``
     - 53 s
     -
   * - ``make char``, tt and ss: 1435 ngspice processes
     - 582 s
     - 2779 s of ngspice
   * - ``make lines``: paper domain, 91 processes
     - 335 s for both studies
     - 875 s of ngspice
   * - ``make lines``: kit domain, 543 processes a corner
     -
     - 578 s at tt, 580 s at ss
   * - ``signoff run`` whole, the benches from the cache and the channel_length fault
     - 185 s, of which the fault takes 177 s
     -
   * - **total**
     - **1210 s**
     -

In run H the kit domain's LTRA cross-check ran at a step of the time scale over
1,000 and cost the most: in a probe of 216 kit points at tt its runs alone took 50 s
of ngspice CPU, about 0.23 s a point or some 330 s of a corner's 580. From 998394d
LTRA's first run takes the ladder's step (the time scale over 200) and is refined
only where it is more than 1 % off the ladder: 3 points of the 2,880.

**Run I** is ``.ci/run`` on a cold clone of 1a2319f (2026-12-20, 8 cores, the same
settings as run A): 1032 s in all, green. The line studies took 229 s wall and
1,458 s of ngspice CPU: 773 s for the paper domain, 306 s and 379 s for the kit
domain at tt and ss (543 and 540 processes). Characterisation took 526 s wall and
2,491 s of ngspice, signoff 167 s, of which the fault took 159 s.

**On 2 cores** the line studies need about 12 minutes against their 8-minute share:
**over by about 4 minutes**. The paper domain's ladders at N = 800 and 1600 are most of
it; a point that runs to N = 1600 has a deck of its own. With run G's figure for
characterisation (31 minutes) the whole run comes to about 54 minutes of the 60, before
the paths. No run on 2 cores was made.

Driver models: the Ceff Thevenin and its unseen lines
-----------------------------------------------------

The driver stage now runs, per cell and corner, the cell into the plain Thevenin's six
fit lines at the grid slews of its checks (one deck a slew) and into the six unseen
lines at every check slew in one ngspice process. CI takes four check slews (the first,
two off the grid, the last); the main job takes every grid slew and the two off it.

**Run J** is ``.ci/run`` on a cold clone of 2b23632 (2026-12-20, 8 cores, the same
settings as run A).

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 52 s
     -
   * - ``make test`` (510 tests)
     - 52 s
     -
   * - ``make char CHECK_SLEWS=ci``, tt: 502 ngspice processes
     - 396 s: 354 s tables, pin capacitance, line loads and unseen lines, 42 s drivers
       and checks
     - 1559 s of ngspice
   * - ``make char CHECK_SLEWS=ci``, ss: 362 ngspice processes
     - 330 s: 296 s and 35 s
     - 1091 s of ngspice
   * - ``make lines``, both studies on the kit domain's new ranges
     - 435 s
     -
   * - ``signoff run`` whole
     - 251 s, of which the channel_length fault takes 240 s
     -
   * - **total**
     - **1524 s**
     -

Of the ngspice figures, the unseen-line decks (one a cell and corner, 24 points each)
took 112 s at tt and 134 s at ss, and the fit-line decks at two slews 45 s and 47 s.
In run I the fit lines ran at every grid slew, with the one unseen line of then among
them. The drivers' Python (the plain fits at two slews, the Ceff stages and their
closed forms, the three second simulations) took 42 s and 35 s on 8 workers.

In the main job's run at every slew (``make char``, 8 cores, after a cold ss run at
2b6ce30 with the same decks but one off-grid slew), the unseen-line decks took 294 s
at tt and 255 s at ss, 14 and 12 decks with 90 to 114 points each, and the drivers'
Python 79 s and 55 s with the tables in the cache.

With 2 workers and every deck in the cache (``netcorr char --corner tt --check-slews ci
--jobs 2``), the drivers' Python took 54 s wall, and the whole command 107 s wall and
138 s of CPU.

**On 2 cores** the driver stage in CI comes to about (112 + 134 + 92) / 2 s of ngspice
and about 2 x 54 s of Python, some 4.5 minutes, inside characterisation's 15.
Characterisation as a whole, 2,650 s of ngspice over 2, is about 22 minutes against
its 15-minute share: **over by about 7 minutes**, from the twelve drive strengths in full,
which the fixed sample of section 15 (pending row brief:ci:fixed_sample) brings down.

The line studies took 1,685 s of ngspice for the paper domain (773 s in run I) and
477 s and 491 s for the kit domain at tt and ss (306 s and 379 s in run I): the kit domain's Trise now reaches 900 ps and its Rtr 150 ohm, to cover the
Ceff Thevenin's stages. On 2 cores that is about 22 minutes against the 10-minute
share, **over by about 12 minutes**; the plan moves the paper domain's training study
out of CI (section 8, pending row brief:fit:coefficients). Apart from the run with 2
workers above, no run on 2 cores was made.

The fitted sets' gates
----------------------

The line studies in CI now hold the paper domain's 96 fresh held-out points and the
named line, judged with the committed sets, and the kit domain's training, seen and
held-out sets per class and corner (576 points), refitted and judged. The paper
domain's 600 training points run under ``make fit`` alone. The ladder stops at
N = 800, and the exact line (Python, mpmath) checks each point that LTRA decides or
that LTRA misses.

**Run K** is ``.ci/run`` on a cold clone of f98d4c4 (2026-12-20, 8 cores, the same
settings as run A).

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 87 s
     -
   * - ``make test`` (569 tests)
     - 121 s
     -
   * - ``make char CHECK_SLEWS=ci``, tt then ss: 502 and 362 ngspice processes
     - 824 s: 443 s and 296 s tables, pin capacitance, line loads and unseen lines,
       41 s and 37 s drivers and checks
     - 1914 s and 1102 s of ngspice
   * - ``make lines``: the paper domain's held-out points (63 processes), then the kit
       domain at tt and ss (650 and 652 processes), each with its refit
     - 400 s
     - 721 s, 735 s and 707 s of ngspice
   * - ``signoff run`` whole
     - 373 s: the faults 325 s (channel_length and the four max_to_min entries), the
       benches under the spec check 46 s
     -
   * - **total**
     - **1805 s**
     -

The paper domain's held-out points cost 7.4 s of ngspice each, most of it in the
single-point decks at N = 800 of the steps that cross near the front. The tt
characterisation took 1914 s of ngspice against 1559 s in run J with the same decks, so
the difference lies with the machine, which ran short probes beside this run.

**On 2 cores** the line studies come to (721 + 735 + 707) / 2 s, about 18 minutes,
against their 10-minute share: **over by about 8 minutes** (22 minutes before the
paper domain's training left CI). Characterisation, 3016 s of ngspice over 2, is about
25 minutes against 15. No run on 2 cores was made.

``make fit`` was run in its parts on this machine (not as one cold run): the paper
domain's training and held-out studies 4107 s of ngspice (807 s wall on 6 workers),
the kit domain at tt 742 s and at ss 862 s, and ``netcorr fit`` (every set, the
cross-validation of the bins and of the candidate edges, the report) 110 s wall.

The launch flop dfrtp_4
-----------------------

dfrtp_4 is characterised before the other sequential cells, as the plan asks. Its own
cost, from two runs of ``netcorr char --cells dfrtp_4 --check-slews ci --jobs 4`` side by
side on 8 cores (one a corner, on a cache without its decks, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - corner
     - ngspice processes
     - CPU
     - wall, 4 workers
   * - tt
     - 465
     - 2075 s
     - 755 s
   * - ss
     - 459
     - 2079 s
     - 757 s

**Run L** is ``.ci/run`` on a cold clone of 25437ad (2026-12-20, 8 cores, the same
settings as run A), with dfrtp_4 characterised first at each corner on all 8 workers:

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 73 s
     -
   * - ``make test`` (620 tests, one expected failure)
     - 131 s
     -
   * - ``make char CHECK_SLEWS=ci``, tt: dfrtp_4, then the twelve buffers on lanes
     - 1094 s: dfrtp_4 589 s, the buffers 462 s, drivers and checks 43 s
     - 4309 s of ngspice, dfrtp_4 2223 s of it
   * - ``make char CHECK_SLEWS=ci``, ss
     - 907 s: dfrtp_4 620 s, the buffers 249 s, drivers and checks 38 s
     - 3357 s of ngspice, dfrtp_4 2432 s of it
   * - ``make lines``
     - 333 s
     -

Characterisation took 2009 s of wall on 8 cores, 734 s in run J: dfrtp_4 alone 589 s and
620 s, 2223 s and 2432 s of ngspice. Signoff in run L failed on its liberty check (a
pending row that signoff does not want for a corner with no Liberty), so its stage time is
not given here; the run after the fix is the cold-clone check of the closing note.

Most of it is the constraint searches: 8 cases (setup and hold of D per edge, recovery and
removal of RESET_B over two histories) on a 3 x 3 grid, a process a case and clock
transition in each round, 13 to 17 rounds. **On 2 cores** dfrtp_4 alone is about
2 x 2077 / 2 s, some 35 minutes, against the whole characterisation share of 15: the
flops cannot stay in CI on the plan's shares at this cost, and the fixed sample (pending
row brief:ci:fixed_sample) does not remove them, since it keeps the sequential cells in
full. The remedy is the plan's to choose: fewer constraint points in CI (the arcs check
judges one grid point), or the searches' windows shortened further.

**Run M** is ``.ci/run`` on a cold clone of f70fa25 (2026-12-20, 8 cores, the same
settings as run A), after that fix: 2888 s, green. Tests took 117 s, characterisation
1820 s, the line studies 393 s and signoff 492 s, of which the five faults took 438 s.

The flops and CI's sample
-------------------------

sdfxtp_1 and edfxtp_1 join dfrtp_4, and CI moves to the specification's fixed sample
(``make char-sample``): buf_8, clkbuf_8 and the three flops in full at both corners, with
the drivers' unseen lines at CI's four slews, and the other ten drive strengths' driver
models on three slews and four loads of the grid, unrefined and with no unseen lines. The
full library is the main job's (``make char``), signed off by
``signoff/netcorr_full.toml``.

**Run N** is ``.ci/run`` on a cold clone of 75c697b (2026-12-21, 8 cores, the same
settings as run A).

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 79 s
     -
   * - ``make test`` (677 tests)
     - 144 s
     -
   * - ``make char-sample``, tt: the three flops one after another on all 8 workers,
       then buf_8, clkbuf_8 and the ten sampled drive strengths on lanes
     - 2285 s: the flops 2087 s, the other cells 151 s, drivers and checks 47 s
     - 9826 s of ngspice in 2536 processes, the flops 9241 s of it
   * - ``make char-sample``, ss
     - 2646 s: the flops 2463 s, the other cells 139 s, drivers and checks 45 s
     - 10569 s of ngspice in 2486 processes, the flops 10100 s of it
   * - ``make lines``: the paper domain's held-out points (63 processes), then the kit
       domain at tt and ss (650 and 652 processes)
     - 409 s
     - 711 s, 746 s and 821 s of ngspice
   * - ``signoff run`` whole: the faults 942 s (channel_length rebuilds CI's sample on a
       copy, the flops from its cache; the four max_to_min entries), the benches under the
       spec check 60 s
     - 1005 s
     -
   * - **total**
     - **6578 s**
     -

Each flop's share, wall on 8 workers and ngspice CPU, from run N's cold caches:

.. list-table::
   :header-rows: 1

   * - cell
     - tt wall
     - tt CPU
     - ss wall
     - ss CPU
   * - dfrtp_4
     - 535 s
     - 2347 s
     - 607 s
     - 2630 s
   * - sdfxtp_1
     - 777 s
     - 3486 s
     - 917 s
     - 3740 s
   * - edfxtp_1
     - 776 s
     - 3408 s
     - 939 s
     - 3730 s

sdfxtp_1 has 12 constraint tables with 16 cases and edfxtp_1 8 tables with 12, against
dfrtp_4's 6 tables with 8; their searches ran 15 to 18 rounds, and the clock pulses of
sdfxtp_1 search 8 data vectors. The ten sampled drive strengths took 50 ngspice
processes and about 145 s of CPU a corner (a development run at 6e71d22), against about
127 s a buffer and corner in full (run G).

**Run O** is the full library's run at 418e72a: ``make char`` on the development build's
cache (the flops' clock pulses were new, 264 ngspice processes and 335 s of ngspice CPU at
tt, 246 and 319 s at ss; 625 s and 563 s wall), then ``signoff run
signoff/netcorr_full.toml``: SIGNOFF PASS on the fifteen cells at tt, its checks 64 s
(logic 20 s, arcs 34 s, reference 6 s, liberty 2 s, rebuilt 2 s). Its short report is
``reports/signoff_full.md``. A cold full run would add the ten other drive strengths in
full to run N's characterisation, about 127 s of ngspice a buffer and corner (run G),
and their unseen lines at every slew.

**On 2 cores** run N's characterisation is (9826 + 10569) / 2 s of ngspice, about 170
minutes, against its 15-minute share: **over by about 155 minutes**, and the whole run
passes the 60 minutes by far. The flops are 95 % of it (19341 s of 20395), most of that in
their constraint searches. The fixed sample took the ten other drive strengths' full
tables out of CI (about 2,500 s of ngspice at both corners at run G's rate), but it keeps
the sequential cells in full, as the plan asks, so it cannot close the budget. The line
studies, (711 + 746 + 821) / 2 s, are about 19 minutes against their 10. No run on 2 cores
was made.

The plan's method does not meet its budget with the flops in CI (pending row
brief:ci:budget). The remedy is the plan's to choose: CI could simulate each constraint
table at the grid point that its second simulation and signoff's arcs check judge, with the
full tables in the named run; or the budget could count the flops at their measured cost.

Extrapolation to 2 cores, two repeaters at tt
---------------------------------------------

This and the next two sections describe the first slice, buf_8 and clkbuf_8 at tt
(runs A to C), before the step rule. Characterisation takes 290 s, from run B.

The channel_length fault's build, ``make char``, re-simulates every table, because
the changed netlist copy changes every cache key (design review L3). It costs about
as much as characterisation, about 290 s, plus about 5 s of signoff's own
simulations.

Signoff's checks other than faults take about 5 s. Installs and tests take about
1 minute, assuming apt must fetch its lists (up to about 30 s more) and the tests
take twice their 8-core time.

.. list-table::
   :header-rows: 1

   * - share (section 15)
     - budget
     - this slice on 2 cores
   * - installs
     - 3 min
     - about 1 min
   * - unit tests
     - 3 min
     - under 0.5 min
   * - characterisation
     - 12 min
     - about 5 min (2 cells, tt only)
   * - signoff re-simulation
     - 10 min
     - under 0.5 min
   * - faults
     - 10 min
     - about 5 min (channel_length alone)
   * - **total**
     - 60 min
     - **about 11 min**

What does not fit yet
---------------------

Each characterised cell costs about 263 s of CPU time (run B: 526 s for two
cells), so the characterisation share of 12 minutes on 2 cores holds about 5 cells
at one corner. The brief's full list, 19 combinational and 5 sequential cells at 2
corners, won't fit at this rate, and the sequential cells also need the constraint
searches. The same holds for the fault share: channel_length alone uses half of it.

The step rule (section "Every drive strength at tt and ss") cut the cost a point by
ten, and the fault's build now re-simulates only the cells its patch touches; the
"Timestep too small" at the stop time is the ngspice end remnant that
``netcorr.spice.measure`` lets through only at a deck's own stop time.

Start-up (design review B4)
---------------------------

``netcorr startup`` times one buf_8 transient with the corner's models by one
``.include`` file against the kit's ``.lib`` section, best of 3 ngspice processes.

.. list-table::
   :header-rows: 1

   * - run
     - ``.include``
     - ``.lib``
     - delay, both ways
   * - 2026-12-19, final code of the repeaters issue, 8 cores with other work running
     - 0.31 s
     - 3.68 s
     - 8.396260e-11 s
   * - 2026-12-20, at 03ba76e, 8 cores with nothing else running
     - 0.48 s
     - 6.86 s
     - 8.396260e-11 s
