# yertime

yertime is a Python library of layout primitives and the SRAM blocks built from them, for SKY130 at 1.8 V and SG13G2 at 1.2 V. Its central block is to be a replica-bitline self-timing circuit that fires the sense amplifiers at a bitline split of 60 mV to 300 mV over corners, supply and mismatch, after extraction. On SKY130 every cell is built except that block and the 16x8 demo array, both open items of signoff/pending; no SG13G2 cell (release 0.2) is built yet. Python writes the Magic Tcl of every layout, xschem holds every schematic and testbench, and ngspice runs every simulation.

## 1 Setting up and running

On a fresh machine with the process kits under `$PDK_ROOT`, two commands set up and run the whole project:

```
bash .ci/run        # installs what is missing, then runs make test
make test           # pytest, then every kit with a configuration, signed off whole
```

The test command is `make test`. `make KIT=sky130` builds every cell of one kit (layouts, cell netlists and bench decks) and runs `signoff run signoff/sram_sky130.toml`. `make test` runs pytest first, then does the same for each kit with a configuration, and prints the open items of signoff/pending at the end. Both need the tools of section 2, the project's sign-off command `signoff` among them. Only the verdict SIGNOFF PASS means that a configuration is signed off (section 3).

## 2 Tools

The following tools must be on the PATH.

| Tool | Use |
|------|-----|
| Magic | draws every layout from the generated Tcl, writes GDS, extracts |
| Netgen | compares layout and schematic |
| KLayout | design-rule deck of the kit |
| ngspice 45 | every simulation |
| xschem | schematics, symbols and testbenches, netlisted to SPICE |
| signoff | the project's sign-off command (DRC, LVS, extraction, the specification table) |

### 2.1 Python packages

The Python packages of pyproject.toml are installed by `.ci/run` into a virtual environment under build/. The following table gives the part of the project that uses each of them. numpy, scipy, pytest and klayout are imported now. spicelib and jinja2 are not imported yet.

| Package | Use | Imported now |
|---------|-----|--------------|
| numpy | every measure of yertime.measure, and the sizing search through those measures | yes |
| pytest | the tests | yes |
| klayout | the layout checks of yertime.checks, which read the built GDS through klayout.db | yes |
| spicelib | reading the binary raw output of the transient benches read_path and demo_rw by trace name, from the replica timing block on | no |
| scipy | hand calculations of yertime.sizing: the root search and straight-line fit of the current-mirror characterisation (yertime.sizing.mirror), and the integration, interpolation and charge model of the precharge and write times (yertime.sizing.column) | yes |
| jinja2 | templates of the regular generated decks and schematics; the generators built so far write their text from Python without it | no |

## 3 Sign-off verdict

The last line of `signoff run` is the verdict. SIGNOFF PASS means that the configuration is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which names each row, cell, check and study not yet met or built, and the configuration is not signed off.

## 4 Layout of the repository

The following table lists the main folders.

| Folder | Holds |
|--------|-------|
| yertime/kits | layers, design rules and devices of each kit |
| yertime/layout | shapes in nanometres and the Magic Tcl writer |
| yertime/cells | one module per cell |
| yertime/sizing | the bitcell sizing search and the hand calculations of the primitives and column cells |
| yertime/measure | figures computed from simulation output, run as bench post scripts |
| sizes | device sizes of each kit |
| xschem | device symbols, cell schematics and testbenches |
| signoff | configurations, the locked specification and the open items |
| tests | pytest tests and their inputs |
| doc | datasheets, design notes, studies and the review table (design_review.rst) |
