Run times
=========

The times below are wall-clock times on this project's development machine, with the work held to two cores by ``taskset -c 0,1`` as on the smallest CI machine.

================================================================ ========== ========
run                                                              commit     wall time
================================================================ ========== ========
``bash .ci/run`` on a clean clone with an empty HOME             1c5712d    54 s
``bash .ci/run`` on a clean clone with an empty HOME             aedbb26    75 s
``bash .ci/run`` on a clean clone with an empty HOME             aae19a5    104 s
``bash .ci/run`` on a clean clone with an empty HOME             3a4a5aa    416 s
``bash .ci/run`` on a clean clone with an empty HOME             9c72ffe    904 s
``bash .ci/run`` on a clean clone with an empty HOME             956b034    882 s
``bash .ci/run`` on a clean clone with an empty HOME             7a6fe9f    1382 s
``bash .ci/run`` on a clean clone with an empty HOME             e58a3f8    1718 s
``bash .ci/run`` on a clean clone with an empty HOME             4adf417    1580 s
``bash .ci/run`` on a clean clone with an empty HOME             8603085    1535 s
ngspice on the pout deck at tt, extracted driver, "c"            8603085    72.1 s (280 periods)
ngspice on the pout deck at tt, extracted driver, "rc"           8603085    265.6 s (280 periods)
``bash .ci/run`` on a clean clone with an empty HOME             00a7368    1935 s
``make`` on one core (``taskset -c 2``), clean clone             00a7368    2769 s
``make`` on two cores (``taskset -c 4,5``), clean clone          00a7368    1594 s
``make test`` on one core (``taskset -c 3``), clean clone        00a7368    2982 s
``make first`` on one core, clean clone, empty HOME              87aee9a    31 s
``crumb prim stack --n 3 --w 4 --fingers 8 --merged``            1c5712d    0.32 to 0.39 s (three runs)
================================================================ ========== ========

At commit 1c5712d the .ci/run time covered the Debian package step, the virtual environment, 61 unit tests, ten stack layouts and ``signoff run signoff/prims.toml`` with DRC, LVS and extraction of the ten cells. At commit aedbb26 it also covers 127 unit tests (among them an extraction and a cint run for the hand check), seven ringed stacks, the ring check, the cint bench at five corners and three planted faults. At commit aae19a5 it covers 401 unit tests, with the ring and command-line cases and a second cint bench run on netlists with doubled junction areas. At commit 3a4a5aa it adds the driver schematic, 580 unit tests with the op bench at five corners, and ``signoff run signoff/driver.toml`` with the op and ac benches at five corners and 40 mismatch samples at each (about 500 ngspice runs). At commit 9c72ffe it adds the pout, startup and twotone benches at five corners (280 RF periods a corner for pout, 288 for the two tone runs), 815 unit tests with the R1 case on the pout bench, and the planted fault top_cap_4x, which runs the stress row again at five corners. The driver's part of ``signoff run`` took 539 s for the specification rows and 118 s for the fault. The plan holds the whole .ci/run at or below 45 minutes under ``taskset -c 0,1``, and the time is measured again after each step that adds a bench. At commit 956b034 it runs 895 unit tests, with the driver's part of ``signoff run`` taking 547 s for the specification rows and 121 s for the fault. The other cores of the machine were running simulations during that run, so the time is not from an idle machine. At commit 7a6fe9f the driver has 40 fingers a side and the input match, every bench sets its own tolerance (the two-tone bench reltol 1e-5 with method=gear), and the run has 942 unit tests. The driver's part of ``signoff run`` took 919 s for the specification rows and 206 s for the fault. Helpers' simulations ran on the other cores during that run as well. At commit e58a3f8 it adds the ladder and capacitor columns with their benches and goals, the ladder ratio check, the antenna deck on 23 primitives and 1,174 unit tests. The driver's part of ``signoff run`` took 1060 s for the specification rows and 275 s for the fault, with a helper's simulations on the other cores, so the rise over 7a6fe9f is partly load. At commit 4adf417 the run adds the pairs and mirrors and 1,302 unit tests, with the driver still on its schematic.

At commit 8603085 the driver is laid out, and ``signoff run signoff/driver.toml`` runs every bench on the extracted netlist (275 devices and 709 capacitors with "c"). The pout deck at tt, run again with ngspice on one core in a copy of the folder that ``signoff sim`` wrote, took 72.1 s for its 280 periods on the "c" netlist (0.26 s a period) and 265.6 s on the "rc" netlist (1,099 capacitors and 2,426 resistors, 0.95 s a period). CI runs about 4,500 periods, so "rc" would take over an hour of transients on two cores, and CI uses "c". In the .ci/run of that commit the run took 1535 s with 1,427 unit tests, and the driver's part of ``signoff run`` took 944 s for the specification rows and 212 s for the fault, while only short test runs used the other cores.

At commit 00a7368 the run adds the shielded stacks, the "rc" op check at five corners (``make check-rc``, about 20 s), the coupling check, the fault vss_track_label, the mirrors extracted with "rc", the tests that read the sign-off run (``make check-run``) and 1,650 unit tests. The driver's part of ``signoff run`` took 1005 s for the specification rows and 428 s for the faults. The four runs of that commit in the table ran side by side, each on its own cores, so each shared the machine's memory and disk with the other three.
