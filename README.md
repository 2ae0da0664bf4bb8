# goolip

goolip is a Python library of layout primitives for the SKY130 process, drawn with
klayout.db, and the clock source built from it: a 0.9 V, sub-microampere,
temperature-compensated three-stage differential ring oscillator with a rail-to-rail
buffer and a 4-bit phase interpolator, for passive RFID sensor tags.

This release holds the MOS device generator (`goolip.mos`), the rule and layer table
(`goolip.tech`), twelve device test cells and their sign-off, and the oscillator as
schematics written from `design/osc_sizes.toml`: the ring core (`cells/ring.spice`) with
its temperature bench, and the oscillator with its buffer (`cells/osc.spice`) with the
tran, gain and Monte Carlo benches. The other primitives, the layouts and the remaining
benches are listed, with the part that brings each, in `signoff/pending`, together with
every row that the schematic does not meet yet.

## Commands

From a fresh clone:

| command | does |
| --- | --- |
| `make` | writes every schematic and GDS into `build/` and runs `signoff run signoff/osc.toml` |
| `make test` | runs the Python tests, then `make` |
| `make schematics` | rewrites the committed schematics in `cells/` from `design/devices.toml` and `design/osc_sizes.toml` |
| `signoff sim signoff/osc.toml tempco --schematic --corner tt` | runs the tempco bench on the ring core's schematic at one corner |
| `signoff sim signoff/osc.toml tran --schematic --corner tt` | runs the tran bench on the oscillator's schematic at tt, at 27 °C and at 0, 27 and 120 °C, and with the second kick |
| `signoff sim signoff/osc.toml mc --schematic --samples 40` | runs the 40 Monte Carlo samples |
| `make -C study/compensation_structure` | reruns the compensation structure study (about 10 minutes on 3 cores) |
| `make -C study/buffer` | reruns the buffer study (about 10 minutes on 5 cores) |
| `make -C study/stage_lock` | reruns the stage study's attempts, the chosen stage and the hand laws (about 40 minutes on 4 cores); targets `fixed`, `search` and `startup` rerun the tail law, the branch search and the start-up runs |
| `make -C study/gain_check` | compares the gain bench with gm over the output conductance at tt and 27 °C |
| `make -C study/margins` | reruns the margin study: supply by consumer, tap wiring, tail width, the wiring attempts and the start-up times (about 10 minutes on 8 cores) |
| `make -C study/buffer_margins` | reruns the buffer study's first proposal; `CANDIDATE=chosen PAIR=48.2 TAIL=4.4` runs the design as it stands (about 30 minutes on 8 cores) |

`.ci/run` installs what the build uses, runs `make test` and prints the pending list.

## Tools

The project needs these tools of the machine: `signoff` (the sign-off command, which
runs the kit's KLayout DRC deck, Magic, netgen and ngspice), Magic, netgen, KLayout and
ngspice, and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). The Python
packages are numpy and klayout, and pytest for the tests.

Every package that the statement of work names is served on this machine's registries,
so none is replaced by another.

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## Layout

| folder | contents |
| --- | --- |
| `goolip/` | the library: `tech` (layers, rules read from the kit's decks, model bins), `mos`, `netlist`, `table`, `measure` (bench figures from waveforms), `sizing.tlbo` (the optimiser) |
| `design/` | size tables |
| `layout/`, `netlist/` | writers of the GDS and of the schematics |
| `cells/` | schematics, written by `netlist/devices.py` and `netlist/osc.py` |
| `benches/` | ngspice benches that signoff runs, the bench-only subcircuits they share, and the Monte Carlo command (`mc.py`) |
| `signoff/` | the sign-off configuration, the locked specification table and the pending list |
| `doc/` | engineering notes |
| `study/` | short simulations behind the design notes |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
