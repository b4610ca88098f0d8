# twgate

twgate is a power-gating cell library for IHP SG13G2. It serves the wake-up
controller of a coin-cell sensor tag, which sleeps almost all the time, so
standby leakage sets battery life. Thick-oxide header switches cut a virtual
supply (VDDV) from VDD in sleep, and the always-on cells sit in their own
thick-oxide row (`twg_aon` site, 0.48 um by 3.78 um), which meets the kit's
rows only along VSS.

The library holds thirteen cells today. Twelve sit in the always-on rows:
the hv inverter `twg_hvinv_1`, the hv buffer `twg_hvbuf_2`, the sleep driver
`twg_slpdrv_4`, the header switches `twg_hdrsw_1` and `twg_hdrsw_4` (4 and 16
full-height fingers, `doc/header_switch.rst`), the stacked footer switch
`twg_ftrsw_1`, the tie cells `twg_tiehi` and `twg_tielo`, the tap `twg_tap`
and the fillers `twg_fill_1`, `_2` and `_4`. The retention flip-flop
`twg_rdff_1` sits in the kit's gated rows. It is double height on the kit's
`CoreSite`, runs its flip-flop from VDDV and keeps its state in a balloon
latch on VDD through sleep (`doc/rdff.rst`). Each cell has a layout, a CDL
schematic, LEF, Liberty at tt and ss, and a Verilog model. The isolation
clamps, the decoupling cell and the 8-bit retention register macro
`twg_rreg8` are planned and not built yet; the list of open items,
`signoff/pending`, names each of them.

Every layout is drawn by Magic Tcl procedures from the kit's device
generators. The row template is described in `doc/row_template.rst`, the
characterisation and a comparison with the kit's cells in
`doc/characterisation.rst`, and the findings of the design review with what
answers each in `doc/design_review.rst`. A study of fourteen NAND3 cells after
extraction compares switch styles, at the survey's equal width and at equal
on-resistance; its results and decision are in `doc/study/nand3.rst`.

## Using the library

The views of every cell are committed:

| View | Path |
| --- | --- |
| LEF | `lef/twg_aon_site.lef` (the site, read first) and `lef/twg_*.lef` |
| Liberty | `lib/twgate_typ_1p20V_25C.lib`, `lib/twgate_slow_1p08V_125C.lib` |
| Verilog | `verilog/twg_*.v` |

In OpenROAD, read the kit's technology LEF and cell LEF, then twgate's LEF
and Liberty beside the kit's Liberty of the same corner, and source
`flow/twgate.tcl`. Its procedures make the always-on rows in given areas and
keep them apart from the kit's rows, place the taps and fillers of the
always-on rows, and join supply pins by cell. For `twg_rdff_1` they also
check the placement of the double-height cells, strap their VDD pins to the
VDD grid and take out power-grid vias that land on cell wiring. `doc/openroad.rst` gives the
order of the calls; the demonstration block `block/flow.tcl` uses them.

## Building and testing

    make          # every view: cells, study cells, routed block, Liberty and models, and the committed lef/, lib/ and verilog/
    make test     # the project's own tests, then signoff run on each configuration

`make -j N` builds the cells in parallel. Outputs go to `build/`, which is not
committed. The LEF abstracts, Liberty files and Verilog models are generated
and committed: `make` refreshes them, and the sign-off compares them with the
ones just built. The separate steps are:

| Target | Does |
| --- | --- |
| `make layout`, `make study` | the library cells and the NAND3 study cells in Magic (`build/mag`, `build/gds`, `build/lef`) |
| `make block` | places and routes the demonstration block `twg_demo` in `build/block/` (OpenROAD, then KLayout for its GDS), described in `doc/block.rst` |
| `make characterise` | `signoff extract` on every cell, then the Liberty files in `build/lib`, with `JOBS` ngspice runs at a time (default 2) |
| `make models` | the Verilog models with their specify blocks in `build/verilog` |
| `make lef`, `make lib`, `make verilog` | copy the built views over the committed ones |
| `make kit-table` | the tables of `doc/characterisation.rst` from the committed Liberty, with an ngspice run of the flip-flop's sleep leakage on its extracted netlist |
| `make nand3-table` | `doc/study/nand3.rst` from the report of the last whole `signoff run signoff/nand3.toml` |
| `make header-table` | `doc/header_switch.rst`, the on-resistance and off current of the extracted header switches beside an estimate from the bare device |
| `make constraint-step` | the setup and hold runs of `twg_rdff_1` again with half their time step, failing if a committed table entry moves by more than the bisection's resolution |
| `make edge-charge` | `doc/rdff_edge_charge.rst`, the charge that eight extracted `twg_rdff_1` draw from VDDV at a clock edge, beside eight of the kit's flip-flops |

`make test` runs the tcltest suite, the project's own abutment check
(`make abutment`), `signoff run` on `signoff/twgate.toml` and
`signoff/nand3.toml`, and the study's cross-checks, prints
`signoff/pending`, and ends with the verdict line of each. It fails if any
of them fails. The abutment check places each cell only beside the cells its
rows allow (always-on cells with each other, `twg_rdff_1` with itself and
with kit cells) and runs the kit's DRC decks on the arrays. It stands in for
the items of signoff's own abutment check that pair the two sites, which are
listed in `signoff/pending`.

`doc/study/nand3_decision.rst`, the decision section of the study's
document, is a source file and is not generated.

`KIT` selects the process kit and defaults to `ihp-sg13g2`, the only kit the
framework accepts. `PDK_ROOT` defaults to `/opt/pdk`. A step whose tool is
not on `PATH`, or whose kit files are missing, stops and names the tool or
file and the step that needs it.

## Sign-off

The project needs the `signoff` command, which judges what the project has
built (DRC, LVS, abutment, extraction, LEF, originality, the routed block,
Liberty, arcs and the specification rows). Its configurations are in
`signoff/`. The files `signoff/*.limits.toml` are the specification's and are
never edited here. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list of open
items, `signoff/pending`, which `make test` prints.

## Tools

| Tool | Used for | How it is found |
| --- | --- | --- |
| Magic 8.3 | layout, GDS and LEF | `magic` on `PATH`, with the kit's `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` |
| netgen | LVS, run by `signoff` | `netgen` on `PATH` |
| KLayout | the kit's DRC deck, run by `signoff`, and the block's GDS | `klayout` on `PATH` |
| ngspice 45 | characterisation, benches and the study | `ngspice` on `PATH`, with the kit's models under `$PDK_ROOT` |
| OpenROAD | the routed block and the row procedures' tests | `openroad` on `PATH` |
| Icarus Verilog | the test of the retention flip-flop's model | `iverilog` and `vvp` on `PATH` |
| tclsh 8.6 with tcllib | the characteriser, the test suite (tcltest) and the Tcl tools | `tclsh` on `PATH`, Debian packages `tcl8.6` and `tcllib` |
| signoff | extraction and sign-off | `signoff` on `PATH` |

`.ci/run` installs the Debian packages it uses, stops with a message naming
any tool that is missing, and calls `make test` with `JOBS` set to the
number of cores.

## Adding a cell

A new cell needs its layout procedure in `layout/cells/`, its schematic in
`cdl/`, its Verilog model in `verilog/`, an entry in `char/cells.tcl`, its
name in `signoff/twgate.toml` with a `[[rebuilt]]` entry for its LEF, a row in
the row template's cell table, and `make lef lib verilog`. A cell on the
kit's `CoreSite` also needs a `[[cell]]` entry that names its LEF alone,
because the kit's LEF defines the site. Its row in `signoff/pending` goes.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `layout/twgate.tcl` | the Magic Tcl framework: row template, device wrapper, cell writer, LEF finishing |
| `layout/build.tcl` | the Magic entry point that draws one cell |
| `layout/cells/` | one layout procedure for each cell |
| `layout/study.tcl`, `layout/study/` | the NAND3 study cells |
| `cdl/` | CDL schematics, written apart from the layout and never extracted; `cdl/study/` for the study cells |
| `char/` | the characteriser, the shared ngspice runner, the Liberty writer and reader, the specify and table generators |
| `lib/` | the generated Liberty files |
| `verilog/` | behavioural models; their specify blocks are generated |
| `lef/` | the `twg_aon` site and the generated cell abstracts |
| `flow/` | the OpenROAD procedures that users of the library source |
| `block/` | the routed demonstration block: netlist, OpenROAD flow, KLayout stream |
| `benches/` | ngspice decks and bench commands |
| `study/` | the study's measurement library, table generator and cross-checks |
| `signoff/` | sign-off configurations, locked limits and the open items |
| `tests/` | the tcltest suite, with its inputs in `tests/cases/` |
| `doc/` | row template, characterisation, OpenROAD use, design review, routed block, study results |
