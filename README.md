# Artsize

Artsize sizes analog blocks on SKY130 from gm/ID tables and draws them with laygo2. We prove it on the first stage of a 10-bit pipelined ADC for a TPC-style detector readout chip: a fully differential 1.5-bit MDAC at 10 MS/s from 1.4 to 1.6 V, whose two-stage folded-cascode OTA is the central block.

Today the project holds the OTA's first two cells, the input pair `ota_input_pair` and one side's Miller branch `ota_compensation`, each with an xschem schematic, a laygo2 generator and sign-off by DRC, LVS and extraction. Their sizes are a hand estimate in `design/ota/sizes.json`, which both the netlisting and the layout read. The sizing tool, benches and the whole OTA come in later steps, and everything not built yet is listed in `signoff/pending`.

## Getting started

On a fresh machine with the tools below:

```
make          # builds the netlists and layouts, then runs sign-off
make test     # pytest, then signoff run signoff/ota.toml
```

`make` creates a virtual environment in `.venv` and installs the package into it the first time. Built files go to `build/`, which is never committed.

## Sign-off

The project needs the `signoff` command, which judges what we build and builds nothing itself. `signoff run signoff/ota.toml` runs the kit's DRC in KLayout and Magic, LVS by Magic and Netgen, extraction, and the specification's rows over every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list `signoff/pending`, which CI prints. Misses of our own tests are listed in `tests/misses.md`, which CI prints beside it.

## Tools

| Tool | Version we run | Used for |
|---|---|---|
| ngspice | 45 | studies, and the benches that `signoff` runs |
| xschem | 3.4 | schematics and their netlists |
| Magic | 8.3 | DRC and extraction inside `signoff` |
| Netgen | 1.5 | LVS inside `signoff` |
| KLayout | 0.30 | DRC inside `signoff`, and its Python module writes our GDS |
| sky130A | in `$PDK_ROOT` | models, symbols and rule decks |

The Python packages are in `pyproject.toml`. laygo2 is served from PyPI (0.6.9), but its GDS writer needs gdspy and does not apply instance transforms. We therefore write the laygo2 database to GDS with `klayout.db` (`layout/export.py`), and laygo2 draws, places and routes everything else.

## Layout

`layout/sky130/` is our laygo2 technology for SKY130: the GDS layer map, the rules we draw to, the templates (MOS tile for nfet_01v8_lvt, tap and guard-ring segment, cap_mim_m3_1 unit, P+ poly resistor unit, via stack) and the placement and routing grids. A MOS tile has one finger width per device type and any finger count, and the device table in `templates.py` holds the implant, threshold and well layers, so pfet_01v8_lvt and nfet_03v3_nvt are new rows of that table. The generators `layout/ota_input_pair.py` and `layout/ota_compensation.py` read the sizes file and place and route on those grids. No kit PCell or cell is copied.

`make layout` also runs our common-centroid check (`artsize/centroid.py`) on the input pair. It finds each finger's gate where poly crosses diffusion and weighs it by area. The centroids of M1 and M2 must coincide within one manufacturing grid step (5 nm) in both axes, every row must give M1 and M2 the same number of fingers and end in a dummy, and the finger pitch read from the layout must be the one the generator meant to draw.

Every command of ours reports a bad input, such as a garbled sizes file, in one line `error: ...` on stderr and exits with status 2.

## Repository

| Folder | Holds |
|---|---|
| `artsize/` | the Python package: size file reader, netlisting, common-centroid check |
| `design/ota/` | xschem schematics and symbols, `sizes.json`, studies |
| `layout/` | laygo2 technology and generators |
| `signoff/` | `ota.toml`, the locked limits and the pending list |
| `tests/` | pytest, own inputs in `tests/cases/`, misses in `tests/misses.md` |
| `doc/` | the design review table |
