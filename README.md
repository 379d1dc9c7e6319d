# Scarpad

Scarpad is a generated 3.3 V cell library and I/O protection test die for the IHP SG13G2 process. Every cell is drawn by Python from one rule table (`rules/sg13g2.yaml`) with the kit's thick-oxide devices, and is judged by the kit's own DRC and LVS decks. The first cells are the row cells `hinv_x2`, `hbuf_x4`, `hdff_x1`, `htie`, `htap`, `hend` and the fill cells `hfill_1`, `hfill_2` and `hfill_4` on the `scarpad_hv` site (0.48 × 5.04 µm), the three-state output driver `odrv` in three variants, a block in double guard rings, the RC-triggered rail clamp `rclamp`, whose clamp NMOS sits in the same rings, the grounded-gate input clamp `igg` with its series rppd, the 80 µm bond pad `bondpad` and the seal ring `sealring` of a 1 × 1 mm die. The datasheet is `doc/datasheet.rst`.

## Build and test

On a fresh machine, two commands do all the set-up and the work:

    make          # Python environment in .venv, then every cell's GDS and LEF in build/
    make test     # the routed chain block, pytest, the guard-ring check, the supply trace, signoff run signoff/scarpad.toml,
                  # the io XOR, signoff run signoff/die.toml and its stand-ins, then the pending list

An output driver of other dimensions is drawn with `scarpad odrv --fingers N --width W --drain-space D --name NAME --out DIR`, and an input clamp with `scarpad igg --pad-width P --core-width C --resistance R --name NAME --out DIR`. Each writes its GDS, LEF, schematic and the description of its guard rings (`NAME.rings.json`), which `scarpad check rings --gds-dir DIR NAME` reads (run them as `env PYTHONPATH=. .venv/bin/python -m scarpad.cli ...` after `make`).

`make io-xor` compares every library cell with every cell of the kit's sg13g2_io in Activ, GatPoly and Metal1 and fails where one is equal (the pairs go to `build/io_xor.csv`). `make pad-cells` stands in for the lvs and pin checks that `signoff` cannot make on the bond pad and the seal ring, which hold no device.

The resistance from the PAD pin to the output drains of extracted drivers is printed by `scarpad drain-resistance build/extracted/odrv_dmin.spice ...` after `make`, which extracts the drivers.

The resistance from any pin to the source or drain of every device of one size is printed by `scarpad pin-resistance NETLIST PIN ... --width W --length L`, for example `scarpad pin-resistance build/extracted/rclamp.spice VDD VSS --width 20 --length 0.45` for the supply wiring of the rail clamp.

The `chain` block (a 16-bit shift register of `hdff_x1` that leaves through its own `odrv_dmin`, `flow/chain/`) is placed and routed by OpenROAD-flow-scripts with `make chain`, which leaves the flow's GDS, database, DEF, final netlist and abstract LEF in `build/chain/` and writes the block's schematic from its final netlist with `scarpad schematic`. signoff judges it with its `routed` check and as a block cell. The flow runs on a platform overlay that `scarpad overlay` writes to `build/platform/` from the kit's ihp-sg13g2 platform under `$FLOW_HOME`, with the committed LEF and Liberty and the built GDS in place of the kit's cells. The overlay cuts the rows at every block cell, which must stand on the row grid, and joins its supplies to the power grid. It is rebuilt whenever those views change and is never committed.

`make supplies` runs `scarpad check pads` on the routed block, which requires every supply pin of every block cell inside it to reach the block's own supply by metal alone, because signoff's `routed` check passes a block cell whose supply reaches it only through a well.

`make study` runs the kit comparisons outside CI: the output stage of the kit's 30 mA driver, the rail clamp of its 3.3 V supply pad and the input protection of its input pad through the project's benches, with the kit cells extracted by `signoff extract signoff/kit_io.toml`. rclamp runs there both as signed off and with capacitance only, like the kit's clamp cell. The study also extracts rclamp again with each supply label moved to every corner of every shape of its pin (`signoff/rclamp_feeds.toml`), and sweeps the over- and undershoot pulses of the bench `odrv_noise` on `odrv_dmin` from 0.2 to 5 V beside the two-path hand model (`scarpad/studies/noise_hand.py`). It rewrites `doc/study_odrv_kit.rst`, `doc/study_rclamp_kit.rst`, `doc/study_igg_kit.rst`, `doc/study_rclamp_feeds.rst` and `doc/study_noise_margin.rst` with their CSV files and plots, and installs matplotlib into `.venv` for the plots.

`make` also extracts the characterised cells with `signoff extract`, characterises the row cells and the output drivers in two stages with `scarpad characterise` (each cell's Liberty group goes to `build/lib/cells/`), joins the groups into one Liberty file per corner in `build/lib` with `scarpad liberty`, and writes the Verilog models with specify delays to `build/verilog`. `make views` copies the built LEF, schematics, Liberty and Verilog over the committed ones after a change that moves them.

## Characterisation engine

The project's own runner (`scarpad/characterise/`) is the engine. `lctime` from PyPI was to be tried first, but this machine's PyPI refuses it (HTTP 403), so it could not be run. A reading of a public copy of its source showed further that it reads a cell through KLayout's SPICE reader, which keeps MOS devices only, while the kit's devices are subcircuits (`X... sg13_hv_nmos`), that it writes no leakage, and that it writes no enable and disable arcs of a three-state output. The runner uses the netlists of `signoff extract`, the model sections that `signoff` selects for the device families in the cells (thick-oxide MOS, resistor, capacitor and diode), the compiled OSDI models that `signoff` uses, one ngspice thread and one run folder per run, and a process pool over the cores.

`scarpad characterise` ends with the core time of its ngspice runs by cell, corner and kind of run (grid, setup, leakage and so on), summed from the `cpu_seconds` record that each run leaves in its folder, and `scarpad char-times --work DIR` prints the same table for a finished run. `.ci/run` ends with `tools/stage_report --complete`, which sets the two-core time of each build stage beside its share of the CI budget of the plan (section 12), marks a share that is overrun, and fails when a stage is missing from the log or a line of it cannot be read.

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and `make test` prints that list.

## Tools the project needs

The following tools must be on the machine, as they are on the project's machines. The Makefile installs the Python packages, and `.ci/run` installs the Debian packages.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and fault checks |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | layer map, KLayout DRC decks, ngspice models |
| KLayout, Magic, Netgen, ngspice | called by `signoff` and by the project's own checks |
| OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), with `openroad` and `yosys` | placing and routing the `chain` block |
| Python 3.11 | the generator, with gdstk, NumPy, PyYAML, klayout and pytest from PyPI |

## Layout of the repository

The source folders are listed below.

| folder | holds |
|---|---|
| `rules/` | the rule table, each entry citing its kit rule and section |
| `scarpad/` | the generator: rule loader, layer reader, row template, row cells, blocks, LEF and netlist writers, own checks |
| `schematics/`, `verilog/`, `lef/` | the views; LEF and the odrv, rclamp and igg schematics are generated and committed (`make views` refreshes them) |
| `benches/` | ngspice decks that `signoff` runs with their post scripts, and the review-case study decks |
| `flow/` | OpenROAD-flow-scripts design configurations, netlists and constraints of the routed blocks |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest, with `cases/` (inputs written here), `fixtures/` and `faults/` (planted test bugs) |
| `tools/` | stage timer and its report, and `route_hdff.py`, which found the Metal1 routes of `hdff_x1` |
| `doc/` | datasheet and design review |
