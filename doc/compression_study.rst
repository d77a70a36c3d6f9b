Compression study
=================

At the crest of the RF cycle the three drain-source voltages of one side add up to the drain voltage, so every device stays within its 1.65 V rating only while the drain peaks at or below 4.95 V. A stage that compresses at its knee on a plain 3.3 V stack passes that limit at its own 1 dB point. There are two ways out, and this study runs both on the project's pout bench at the five corners.

- Way 1 feeds the stacks from VS, which the dropping resistor RDROP (rppd, 32 um wide and 2.42 um long, 21.8 ohm at the typical corner) makes from VDD. The op bench puts VS at 2.92 to 2.96 V on the 3.3 V rail, so each device carries 0.85 to 1.07 V of DC, and VS sags as the class-AB current rises with drive. RREF is 28 um long. This is the driver as built (xschem/driver.sch).
- Way 2 bypasses RDROP, so the stacks run from the 3.3 V rail. It shortens RREF to 13.4/16.5 of its length (22.74 um) to raise the replica current, so that the stage sits high in class AB and compresses by cut-off before its knee. Its quiescent current is 23% to 24% above that of way 1 at every corner.

Both ways use the same 40-finger stacks, gate capacitors, divider, input match, drain load and bench decks. ``python -m crumb.study`` writes the way-2 netlist (build/study/way2/driver.spice) and its configuration (build/study/way2/way2.toml) from the built driver. It then runs ``signoff sim`` of the op and pout benches on both at the five corners on the schematic with no mismatch samples, and prints the tables below. The figures are from ``.venv/bin/python -m crumb.study`` at commit e3ea71d, with the bench decks rebuilt by ``make benches`` and their own tolerance (reltol=1e-4).

Way 1, dropping resistor
------------------------

========= ========= =========== ======== ======== ======= ======== =========
corner    gain (dB) OP1dB (dBm) Iq (mA)  PAE (%)  stress  worst V  set by
========= ========= =========== ======== ======== ======= ======== =========
tt        16.92     12.32       16.69    21.6     0.905   1.493    M3 DS
ss_cold   16.98     12.37       14.46    22.1     0.927   1.530    M3 DS
ss_hot    15.10     11.14       14.96    17.8     0.842   1.389    M3 DS
ff_cold   18.08     12.42       18.71    21.6     0.944   1.558    M3 DS
ff_hot    16.42     11.50       19.46    17.8     0.905   1.492    M1 DS
========= ========= =========== ======== ======== ======= ======== =========

Way 2, bias high in class AB
----------------------------

========= ========= =========== ======== ======== ======= ======== =========
corner    gain (dB) OP1dB (dBm) Iq (mA)  PAE (%)  stress  worst V  set by
========= ========= =========== ======== ======== ======= ======== =========
tt        18.14     14.54       20.66    28.6     1.099   1.814    M3 DS
ss_cold   18.18     14.86       17.92    30.3     1.153   1.902    M3 DS
ss_hot    16.29     13.38       18.48    23.8     1.023   1.687    M3 DS
ff_cold   19.27     14.41       23.15    27.6     1.139   1.879    M2 DS
ff_hot    17.61     13.44       24.01    22.7     1.088   1.795    M2 DS
========= ========= =========== ======== ======== ======= ======== =========

Gain is the small-signal gain at the first step of the sweep. Stress is the worst terminal-pair voltage of any device over its rating, over every step up to and including the first step past the 1 dB point. Worst V is the worst drain-source voltage over the same steps, and the last column names the position and pair that set the stress.

Choice
------

The table gives the worst corner of each way against the three binding rows that the study measures. The margin is the distance from that figure to the limit, negative where the row is missed.

====== =============== ================== ============ ================== ============
row    limit           way 1 worst        way 1 margin way 2 worst        way 2 margin
====== =============== ================== ============ ================== ============
p1db   at least 10 dBm 11.14 dBm, ss_hot  1.14 dB      13.38 dBm, ss_hot  3.38 dB
stress at most 1.0     0.944, ff_cold     0.056        1.153, ss_cold     -0.153
iq     at most 25 mA   19.46 mA, ff_hot   5.54 mA      24.01 mA, ff_hot   0.99 mA
====== =============== ================== ============ ================== ============

Way 2 gives 1.9 to 2.5 dB more output power at the 1 dB point and 4.9 to 8.2 points more PAE. At its own compression drive a device passes its rating at every corner (stress 1.023 to 1.153), so way 2 misses the stress row. Its current stays within the current row at every corner, but with less than 1 mA to spare at ff_hot.

Way 1 meets the p1db, stress and current rows together at the five corners. Its binding margins are 1.14 dB on P1dB at ss_hot and 0.056 on the stress ratio at ff_cold, at opposite corners. A higher RDROP resistance lowers VS, which is expected to ease the stress at the fast corners and cost P1dB at the slow ones. This study does not vary RDROP, so it does not measure the size of that trade. doc/driver.rst (section Design attempts) gives runs that vary RDROP (attempts 6, 17, 21, 27 and 31). The driver is built for way 1.

The supply crossings tighten both margins of way 1, and two of the four pout cases miss a row. At ss_hot and 3.0 V way 1 compresses at 9.994 dBm and misses the 10 dBm row by 0.006 dB. At ff_cold and 3.6 V the stress reaches 1.034 and misses the limit by 0.034, set by the drain-source voltage of an M3 finger on the P side (1.706 V against 1.65 V). At ff_hot and 3.6 V the stress reaches 0.992, 0.008 below the limit, set by the drain-source voltage of an M2 finger on the N side (1.638 V against 1.65 V), and OP1dB is 12.51 dBm. At ss_cold and 3.0 V both rows hold, with OP1dB at 11.25 dBm (1.25 dB above the row) and stress at 0.853 (0.147 below the limit). The quiescent current at ff_hot and 3.6 V is 21.82 mA, 3.18 mA under the current row. These cases were run once with ``signoff sim signoff/driver.toml BENCH --schematic --samples 0 --corner C --at vdd=V`` (the pout bench, and the op bench for the current) at commit e3ea71d.
