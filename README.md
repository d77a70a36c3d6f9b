# CRUMB

CRUMB (Compact RF Unit-cell and Matching Blocks) is a Python library of layout primitives for the IHP SG13G2 process: stacked transistors, pairs, mirrors, rppd ladders, cap_cmim columns and guard rings, each drawn with klayout.db together with the SPICE subcircuit of the same devices. The library is being built towards the smallest 2.4 GHz differential triple-cascode stacked driver that can be assembled from these primitives and signed off after extraction over corners and mismatch.

All six primitives are built: the stacked NMOS, the guard ring, the rppd ladder, the cap_cmim column, the interdigitated pair and the current mirror. The stacked NMOS comes in two diffusion styles. A merged stack leaves its internal nodes as bare diffusion at minimum gate spacing, and a contacted stack contacts and straps every internal node at minimum rules. Both are written as one series chain of sg13_lv_nmos per finger, so the two styles hold identical transistors.

## Set-up

On a fresh machine with the tools listed below, run from the repository root:

| command | what it does |
|---|---|
| `make first` | creates the virtual environment in .venv, draws one three-device stack into try/ and checks it in DRC and LVS with `signoff run --only drc,lvs`, a first result in about half a minute |
| `make` | creates the virtual environment, builds every layout and netlist into build/, runs the ring continuity, ladder ratio and antenna checks on the primitives and the gate coupling check on the driver, and runs `signoff run` on every configuration (signoff/prims.toml and signoff/driver.toml) |
| `make test` | the same, with the unit tests first |

The whole build takes a while, because the driver's benches run on its extracted layout at five corners with mismatch samples. The times below are wall-clock times on a clean clone with an empty HOME, with make held to one or two cores by `taskset`.

| command | one core (`taskset -c 2`) | two cores (`taskset -c 0,1`) |
|---|---|---|
| `make first` | 31 s | |
| `make` | 46 min 9 s | 26 min 34 s |
| `make test` | 49 min 42 s | 32 min 15 s, as `bash .ci/run` with its Debian package step |

These times are from clean clones of commit 00a7368, run side by side on separate cores of one machine, so each shared the memory and disk with the others. `make first` was timed alone at commit 87aee9a.

CI runs `bash .ci/run`, which installs the Debian packages it needs (make and poppler-utils) and then calls `make test`.

`make` installs the package into .venv in editable mode, so the `crumb` command and `python -m crumb.MODULE` work from the tree once the environment is active:

    source .venv/bin/activate

Every example below and in doc/ assumes this step.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| Python 3.11 | the package and its tests; PyPI packages klayout, numpy, scipy, jinja2, spicelib and pytest |
| the IHP SG13G2 kit under `$PDK_ROOT` | rules, layers and device models, read at run time |
| pdftotext (Debian's poppler-utils) | reads the device ratings from the kit's process specification (src/crumb/rating.py) |
| xschem | netlists the driver schematic and the bench schematics |
| Magic, netgen, KLayout, ngspice | called by `signoff` |

## Drawing a stack

    crumb prim stack --n 3 --w 4 --fingers 8 --merged -o try/stack3_merged.gds

This writes stack3_merged.gds and stack3_merged.spice in try/, a folder that make never writes. The cell and subcircuit are named after the output file. To sign a stack off inside a guard ring, draw it without its own tap and ring it:

    crumb prim stack --n 3 --w 4 --fingers 8 --merged --no-tap -o try/core.gds
    crumb prim ring --around try/core.gds --kind ptap -o try/stack3_merged_ring.gds
    crumb check ring try/stack3_merged_ring.gds

Every option with a unit takes a plain number in its unit (um, F or ohm) or a number with an SI suffix, such as `--w 4u`, `--c 400f` or `--r 2.5k`, and every command reads the same spelling the same way.

## Drawing a ladder or a capacitor

    crumb prim ladder --taps 4 --r 2k
    crumb prim capcol --c 400f

Without -o each command writes under build/ (build/ladder/ and build/capcol/) and prints the path. Values take SI suffixes. `crumb check antenna FILE.gds` runs the kit's antenna deck on a layout.

## Drawing a pair or a mirror

    crumb prim pair --type nmos --w 2 --fingers 8
    crumb prim mirror --type pmos --ratio 4 --w 5

The pair interleaves two devices of either type in ABBA order on one row, or ABBA above BAAB with `--common-centroid`, and the mirror spreads its reference among its output fingers round one centroid. Both put a dummy at each end of every row and draw their own tap ring, and a PMOS cell sits in one NWell. `crumb prim mirror --type nmos --ratio 0 --w 5` draws the driver's replica, MR1 and MR2, as the reference half alone. Without -o they write under build/pair/ and build/mirror/.

The user guide in doc/user_guide.rst gives the options, ports and limits of every command, the internal-node capacitance bench, the ladder, column, pair and mirror benches and their results.

## The driver

The 2.4 GHz driver is an xschem schematic (xschem/driver.sch) built from two merged three-device stacks of 40 fingers, an rppd bias network with a replica, cap_cmim capacitors and a lumped input match whose series inductors are bench elements. `make driver` netlists it into build/driver/driver.spice and draws its layout into build/driver/driver.gds with `crumb block driver`, from that netlist and the primitives above. `signoff run signoff/driver.toml` checks the layout in DRC and LVS, extracts it and runs its benches on the extracted netlist at every corner: operating point and small signal with 40 mismatch samples, a power sweep with the stress of every device, a supply ramp and two tones. The ratings hold for a VDD rise from 0 to 3.3 V in 1 us or slower, as on the supply ramp bench. A faster rise, 20 ns among them, is not covered (doc/driver.rst, Start-up). Every row but the stress row is met after extraction, and the stress row is open in signoff/pending. `make check-coupling` extracts the driver with `signoff extract` and fails where G1 to G3 or a drain to G2 holds more than 5 fF on either side. `make check-rc`, which `make` runs after the sign-off, extracts the driver again with wire resistance ("rc") and fails where its quiescent current at any corner differs from the signed-off one by more than 5% or a stack source sits more than 15 mV above the VSS pin, and `make rc` runs every driver bench on that extraction at tt. Each bench schematic sets its own simulator tolerance, and `python -m crumb.convergence` runs every row figure at that tolerance and at ten times tighter. doc/driver.rst gives the schematic, the device table, the layout with its current-path table, the figures and the convergence record, and doc/compression_study.rst compares the two ways the plan named to keep the devices within their rating.

## Open items

signoff/pending lists every specification row that is not met yet and every part of the plan that is not built yet, each with its reason. CI prints it after every run.
