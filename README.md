# cunning-cells

cunning-cells is a Python library of parameterised layout primitives for the IHP SG13G2 process (the `ihp-sg13g2` PDK under `$PDK_ROOT`). It is proved on a duty-cycled IR-UWB pulse transmitter, which contains a pulse generator, five 4-bit current-starved delay lines, an OR combiner and output pulse shaping. The delay-line bias is cut between bursts and restored quickly by a class-AB wake buffer.

## Getting started

On a fresh machine, run these two commands from the repository root:

```
make tx
make test
```

`make tx` runs the main job and builds the parts of the design that exist so far. `make test` creates the virtual environment `.venv` on first use, then runs the unit tests and the full sign-off.

## Sign-off

The project needs `signoff`, a tool that is installed on the machine and is not part of this repository (`signoff help` describes it). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Make targets

| Target | Action |
| --- | --- |
| `tx` | Builds `build/delay_line.gds` and `build/delay_line.spice` with KLayout |
| `sizes` | Reruns the sizing script and rewrites `design/uwb_tx/sizes.toml` |
| `drc`, `lvs`, `pex` | Runs one sign-off group on the transmitter |
| `sim` | Simulates the delay bench at one corner (`CORNER`, default `mos_tt`) |
| `mc` | Runs Monte Carlo on the delay bench (`N` samples, default 40) |
| `test` | Runs the unit tests and the full sign-off, and fails when either fails |
| `lock` | Copies the locked specification files into the tree |
| `clean` | Removes `build/` |

`PDK_ROOT` defaults to `/opt/pdk` when it is not set.

## Repository layout

| Path | Contents |
| --- | --- |
| `src/cunning/` | Library: kit layers and rules, devices, routing, rings, primitives, SPICE writer |
| `src/cunning/analysis/` | Measurements |
| `design/uwb_tx/` | Transmitter schematics, sizing and layout generators |
| `benches/` | ngspice testbenches run by `signoff` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `tests/` | Unit tests |
| `doc/` | User documentation in reStructuredText |

## Documents

`doc/delay_line.rst` describes the delay line and its figures, and `doc/design_review.rst` keeps the table of the design review with the test or run that covers each case.
