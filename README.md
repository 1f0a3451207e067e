# zatrim

zatrim is a kit of current-mode timing cells for the IHP SG13G2 SiGe BiCMOS process. It ports the cell-based clock buffer of the 120-GS/s clocked-selector analog multiplexer of Collisi and Möller to the npn13G2 device, and builds fixed and programmable delay cells from it, so that optical-link and radar chip teams can calibrate out clock-to-signal and signal-to-signal skew on chip. Every cell is drawn on one row template and abuts into rows that share the VCC and VEE rails, the VBIAS track and a ptap1 guard ring.

The cells run from one supply, VEE = −5.2 V ±5 %, with VCC as the system ground. The row template, the cell list and the limits are given in `doc/spec.rst`.

## Tools

The kit is built and checked with the following tools. Each command below must be on the PATH, and `PDK_ROOT` must name the folder that holds `ihp-sg13g2`.

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | models, PCells (library SG13_dev), DRC deck |
| xschem 3.4 | schematics, the source of every netlist |
| KLayout 0.30 | layout generators (klayout.db) |
| ngspice 45 | benches, with the PDK's `.spiceinit` |
| Magic and Netgen | extraction and LVS inside `signoff` |
| OpenROAD (`openroad`) and OpenROAD-flow-scripts under `$FLOW_HOME` | placement, routing and power grid of the block zt_demo, its merge (the flow's `def2stream.py`), and the check of its current-mode wire widths |
| Yosys | reading the block's Verilog for its schematic netlist |
| OpenSTA (`sta`) | the path check, which times a chain of cells against ngspice, and the Liberty tests (table limits, arcs from AN, power of the bias rail) |
| Icarus Verilog 13 | chain test of the Verilog models (`iverilog -gspecify`) |
| Verilator 5 | lint of the Verilog models (`verilator --lint-only -Wall`) |
| GNU make and patch | the build, and the fault patches that the sign-off command applies to copies |
| `signoff` | the sign-off command |
| Python 3.11 | benches, writers and tests, with the packages of `requirements.txt` below |

The Python packages are listed below. `make deps`, which `make test` and `make signoff` run first, installs them.

| Package | Use |
|---|---|
| numpy, scipy | benches and the trim-step study |
| pytest | tests |
| klayout | layout reading in the wiring check and the tests |
| liberty-parser | reading the Liberty files in the Verilog writer and the tests |
| matplotlib | plots of the study |
| networkx | current graphs of the wiring check |

`.ci/run` installs make and patch with apt-get where it can, then runs the two commands below with an empty HOME.

Parasitics can be extracted by Magic or by klayout-pex. The package registry serves klayout-pex only for Python 3.12 and newer, while the project's tools run on Python 3.11, so klayout-pex is not used. Every cell is extracted by Magic through `signoff extract`, and the current-mode cells with wire resistance (`parasitics = "rc"`). Magic adds no resistance to the wires that reach an npn13G2 terminal.

## Sign-off

The sign-off tool is the command `signoff`, configured by `signoff/zatrim.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is a signed-off result. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, the list of what is not built or not met yet.

The kit's KLayout deck, which `signoff` runs for DRC, abutment and the routed block, reports an M1.e, M1.f, Mn.e or Mn.f violation only where one of the two lines is narrow: it checks the metal against its own wide part, and where both lines are wide, each is in both layers and its own copy shields the pair. The own check `python3 -m zatrim.layout.widespace GDS ...` measures these four rules with the kit's figures, and `tests/test_widespace.py` runs it on every row cell, on every pair of row cells side by side in each flip, with the second also flipped above and below the first at the same left side, and on zt_demo.

## Verilog Lint

Every model in `verilog/` passes `verilator --lint-only -Wall`, which `tests/test_views.py` runs. The generator turns three warnings off around the lines that raise them, for the reasons below:

| Warning | Lines | Reason |
|---|---|---|
| UNUSEDSIGNAL | VCC, VEE, VBIAS inputs, and the pins of zt_term50_1 | the models do not read rails, and the termination has no logic |
| LATCH | the pair state of zt_buf_1 | the state holds while A and AN are equal, on purpose |
| SPECIFYIGN | the specify block | Verilator keeps no path delays, and Icarus Verilog applies them |

## Commands

Build every cell and run the sign-off:

    make signoff

Run the tests:

    make test

Both install the Python packages they need and create `~/.xschem`. All build output goes to `build/`.

The tests can also be run as `python3 -m pytest tests` once the packages are installed. They build what they read themselves: the schematic netlists before the first test, and the extracted netlists of the tests that need them.

`make signoff` exports the schematics, draws the layouts, writes the LEFs, extracts the cells with `signoff extract` and characterises them (`benches/characterise.py`), places and routes the block zt_demo (`make block`, from `block/`), then runs the sign-off. The committed views in `lef/`, `lib/` and `verilog/` must equal the ones just built, which the sign-off checks.

The documents in `doc/` are the cell specification (`spec.rst`), the design review (`design_review.rst`), the programmable delay's design note (`zt_pdly_1.rst`), the routed block's note (`zt_demo.rst`, with its picture `zt_demo.png` made by `make picture`) and the generated reports below, each written by the script named in its first line. Each script reads what the make target in the last column builds, and the ones marked `make netlists` build it themselves.

| Document | Script | Reads the output of |
|---|---|---|
| `doc/headroom.rst` | `python3 benches/op_check.py` | `make netlists` |
| `doc/datasheet.rst` | `python3 benches/datasheet.py` | `make all` |
| `doc/ft_density.rst` | `python3 benches/ft_density.py` | nothing built |
| `doc/study.rst` | `make study` (`python3 benches/study.py`, plots in `build/study/`) | nothing built |
| `doc/pdly_steps.rst` | `python3 benches/pdly_steps.py` (`--from-signoff` reads the extracted runs of the last sign-off run) | `make netlists`, or `make signoff` with `--from-signoff` |

The tables of `doc/spec.rst` between marks are written by the scripts below.

| Section | Script | Reads the output of |
|---|---|---|
| 3.4, wiring margins | `python3 benches/wiring.py --doc` | `make signoff` |
| 4.5, path check | `python3 benches/path_check.py --doc` (both corners on `build/extracted` and the committed Liberty) | `make all` |
| 5.2, bias windows | `python3 benches/bias_table.py` | `make signoff` |
| 8.3, review cases | `python3 benches/review_cases.py --doc` | `make netlists` |
| 9, specification rows | `python3 benches/spec_rows.py` | `make signoff` |
| 10, run time | `python3 benches/run_time.py LOG` from the log of `.ci/run` | `.ci/run` |

Some sources are generated and committed with their generators: `xschem/zt_pdly_1.sch` and `.sym` by `python3 -m zatrim.schematic zt_pdly_1`, `xschem/zt_bias_1.sch` and `.sym` by `python3 -m zatrim.schematic zt_bias_1`, `benches/headroom.sp` by `python3 -m zatrim.headroom`, and `benches/pdly_codes.sp` by `python3 -m zatrim.pdlycodes`. Tests check that each equals its generator's output.
