# secant-skew

secant-skew is a 3-bit clock trim for a wireline receiver and the Tcl sizing tool that designs it. The trim is a Miller-capacitance inverter phase shifter on SKY130 (sky130A): a sizing inverter drives an AC-coupled gain inverter, and a binary bank of MIM capacitors, switched in across the gain inverter, sets the delay of the sampling clock against the data. The tool turns the delay equations of that phase shifter into transistor counts, a netlist and a tile plan. The block is laid out from Magic leaf cells drawn in this repository and signed off with `signoff`.

## Set-up

Two commands set up a fresh machine of the project's kind:

```
export PDK_ROOT=/opt/pdk  # the folder that holds sky130A
bash .ci/setup            # checks the tools and the kit, installs the missing Debian packages
```

Then `make` runs the main job (it draws the leaf cells, characterises the devices, sizes the block and runs the whole sign-off), and `make test` runs the tests, ending with a line `N passed, N failed`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's benches and the planted faults. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything which failed is a row of `signoff/pending`. |
| Magic | drawing the leaf cells (`layout/leaf/`) and, later, the tiled block |
| netgen, KLayout | LVS and DRC, run by `signoff` |
| ngspice 45 | benches and characterisation |
| tclsh 8.6 with tcllib and tcltest | the tool and its tests |
| `patch` | the tests apply deliberate test bugs from `tests/cases/` to copies of the tool |
| sky130A in `$PDK_ROOT` | device models, Magic technology and the DRC and LVS set-up |

`signoff` is installed on the project's machines and cannot be had from a package registry, so `.ci/setup` only checks for it.

## Make targets

| target | what it does |
|---|---|
| `make` | `leaves`, `char`, `size`, then `signoff` |
| `make leaves` | draws the leaf cells into `build/layout/leaf/` (`.mag` and `.gds`) |
| `make char` | `skew characterise -mismatch` for nfet_01v8 and pfet_01v8 at L = 0.15 um at tt, ss_hot and ff_cold, into `build/char/`. A file made without `-mismatch` is made again, however new it is. |
| `make size` | `skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller`: the search, then the three best candidates through `benches/phase.sp` at the three corners and at ss_hot with both supplies 50 mV up and down, into `build/size/miller.json`, `build/netlist/phase_shifter.spice` and `build/netlist/phase_bench.spice` |
| `make signoff` | `signoff run signoff/phase_shifter.toml` |
| `make test` | `tclsh tests/all.tcl` |
| `make lock` | copies the locked specification into `signoff/` and runs `signoff lock` |
| `make clean` | removes `build/` |

Everything built goes into `build/`, which is never committed. `.ci/run` is what CI runs: it checks the tools, points `HOME` at an empty folder, runs the tests, draws every layout from source, runs `signoff run` whole and prints `signoff/pending`.

## Where things are

| path | contents |
|---|---|
| `bin/skew`, `lib/skew/` | the sizing tool: `skew characterise`, `skew show` and `skew size` so far, one Tcl file per stage |
| `templates/` | ngspice decks that the tool fills in |
| `layout/leaf/` | the leaf geometry (`leaf.tcl`, plain Tcl) and its Magic side (`render.tcl`, `draw.tcl`) |
| `cells/` | the schematic of each leaf, written apart from its layout |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `benches/` | the block's benches (`phase.sp` so far, `doc/phase_bench.rst`) |
| `benches/study/` | decks of the design studies in `doc/` |
| `doc/` | the tile pitch, the block description, studies and the design review |
| `tests/` | `all.tcl` and the `.test` files it runs; `tests/cases/` holds their inputs. A test named in a `misses:test:` row of `signoff/pending` is run and reported without failing the run, and fails it when it passes |

## The tool

`bin/skew` is a tclsh script. Each command checks its arguments first and ends with one line on stderr when something is wrong: exit code 2 for a bad argument, 1 for a failed run, with the run folder named. ngspice runs in batch with one thread, each run in its own folder under `build/run/`. `SKEW_BUILD` moves `build/` elsewhere, which the tests use.

```
bin/skew characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch   # k', VT, lambda, Cgd, Cgs and the Pelgrom coefficients into build/char/tt/nfet_01v8_0.15.json
bin/skew show -corner tt -dev nfet_01v8 -L 0.15           # prints a characterisation
bin/skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller   # counts, netlist and report, confirmed by the phase bench
```

`skew size` takes the specification's 1.25 GHz and 3 bits only, because the phase bench is written for them. `-counts "sizing=7 gain=6 ..."` evaluates one candidate, each count within the span of the search, and `-tag NAME` writes its outputs beside the chosen ones. `-predict-only` leaves out the phase bench runs, which take about 10 CPU-minutes a candidate. It needs a `-tag`, so that the untagged netlist that `make size` and `signoff` use always comes from the bench. The report and the JSON mark every row with what it rests on, the bench or the prediction.

The method and the figures are in `doc/characterisation.rst`, `doc/sizing.rst` and `doc/phase_bench.rst`.

## Status

All six leaf cells (`sizing_inverter`, `gain_inverter`, `buffer_inverter`, `transmission_gate`, `mim_unit`, `feedback_resistor`) pass DRC, LVS and extraction in `signoff run`. `skew characterise` fits the devices and their mismatch at the three corners, and `skew size` writes a sized netlist of the block, chosen from the figures of the phase bench (`doc/sizing.rst`). That choice misses the specification's FFT agreement row at tt and ss_hot in the bench, and the report marks which of its rows rest on the bench and which on prediction alone. The tiled block and the benches are not built yet, so the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists every open row.
