2.4 GHz stacked driver
======================

The driver is a differential triple-cascode power cell. Each side is one merged stack of three sg13_lv_nmos devices in series, drawn by ``crumb prim stack`` as 28 fingers of 5 um (140 um per device and side, 174 MOS devices in the block with the bias devices). M1 is driven at its gate. M2 and M3 are common-gate devices whose gates sit on small cap_cmim capacitors, so the drain swing divides over the three devices. The stack is fed from VS, which the dropping resistor RDROP makes from VDD, and the drain inductors of the bench run from VS to DP and DN.

This document covers the schematic (xschem/driver.sch) and its figures on five benches: operating point, small signal, power sweep with device stress, start-up and two tones. The layout and the figures after extraction are not built yet and are listed in signoff/pending.

Ports
-----

====== ========= =====================================================================
port   direction description
====== ========= =====================================================================
INP    input     RF input, positive side, DC-blocked inside the block by CINP
INN    input     RF input, negative side, DC-blocked by CINN
DP     inout     drain of the positive stack, fed from VS through the bench's drain inductor
DN     inout     drain of the negative stack
OUTP   output    RF output after the series capacitor COP
OUTN   output    RF output after CON
VS     output    stack supply behind RDROP, for the joined cold ends of the drain inductors
VDD    supply    3.3 V rail
VSS    supply    ground and substrate
====== ========= =====================================================================

Bias
----

M1 of each side is biased from the diode-connected replica MR1 and MR2 (two 5 um devices, 1/14 of one side), fed from VDD through RREF. The replica gate VB1 reaches each M1 gate through RB1P or RB1N and is filtered by the MOS capacitors MCAP1 and MCAP2. The quiescent current therefore follows the replica and RREF, not a fixed gate voltage.

The gates of M2 and M3 must track their own VGS with body effect, because all devices share the substrate. A divider RLA, RLB and RLC from VS sets X2 and X3 at the wanted source voltages of M2 and M3. The diode-connected devices MD2 and MD3 (2 um each) sit on X2 and X3 and are fed from VS through RF2 and RF3 at about the current density of the stack, so the taps are T2 = X2 + VGS(MD2) and T3 = X3 + VGS(MD3), each with the body effect of the device it copies. T2 and T3 are held by CT2 and CT3 and reach each gate through RG2P, RG2N, RG3P and RG3N. The divider was set at tt, by an operating-point sweep with the bench loading, for a split of 30, 34 and 36% of the drain voltage.

The gate capacitors C2 (300 fF) and C3 (90 fF) set how the drain swing divides over the three devices. They are no larger than the gate capacitance of the device each one holds, so each upper gate follows part of the swing. They were chosen on the power sweep at the five corners, with the drain load (the 6 nH bench inductor and the 900 fF series capacitors COP and CON) chosen at the same time: a higher load raises the gain but lowers P1dB and raises the stress. With four times C3 (the fault top_cap_4x) the top device takes most of the swing, and the stress row fails at every corner (1.05 to 1.28).

Devices
-------

The resistances follow the kit's rppd model: 260 ohm per square plus 35 ohm um at each contact. The capacitances follow the cap_cmim model: 1.5 fF/um2 and 40 aF/um of perimeter. The MOS capacitors were measured with ngspice at tt and 0.68 V of gate bias (1.2 pF each).

========================= ================ =================== ================ ==========
device                    kind             size (w x l, um)    value            area (um2)
========================= ================ =================== ================ ==========
xsp, xsn                  merged stack     3 x 28 x 5 x 0.13   140 um/device
RDROP                     rppd             24 x 2              24.6 ohm         48
RREF                      rppd             1 x 16.5            4.33 kohm        16.5
RB1P, RB1N                rppd             1 x 1               328 ohm          1 each
RLA                       rppd             0.5 x 4.45          2.43 kohm        2.2
RLB                       rppd             0.5 x 8.76          4.64 kohm        4.4
RLC                       rppd             0.5 x 9.79          5.17 kohm        4.9
RF2                       rppd             0.5 x 22            11.4 kohm        11
RF3                       rppd             0.5 x 12            6.31 kohm        6
RG2P, RG2N, RG3P, RG3N    rppd             0.5 x 10            5.28 kohm        5 each
ROP, RON                  rppd             0.5 x 2             1.17 kohm        1 each
MR1, MR2                  sg13_lv_nmos     5 x 0.13            replica
MD2, MD3                  sg13_lv_nmos     2 x 0.13            level shift
MCAP1, MCAP2              sg13_lv_nmos     10 x 10             1.2 pF each      100 each
CINP, CINN                cap_cmim         25 x 25             942 fF           625 each
CT2, CT3                  cap_cmim         18 x 18             489 fF           324 each
C2P, C2N                  cap_cmim         14.09 x 14.09       300 fF           199 each
C3P, C3N                  cap_cmim         7.695 x 7.695       90 fF            59 each
COP, CON                  cap_cmim         24.44 x 24.44       900 fF           597 each
========================= ================ =================== ================ ==========

The areas are drawn device areas (for resistors the body only). The capacitors come to 3,608 um2 of MIM and 200 um2 of MOS gate, which leaves the 20,000 um2 area row within reach and is close to the plan's 8,000 um2 core budget once the stacks and wiring are added. The area row itself is measured on the layout.

RDROP carries the whole stack current. The kit's process specification gives rppd a maximum current density of 1.2 mA per um of width (section 2.8, 11 years at 105 C), so the 24 um width carries 25 mA at 1.04 mA/um. At the highest current found on the schematic (21.9 mA, ff_hot with mismatch) it runs at 0.91 mA/um. rsil was not chosen because the specification limits its current by its contacts instead of giving a density.

ROP and RON load the outputs at low frequency. Without them the output port of the two-port is nearly lossless below 1 GHz (the series output capacitor is open there), and mu sits at 1.0003 near 0.1 GHz. With 1.17 kohm on each output the least mu at 0.1 GHz is 1.08, at a cost of about 0.15 dB of gain. RB1P and RB1N also load the gates. At twice their length (656 ohm) the gain rises by about 1 dB, but mu falls to 0.94 near 2.5 GHz at ff_cold, so they stay at 328 ohm.

Bench elements
--------------

The benches (xschem/op_tb.sch and xschem/ac_tb.sch) hold only ideal or stated elements outside the block.

================ ==========================================================================
element          model
================ ==========================================================================
LDP, LDN         6 nH drain inductors from VS, Q = 10 at 2.4 GHz as a series resistor (9.05 ohm)
output balun     ideal centre-tapped transformer, 100 ohm differential to the 50 ohm port, centre tap at ground
input balun      ideal centre-tapped transformer, 1:2.83 in turns, 50 ohm port to 400 ohm differential
================ ==========================================================================

The baluns are coupled inductors of 10 uH per half with a coupling of 1, so they are ideal down to 0.1 GHz. The centre tap of the output balun returns the common-mode current at 2f0 to ground through 1 mohm, which the stress row depends on (a floating centre tap let the drains ring to 6.3 V in the plan's study). tests/test_review_cases.py fails any bench whose output balun has no centre-tap return of 1 ohm or less.

Running the benches
-------------------

``make driver`` draws the stack and netlists the schematic into build/driver/driver.spice. ``make benches`` netlists the bench schematics (xschem/op_tb.sch, ac_tb.sch, pout_tb.sch, startup_tb.sch and twotone_tb.sch) into benches/. Each bench schematic holds the kit's model lines and includes the stack netlist, so it also simulates by itself in xschem from the repository root. While you work, ``signoff sim signoff/driver.toml op --schematic`` runs one bench at every corner with 40 mismatch samples (add ``--samples 0`` for the nominal runs only).

The op bench prints the supply current, and its post script benches/op_post.py reads every device's terminal voltages from op.raw. It prints these figures:

================== ==============================================================
figure             meaning
================== ==============================================================
op.iq_ma           current from VDD, replica and divider included, mA
op.vs_v            stack supply, V
op.vdsK_min_v      least VDS of position K over both sides and all fingers (also _max, vgsK, vdbK)
op.split_err_mv    largest distance of any stack device's VDS from its share (30, 34 and 36% of its drain voltage), mV
op.dc_ratio        worst DC terminal-pair voltage of any MOS device over its rating
op.gb_max_v        largest gate-to-bulk voltage, printed and not gated
op.vds_NAME_v      VDS and VGS of each bias device (replica, diodes, MOS capacitors)
op.devices         number of MOS devices probed
================== ==============================================================

The ratings come from the kit's process specification, read at run time by src/crumb/rating.py with pdftotext. The specification prints one LV NMOS rating, "VGS ≤ 1,65 V @ 125°C" in section 2.1, and no separate drain-source entry, so the reader applies 1.65 V to GS, GD and DS and says so. The junction breakdown BVNPW (12 V) applies to DB and SB. Gate to bulk has no rating there. ``python -m crumb.rating`` prints the ratings and the line each came from.

The ac bench runs the S-parameters of the two-port between the 50 ohm ports of the two baluns. Its post script benches/ac_post.py prints ac.gain_db (transducer gain at 2.4 GHz, the magnitude of S21), ac.s11_db, ac.mu_min (least Edwards-Sinsky mu from 0.1 to 10 GHz at 20 points per decade), ac.mu_freq_ghz and ac.mu_prime_min.

Operating point
---------------

These are the figures of ``signoff run signoff/driver.toml`` on the schematic at commit d952d7d, nominal corners.

========= ======= ====== ====== ====== ====== ============ ========
corner    Iq (mA) VS (V) VDS1   VDS2   VDS3   split (mV)   DC ratio
========= ======= ====== ====== ====== ====== ============ ========
tt        18.58   2.858  0.832  0.942  1.004  3.9          0.609
ss_cold   16.30   2.879  0.826  0.945  1.038  26.2         0.629
ss_hot    16.55   2.868  0.833  0.943  1.021  13.8         0.619
ff_cold   20.90   2.847  0.832  0.939  0.986  6.5          0.598
ff_hot    21.35   2.834  0.838  0.939  0.965  22.2         0.585
========= ======= ====== ====== ====== ====== ============ ========

The current at ff_hot is 1.15 times that at tt, against the budget of 1.4. Every device's VDS lies within 26.2 mV of its share at the five corners, against the budget of 50 mV. The worst DC pair is the drain-source voltage of an M3 device, 1.04 V at ss_cold, 0.63 of the 1.65 V rating. The largest gate-to-bulk voltage is on MD3 (2.67 V at ss_cold), which has no rating.

Over the 40 mismatch samples at each corner the current stays between 15.6 and 21.9 mA, so the current rows hold with 3.1 mA to spare at ff_hot. The split error over the mismatch samples is larger than at the nominal corners, because each finger is its own chain and the diodes MD2 and MD3 are small: a ``signoff sim signoff/driver.toml op --schematic`` run at commit d952d7d gave up to 54.8 mV at ss_cold and 51.3 mV at ff_hot. The 50 mV budget is held at the nominal corners only.

Small signal
------------

========= ========== ========= ======= ================= ========
corner    gain (dB)  S11 (dB)  mu min  at (GHz)          mu' min
========= ========== ========= ======= ================= ========
tt        16.46      -3.11     1.091   0.1               1.044
ss_cold   16.43      -3.16     1.083   0.1               1.056
ss_hot    14.55      -3.44     1.082   0.1               1.056
ff_cold   17.54      -2.71     1.066   3.55              1.033
ff_hot    15.87      -3.03     1.099   0.1               1.033
========= ========== ========= ======= ================= ========

The gain row (at least 10 dB) holds with 4.5 dB to spare at ss_hot, and over the 40 mismatch samples at each corner the least gain is 14.38 dB (ss_hot). The stability row holds at every corner with the least mu 1.066 (ff_cold, 3.55 GHz). The stretch row for S11 (at most -10 dB) is missed: the gates are terminated only by the 328 ohm bias resistors, and a match to the 400 ohm differential source would cost gain.

Power sweep and device stress
-----------------------------

The pout bench (xschem/pout_tb.sch) runs one transient at each corner. The available input power steps from -25 dBm in 4 dB steps to -13 dBm and then in 0.5 dB steps to +3 dBm, 35 steps of 8 RF periods each (280 periods). The post script benches/pout_post.py takes each step's last 4 periods as its steady state. It takes the output power and the input power from a Fourier component at 2.4 GHz, the DC power from the VDD supply, and the terminal voltages of every one of the 174 MOS devices.

================== ==============================================================
figure             meaning
================== ==============================================================
pout.gain_ss_db    gain at the first step, the small-signal reference of this corner
pout.op1db_dbm     output power where the gain first falls 1 dB below gain_ss_db, interpolated between the steps that bracket it
pout.ip1db_dbm     the input power at that point
pout.pae_pct       power-added efficiency at that point, VDD power with the replica and divider
pout.stress_ratio  worst terminal-pair voltage (GS, GD, DS against the 1.65 V rating, DB and SB against BVNPW) of any device, over every step up to and including the first step past P1dB
pout.soa_ratio     the same against the model library's safe-operating-area limits (1.6 V for all six pairs), printed only
pout.ds_range_margin_v  1.5 V (the model's characterised drain-source range) minus the worst VDS, printed only
pout.worst_vds_v   worst VDS of any device over the same steps
pout.drain_peak_v  highest drain voltage over the same steps
pout.gb_max_v      highest gate-to-bulk voltage, printed only
================== ==============================================================

A sweep in which no step compresses by 1 dB fails the bench, so a corner with gain expansion never reports its last step as P1dB.

========= ========== =========== ======= ======= ======== ============= ========
corner    gain (dB)  OP1dB (dBm) PAE (%) stress  worst V  set by        drain V
========= ========== =========== ======= ======= ======== ============= ========
tt        16.45      11.75       19.4    0.881   1.453    M3 DS         4.20
ss_cold   16.42      12.02       21.3    0.910   1.501    M3 DS         4.12
ss_hot    14.54      10.44       15.8    0.802   1.323    M2 DS         3.90
ff_cold   17.53      12.08       19.7    0.940   1.550    M3 DS         4.44
ff_hot    15.86      10.66       14.5    0.888   1.465    M2 DS         4.17
========= ========== =========== ======= ======= ======== ============= ========

The p1db row (at least 10 dBm) holds at every corner, with 0.44 dB to spare at ss_hot, which is less than the plan's 0.5 dB budget. The stress row holds at every corner, with the worst device at 0.94 of its rating (an M3 drain-source voltage at ff_cold). The worst device moves with the corner between M2 and M3. The stretch row for PAE (at least 15%) is missed at ff_hot (14.5%).

Against the model's characterised drain-source range of 1.5 V, the worst VDS is 1.55 V at ff_cold and 1.50 V at ss_cold, so the margin (pout.ds_range_margin_v) is -0.05 V and -0.001 V there. The safe-operating-area ratio is 2.4 to 2.8 at every corner, set by the drain-to-bulk voltage of M3 (up to 4.4 V against the model's 1.6 V). In a merged stack on a common substrate the upper devices sit high above the bulk by construction, so this pair cannot meet the model's single-device limit. The process specification rates DB against the junction breakdown (12 V). Neither figure gates.

Start-up
--------

The startup bench (xschem/startup_tb.sch) ramps VDD from 0 to 3.3 V in 1 us with no RF and runs to 2 us. Its post script benches/startup_post.py prints startup.worst_ratio (the worst terminal-pair voltage of any device over its rating during the whole run), startup.gb_max_v and startup.settle_ns (the time after the ramp until VS stays within 1% of its final value for at least the last quarter of the run). A VS that ends below half the corner's supply is refused as a dead stack supply, so the bench fails instead of reporting a settling time. The post script reads the corner's supply from SIGNOFF_VDD, which signoff sets, so you set it yourself when you run it by hand.

========= ============ ========== ==========
corner    worst ratio  set at     settle (ns)
========= ============ ========== ==========
tt        0.612        1000 ns    0
ss_cold   0.633        1000 ns    0
ss_hot    0.623        1000 ns    0
ff_cold   0.600        1000 ns    0
ff_hot    0.588        1000 ns    0
========= ============ ========== ==========

The worst pair is the drain-source voltage of an M3 device at the end of the ramp, where it reaches its DC value, so no device overshoots during the 1 us ramp. The ladder taps hold 0.49 pF each and follow the ramp within a few ns.

A 20 ns ramp was run once on the tree of commit d952d7d, with the deck's VDD source changed to ``pwl(0 0 20n {vdd})`` by ``sed`` into build/ramp20/startup.sp and ``signoff sim build/ramp20/ramp20.toml startup --schematic --samples 0`` (a copy of signoff/driver.toml naming that deck). There the taps lag the drain, and the worst pair is the drain-source voltage of M3 at the end of the ramp: 0.843 at tt, 0.948 at ss_cold (1.56 V), 0.917 at ss_hot, 0.775 at ff_cold and 0.753 at ff_hot, all within the rating. The settling figure of that run is not meaningful, because the deck still states a 1000 ns ramp.

Two tones
---------

The twotone bench (xschem/twotone_tb.sch) drives two equal tones at 2.375 and 2.425 GHz, at -25 and then -20 dBm per tone, for 60 ns each. Its post script benches/twotone_post.py takes the tones and the products at 2.325 and 2.475 GHz from the last 40 ns of each run, and prints the output power per tone, the third-order products, OIP3 and IM3 at each level, and the slopes between the levels.

========= =========== =========== ========== =========
corner    OIP3 (dBm)  IM3 (dBc)   fund slope IM3 slope
========= =========== =========== ========== =========
tt        24.03       -65.2       0.99       3.06
ss_cold   24.32       -65.8       0.99       3.09
ss_hot    21.25       -63.4       0.99       3.01
ff_cold   25.75       -66.5       0.99       3.15
ff_hot    22.69       -63.7       0.99       3.05
========= =========== =========== ========== =========

OIP3 and IM3 are taken at -25 dBm per tone. The slopes of 1 and 3 show that both levels lie in the small-signal region. The stretch row for OIP3 (at least 20 dBm) holds at every corner.

Compression study
-----------------

The plan named two ways to keep the devices within their rating at the compression drive: a dropping resistor to a stack supply below VDD (way 1), and a bias high in class AB with no dropping resistor (way 2). doc/compression_study.rst gives both on the project's pout bench at the five corners. Way 2 takes a device past its rating at every corner (stress 1.01 to 1.18) and draws up to 26.5 mA, past the 25 mA row, so the driver is built for way 1.

Supply crossings
----------------

These cases were run once with ``signoff sim signoff/driver.toml BENCH --schematic --samples 0 --corner C --at vdd=V`` at commit d952d7d, each with its corner's own resistor and capacitor models.

========================= ============================================================ ===========
case                      figures                                                      state
========================= ============================================================ ===========
ss_cold at 3.0 V, op      Iq 14.2 mA, worst VDS 50.5 mV off its share                   misses the 50 mV budget
ff_hot at 3.6 V, op       Iq 23.9 mA, worst VDS 45.2 mV off its share                   holds
ss_hot at 3.0 V, pout     OP1dB 9.26 dBm, stress 0.726                                  misses the p1db row
ff_hot at 3.6 V, pout     OP1dB 11.67 dBm, stress 0.989 (M2 DS, 1.63 V)                 holds, 0.011 to spare
========================= ============================================================ ===========

The two misses are listed in signoff/pending as crumb:crossing:ss_cold_3v0 and crumb:crossing:ss_hot_3v0. The other crossings of the plan are not run yet.

Specification rows
------------------

``signoff run signoff/driver.toml`` runs every row of the locked specification. The driver has no layout yet, so each row is judged on the schematic and stays open in signoff/pending even where the schematic meets it. The figures below come from ``bash .ci/run`` on a clean clone of commit 553e05f, which ended SIGNOFF OPEN driver. The margin is the distance from the worst figure to the limit, positive where the row is met.

====================== ================== ================ ================= ========== ====================== ===============
row                    limit              worst figure     corner            margin     state                  run
====================== ================== ================ ================= ========== ====================== ===============
gain                   at least 10 dB     14.55 dB         ss_hot            4.55 dB    met on the schematic   553e05f, CI
gain_mismatch          at least 10 dB     16.27 dB         tt, sample 16     6.27 dB    met on the schematic   553e05f, CI
gain_mismatch_corners  at least 10 dB     14.38 dB         ss_hot, sample 16 4.38 dB    met on the schematic   553e05f, CI
p1db                   at least 10 dBm    10.44 dBm        ss_hot            0.44 dB    met on the schematic   553e05f, CI
stress                 at most 1.0        0.940            ff_cold           0.060      met on the schematic   553e05f, CI
stress_startup         at most 1.0        0.633            ss_cold           0.367      met on the schematic   553e05f, CI
iq                     at most 25 mA      21.35 mA         ff_hot            3.65 mA    met on the schematic   553e05f, CI
iq_mismatch            at most 25 mA      19.19 mA         tt, sample 23     5.81 mA    met on the schematic   553e05f, CI
iq_mismatch_corners    at most 25 mA      21.86 mA         ff_hot, sample 23 3.14 mA    met on the schematic   553e05f, CI
stability              at least 1.0       1.066            ff_cold           0.066      met on the schematic   553e05f, CI
area                   at most 20,000 um2 not measured                       none       no layout yet          553e05f, CI
pae (stretch)          at least 15%       14.54%           ff_hot            -0.46%     missed                 553e05f, CI
oip3 (stretch)         at least 20 dBm    21.25 dBm        ss_hot            1.25 dB    met on the schematic   553e05f, CI
s11 (stretch)          at most -10 dB     -2.71 dB         ff_cold           -7.29 dB   missed                 553e05f, CI
====================== ================== ================ ================= ========== ====================== ===============

The p1db margin (0.44 dB) is under the plan's budget of 0.5 dB. These figures were simulated at ngspice's default tolerance. The two missed stretch rows are listed in signoff/pending as crumb:stretch:pae and crumb:stretch:s11. In the same run the fault top_cap_4x failed the stress row on the schematic, so it is caught.

Each run of ``signoff run signoff/driver.toml`` leaves its figures in build/signoff/driver/. report.json holds the verdict and every check with its items and figures, and spec/table.md and spec/values.csv hold the row table with the least, greatest and worst figure of each row and where the worst one was found. The deck, log and post-script output of every corner and sample are in the bench's folder under spec/ (spec/pout/ff_cold/post.log, for example). ``signoff sim`` leaves the same files for one bench, in the folder it names on its last line.
