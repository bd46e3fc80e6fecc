# Kalvt

Kalvt writes Liberty timing views for the sequential cells of the IHP sg13g2_stdcell library. Every cell is simulated in ngspice from the kit's transistor netlist, rewritten to take a shift in channel length and threshold voltage. The nominal libraries use no shift, and the yield libraries use a setting derived from a timing-yield target. The command is written in Rust and is called `kalvt`.

The current build characterises sg13g2_dfrbp_1 and sg13g2_dlhq_1 at the nominal point (tt, 1.20 V, 25 C, no device shift).

## Tools

| tool | use |
|---|---|
| Rust with cargo | builds `kalvt` |
| ngspice | characterisation, with the kit's PSP models loaded through OSDI |
| OpenSTA (`sta`) | reads every Liberty file written, inside signoff |
| Yosys | reads every Liberty file written, inside signoff |
| `signoff` | the project's sign-off |
| `PDK_ROOT` | must hold `ihp-sg13g2` |

## Building

The main job builds the libraries from `configs/main.toml`:

```
make library
```

The tests run with:

```
make test
```

The netlists that were characterised are written to `build/netlists/CORNER/CELL.sp` and the libraries to `build/lib/`, for example `build/lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib`. `make ci-library` builds the smaller CI scope from `configs/ci.toml`.

## Sign-off

We judge the libraries with `signoff run signoff/kalvt.toml`, started from the repository root. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`, which also lists each part of the specification not built yet, one row each with its reason. CI fails when an accuracy check stands on that list.

`.ci/run` installs what it uses, checks the tools and the kit, runs `make test`, builds the CI scope from an empty `build/`, runs signoff on `signoff/kalvt.toml` and prints `signoff/pending`. Its last line counts its passed and failed stages.

## Liberty reading and writing

We read and write Liberty with our own parser and writer. Two maintained crates were tried on the kit's typical library. liberty-db 0.17.5 read it but rewrote the `when` strings into another form and order, so they were not kept as written. liberty-io 0.0.4 read it, but its error for a broken header gives neither the file nor the line.
