# CI time budget

The plan's budget (architecture §15): 2 cores, 60 minutes in all, shared as installs 3,
unit tests 3, characterisation 12, line study 8, paths 10, signoff re-simulation 10,
faults 10 (minutes). Each issue measures its part on a cold clone and records it here.

## Repeaters buf_8 and clkbuf_8 at tt (this slice)

Measured on 2026-12-19 on a machine with 8 cores, ngspice-45.

**Run A, the whole of `.ci/run` on a cold clone** (`git clone` of main into an empty
folder, `HOME` empty, `CI=true`, 8 workers). The stage times are the `[ci]` stamps of
`.ci/run`.

| step | wall time |
|---|---|
| apt installs (make, patch, git; the package lists were already fetched) | 3 s |
| pip installs into `.venv` | 33 s |
| `make test` (134 tests, with their small ngspice benches) | 10 s |
| `make char` (66 ngspice processes, no cache) | 114 s: 105 s tables and pin capacitance, 9 s driver fits and hand check |
| `signoff run` whole: the liberty, logic, reference and arcs checks, then the `channel_length` fault | 111 s, of which the fault takes 109 s |
| `make pending` | under 1 s |
| **total** | **271 s** |

**Run B, characterisation with 2 workers**, standing in for the 2-core CI machine:
`netcorr char --jobs 2` into an empty build folder.

| figure | value |
|---|---|
| wall time | 290 s (280 s tables and pin capacitance, 9 s drivers) |
| CPU time | 526 s user, 16 s system |
| peak memory | 186 MB |
| ngspice processes | 66 |

The Liberty it wrote equals the one from run A, line for line apart from the run-name
comment.

## Extrapolation to 2 cores

- **Characterisation:** 290 s, from run B.
- **The `channel_length` fault:**
  - its build, `make char`, re-simulates every table, because the changed netlist copy changes every cache key (design review L3);
  - so it costs about as much as characterisation: about 290 s, plus about 5 s of signoff's own simulations.
- **signoff's checks other than faults:** about 5 s.
- **Installs and tests:** about 1 minute. This assumes apt must fetch its lists (up to about 30 s more) and that the tests take twice their 8-core time.

| share (§15) | budget | this slice on 2 cores |
|---|---|---|
| installs | 3 min | about 1 min |
| unit tests | 3 min | under 0.5 min |
| characterisation | 12 min | about 5 min (2 cells, tt only) |
| signoff re-simulation | 10 min | under 0.5 min |
| faults | 10 min | about 5 min (`channel_length` alone) |
| **total** | 60 min | **about 11 min** |

## What does not fit yet

Each characterised cell costs about 263 s of CPU time (run B: 526 s for two cells), so
the characterisation share of 12 minutes on 2 cores holds about 5 cells at one corner.

The brief's full list won't fit at this rate:
- it is 19 combinational cells and 5 sequential cells, at 2 corners;
- the sequential cells also need the constraint searches.

The same holds for the fault share: `channel_length` alone uses half of it.

So, before the drive strengths and the ss corner are added, characterisation needs
redesigning to a lower cost per point; it is never to be skipped. Candidates, none
measured yet:
- a larger largest step for heavily loaded points (a first attempt failed with
  ngspice "Timestep too small" at the stop time, so this needs care);
- shorter settle windows;
- fewer refinement midpoints;
- a fault build that re-simulates only the grid the committed Liberty holds.
