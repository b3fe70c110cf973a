# inilay

inilay draws SKY130 layout primitives and spiking cells in Python with gdstk
and writes their SPICE subcircuits and pin lists. It is building the blocks of
a coincidence detector for a Jeffress-model spike-to-digital converter.

The parts that exist now are listed below.

| Part                          | Views                                          |
|-------------------------------|------------------------------------------------|
| primitives `mos`, `ring` (with tap strips), `capmim` | GDS, SPICE subcircuit, pins |
| blocks `dpi_synapse`, `lif_neuron`, `pulse_gen`, `bias_slice`, `delay_tap` | GDS and pins in `build/gds/`, SPICE subcircuit in `cells/` (the one netlist, which LVS reads); drawn by one builder (`inilay/blocks/dense.py`) as bands of shared-diffusion rows over met2 channels; clean in DRC, LVS and extraction |
| detector `coincidence`        | SPICE subcircuit in `cells/` from the four blocks; no layout yet |
| hand sizing (`inilay/sizing.py`)   | working point, window of r, edge sensitivities, matching budget, the synapse alone at three corners (`--corners`) |
| cell bench (`benches/cellbench.sp`, `benches/celledge.sp`) | pair probes and bisected kernel edges of both blocks with ideal bias, and a 30-sample mismatch run |
| detector benches (`benches/kernel.sp` and the rest) | one bench for each row of the specification but the Monte Carlo rows and area, run by `signoff run` on the schematic until the detector is laid out |
| delay tap bench (`benches/delaytap.sp`) | delay of both edges, output width and edges of one tap inside a line, run by `signoff sim` only, as no row reads it |

The detector's layout, the
primitives `mirror`, `pair`, `rpoly` and `pnp`, LEF abstracts and the command
line are not written yet. `signoff/pending` lists every open item of the
sign-off, each wiring miss of the blocks among them. The
pulse generator and bias slice are described in `doc/detector.rst`, and
the corner study of the detector's schematic in `doc/corners.rst`.

## 1 Setting up and running

The machine needs Python 3.10 or newer, the SKY130 PDK under `PDK_ROOT`
(sky130A), ngspice, Magic, netgen and KLayout on the path, and the sign-off
command `signoff`.

| Command          | Does                                                                  |
|------------------|-----------------------------------------------------------------------|
| `make`           | installs the package and builds every layout and netlist into `build/` |
| `make check`     | runs the tests, `make wiring` and `signoff run signoff/coincidence.toml` |
| `make cells`     | rebuilds and refreshes the committed subcircuits in `cells/`          |
| `make cellbench` | runs the cell bench at the three corners, at two vtau settings, with M_tau doubled and over 30 mismatch samples, outside CI |
| `make cellbench-first` | runs the same bench on the first cells (7a6128f) in a worktree under `build/first`, outside CI |
| `make corners`   | runs the corner study of the detector's schematic (every bench at the three corners, and the kernel, single, far, ratio and static benches at the crossings), outside CI |
| `make mc N=200`  | runs the mc bench over N mismatch samples at tt in seed ranges of 25, as independent jobs, and sums them in `build/mc/summary.txt`, outside CI |
| `make shares`    | shifts each device of each block instance by its one-sigma threshold offset and writes its share of the kernel width and centre to `doc/shares.rst` and `doc/shares.csv`, outside CI |
| `make wiring`    | extracts the four blocks and checks the wiring of their timing nodes and charge-path nets (`inilay/wiring.py`), with the misses listed in `signoff/pending` and their figures |
| `make wiring-probe` | probes syn of the extracted synapse whole in ngspice, beside the sum of its wiring, MiM and devices |

## 2 Sign-off

`signoff` is the project's sign-off tool and is required. It judges DRC, LVS,
extraction and the specification rows in `signoff/coincidence.limits.toml`.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`, each with its
reason.

## 3 Layout of the repository

| Path        | Contents                                                   |
|-------------|------------------------------------------------------------|
| `inilay/`   | package: tech, rules, cell, primitives, blocks, sizing, waves |
| `cells/`    | block subcircuits, refreshed by `make cells` and held equal to the build |
| `benches/`  | ngspice decks and their post scripts                       |
| `signoff/`  | sign-off configuration, locked limits, pending list        |
| `tests/`    | pytest; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `doc/`      | design review log, pulse generator and bias slice, corner study |
