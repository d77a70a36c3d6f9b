Compression study
=================

At the crest of the RF cycle the three drain-source voltages of one side add up to the drain voltage, so every device stays within its 1.65 V rating only while the drain peaks at or below 4.95 V. A stage that compresses at its knee on a plain 3.3 V stack passes that at its own 1 dB point. The plan named two ways out, and this study runs both on the project's pout bench at the five corners.

- Way 1 feeds the stacks from VS, which the dropping resistor RDROP (24.6 ohm) makes from VDD, so each device carries about 0.95 V of DC and VS sags as the class-AB current rises with drive. This is the driver as built (xschem/driver.sch).
- Way 2 bypasses RDROP, so the stacks run from the 3.3 V rail, and raises the replica current (RREF from 16.5 to 13.4 um long), so the stage sits high in class AB and compresses by cut-off before its knee.

Both ways use the same devices, gate capacitors, divider, drain load and bench. ``python -m crumb.study`` writes the way-2 netlist (build/study/way2/driver.spice) and its configuration from the built driver, runs ``signoff sim`` of the op and pout benches on both at the five corners with no mismatch samples, and prints the tables below. The figures are from that command at commit d952d7d.

Way 1, dropping resistor
------------------------

========= ========= =========== ======== ======== ======= ======== =========
corner    gain (dB) OP1dB (dBm) Iq (mA)  PAE (%)  stress  worst V  set by
========= ========= =========== ======== ======== ======= ======== =========
tt        16.45     11.75       18.58    19.4     0.881   1.453    M3 DS
ss_cold   16.42     12.02       16.30    21.3     0.910   1.501    M3 DS
ss_hot    14.54     10.44       16.55    15.8     0.802   1.323    M2 DS
ff_cold   17.53     12.08       20.90    19.7     0.940   1.550    M3 DS
ff_hot    15.86     10.66       21.35    14.5     0.888   1.465    M2 DS
========= ========= =========== ======== ======== ======= ======== =========

Way 2, bias high in class AB
----------------------------

========= ========= =========== ======== ======== ======= ======== =========
corner    gain (dB) OP1dB (dBm) Iq (mA)  PAE (%)  stress  worst V  set by
========= ========= =========== ======== ======== ======= ======== =========
tt        17.57     14.11       23.11    26.4     1.119   1.847    M2 DS
ss_cold   17.52     14.48       20.27    29.3     1.113   1.836    M3 DS
ss_hot    15.57     12.74       20.52    21.5     1.012   1.669    M2 DS
ff_cold   18.68     14.26       26.00    25.9     1.182   1.950    M2 DS
ff_hot    16.97     12.82       26.49    19.3     1.105   1.823    M2 DS
========= ========= =========== ======== ======== ======= ======== =========

Stress is the worst terminal-pair voltage of any device over its rating, over every step up to and including the first step past the 1 dB point. Worst V is the worst drain-source voltage over the same steps, and the last column names the position and pair that set the stress.

Choice
------

Way 2 gives 2.2 to 2.5 dB more output power at the 1 dB point and a higher PAE, but at its own compression drive a device passes its rating at every corner (1.01 to 1.18), and its current passes the 25 mA row at ff_cold and ff_hot. Cut-off compression is soft, so the drain swing keeps growing past the 1 dB point. Way 1 meets the p1db, stress and current rows together at the five corners. Its binding margins are 0.44 dB on P1dB at ss_hot and 0.06 on the stress ratio at ff_cold, which pull in opposite directions with the value of RDROP: a larger resistor lowers VS and the stress at the fast corners and costs P1dB at the slow ones. The driver is built for way 1.

The supply crossings tighten both margins. At ss_hot and 3.0 V way 1 compresses at 9.26 dBm, below the 10 dBm row, and at ff_hot and 3.6 V its stress reaches 0.989. These two runs are in doc/driver.rst, and the miss is listed in signoff/pending.
