CI time budget
==============

The budget of the architecture, section 15, is 2 cores and 60 minutes in all, measured by
``.ci/run`` on a cold clone pinned to two cores. The shares below are the plan's, redrawn
from run T where a stage was cheaper or dearer; the total stands. Runs A to S were judged
against earlier shares, which their conclusions name. The newest run comes first; the
earlier runs follow, each with the figures that later issues used.

.. list-table::
   :header-rows: 1

   * - stage
     - plan's share
     - run AC, 2 cores
     - share from run T
   * - installs (apt, pip into ``.venv``)
     - 2 min
     - 0.7 min (41 s)
     - 2 min
   * - unit tests (``make test``, 1051 tests)
     - 4 min
     - 1.9 min (112 s)
     - 4 min
   * - characterisation of CI's sample (``make char-sample``)
     - 22 min
     - 15.5 min (928 s)
     - 23 min
   * - line studies, held-out points (``make lines``)
     - 8 min
     - 5.5 min (332 s)
     - 10 min
   * - paths, CI's sample
     - 10 min
     - not built
     - 10 min
   * - signoff checks other than faults
     - 4 min
     - 0.2 min (11 s)
     - 2 min
   * - faults (five, side by side)
     - 8 min
     - 2.6 min (155 s)
     - 6 min
   * - margin
     - 2 min
     -
     - 3 min
   * - **total**
     - **60 min**
     - **26.4 min (1581 s)**
     - **60 min**

Run AC ends at 26.4 minutes. The shares from run T stand; run W, on a slower machine, is
the figure to plan the paths' stage against (50.4 minutes, 60.4 with the paths' 10).

Run AC: searches to 0.25 ps and the latch's and clock gate's second histories
-------------------------------------------------------------------------------

**Run AC** (the tree of 30da297, the code of this change before its library) is
``.ci/run`` on a cold clone with the settings of run P (``HOME`` an empty folder,
``CI=true``, ``taskset -c 0,1``), while the named run's searches ran on cores 2 to 7:
1581 s, ``SIGNOFF PASS`` and a clean pending check. Installs 41 s, ``make test`` 112 s
(1051 tests), ``make char-sample`` 928 s (tt 521 s of tables, pin capacitance and line
loads and 46 s of drivers, 1071 s of ngspice in 442 processes; ss 312 s and 41 s, 708 s in
240), ``make lines`` 332 s, ``signoff run`` 166 s (the five faults 155 s of it).

- The searches stop at a 0.25 ps bracket on a 0.25 ps edge grid, where they stopped at
  1 ps: CI's sample at tt starts 442 ngspice processes against the 423 of runs AA and AB,
  for the checked point of each constraint table and the pulse widths. Its ss sample has
  no constraint search and starts the same 240.
- The clock gate's second history and the split at half the bound cost the named run
  alone: CI's sample leaves the gating checks to it (``--no-gating``), and a table of one
  checked point has no interval to split.

**Run AD** (f78ef8c, with the regenerated library) is the same on a cold clone with
nothing else running: 1426 s, ``SIGNOFF PASS`` and a clean pending check (installs 36 s,
tests 103 s with 1051 passed and 3 listed misses, characterisation 808 s, line studies
312 s, ``signoff run`` 165 s).

The named run at tt of this method ran each flop in a build of its own beside the others
on one cache, 8 cores in all (cores 2 to 7 while run AC ran). dlxtp_1 took 10417 s of
ngspice in 4857 processes and dlclkp_2 11115 s in 4510, each about 2 h of wall time;
dfrtp_4 took 2 h as well, on a cache that held its first 12 minutes. sdfxtp_1 and edfxtp_1
were stopped after 2 h in their third refinement round of up to five, with 3528 and 2789
decks done. The repeaters took 2635 s in 615 processes. ``netcorr char`` over the
repeaters, dfrtp_4, dlxtp_1 and dlclkp_2 then wrote the library from the cache in 143 s.

Run AA: the kit domain's corner sets and the refined constraint tables
------------------------------------------------------------------------

**Run AA** (1d2c68a) is ``.ci/run`` on a cold clone with the settings of run P (``HOME``
an empty folder, ``CI=true``, ``taskset -c 0,1``), nothing else on cores 0 and 1: 1522 s,
``SIGNOFF PASS`` and a clean pending check. Installs 36 s, ``make test`` 105 s (1036
tests), ``make char-sample`` 851 s (tt 473 s of tables, pin capacitance and line loads and
46 s of drivers, 1011 s of ngspice in 423 processes; ss 289 s and 35 s, 663 s in 240),
``make lines`` 343 s, ``signoff run`` 186 s (the five faults 171 s of it).

- ``make lines`` took 74 s more than in run Y. The kit domain's held-out corner sets add
  75 processes a corner: 186 at tt with 122 s of ngspice against 63 s, 187 at ss with 107 s
  against 59 s. The paper domain started its 63 processes as before, 344 s of ngspice
  against 333 s.
- CI's sample keeps one checked point a constraint table, which the refinement leaves as it
  was: its tt decks are the same 423 processes as in run Y.
- The next commit, 8b88e0d, changes one bin's coefficients in ``fits/`` and no deck.
- **Run AB** (707fdc5), the same settings on the budget's commit: 1682 s, ``SIGNOFF PASS``
  and a clean pending check (installs 34 s, tests 115 s, characterisation 1050 s, line
  studies 329 s, ``signoff run`` 152 s). Its characterisation started the same 423 and
  240 processes as run AA's, with 1188 s and 861 s of ngspice against 1011 s and 663 s: the
  199 s between the runs is the machine's spread.

The refinement costs the named run alone. ``netcorr char`` at ss (6 workers, beside tt on
the same 8 cores), on a cache that held dfrtp_4's and part of sdfxtp_1's index points: 35170
s of ngspice in 14713 processes, 9546 s of tables; the flops' ngspice took dfrtp_4 7742 s,
sdfxtp_1 11543 s, edfxtp_1 10645 s, dlxtp_1 2370 s and dlclkp_2 2030 s. The tt run shared
its cache with runs beside it, so its figures are not a cost. ``signoff run
signoff/netcorr_full.toml`` on that build took 388 s of spec benches cold (the between
points' searches on 6 cores and the kit study at both corners) and 11 s from the cache.

Runs X and Y: review survivors, bad inputs, the hand check, imports down the stages
----------------------------------------------------------------------------------------

Each is ``.ci/run`` on a cold clone with the settings of run P (``HOME`` an empty folder,
``CI=true``, ``taskset -c 0,1``), nothing else on cores 0 and 1, and each ended with
``SIGNOFF PASS`` and a clean pending check. The stages are the same as in run W; the kit
bench adds the survivor's three decks at tt, and the corner's run adds the hand check's
own line in place of a fresh one.

- **Run X** (9a02068), the survivor, the one-line errors, the cache and set-up checks and
  the hand check's own line: 1311 s.
- **Run Y** (765d80e), the same with the corner's run and its writers in ``library/``:
  1386 s.

.. list-table::
   :header-rows: 1

   * - step
     - run X
     - run Y
   * - apt and pip installs
     - 36 s
     - 31 s
   * - ``make test``
     - 93 s, 978 tests
     - 95 s, 993 tests
   * - ``make char-sample``, tt: tables, pin capacitance and line loads; drivers and checks
     - 415 s and 39 s; 878 s of ngspice in 423 processes
     - 443 s and 43 s; 936 s of ngspice in 423 processes
   * - ``make char-sample``, ss: the same, no Liberty
     - 273 s and 35 s; 628 s of ngspice in 240 processes
     - 294 s and 35 s; 677 s of ngspice in 240 processes
   * - ``make char-sample`` in all, with the wires
     - 771 s
     - 824 s
   * - ``make lines``: the paper domain (63 processes), the kit domain at tt (111, the
       survivor's among them) and at ss (112)
     - 265 s; 324 s, 63 s and 60 s of ngspice
     - 269 s; 333 s, 63 s and 59 s of ngspice
   * - ``signoff run`` whole; the five faults side by side
     - 145 s; 133 s
     - 166 s; 156 s
   * - ``make pending``
     - under 1 s
     - under 1 s
   * - **total**
     - **1311 s**
     - **1386 s**

**Run Z** (5cf28b0), after a tidy of the command line's input checks that changes no deck:
1319 s, ``SIGNOFF PASS`` and a clean pending check (installs 29 s, tests 92 s,
characterisation 791 s, line studies 264 s, ``signoff run`` 141 s).

Runs X and Y started the same ngspice processes at each step. The move into ``library/`` left
every deck text and cache key as it was: a tt characterisation of buf_1, dfrtp_4, dlxtp_1
and dlclkp_2 (CI's four slews, constraints at the checked point) made on 9a02068 and run
again by the moved code found all 553 decks in the cache and started none. The same decks
took 7 % more ngspice CPU in run Y, so the 75 s between the runs is the machine's spread.

Runs U, V and W: the latch and the clock gate
---------------------------------------------

Each is ``.ci/run`` on a cold clone with the settings of run P (``HOME`` an empty folder,
``CI=true``, ``taskset -c 0,1``), and each ended with ``SIGNOFF PASS`` and a clean
pending check.

- **Run U** (62208a5), CI's sample with dlclkp_2 in full at tt, its gating checks and low
  pulse at the checked point: 3074 s. Installs 91 s, tests 233 s, characterisation
  1843 s (tt 1041 s of tables, pin capacitance and line loads and 103 s of drivers, 2221 s
  of ngspice in 499 processes; ss 618 s and 72 s, 1462 s in 240), line studies 580 s,
  ``signoff run`` 325 s (the faults 298 s). A cold tt build of dlxtp_1 and dlclkp_2 on
  cores 4 to 7 overlapped its first ten minutes.
- Two changes followed. CI's sample leaves dlclkp_2's gating checks and low pulse to the
  named run, as architecture section 15 has it (``--no-gating``; at tt they took about
  100 s on two cores). The kit's subckt and Liberty group of a cell are read once a
  process: in CI's sample at tt the repeated reads took 24 s of the 99 s spent outside
  ngspice.
- **Run V** (ad5f2a2) was stopped in its line studies. A probe of ngspice on cores 4 to 7
  overlapped its ss characterisation, so its figures are not used.
- **Run W** (ced7eb1), nothing else on the machine:

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 84 s
     -
   * - ``make test``: 842 tests
     - 218 s
     -
   * - ``make char-sample``, tt: buf_8, clkbuf_8, dfrtp_4 and dlclkp_2 (its tables, pin
       capacitance and driver; no gating check), the ten other drive strengths' driver
       models
     - 1039 s: 951 s tables, pin capacitance and line loads (dfrtp_4 533 s, dlclkp_2 111 s
       of it), 88 s drivers and checks
     - 2219 s of ngspice in 423 processes
   * - ``make char-sample``, ss: the same, no Liberty
     - 715 s: 637 s (dfrtp_4 307 s, dlclkp_2 104 s) and 78 s
     - 1570 s of ngspice in 240 processes
   * - ``make lines``: the paper domain's held-out points and named line (63
       processes), the kit domain's held-out points at tt and ss (108 and 112)
     - 615 s
     - 736 s, 169 s and 166 s of ngspice
   * - ``signoff run`` whole: rebuilt 0 s, liberty 3 s, reference 5 s, logic 14 s, arcs
       25 s, spec 20 s; the five faults side by side, 312 s
     - 340 s
     -
   * - ``make pending``
     - under 1 s
     -
   * - **total**
     - **3024 s**
     -

Against run T, the characterisation grew by 546 s. Three causes:

- dlclkp_2 at both corners: 215 s of the flops' lane.
- dfrtp_4, 92 s at tt: the second simulation of each pulse width, and removal tries whose
  quiet window lasts 2 ns; 57 s at ss, where it has no constraint, from the machine alone.
- A slower machine. The paper domain's held-out points, the same decks as in run T, took
  736 s of ngspice against 657 s (+12 %), and the kit domain's 169 and 166 s against 134
  and 146 s.

A cold build of dlxtp_1 and dlclkp_2 alone at tt, every constraint table and the drivers
at every slew, 4 workers, took 864 s of ngspice for dlxtp_1 (388 s) and 748 s for
dlclkp_2 (381 s). The named run at 873e679 (every cell, tt on cores 0 to 3 and ss on 4 to
7) ran on the cache those runs and the development runs had filled: 94 s and 165 s of new
ngspice, 163 s and 221 s of tables, 498 s and 441 s of drivers and checks.

The lever for the paths' share is ngspice's start-up, not a smaller sample. One
process with the corner's ``.include`` takes 0.73 s before its first step (``netcorr
startup``, tt, best of 3, after run W). CI's sample starts 663 processes, about 480 s of
CPU, some 4 minutes on two cores. Most of them are the constraint searches' one-point
decks, one a group and round. The remedies are fewer, longer processes for the searches,
or an include of only the model files that the sample's cells use (the same models), each
to be measured before the paths' stage is added.

Runs S and T: the driver's R from the output characteristic
-----------------------------------------------------------

**Run S** is ``.ci/run`` on a cold clone of 48564c6 with the settings of run P (``HOME``
an empty folder, ``CI=true``, ``taskset -c 0,1``; the named run's characterisation on
cached tables and its sign-off ran on cores 2 to 7 for part of it). It ended with
``SIGNOFF PASS`` and a clean pending check after 3024 s: installs 85 s, tests 206 s,
characterisation 1877 s (tt 968 s of tables, pin capacitance and line loads and 129 s
of drivers; ss 656 s and 112 s), line studies 511 s, ``signoff run`` 344 s (the faults
322 s, channel_length 318 s of it). With the paths' 10 minutes that is 60.4 minutes,
past the budget. Two causes, both in CI's sample:

- one cell lane on two cores: at tt the ngspice CPU was run P's (1428 s against 1432 s)
  while the wall time grew by 113 s, as each cell's one-deck stages (its settle probe,
  its unseen lines in one process) left the other core idle;
- the ten sampled drive strengths still simulated the fit lines and fitted the plain
  Thevenin, which no check of theirs reads: of the driver stage at tt on the cache, 72 s
  of 99 s under a profiler went to plain fits.

**Run T** is the same on a cold clone of f0719bf, two lanes of one worker each on two
cores and the sampled drive strengths with neither line loads nor plain fits, nothing
else on the machine: 2315 s, ``SIGNOFF PASS`` and a clean pending check.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 74 s
     -
   * - ``make test``: 767 tests
     - 185 s
     -
   * - ``make char-sample``, tt: buf_8, clkbuf_8 and dfrtp_4, their output
       characteristics and seven fresh unseen lines at four slews; the ten other drive
       strengths' tables and output characteristics
     - 741 s: 686 s tables, pin capacitance and line loads (dfrtp_4 441 s of it), 55 s
       drivers and checks
     - 1633 s of ngspice in 377 processes, dfrtp_4 690 s of it
   * - ``make char-sample``, ss: the same, no Liberty
     - 468 s: 412 s (dfrtp_4 250 s) and 56 s
     - 1040 s of ngspice in 203 processes, dfrtp_4 418 s of it
   * - ``make lines``: the paper domain's held-out points and named line (63
       processes), the kit domain's held-out points of seed 701 at tt and ss (108 and 112)
     - 542 s
     - 657 s, 134 s and 146 s of ngspice
   * - ``signoff run`` whole: rebuilt 0 s, liberty 2 s, reference 4 s, logic 20 s, arcs
       21 s, spec 17 s; the five faults side by side, 271 s (channel_length 267 s,
       max_to_min 28 s, its local, intermediate and global rows 38, 33 and 33 s)
     - 294 s
     -
   * - ``make pending``
     - under 1 s
     -
   * - **total**
     - **2315 s**
     -

The line studies grew by 109 s on run P: the kit domain's held-out points now reach a
Trise of 2 ns (it was 0.9 ns) and so longer windows, and the paper domain's held-out
points took 97 s more CPU on the same decks.

The named run of the driver models (``netcorr char`` at 965813b, every cell, tt on cores 0
to 3 and ss on cores 4 to 7, on the cache of run Q): tt 794 s of tables, pin capacitance
and line loads and 358 s of drivers and checks, 1088 s of new ngspice in 51 processes (the
output characteristics and the fresh and seen unseen lines); ss 694 s and 307 s, 1024 s in
51. ``make driver-rule`` on that cache took about 5 minutes for both corners. The kit
study's training at both corners with the refit (``netcorr lines-kit --training``, then
``netcorr fit``) took about 8 minutes on 8 cores.

Run P: CI's sample on two cores
-------------------------------

**Run P** is ``.ci/run`` on a cold clone of 1584faf (2026-12-21): ``git clone`` of main
into an empty folder, ``HOME`` an empty folder, ``CI=true``, the whole command under
``taskset -c 0,1`` on a machine with 8 cores, so every stage ran 2 workers (the job
counts follow the CPU affinity). The named run's ``make char`` ran on cores 2 to 7 at the
same time. Stage times are the ``[ci]`` stamps; the whole run took 40 min 13 s and ended
with ``SIGNOFF PASS`` and a clean pending check.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - CPU
   * - apt and pip installs
     - 81 s
     -
   * - ``make test``: 730 tests
     - 180 s (pytest 178 s)
     -
   * - ``make char-sample``, tt: buf_8, clkbuf_8 and dfrtp_4, each constraint table at
       its checked grid point; the ten other drive strengths' driver models
     - 928 s: 855 s tables, pin capacitance and line loads (dfrtp_4 462 s of it), 73 s
       drivers and checks
     - 1432 s of ngspice in 394 processes, dfrtp_4 827 s of it
   * - ``make char-sample``, ss: the same cells' delay and transition tables and
       drivers, no Liberty
     - 504 s: 458 s (dfrtp_4 250 s) and 45 s
     - 754 s of ngspice in 220 processes, dfrtp_4 450 s of it
   * - ``make lines``: the paper domain's held-out points and named line (63
       processes), the kit domain's held-out points at tt and ss (110 and 108)
     - 433 s
     - 560 s, 100 s and 115 s of ngspice
   * - ``signoff run`` whole: rebuilt 0 s, liberty 1 s, reference 2 s, logic 9 s, arcs
       17 s, spec 19 s; the five faults side by side, 258 s
     - 279 s
     -
   * - ``make pending``
     - under 1 s
     -
   * - **total**
     - **2413 s**
     -

**Run R** repeated run P on a cold clone of 2b1e9ed with the same settings, beside run Q's
sign-off on cores 2 to 7: 2348 s in all, installs 60 s, tests 144 s, characterisation
1245 s, line studies 551 s and ``signoff run`` 348 s (the faults 312 s), ending with
``SIGNOFF PASS``.

Each fault's time in run P, from its patch to its report, with the five sharing the two
cores:

.. list-table::
   :header-rows: 1

   * - fault
     - wall time
     - what its build or benches run
   * - channel_length
     - 255 s
     - ``make char-sample-tt`` on the copy: buf_8 and clkbuf_8 again, every other
       cell from the cache, and the drivers' fits
   * - max_to_min
     - 20 s
     - the paper bench from the cache
   * - max_to_min_local
     - 41 s
     - both line benches, tt and ss, from the cache
   * - max_to_min_intermediate
     - 26 s
     - the same
   * - max_to_min_global
     - 47 s
     - the same

Against run N (6578 s on 8 cores), the levers of section 15 did this:

- CI's sample holds dfrtp_4 as its one flop; sdfxtp_1 and edfxtp_1, and the full
  constraint tables, are the named run's. At ss the flop has no constraint, pulse-width
  or Liberty stage.
- Each constraint and pulse-width table of the sample is simulated at its checked grid
  point alone (related pin 10 ps, constrained pin 400 ps; a pulse at 10 ps), which is
  also the point that every run's second simulation checks.
- dfrtp_4's clock-to-output, clear-to-output and line-load decks take the buffers' step
  rule. On all of dfrtp_4's tt tables (clock 7 x 7, clear refined to 13 x 10, cold, 2
  workers) that took the arcs from 963 s to 566 s of ngspice; the flop's six line-load
  decks at tt went from about 290 s to 77 s of ngspice in a development run.
- The runner hashes each file that decks read once a process for each stat signature:
  2.3 ms of CPU a deck against about 100 ms before, on one buf_8 deck that reads 120
  files.
- The kit study in CI draws its 96 held-out points a class and corner alone (576 in
  all, against about 3,500 with the training and seen sets); the refit is the named
  run's.
- The channel_length fault rebuilds the tt sample alone, the corner whose Liberty the
  arcs check judges.

The named run after run P
-------------------------

**Run Q** is the named run's ``make char`` at d87baad on cores 2 to 7 (6 workers, beside
run P), on a cache that held CI's sample, then ``signoff run signoff/netcorr_full.toml``.
The tt characterisation took 2060 s of tables, pin capacitance and line loads and 111 s
of drivers, 9182 s of ngspice in 2508 processes; ss took 1608 s and 87 s, 7129 s of
ngspice in 2364 processes. The first sign-off failed its rebuilt check alone: on the new
step rule two arcs refine to other grids (dfrtp_4's clear arc 13 x 10 where it was
12 x 10, edfxtp_1's clock arc 13 x 8 where it was 13 x 9), so the committed full Liberty
was written again from this run. The second gave ``SIGNOFF PASS``
(``reports/signoff_full.md``): logic 20 s, liberty 2 s, arcs 28 s, reference 4 s, the
kit study's refit at both corners (bench lines_kit_training, 319 s cold in the first
run, 51 s from the cache) and rebuilt 1 s.

Step rule on a flop row
-----------------------

``make bench-char`` runs one dfrtp_4 clock-to-output row beside the buf_8 row: 13 loads
(the load axis and its midpoints) at a 10 ps clock transition, tt, the window of
13.31 kohm from the flop's probe, one core each, at 9aaa1be with other jobs on the
machine.

.. list-table::
   :header-rows: 1

   * - row and rule
     - CPU
     - CPU a point
     - peak memory
   * - buf_8, fixed step (e86aa0b)
     - 61.6 s
     - 4.74 s
     - 182 MB
   * - buf_8, step follows the edges
     - 5.9 s
     - 0.45 s
     - 53 MB
   * - dfrtp_4, fixed step of ``_step`` (1715a6f)
     - 88.8 s
     - 6.83 s
     - 252 MB
   * - dfrtp_4, step follows the edges
     - 12.6 s
     - 0.97 s
     - 59 MB

The flop row takes 7.07 times less CPU. Its 52 delays and transitions moved by at most
0.584 % (4.10 ps, fall delay at 400 fF); buf_8's by at most 0.270 % (0.775 ps, fall
delay at 150 fF). Against points at a 0.25 ps step, the rule is nearer at large
transitions (clear at 1.5 ns and 150 fF: 0.27 % against 2.90 % for the fixed step) and
further at the least transition and the largest loads (clock at 30 ps and 1 pF: 0.75 %,
8.9 ps, against 0.01 %), inside the arc bound of 5 % or 2 ps either way.

Earlier runs
------------

Runs A to N were made on a machine with 8 cores. A run of ``.ci/run`` is the whole of
it on a cold clone: ``git clone`` of main into an empty folder, ``HOME`` empty,
``CI=true``, 8 workers, with the stage times from its ``[ci]`` stamps. Runs B and E are
characterisation alone with 2 workers, standing in for the 2-core CI machine. CPU
figures are ngspice's unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 12 38

   * - run
     - commit and date
     - what it ran
     - total wall
     - key figures
   * - A
     - 2026-12-19
     - ``.ci/run``, buf_8 and clkbuf_8 at tt
     - 271 s
     - ``make char`` 114 s (66 ngspice processes). ``signoff run`` 111 s, the
       channel_length fault 109 s of it.
   * - B
     - 2026-12-19
     - ``netcorr char --jobs 2`` into an empty build folder
     - 290 s
     - 280 s tables and pin capacitance, 9 s drivers. 526 s user and 16 s system CPU,
       186 MB peak, 66 ngspice processes.
   * - C
     - 5537011, 2026-12-20
     - ``.ci/run``, after the move of the documents and the runner's progress lines
     - 508 s
     - Installs 65 s, ``make test`` 24 s (169 tests). ``make char`` 209 s (187 s
       tables and pin capacitance, 20 s drivers). ``signoff run`` 210 s, the fault
       206 s of it.
   * - D
     - 918a92d, 2026-12-20
     - ``.ci/run``, the first with the drawn wires and the line-load driver fits
     - 647 s
     - ``make char`` 270 s (123 ngspice processes): 188 s tables and pin capacitance,
       83 s line loads, driver fits, the unseen line and the hand check.
       ``signoff run`` 263 s, the fault 258 s of it.
   * - E
     - 918a92d, 2026-12-20
     - ``netcorr char --jobs 2``, beside run F for its last 10 minutes
     - 785 s, an upper bound
     - 509 s tables and pin capacitance, 276 s drivers. 1439 s user CPU, 187 MB peak,
       121 ngspice processes.
   * - F
     - 5569c0a, 2026-12-20
     - ``netcorr lines``, paper domain, cold cache, 6 workers
     - 616 s
     - 73 points, 33 ngspice processes, 883 s of ngspice CPU. 16 of the 36 step points
       go on to N = 800 and 6 of them to N = 1600.
   * - G
     - 1e6598e, 2026-12-20
     - ``.ci/run``, twelve drive strengths at tt and ss under the step rule
     - 976 s
     - ``make char`` tt 394 s (819 processes, 1911 s), ss 257 s (616 processes,
       1130 s). ``signoff run`` 203 s, the fault 193 s of it (185 processes, 385 s).
   * - H
     - 9f71c01, 2026-12-20
     - ``.ci/run``, both line studies in CI
     - 1210 s
     - ``make char`` 582 s (1435 processes, 2779 s). ``make lines`` 335 s: paper
       domain 875 s, kit domain 578 s at tt and 580 s at ss. ``signoff run`` 185 s,
       the fault 177 s of it.
   * - I
     - 1a2319f, 2026-12-20
     - ``.ci/run``, LTRA's first run at the ladder's step
     - 1032 s
     - ``make char`` 526 s (2,491 s). ``make lines`` 229 s (1,458 s: paper domain
       773 s, kit domain 306 s and 379 s). ``signoff run`` 167 s, the fault 159 s of
       it.
   * - J
     - 2b23632, 2026-12-20
     - ``.ci/run``, the Ceff Thevenin and its unseen lines at CI's four check slews
     - 1524 s
     - ``make test`` 52 s (510 tests). ``make char CHECK_SLEWS=ci`` tt 396 s (502
       processes, 1559 s), ss 330 s (362 processes, 1091 s), the unseen-line decks
       112 s and 134 s of it. ``make lines`` 435 s (paper domain 1,685 s, kit domain
       477 s and 491 s). ``signoff run`` 251 s, the fault 240 s of it.
   * - K
     - f98d4c4, 2026-12-20
     - ``.ci/run``, the fitted sets' gates, the paper domain's training out of CI
     - 1805 s
     - ``make char CHECK_SLEWS=ci`` 824 s (1914 s and 1102 s). ``make lines`` 400 s
       (721 s, 735 s and 707 s). ``signoff run`` 373 s, the faults 325 s of it.
   * - L
     - 25437ad, 2026-12-20
     - ``.ci/run``, dfrtp_4 characterised first at each corner
     - not given, signoff failed
     - ``make char CHECK_SLEWS=ci`` tt 1094 s (dfrtp_4 589 s, 4309 s of ngspice with
       dfrtp_4 2223 s of it), ss 907 s (620 s, 3357 s with 2432 s). ``make lines``
       333 s.
   * - M
     - f70fa25, 2026-12-20
     - ``.ci/run``, as run L after the fix
     - 2888 s
     - Tests 117 s, characterisation 1820 s, line studies 393 s. Signoff 492 s, the
       five faults 438 s of it.
   * - N
     - 75c697b, 2026-12-21
     - ``.ci/run``, CI's sample (``make char-sample``) with sdfxtp_1 and edfxtp_1
     - 6578 s
     - tt 2285 s (the flops 2087 s, 9826 s of ngspice in 2536 processes with the flops
       9241 s of it), ss 2646 s (2463 s, 10569 s in 2486 processes with 10100 s).
       ``make lines`` 409 s (711 s, 746 s and 821 s). ``signoff run`` 1005 s, the
       faults 942 s of it.
   * - O
     - 418e72a
     - ``make char`` of the full library on the development build's cache, then
       ``signoff run signoff/netcorr_full.toml``
     - not given
     - The flops' new clock-pulse decks, 264 processes and 335 s at tt, 246 and 319 s
       at ss (625 s and 563 s wall). SIGNOFF PASS on the fifteen cells at tt, its
       checks 64 s.

**Runs A to C.** Run B's Liberty equals run A's apart from the run-name comment. On 2
cores this first slice came to about 11 minutes, but at about 263 s of CPU a cell the
12-minute share held about 5 cells at one corner. Run C's longer stages are in line
with ngspice start-up 1.5 to 1.9 times slower than on 2026-12-19 (section "Start-up").

**Runs D to F.** The line-load decks and fits took the driver stage from 20 s to 83 s,
and the fault's build re-simulates the changed cells' line loads too. On 2 cores
characterisation of the two repeaters at tt was over its 12-minute share (run E), and
the paper domain's line study (run F) took about 7.5 minutes of the line study's 8.

**Run G.** On 2 cores characterisation needs about 3,040 s of ngspice and about 650 s
of Python (324 s of CPU at tt in a run at 5a334f6), some 31 minutes against its
12-minute share: **over by about 19 minutes**.

**Runs H and I.** In run H the kit domain's LTRA cross-check cost the most, some 330 s
of a corner's 580; from 998394d LTRA's first run takes the ladder's step and is
refined only where it is more than 1 % off the ladder. On 2 cores the line studies of
run I need about 12 minutes against their 8-minute share: **over by about 4
minutes**.

**Run J.** On 2 cores the driver stage in CI takes some 4.5 minutes; in the main job's
run at every slew its unseen-line decks took 294 s at tt and 255 s at ss.
Characterisation, about 22 minutes against its 15-minute share, is **over by about 7
minutes**, and the line studies, about 22 minutes against 10, **over by about 12
minutes**.

**Run K.** On 2 cores the line studies come to about 18 minutes against their
10-minute share, **over by about 8 minutes**, and characterisation to about 25 minutes
against 15. ``make fit`` in its parts took 4107 s of ngspice for the paper domain
(807 s wall on 6 workers), 742 s and 862 s for the kit domain at tt and ss, and
``netcorr fit`` 110 s wall.

**Runs L and M.** Characterised by itself, 4 workers a corner, dfrtp_4 took 465 and 459
ngspice processes and 2075 s and 2079 s of CPU at tt and ss, most of it in the
constraint searches. On 2 cores dfrtp_4 alone is some 35 minutes against the whole
characterisation share of 15. Signoff in run L failed on its liberty check; run M is
the run after the fix.

**Runs N and O.** Of the flops' ngspice CPU in run N, dfrtp_4 took 2347 s at tt and
2630 s at ss, sdfxtp_1 3486 s and 3740 s, edfxtp_1 3408 s and 3730 s. The ten sampled
drive strengths took about 145 s of CPU a corner in a development run at 6e71d22,
against about 127 s a buffer and corner in full (run G). On 2 cores run N's
characterisation is about 170 minutes against its 15-minute share, **over by about 155
minutes**, the flops 95 % of it (19341 s of 20395), and the line studies about 19
minutes against their 10. The method of then did not meet its budget with the flops in
CI; run P is the one that does.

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
