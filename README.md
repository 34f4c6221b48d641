# secant-skew

secant-skew is a 3-bit clock trim for a wireline receiver and the Tcl sizing tool that designs it. The trim is a Miller-capacitance inverter phase shifter on SKY130 (sky130A): a sizing inverter drives an AC-coupled gain inverter, and a binary bank of MIM capacitors, switched in across the gain inverter, sets the delay of the sampling clock against the data. The tool turns the delay equations of that phase shifter into transistor counts, a netlist and a tile plan. The block is laid out from Magic leaf cells drawn in this repository and signed off with `signoff`.

## Set-up

Two commands set up a fresh machine of the project's kind:

```
export PDK_ROOT=/opt/pdk  # the folder that holds sky130A
bash .ci/setup            # checks the tools and the kit, installs the missing Debian packages
```

Then `make` runs the main job (it draws the leaf cells, characterises the devices, sizes the block, tiles it and runs the whole sign-off), and `make test` runs the tests, ending with a line `N passed, N failed`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's benches and the planted faults. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything which failed is a row of `signoff/pending`. |
| Magic | drawing the leaf cells (`layout/leaf/`), tiling the block (`build/tile.tcl`) and our layout check (`layout/check_layout.tcl`) |
| netgen, KLayout | LVS and DRC, run by `signoff`; KLayout's Python (`$PYTHON_EXE`) also draws the block's picture for the docs |
| ngspice 45 | benches and characterisation |
| tclsh 8.6 with tcllib and tcltest | the tool and its tests |
| `patch` | the tests apply deliberate test bugs from `tests/cases/` to copies of the tool, and `signoff` the layout faults of `tests/faults/` to copies of the project |
| sky130A in `$PDK_ROOT` | device models, Magic technology and the DRC and LVS set-up |

`signoff` is installed on the project's machines and cannot be had from a package registry, so `.ci/setup` only checks for it.

## Make targets

| target | what it does |
|---|---|
| `make` | `cells`, `leaves`, `char`, `size`, `tile`, then `signoff` |
| `make cells` | writes the leaf schematics `cells/*.spice` from `cells/src/` with the junctions that `layout/leaf/leaf.tcl` draws |
| `make leaves` | draws the leaf cells into `build/layout/leaf/` (`.mag` and `.gds`) |
| `make char` | `skew characterise -mismatch` for nfet_01v8 and pfet_01v8 at L = 0.15 um at tt, ss_hot and ff_cold, into `build/char/`. A file that the reader refuses (`skew show -mismatch` exits non-zero on it, as `skew size` would refuse it) is made again, however new it is. |
| `make size` | `skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller`: the search, then the three best candidates through `benches/phase.sp` at the three corners and `benches/supply.sp` at ss_hot, into `build/size/miller.json`, `build/netlist/phase_shifter.spice` and `build/netlist/phase_bench.spice` |
| `make tile` | runs the tile plan `build/tile.tcl` in Magic, which tiles the block from the leaves into `build/layout/phase_shifter.mag` and `.gds`, built in `build/layout/tile.new` and moved into place when it ends well. `skew size` writes the plan, and `bin/skew tile` writes it again from `build/size/miller.json` when the template or the tiler is newer |
| `make retile` | `bin/skew tile` and the plan again, whatever the dates; the layout faults of `signoff run` use it on their patched copies |
| `make check-layout` | `layout/check_layout.tcl` on the block: every NMOS in deep n-well, a closed n-well ring and a closed p+ ring around each island, VDDA a pin of its own |
| `make picture` | `layout/picture.py` draws `doc/phase_shifter_layout.png` from the built block (committed) |
| `make signoff` | `signoff run signoff/phase_shifter.toml`: the leaves and the block through DRC, LVS and extraction, the block's benches on its extracted netlist, and the layout faults |
| `make steady` | `benches/steady.tcl` on the extracted block (`signoff extract`): the phase bench for 500 periods at the three corners from the state that `benches/steady.json` records for the same sized netlist, and the state of x1, x2, y and the bank plates at the end of each code's run into `benches/steady.json`, which is committed. The record names the netlist that the layout matches and the tile plan that drew it. Outside CI (about 35 minutes on 3 cores). When the record belongs to the netlist that `make size` writes, the benches start each run there and settle for 1.2 Rf (Cde + bank) at ss_hot (17 periods for the choice), and otherwise for five Rf (Cde + bank) at ss_hot from the operating point (`doc/phase_bench.rst`, Settling) |
| `make steady-schematic` | the same for the schematic netlist, 1600 periods from the operating point; after a change of the netlist it makes the record that `make steady` starts from |
| `make mc` | `benches/mc.sp` with 200 mismatch seeds at tt and ss_hot, outside CI, into `build/mc/mc.json` and `build/mc/mc.txt` (about 35 minutes on 4 cores) |
| `make test` | `tclsh tests/all.tcl` |
| `make lock` | copies the locked specification into `signoff/` and runs `signoff lock` |
| `make clean` | removes `build/` |

Everything built goes into `build/`, which is never committed. `.ci/run` is what CI runs: it checks the tools, points `HOME` at an empty folder, runs the tests, draws every layout from source, runs `signoff run` whole and prints `signoff/pending`.

## Where things are

| path | contents |
|---|---|
| `bin/skew`, `lib/skew/` | the sizing tool: `skew characterise`, `skew show`, `skew size` and `skew tile` so far, one Tcl file per stage |
| `templates/` | ngspice decks that the tool fills in, and the tile plan (`tile.tcl.tpl`) |
| `layout/leaf/` | the leaf geometry (`leaf.tcl`, plain Tcl) and its Magic side (`render.tcl`, `draw.tcl`) |
| `layout/` | `check_layout.tcl`, our check of the tiled block's wells, rings and pins, and `picture.py`, the picture of the block |
| `cells/src/` | the schematic of each leaf, written apart from its layout |
| `cells/` | the same schematics with the drain and source areas and perimeters of the drawn leaf, generated by `layout/leaf/junctions.tcl` (committed; `tests/junction.test` holds them to the generator and to `signoff extract`) |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `benches/` | the block's benches: `phase.sp`, `mc.sp`, `supply.sp` and `bias.sp` share `clocked.inc`, and `gain.sp` (`doc/phase_bench.rst`); `mc.tcl` runs `make mc` |
| `benches/study/` | decks of the design studies in `doc/` |
| `doc/` | the tile pitch, the block description, studies and the design review |
| `tests/` | `all.tcl` and the `.test` files it runs; `tests/cases/` holds their inputs, and `tests/faults/` the deliberate test bugs that `signoff run` plants in copies of the project. A test named in a `misses:test:` row of `signoff/pending` is run and reported without failing the run, and fails it when it passes |

## The tool

`bin/skew` is a tclsh script. Each command checks its arguments first and ends with one line on stderr when something is wrong: exit code 2 for a bad argument, 1 for a failed run, with the run folder named. ngspice runs in batch with one thread, each run in its own folder under `build/run/`. `SKEW_BUILD` moves `build/` elsewhere, which the tests use.

```
bin/skew characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch   # k', VT, lambda, Cgd, Cgs and the Pelgrom coefficients into build/char/tt/nfet_01v8_0.15.json
bin/skew show -corner tt -dev nfet_01v8 -L 0.15 -mismatch # prints a characterisation, and exits 1 where skew size would refuse it
bin/skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller   # counts, netlist, tile plan and report, confirmed by the phase bench
bin/skew tile                                                           # the tile plan build/tile.tcl again, from build/size/miller.json
```

`skew size` takes the specification's 1.25 GHz and 3 bits only, because the phase bench is written for them. `-counts "sizing=7 gain=6 ..."` evaluates one candidate, each count within the span of the search, and `-tag NAME` writes its outputs beside the chosen ones. `-predict-only` leaves out the phase bench runs, which take about 10 CPU-minutes a candidate. It needs a `-tag`, so that the untagged netlist that `make size` and `signoff` use always comes from the bench. The report and the JSON mark every row with what it rests on, the bench or the prediction. `skew tile` (`-size` and `-out` name other files) refuses counts that the floorplan of the tile template cannot hold, and then `skew size` writes no tile plan and says why.

The method and the figures are in `doc/characterisation.rst`, `doc/sizing.rst` and `doc/phase_bench.rst`.

## Status

All six leaf cells (`sizing_inverter`, `gain_inverter`, `buffer_inverter`, `transmission_gate`, `mim_unit`, `feedback_resistor`) pass DRC, LVS and extraction in `signoff run`, and so does the block that `make tile` tiles from them (`doc/phase_shifter.rst`, Layout). The leaf schematics carry the drain and source junctions of the drawn leaves. `skew characterise` fits the devices, their junction capacitance and their mismatch at the three corners, and `skew size` writes a sized netlist of the block and its tile plan, chosen from the figures of the phase and supply benches (`doc/sizing.rst`). `signoff run` runs every bench on the extracted block at the three corners, with 40 mismatch seeds at tt and ss_hot, and plants the two layout faults. The extracted block misses three rows: the largest step at ss_hot (1.571 LSB), the FFT agreement at tt and ss_hot, and the supply sensitivity at ss_hot (0.5024 ps/mV; the figure is for an ideal clk_in with 30 ps edges whose swing follows VDD, and it grows when the clock driver shares VDD). Those stand in `signoff/pending`, so the verdict is `SIGNOFF OPEN`. The block also already fails at two corner crossings: the step rows at ss, 1.62 V, -40 C (smallest step below 0.5 LSB, largest above 1.5 LSB), and the largest step at ff, 1.98 V, -40 C with res and cap high, where the supply current also reaches its limit. The rest of the crossing study is not built (`doc/design_review.rst`, X1). Only `SIGNOFF PASS` is signed off.
