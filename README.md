# blotile

blotile is a library of Magic Tcl procedures that draw layout primitives for
IHP SG13G2 with the 1.2 V sg13_lv devices. It is to be proved by `npath_bpf`,
a pseudo 8-path switched-capacitor bandpass filter with its own ring VCO, XOR
command circuit and replica-bias loop, which is not complete yet. The filter
core is drawn whole: its leaf devices (`sw_nmos`, `cmim_unit`, `rppd_unit`),
the arrays `switch_bank`, `cap_array` and `res_array`, and `filter_core`,
which places and routes the three arrays. The leaf cells of the command
circuit (`delay_cell`, `xor2`, `inv_buf`, and the guard rings `ptap_ring` and
`nwell_ring`) are drawn as well. Every cell passes DRC, LVS and extraction.
The sizes of the filter core come from the sizing script, which takes its
margins at the CI corners and at the crossings of transistor and passive
corners with an allowance for the gap between phases, and the tones bench
measures its loss, centre, Q and rejection on the extracted netlist with ideal
clocks. Everything else of the block is listed in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools below, two commands do all the work:

    make            # GDS of every cell into build/
    make check      # the library's tests, then the whole sign-off

`make test` runs the library's tests alone, `make char` writes the leaf-device
table of the corners and crossings, the delay-cell characterisation, the
filter-core figures with its tones, the checks of the tones bench and the
output of the sizing script into `doc/`, `make sizing` prints the sizes of
the filter core, and `.ci/run` is what CI runs. It installs the
Debian packages of missing tools, uses an empty HOME, and prints the pending
list and the CPU time. Magic, signoff and the kit have no Debian package and
come with the machine image.

## Tools

The project needs the following tools. PDK_ROOT must hold `ihp-sg13g2`, and
the Makefile sets PDK=ihp-sg13g2.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification benches |
| Magic | drawing the layouts from Tcl and writing GDS |
| KLayout | the kit's DRC deck, run by signoff |
| netgen | LVS, run by signoff |
| ngspice | benches, run by signoff |
| tclsh | the library's tests |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/npath_bpf.toml`
is signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list.

## Layout

The folders of the project are listed in the following table.

| Folder | Content |
|---|---|
| `lib/blotile` | the Tcl package: rule table, shapes, placement, cut arrays, devices, guard rings, cells, logic gates, and the filter-core arrays with their routes and checks |
| `layout` | one Magic Tcl file per cell, and the batch driver |
| `schematic` | SPICE schematics, written apart from the layouts |
| `benches` | ngspice decks run by signoff, and the ideal filter core of the Q-formula check |
| `measure` | tone measurement: single-bin DFT, resonance fit and rejection, run after each tones deck |
| `sizing` | the sizing script of R, C and switch width |
| `char` | characterisation scripts of `make char`, which CI does not run |
| `signoff` | sign-off configuration, the locked limits copy, the pending list, `sizes.toml` for the procedures at other sizes, and `crossings.toml` for the crossings of `make char` |
| `tests` | the test driver, unit tests, test cases (layouts at other sizes among them) and the fault patches of sign-off |
| `doc` | datasheets of the filter-core leaves, the filter core and the command-circuit leaves, their generated characterisation, the sizing, the tones bench checks, the budget report, and the design review table |

The locked limits file is copied from the shared lock by
`rsync -rl --exclude pending ../shared/lock/ .` and never edited here.
