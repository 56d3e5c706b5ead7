# Orsum — one channel of a discrete-time PRBS mixer-first receiver on sky130A

A channel mixes the RF input with a shifted PRBS, averages N samples on MIM capacitors and amplifies them
in a low-noise differential baseband amplifier; a StrongARM comparator sits beside it. The project holds a
numpy model of the receiver and the transistor-level channel, generated from typed Python dataclasses
into SPICE, GDS (gdstk) and LEF, with ngspice benches and Magic / KLayout / Netgen sign-off, all judged
against `docs/specification.md` (a byte copy of the specification).

## The two commands

On a fresh machine of this kind (ngspice, Magic, Netgen, KLayout on PATH, the sky130A kit under
`$PDK_ROOT`, default `/opt/pdk`), beside `../shared`:

```
make run     # main job: installs dependencies, writes views, runs sign-off and every bench, datasheets,
             # the unmet list and the model report
make test    # the main job, then the test suite, the met-rows gate and the unmet list (what CI runs)
```

`.ci/run` checks the tools and calls `make test`. Both commands install what they need themselves: the
Python dependencies that `pyproject.toml` names (numpy, gdstk, pytest, klayout); the checkout itself is put on
`PYTHONPATH`.

## Other targets

| target | what it does |
|---|---|
| `make views CELL=spine` | `build/spine/spine.{spice,gds,lef}` from the cell's dataclass |
| `make publish` | copy the small views (schematic SPICE, LVS-extracted SPICE, LEF) to `views/<cell>/`, which are committed; a test fails when they differ from what the flow writes |
| `make signoff` | Magic drc(full), KLayout sky130A_mr.drc (FEOL, BEOL, off-grid, floating metal), Magic extraction (LVS, C, R+C), Netgen LVS with port order; reports under `build/<cell>/signoff/` |
| `make benches` | op, frames (supply current over whole frames with CLK at f_CLK), ac, noise, Monte Carlo offset, transient cross-checks, at the three corners, on the schematic and both extractions |
| `make datasheet` | `docs/datasheets/<cell>.md`, every figure with the run that made it |
| `make unmet` | the one list of unmet rows, cells, benches, proofs and faults (`UNMET ...` lines, then a count) |
| `make metgate` / `make metrecord` | fail if a row recorded as met is now missed / add newly met rows to the record |
| `make spec` | copy the specification from `../shared/spec/` into `docs/specification.md` |
| `make model` | the numpy model's report `docs/model-report.md` with its plots in `docs/model/`: eq. 3.4 recomputed by Monte Carlo for N = 7 and 15, eq. 3.10 against Monte Carlo, condition numbers, the source document's errata |

## Layout of the code

```
orsum/pdk       kit facts (paths, layers, rules), each with where it was read
orsum/devices   MOSFET, MIM capacitor and poly resistor dataclasses, their SPICE lines and gdstk drawings
orsum/layout    layout primitives: grid-checked builder, vias, taps, generator-side rule checks
orsum/cells     cells (spine) as dataclasses, their netlists and layouts
orsum/views     SPICE / GDS / LEF writers (atomic)
orsum/sim       ngspice runner, corners, the result record every bench writes
orsum/benches   one module per bench, and the suite that runs them per corner
orsum/signoff   Magic DRC, KLayout DRC, extraction, Netgen LVS: one Verdict type; flow.py runs them all
orsum/spec      specification parser, row check, unmet list, met-rows record, datasheet writer
tests/          cases/ (inputs the project writes), fixtures/ (files from elsewhere), faults/ (deliberate bugs)
```

## What is committed and what is not

Committed: sources, `views/<cell>/` (SPICE, LVS-extracted SPICE, LEF), `docs/datasheets/<cell>.md`,
`orsum/spec/built.toml` (which inventory items are built) and `orsum/spec/met_rows.json` (rows once met).
Never committed: GDS, waveforms, extraction output, logs and run folders (all under `build/`).

## The model

`orsum.model` holds y = P x + d and x_hat = P^-1 y for N = 7 (x^3 + x + 1) and N = 15 (x^4 + x^3 + 1), with
per-channel gains, offsets and averaging-capacitor weights, and the agreement check that the 7-channel
transistor-level system will call (specification, section 5). Line powers are two-sided, |FFT(x)/L|^2 over
whole frames. Its report, with every figure's run: `docs/model-report.md`.

## The cells

- `spine` — two NMOS sampling switches onto 14 x 14 um MIM capacitors and a resistively loaded NMOS
  differential pair with its own bias (poly resistor into a diode-connected NMOS, mirrored into the tail).
  Input common mode 0.9 V, set by the driving source. Figures, with the run behind each: `docs/datasheets/spine.md`.
