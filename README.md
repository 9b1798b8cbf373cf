# laptanksizer

laptanksizer sizes, draws and signs off a duty-cycled super-regenerative oscillator (SRO) wake-up receiver for the 402 to 405 MHz medical band on SKY130. Its first block is `sro_core`, a complementary cross-coupled LC oscillator with an off-chip inductor, an on-chip switched MIM bank and a two-step quench of its tail current. The tool is written in Tcl (tclsh, Magic Tcl and ngspice control scripts) and takes every number from the kit's models.

This release holds the hand-drawn leaf cells of `sro_core`, which the tiler will place, the gm/ID tables of both lvt devices at the 15 corner-temperature points, the thesis model of the oscillator, the sizing engine that sizes the block on them and predicts every row at every point, and the transistor-level netlist of the block that the engine's sizes give, with the frequency, release, startup and regeneration benches that signoff runs on it at every point, and the first recorded attempt at the sensitivity row. The cells, their parameters and their defaults are described in doc/cells.rst, the tables and their lookup in doc/tables.rst, the model, the engine and the last sizing study in doc/sizing.rst, the netlist and the benches in doc/netlist.rst, and the regeneration bench with the sensitivity record in doc/sensitivity.rst.

## Getting started

You need the SKY130 kit (sky130A) under `PDK_ROOT` and these tools on your PATH:

| tool | used for |
|---|---|
| tclsh 8.6, make, patch | the build and the tests |
| Magic | drawing the leaf cells and the tiled quad, extraction |
| Netgen, KLayout | LVS and DRC, through `signoff`; KLayout's Python module (`$PYTHON_EXE`, else `python3`) for the ring check and the layout figures |
| ngspice | the gm/ID tables, benches and simulation tests |
| gnuplot | the figures of the gm/ID tables |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the faults |

Two commands cover normal use:

    make         # draws every leaf cell into build/mag/ and regenerates the gm/ID tables into build/tables/
    make test    # builds what the tests read, then runs the project's tests; the last line reads "N passed, N failed"

Either may come first on a fresh clone. After a change of the engine or a leaf schematic:

    make sizing  # sizes sro_core into build/sizing/sro.dict and writes the study's tables into doc/sizing.rst
    make netlist # writes netlist/sro_core.spice and netlist/sro_core.points from the study
    make layout  # tiles sro_core_quad from the study into build/mag/, with its picture in build/figures/
    make ring    # proves the drawn quad's guard ring one closed loop around every gate
    make quad    # extracts the drawn quad and holds its Gnet against the schematic's, with its pins' capacitances

To run one test file, name it: `tclsh tests/run.tcl test_gmid`.

After a change of kit or of tables/gmid.tcl, `make tables` regenerates the tables and copies them and their figures into tables/ and doc/figures/ for you to commit. Sign-off fails while a committed table differs from the regenerated one, and in the same way while doc/sizing.rst differs from a fresh sizing study or netlist/ from a fresh netlist, so commit what `make sizing` and `make netlist` write.

`make` takes `PDK_ROOT` from your environment. To draw one cell at other sizes, run its script in Magic with the parameters listed in doc/cells.rst, for example:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        layout/cells/nfet_finger.tcl -w 3.0 -l 0.25 -name nfet_w3_l025 -out build/mag </dev/null

A script refuses a size it cannot draw legally, prints the reason and writes no file.

## Sign-off

The block is signed off by `signoff run signoff/sro.toml` (or `make signoff`). Its last line is the verdict, and only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is still on the list of open items in signoff/pending, each row with its reason. While the block is being built that list holds every row of the specification, part and fault that is not met or not built yet, so the verdict stays OPEN until all are done.

The specification is fixed in signoff/sro.limits.toml, a copy of the locked file, and signoff/sro.toml includes it.

## Repository

| folder | contents |
|---|---|
| tables/ | the gm/ID generator and the generated tables |
| sizing/ | the kit's model header, the gm/ID lookup, the thesis model, the sizing engine with its quad, bank and bias characterisation, and the netlist writer |
| netlist/ | the generated netlist of sro_core and the engine's predictions that the benches start from |
| layout/cells/ | leaf-cell scripts (Magic Tcl) and their SPICE schematics |
| layout/ | the guard-ring assembly, the quad's floorplan and tiler, the ring check and the GDS and picture writers |
| bench/ | the bank, release, startup and regeneration benches (Tcl command benches that signoff runs), the noise-sizing check, the confirmation run and the extracted quad's bench that `make test` runs, and ngspice decks |
| signoff/ | sro.toml, the locked limits and the pending list |
| doc/ | cells.rst, tables.rst, sizing.rst, netlist.rst, sensitivity.rst, design_review.rst and figures/ |
| tests/ | the tests (`make test`), cases/, fixtures/ and faults/ |
| .ci/run | installs, builds, tests, runs `signoff run` and prints signoff/pending |
