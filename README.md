# cunning-cells

cunning-cells is a Python library of parameterised layout primitives for the IHP SG13G2 process (the `ihp-sg13g2` PDK under `$PDK_ROOT`). It is proved on a duty-cycled IR-UWB pulse transmitter, which contains a pulse generator, five 4-bit current-starved delay lines, an OR combiner and output pulse shaping. The delay-line bias is cut between bursts and restored quickly by a class-AB wake buffer.

## Getting started

On a fresh machine, run these two commands from the repository root:

```
make tx
make test
```

`make tx` runs the main job and builds the parts of the design that exist so far. `make test` creates the virtual environment `.venv` on first use, builds the transmitter's cells and the four example primitives, then runs the unit tests, the guard-ring rule script and both full sign-offs.

## Sign-off

The project needs `signoff`, a tool that is installed on the machine and is not part of this repository (`signoff help` describes it). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Primitives

Each primitive is a command of `cunning`, which draws its cell with KLayout and the kit's PCells (`klayout` must be on `PATH`; the command sets `KLAYOUT_PATH` to the kit's KLayout folder itself). `cunning` is installed into `.venv` when the virtual environment is made (by `make test`, or by `make .venv/installed` alone), and `source .venv/bin/activate`, run from the repository root, puts it on `PATH`:

```
source .venv/bin/activate
cunning mirror --ratio 1:4 --w 2 --l 0.5 --pattern ABBA --dummies --ring ptap
cunning pair --w 4 --l 0.3 --fingers 8 --centroid --ring ptap
cunning idac --bits 4 --unit-w 1 --unit-l 0.5
cunning capbank --unit 20x20 --count 4
```

`python -m cunning` runs the same command with the Python of `.venv`. Lengths are in um. The GDS goes to `-o PATH`, and a folder of that path that does not exist is created; without `-o`, to standard output when that is redirected, and to `build/NAME.gds` otherwise. The SPICE subcircuit goes to `--spice PATH`, or beside the GDS, or to `build/NAME.spice` when the GDS goes to standard output. The cell's name follows from the arguments (`mirror_1x4`, `pair_w4_f8`, `idac_4b`, `capbank_4`) unless `--name` gives one. `--help` on each command lists its flags.

- `mirror`: `--ratio N:M` gives N input units and M output units, each 1 to 16, and unit devices of width `--w` are placed in the order of `--pattern` (A the diode-connected input units, B the output units; ABBA, BAAB, ABAB or AB), a dummy at each end with `--dummies`. `--ring ptap` draws an NMOS mirror on `vss`, `--ring ntap` a PMOS mirror on `vdd`. Ports: `in out vss` (or `vdd`).
- `pair`: **`--w` is the width of one finger**, and each side of the pair has `--fingers` fingers, each a device of its own, so a side's total width is `w` times `fingers` (32 um for `--w 4 --fingers 8`). `--centroid` places the fingers ABBA, repeated, so both sides share one centroid; without it they alternate ABAB. Ports: `da db ga gb tail vss` (or `vdd`).
- `idac`: bit k switches 2^k unit sources of `--unit-w` by `--unit-l` onto `out`, each behind a switch of its own (`--switch-w`, `--switch-l`, default 0.5 by 0.13 um) gated by `bk`, high for on. A diode-connected unit at the middle of the row takes the reference current on `bias`, and the units of every bit straddle it. Ports: `out bias b0 ... vss`. Bit widths 1 to 6.
- `capbank`: `--count` units of `cap_cmim` (1 to 32), each `WxL` um, in a row with equal top-plate wires on TopMetal1 and one bottom plate on Metal5. Ports: `c0 ... bot`.

A bad argument stops the command before anything is drawn, with one line on standard error and exit code 2: a number that is not finite, a value off the 5 nm grid, a finger under the kit's minimum width or length or over its largest (10 um), a finger under 0.3 um that is not a multiple of 10 nm (the kit's PCell then draws no contacts), an unknown pattern or ring, a ratio that the pattern cannot hold, a count or bit width out of range, a MIM unit under the kit's least side or over its largest area. The cell is drawn into a temporary folder, KLayout's own printing goes to standard error, every transistor is checked for a contact column on each source and drain strip and every MIM for its vias, and the GDS and SPICE are copied out only when all of that succeeded; otherwise the command exits 1 and leaves no file. Both files are written under temporary names beside their targets and renamed only when both were written, so a target that cannot be written leaves neither.

`make primitives` builds the four example cells into `build/`, and `signoff/primitives.toml` signs them off against the schematics in `design/primitives/`.

## Make targets

| Target | Action |
| --- | --- |
| `tx` | Builds `delay_line`, `delay_fixed` and `pulse_gen` (with its sub-cells `edge_buffer`, `lobe_gate`, `delay_lobe` and `lobe_bias`) and `bias_ref`, the delay reference with its 5-bit trim `bt`, into `build/` with KLayout, each GDS with its layout-side SPICE. The lobe-width code `pgc` of `pulse_gen` has 5 bits, `pgc0` to `pgc4` |
| `primitives` | Builds the four example primitives, `build/mirror_1x4.gds`, `pair_w4_f8`, `idac_4b` and `capbank_4`, with the command line |
| `rings` | Runs the guard-ring rule script, `python -m cunning.analysis.rings`, on every built cell of the transmitter against `design/uwb_tx/rings.toml` and on the four primitives against `design/primitives/rings.toml`. A group that is marked in the layout but missing from the table fails, as does a checked cell with no marked group and no entry. A cell without transistors (`capbank_4`) is listed under `[[no_group]]` with its reason. Extraction carries no substrate, so LVS cannot see a missing ring |
| `sizes` | Reruns the sizing script and rewrites `design/uwb_tx/sizes.toml` |
| `shaping` | Runs the pulse-shaping study on the extracted paths (about 30 minutes on 7 cores), installs matplotlib into `.venv` for its plot, and rewrites `doc/pulse_shaping_runs.rst` and `doc/pulse_shaping_psd.png`; CI does not run it |
| `lobe_study` | Runs the stage study of the pulse generator on the schematic (`JOBS` cores, default 4; about 3 minutes on 7) and rewrites `doc/lobe_study_runs.rst`; CI does not run it |
| `bias_study` | Runs the study of the delay reference (`design/uwb_tx/bias_study.py`, `JOBS` cores) on the extracted `delay_line` and rewrites `doc/bias_study_runs.rst`; CI does not run it |
| `lobe_spread` | Runs the `lobe_copies` bench, then the lobes' spread by device group on its first sample (`design/uwb_tx/lobe_spread.py`); CI does not run it |
| `drc`, `lvs`, `pex` | Runs one sign-off group on the transmitter |
| `sim` | Simulates the delay bench at one corner (`CORNER`, default `mos_tt`) |
| `mc` | Runs Monte Carlo on the delay bench (`N` samples, default 40) |
| `test` | Runs the unit tests, the guard-ring rule script and both full sign-offs, `signoff/uwb_tx.toml` and `signoff/primitives.toml`, and fails when any fails |
| `lock` | Copies the locked specification files into the tree |
| `clean` | Removes `build/` |

`PDK_ROOT` defaults to `/opt/pdk` when it is not set.

## Repository layout

| Path | Contents |
| --- | --- |
| `src/cunning/` | Library: kit layers and rules, devices, routing, rings, primitives, cell assembly, SPICE writer, command line |
| `src/cunning/analysis/` | Measurements: delay, lobe, spectrum (PSD, mask, band, energy, overlap), primitives, guard rings |
| `design/uwb_tx/` | Transmitter schematics, sizing and layout generators |
| `design/primitives/` | Schematics of the four example primitives |
| `benches/` | ngspice testbenches run by `signoff` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `tests/` | Unit tests |
| `doc/` | User documentation in reStructuredText |

## Documents

`doc/delay_line.rst` describes the delay line and its figures, `doc/pulse_gen.rst` the pulse generator and the fixed delays, `doc/pulse_shaping.rst` the study of the drive mode and the output network, `doc/primitives.rst` the four example primitives, their benches and figures, and `doc/design_review.rst` keeps the table of the design review with the test or run that covers each case.
