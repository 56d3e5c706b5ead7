# Orsum — one channel of a discrete-time PRBS mixer-first receiver on sky130A

A channel mixes the RF input with a shifted PRBS, averages N samples on MIM capacitors and amplifies them
in a low-noise differential baseband amplifier; a StrongARM comparator sits beside it. The project holds a
numpy model of the receiver and the transistor-level channel, generated from typed Python dataclasses
into SPICE, GDS (gdstk) and LEF, with ngspice benches and Magic / KLayout / Netgen sign-off, all judged
against `docs/specification.md` (a byte copy of the Orsum PRBS receiver channel specification).

## The two commands

On a fresh machine of this kind (ngspice, Magic, Netgen, KLayout on PATH, the sky130A kit under
`$PDK_ROOT`, default `/opt/pdk`), beside `../shared`:

```
make run     # main job: installs dependencies, writes views, runs sign-off and every bench, datasheets,
             # the unmet list and the model report, all under build/
make test    # the main job, then the test suite, the met-rows gate and the unmet list (what CI runs)
```

`.ci/run` checks the tools and calls `make test`. Both commands install what they need themselves: the
Python packages that `pyproject.toml` names (numpy, gdstk; for the tests and reports pytest, klayout,
matplotlib). Python 3.11 or newer is needed (the set-up reads `pyproject.toml` with `tomllib`); the
checkout itself is put on `PYTHONPATH`, nothing is installed from it.

`JOBS` (default: the machine's core count, `nproc`) sets how many ngspice, Magic or KLayout processes run
at once; each ngspice run uses one thread. Both commands print each stage's wall time at the end.
Measured on this machine kind at commit 450ab6e (the twelve cells) with six cores and JOBS=5:
`make run` 16.3 min wall (sign-off 2.0 min, benches 13.4 min, of which the logic cells' timing suite took
about 20 CPU-minutes: four R+C timing runs of 3-5 minutes each). The tests run in two shards at once
(`make pytest`): the fault tests, and the rest. CI holds the whole of `make test` to 60 minutes on two cores.

## Other targets

| target | what it does |
|---|---|
| `make views CELL=spine` | `build/spine/spine.{spice,gds,lef}` from the cell's dataclass; an unknown cell fails. `CELL` (one cell) or `CELLS` (a list) narrows every target below; by default every cell |
| `make signoff` | Magic drc(full), KLayout sky130A_mr.drc (FEOL, BEOL, off-grid, floating metal), Magic extraction (LVS, C, R+C), Netgen LVS with port order; reports under `build/<cell>/signoff/`, each failed gate's reason on the console. An earlier run's extracted netlists are deleted first |
| `make benches` | each differential cell's benches (`orsum/benches/suite.py`, CELL_BENCHES) at the three corners, on the schematic and both extractions, then the logic cells' (`orsum/benches/timing_suite.py`): the dff bench, and the timing bench (the frame timing with the seven LFSRs in one deck: pattern test, one-hot phases and gaps, the diagram's orderings, bit stability at the sampling edges, break-before-make, currents and their C V f cross-check) at every corner on the schematic and the R+C extraction, and at 1.25 f_CLK at the slow corner. Spine and amplifier: op, frames (spine only: supply current over whole frames with CLK at f_CLK), ac (gain, bandwidth, input capacitance), noise, Monte Carlo offset (and again on the micro-binned model library, printed beside), transient cross-checks. Comparator: noise (analytic and transient probit), decisions (ramp, decision time, current), offset Monte Carlo, kickback with the amplifier driving it. The amplifier is loaded by the comparator's own netlist of the same view; the comparator's input common mode is the amplifier's measured output common mode. The few benches left off a view for their cost are listed, with the reason, in NOT_ON_VIEW. The benches refuse an extraction that the last sign-off did not pass or that belongs to other views |
| `make datasheet` | `build/docs/datasheets/<cell>.md`, every figure with the run and model library that made it (the logic cells' from `orsum/spec/logic_datasheet.py`: timing diagram, gaps, margins, currents) |
| `make unmet` | the one list of unmet rows, cells, benches, proofs and faults (`UNMET ...` lines, then a count), from the built cells' results only |
| `make metgate` / `make metrecord` | fail if a row recorded as met is now missed / add newly met rows to the record |
| `make model` | the numpy model's report `build/docs/model-report.md` with its plots in `build/docs/model/` |
| `make publish` | explicit only: copy the schematic SPICE and LEF of each cell to `views/<cell>/`, the datasheets to `docs/datasheets/`, the model report and plots to `docs/`; then commit them |
| `make spec` | copy the specification from `../shared/spec/` into `docs/specification.md` |

## What is committed and what is regenerated

Committed (specification, section 6): sources; per cell the schematic SPICE and the LEF
(`views/<cell>/`); the datasheets (`docs/datasheets/`); the model report and its plots; the registry of
built items (`orsum/spec/built.toml`) and the record of rows once met (`orsum/spec/met_rows.json`).
Tests hold the committed views equal to the generated ones and the committed reports' figures equal to
the build's (git commit names aside), so a stale copy fails CI until `make publish` is run and committed.

Regenerated on every run and never committed (all under `build/`): GDS, every extraction output (the
LVS-extracted and parasitic netlists included), waveforms, logs, run folders, bench records and the
reports as built. A run leaves `git status` clean.

## Layout of the code

```
orsum/pdk            kit facts (paths, layers, rules, the two model libraries), each with where it was read
orsum/devices        MOSFET, MIM capacitor and poly resistor dataclasses, their SPICE lines and gdstk drawings
orsum/layout         layout primitives: grid-checked builder, vias, taps, generator-side rule checks, the
                     placement layer (rows, mirrored twins, tracks, straps and via stacks, rings, pins), and
                     the logic-cell engine (logic_row.py: device rows with routing channels)
orsum/cells          cells (spine, amplifier, comparator; dff, lfsr_p0..p6, frame_timing) as dataclasses, their
                     netlists and layouts; static CMOS gates (logic.py); the registry
orsum/views          SPICE / GDS / LEF writers (atomic)
orsum/netlist_text   the one reader of SPICE text (logical lines, tokens, .subckt definitions)
orsum/sim            ngspice runner, corners, the result record every bench writes
orsum/benches        one module per bench, and the suite that runs them per corner
orsum/signoff        Magic DRC, KLayout DRC, extraction, Netgen LVS: one Verdict type; flow.py runs them all
orsum/spec           specification parser, row check, unmet list, met-rows record, datasheet writer, the
                     project's design targets (printed, gating nothing)
orsum/model          the numpy model, its agreement check and its report
tests/               cases/ (inputs the project writes), faults/ (deliberate bugs, applied to copies)
```

Files taken from elsewhere would go to `tests/fixtures/`; no test uses one yet, so the folder does not
exist.

## The model

`orsum.model` holds y = P x + d and x_hat = P^-1 y for N = 7 (x^3 + x + 1) and N = 15 (x^4 + x^3 + 1), with
per-channel gains, offsets and averaging-capacitor weights, and the agreement check that the 7-channel
transistor-level system will call (specification, section 5). Line powers are two-sided, |FFT(x)/L|^2 over
whole frames. Its report, with every figure's run: `docs/model-report.md`.

## The cells

- `amplifier` — the baseband amplifier with its bias: a cascoded, resistively loaded NMOS pair (352/0.15
  per side), tail and cascode bias from one resistor string and diode from VDD. Input common mode 0.9 V
  (set outside the cell); loaded as the specification says, with 0.5 pF per output and the comparator
  cell's own netlist. It claims A_v, f_3dB and v_n. Figures: `docs/datasheets/amplifier.md`.
- `comparator` — the StrongARM latch: clocked NMOS tail and input pair, cross-coupled latch, PMOS resets,
  buffer inverters and a NOR latch that holds the decision for the period. Its rows σ_os,cmp and v_n,cmp
  are stretch rows (printed). Figures: `docs/datasheets/comparator.md`.
- `dff` — the register bit of the logic cells: a static transmission-gate master-slave flip-flop, rising
  edge, with an asynchronous reset. Figures: `docs/datasheets/dff.md`.
- `lfsr_p0` … `lfsr_p6` — the channel's PRBS generator (x^3 + x + 1, the model's convention), one cell per
  channel phase: RESET loads the state that makes the channel's bits row k of the model's S; the bit and
  its complement leave through break-before-make drivers for the mixer. Figures: `docs/datasheets/lfsr_p*.md`.
- `frame_timing` — shared by the channels of a system: the sampling phases S1 … S7, bank select, averaging,
  bank resets and the comparator clock at f_s, with the timing diagram in its module docstring and its
  datasheet. Figures: `docs/datasheets/frame_timing.md`.
- `spine` — two NMOS sampling switches onto 14 x 14 um MIM capacitors and a resistively loaded NMOS
  differential pair with its own bias (poly resistor into a diode-connected NMOS, mirrored into the tail).
  Input common mode 0.9 V, set by the driving source. Its amplifier is a first cut loaded by a stand-in
  for the comparator, so all its figures are partial. Figures, with the run behind each:
  `docs/datasheets/spine.md`.
