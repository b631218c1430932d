# darlock

darlock sizes, draws and signs off injection-locked frequency dividers (ILFDs) for 24 GHz radar
front ends on IHP SG13G2. It is written for RF designers who size such dividers often and want
the layout, the LVS reference and the sign-off to follow from one YAML file of sizes. The first
macro is `ilfd2`, a differential npn13G2 divide-by-2 ILFD with tail injection and its own
bandgap. Its specification is signoff/ilfd2.limits.toml.

## Use

On a fresh machine of the project's kind, from the repository root:

    make run     # sets up .venv, builds every layout and netlist from designs/, runs signoff
    make test    # sets up .venv and runs the tests

`make run` writes the GDS to build/gds, the xschem schematics to build/xschem and their
netlists to build/netlist, then runs `signoff run signoff/ilfd2.toml`. The command line alone is

    darlock layout designs/ilfd2.yaml -o build
    darlock shield build/gds/ilfd2_core.gds

`darlock shield` is our own layout check. It follows the net of each injection port through its
coupling capacitor to the gate and fails on any stretch of that wire over 1 um long that lacks
grounded metal under it or beside it (within 2 um). Metal within 1 um of a MIM plate, a gate or a
transistor's diffusion is a device terminal and is not judged. signoff does not look for this.

Developers keep the locked specification in step with `make lock`, which copies it from the
shared lock. The pending list signoff/pending is the project's own narrowed copy and is not
overwritten.

## Tools

The project needs these on PATH, with the kit `ihp-sg13g2` under `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | the sign-off: drc, lvs, pex, spec and the planted faults |
| xschem | netlists the schematics, which are the LVS references |
| Magic, Netgen, KLayout | run by signoff for extraction, LVS and DRC |
| ngspice | simulation, through signoff and spicelib |
| python3 (3.11), make, patch | the package, the build and the fault patches |

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that all
that failed is on signoff/pending, which CI prints after every run.

## Device cells

Every device of `ilfd2_core` (npn13G2, sg13_lv_nmos, cap_cmim, rhigh, ptap rings drawn in place)
comes from the kit's SG13_dev PCells in KLayout, and klayout.db places and wires them. Magic's
SG13G2 generators are not used: their npn13G2 cells fail the kit's DRC deck, and the SG13_dev
PCell is the nearest generator that passes. Using one library for all devices keeps their
drawn geometry consistent.

## Status

`ilfd2_core` (the pair, the tail and injection devices, Mdummy, the coupling and tank MIM
capacitors and the gate-bias resistors) is drawn, and passes drc, lvs and pex in signoff. The
bandgap, the macro top with its inductor, the benches and the sizing commands are not built yet.
Each is a row of signoff/pending. The sizes in designs/ilfd2.yaml are starting values chosen
before sizing, and the YAML says so.
