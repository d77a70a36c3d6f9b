2.4 GHz stacked driver
======================

The driver is a differential triple-cascode power cell. Each side is one merged stack of three sg13_lv_nmos devices in series, drawn by ``crumb prim stack`` as 40 fingers of 5 um (200 um per device and side, 246 MOS devices in the block with the bias devices). M1 is driven at its gate through a lumped input match. M2 and M3 are common-gate devices whose gates sit on small cap_cmim capacitors, so the drain swing divides over the three devices. The stack is fed from VS, which the dropping resistor RDROP makes from VDD, and the drain inductors of the bench run from VS to DP and DN.

This document covers the schematic (xschem/driver.sch), its layout (build/driver/driver.gds, drawn by ``crumb block driver``) and their figures on five benches: operating point, small signal, power sweep with device stress, start-up and two tones. Every row is judged on the extracted layout. The rows that are not met yet are listed in signoff/pending.

Ports
-----

====== ========= =====================================================================
port   direction description
====== ========= =====================================================================
INP    input     RF input, positive side, shunted to VSS by CSHP and DC-blocked inside the block by CINP
INN    input     RF input, negative side, shunted by CSHN and DC-blocked by CINN
DP     inout     drain of the positive stack, fed from VS through the bench's drain inductor
DN     inout     drain of the negative stack
OUTP   output    RF output after the series capacitor COP
OUTN   output    RF output after CON
VS     output    stack supply behind RDROP, for the joined cold ends of the drain inductors
VDD    supply    3.3 V rail, rising from 0 V in 1 us or slower; a faster rise, 20 ns among them, is not covered (Start-up)
VSS    supply    ground and substrate
====== ========= =====================================================================

Bias
----

M1 of each side is biased from the diode-connected replica MR1 and MR2 (two 5 um devices, 1/20 of one side), fed from VDD through RREF. The replica gate VB1 reaches each M1 gate through RB1P or RB1N and is filtered by the MOS capacitors MCAP1 and MCAP2. The quiescent current therefore follows the replica and RREF, not a fixed gate voltage. RREF (28 um long) sets 16.7 mA at tt, which is within the plan's budget of 17 mA.

The gates of M2 and M3 must track their own VGS with body effect, because all devices share the substrate. A divider RLA, RLB and RLC from VS sets X2 and X3 at the wanted source voltages of M2 and M3. The diode-connected devices MD2 and MD3 (2 um each) sit on X2 and X3 and are fed from VS through RF2 and RF3 at about the current density of the stack, so the taps are T2 = X2 + VGS(MD2) and T3 = X3 + VGS(MD3), each with the body effect of the device it copies. T2 and T3 are held by CT2 and CT3 and reach each gate through RG2P, RG2N, RG3P and RG3N. The divider was set at tt, by operating-point runs with the bench loading, for a split of 30, 34 and 36% of the drain voltage. RF2 and RF3 were lengthened with the wider stack, so that the diodes run at the stack's lower current density and the split follows it over temperature.

The gate capacitors C2 (300 fF) and C3 (113 fF) set how the drain swing divides over the three devices. They are smaller than the gate capacitance of the device each one holds, so each upper gate follows part of the swing. They were chosen on the power sweep at the five corners together with RDROP, RREF and the device width (see Design attempts below). With four times C3 (the fault top_cap_4x) the top device takes most of the swing, and the stress row fails at every corner.

Input match
-----------

Each input is matched to its half of the source with a low-pass L section. The series inductor is a bench element (9.2 nH at Q = 10, at most the plan's 10 nH), and the shunt capacitor is a cap_cmim inside the block (CSHP or CSHN, 59 fF) from the pin to VSS, ahead of the DC block. The input balun transforms the 50 ohm source to 94 ohm differential (1:1.371 in turns), 47 ohm per side. The inductor's reactance (139 ohm at 2.4 GHz) against the 47 ohm of source and 13.9 ohm of loss gives the section a Q of about 2.3. The match was tuned for the least S11 at tt on the ac bench, with the inductor, the shunt capacitor and the balun ratio, and it gives S11 of -26.5 dB at worst over the five corners.

The inductor's loss is part of the bench. A series resistor of 2 pi f L / Q (13.87 ohm at 2.4 GHz) sits beside each input inductor, so the gain and S11 figures include it. src/crumb/benchcheck.py (input_match) holds every driver bench to this: each side must run from the balun through one inductor of at most 10 nH and its loss resistor to its pin, and the resistor must be within 1% of the Q = 10 loss. tests/test_review_cases.py runs that check on the five bench decks and on copies with the loss removed, the loss wrong or the inductor left out, which must fail.

Devices
-------

The resistances follow the kit's rppd model: 260 ohm per square of the width plus 6 nm, and 35 ohm um at each head. The capacitances follow the cap_cmim model: 1.5 fF/um2 and 40 aF/um of perimeter. The MOS capacitors were measured with ngspice at tt and 0.68 V of gate bias (1.2 pF each).

========================= ================ =================== ================ ==========
device                    kind             size (w x l, um)    value            area (um2)
========================= ================ =================== ================ ==========
xsp, xsn                  merged stack     3 x 40 x 5 x 0.13   200 um/device
RDROP                     rppd             32 x 2.42           21.8 ohm         77
RREF                      rppd             1 x 28              7.31 kohm        28
RB1P, RB1N                rppd             1 x 1               328 ohm          1 each
RLA                       rppd             0.5 x 4.64          2.52 kohm        2.3
RLB                       rppd             0.5 x 8.38          4.45 kohm        4.2
RLC                       rppd             0.5 x 9.98          5.27 kohm        5.0
RF2                       rppd             0.5 x 31            16.1 kohm        15.5
RF3                       rppd             0.5 x 17            8.88 kohm        8.5
RG2P, RG2N, RG3P, RG3N    rppd             0.5 x 10            5.28 kohm        5 each
ROP, RON                  rppd             0.5 x 2             1.17 kohm        1 each
MR1, MR2                  sg13_lv_nmos     5 x 0.13            replica
MD2, MD3                  sg13_lv_nmos     2 x 0.13            level shift
MCAP1, MCAP2              sg13_lv_nmos     10 x 10             1.2 pF each      100 each
CINP, CINN                cap_cmim         25 x 25             942 fF           625 each
CSHP, CSHN                cap_cmim         6.2 x 6.2           59 fF            38 each
CT2, CT3                  cap_cmim         12 x 12             218 fF           144 each
C2P, C2N                  cap_cmim         14.1 x 14.1         300 fF           199 each
C3P, C3N                  cap_cmim         8.64 x 8.64         113 fF           75 each
COP, CON                  cap_cmim         24.44 x 24.44       900 fF           597 each
========================= ================ =================== ================ ==========

The areas are drawn device areas (for resistors the body only). The capacitors come to 3,356 um2 of MIM and 200 um2 of MOS gate, which leaves the 20,000 um2 area row within reach and is close to the plan's 8,000 um2 core budget once the stacks and wiring are added. The area row itself is measured on the layout.

RDROP carries the whole stack current. The kit's process specification gives rppd a maximum current density of 1.2 mA per um of width (section 2.8, 11 years at 105 C), and each head of an rppd holds one row of contacts at 0.3 mA each, which limits a head to about 0.88 mA per um of width (design review R18). RDROP is therefore drawn 32 um wide and 2.42 um long, which has the resistance of the 27 um by 2 um resistor it was tuned as and carries 28.2 mA at 0.88 mA/um. The current-path table of the layout (Current paths below) holds it against the largest mean supply current of the extracted driver. rsil was not chosen because the specification limits its current by its contacts instead of giving a density.

ROP and RON load the outputs at low frequency. Without them the output port of the two-port is nearly lossless below 1 GHz (the series output capacitor is open there), and mu sits at 1.0003 near 0.1 GHz. With 1.17 kohm on each output the least mu at 0.1 GHz is 1.08, at a cost of about 0.15 dB of gain. RB1P and RB1N also load the gates. At twice their length (656 ohm) the gain rose by about 1 dB in the earlier design, but mu fell to 0.94 near 2.5 GHz at ff_cold, so they stay at 328 ohm. Shorter ones (226 and 174 ohm) were tried with the input match and cost 1 to 2 dB of gain for no P1dB (Design attempts).

Bench elements
--------------

The benches (xschem/op_tb.sch, ac_tb.sch, pout_tb.sch, startup_tb.sch and twotone_tb.sch) hold only ideal or stated elements outside the block, and every one holds the same elements.

================ ==========================================================================
element          model
================ ==========================================================================
LDP, LDN         6 nH drain inductors from VS, Q = 10 at 2.4 GHz as a series resistor (9.05 ohm)
LSP, LSN         9.2 nH input inductors from the input balun to INP and INN, Q = 10 at 2.4 GHz as a series resistor (RSP, RSN, 13.87 ohm)
output balun     ideal centre-tapped transformer, 100 ohm differential to the 50 ohm port, centre tap at ground
input balun      ideal centre-tapped transformer, 1:1.371 in turns, 50 ohm port to 94 ohm differential
================ ==========================================================================

The baluns are coupled inductors of 10 uH per half with a coupling of 1, so they are ideal down to 0.1 GHz. The centre tap of the output balun returns the common-mode current at 2f0 to ground through 1 mohm, which the stress row depends on (a floating centre tap let the drains ring to 6.3 V in the plan's study). tests/test_review_cases.py fails any bench whose output balun has no centre-tap return of 1 ohm or less.

Simulator tolerance
-------------------

Each bench schematic sets its own tolerance with an ``.options`` line in its bench block, so the deck that signoff runs is the deck that you run in xschem or in a batch of your own. The op, ac, pout and startup benches run at reltol 1e-4. The two-tone bench runs at reltol 1e-5 with method=gear, because its third-order products lie about 62 dB under the tones. On the design of commit 758745d with the trial match (attempt 2 below), run once at tt with each setting, the default trapezoidal method gave OIP3 of 23.14, 22.70 and 22.85 dBm at reltol 1e-4, 1e-5 and 1e-6, 22.71 dBm at 1e-6 with the maximum step halved, and 22.71 dBm at 1e-7, so it did not settle steadily as the tolerance tightened. With method=gear it gave 22.69 dBm at 1e-5 and 22.69 dBm at 1e-6 (a move of 0.006 dB), in under half the time of the 1e-7 run (94 against 201 s).

``python -m crumb.convergence`` holds every row figure to this. It copies each bench deck named in signoff/driver.toml with its reltol divided by ten into build/convergence/, runs both with ``signoff sim --schematic --samples 0`` at tt and ss_hot, and prints the table below. A figure counts as converged when it moves by no more than 0.05 dB (0.005 for the ratios, 0.05 mA for the current and 0.1 for PAE in %) and by less than its margin to the row's limit. The command exits 1 when a figure is not converged or a run fails.

The figures below are from ``python -m crumb.convergence`` at commit e3ea71d (the design of this document; its bench decks differ from those of commit dfe01d8 only in the driver copy that signoff replaces). Loose is the figure at the bench's own tolerance, tight at ten times tighter, and the margin is the loose figure's distance to the row's limit.

===================== ======= ============ ========== ========== ======= ======= ========== ===========
figure                corner  limit        loose      tight      move    largest margin     converged
===================== ======= ============ ========== ========== ======= ======= ========== ===========
op.iq_ma              tt      at most 25   16.6946    16.6946    0.0000  0.05    8.3054     yes
op.iq_ma              ss_hot  at most 25   14.9618    14.9618    0.0000  0.05    10.0382    yes
ac.gain_db            tt      at least 10  16.9403    16.9403    0.0000  0.05    6.9403     yes
ac.gain_db            ss_hot  at least 10  15.1210    15.1210    0.0000  0.05    5.1210     yes
ac.s11_db             tt      at most -10  -49.5388   -49.5388   0.0000  0.05    39.5388    yes
ac.s11_db             ss_hot  at most -10  -26.4729   -26.4729   0.0000  0.05    16.4729    yes
ac.mu_min             tt      at least 1   1.0907     1.0907     0.0000  0.005   0.0907     yes
ac.mu_min             ss_hot  at least 1   1.0825     1.0825     0.0000  0.005   0.0825     yes
pout.op1db_dbm        tt      at least 10  12.3224    12.3272    0.0048  0.05    2.3224     yes
pout.op1db_dbm        ss_hot  at least 10  11.1430    11.1465    0.0035  0.05    1.1430     yes
pout.stress_ratio     tt      at most 1    0.9051     0.9052     0.0001  0.005   0.0949     yes
pout.stress_ratio     ss_hot  at most 1    0.8418     0.8420     0.0002  0.005   0.1582     yes
pout.pae_pct          tt      at least 15  21.5713    21.5905    0.0192  0.1     6.5713     yes
pout.pae_pct          ss_hot  at least 15  17.7964    17.8121    0.0157  0.1     2.7964     yes
startup.worst_ratio   tt      at most 1    0.6293     0.6293     0.0000  0.005   0.3707     yes
startup.worst_ratio   ss_hot  at most 1    0.6354     0.6354     0.0000  0.005   0.3646     yes
twotone.oip3_dbm      tt      at least 20  22.8975    22.8874    0.0101  0.05    2.8975     yes
twotone.oip3_dbm      ss_hot  at least 20  20.8564    20.8716    0.0152  0.05    0.8564     yes
===================== ======= ============ ========== ========== ======= ======= ========== ===========

Every figure converged. The largest moves are 0.015 dB of OIP3 at ss_hot and 0.005 dB of OP1dB at tt, at least three times under the 0.05 dB bar and far under their margins.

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
op.src_rise_mv     highest source of any position 1 stack device above the VSS pin, mV (0 on a "c" netlist)
op.dc_ratio        worst DC terminal-pair voltage of any MOS device over its rating
op.gb_max_v        largest gate-to-bulk voltage, printed and not gated
op.vds_NAME_v      VDS and VGS of each bias device (replica, diodes, MOS capacitors)
op.devices         number of MOS devices probed
================== ==============================================================

The ratings come from the kit's process specification, read at run time by src/crumb/rating.py with pdftotext. The specification prints one LV NMOS rating, "VGS ≤ 1,65 V @ 125°C" in section 2.1, and no separate drain-source entry, so the reader applies 1.65 V to GS, GD and DS and says so. The junction breakdown BVNPW (12 V) applies to DB and SB. Gate to bulk has no rating there. ``python -m crumb.rating`` prints the ratings and the line each came from.

The ac bench runs the S-parameters of the two-port between the 50 ohm ports of the two baluns. Its post script benches/ac_post.py prints ac.gain_db (transducer gain at 2.4 GHz, the magnitude of S21), ac.s11_db, ac.mu_min (least Edwards-Sinsky mu from 0.1 to 10 GHz at 20 points per decade), ac.mu_freq_ghz and ac.mu_prime_min.

Operating point
---------------

These are the figures of ``signoff run signoff/driver.toml`` on the schematic at commit dfe01d8, nominal corners. The other tables of this section and the next four come from the same run.

========= ======= ====== ====== ====== ====== ============ ========
corner    Iq (mA) VS (V) VDS1   VDS2   VDS3   split (mV)   DC ratio
========= ======= ====== ====== ====== ====== ============ ========
tt        16.69   2.943  0.861  0.976  1.034  0.3          0.626
ss_cold   14.46   2.964  0.854  0.980  1.068  23.3         0.647
ss_hot    14.96   2.948  0.864  0.977  1.043  4.7          0.632
ff_cold   18.71   2.937  0.861  0.975  1.020  8.1          0.618
ff_hot    19.46   2.918  0.870  0.973  0.991  29.1         0.601
========= ======= ====== ====== ====== ====== ============ ========

The current at ff_hot is 1.17 times that at tt, against the budget of 1.4, and the current at tt is within the budget of 17 mA. Every device's VDS lies within 29.1 mV of its share at the five corners, against the budget of 50 mV. The worst DC pair is the drain-source voltage of an M3 device, 1.07 V at ss_cold, 0.65 of the 1.65 V rating. The largest gate-to-bulk voltage is on MD3 (2.68 V at ss_cold), which has no rating.

Over the 40 mismatch samples at each corner the current stays between 13.4 and 20.4 mA, so the current rows hold with 4.6 mA to spare at ff_hot. The split error over the mismatch samples is larger than at the nominal corners, because each finger is its own chain of 5 um devices and the worst of 240 devices is reported: the same run gave up to 69.7 mV at ss_cold and 61.8 mV at ff_hot. The 50 mV budget is held at the nominal corners only.

Small signal
------------

========= ========== ========= ======= ================= ========
corner    gain (dB)  S11 (dB)  mu min  at (GHz)          mu' min
========= ========== ========= ======= ================= ========
tt        16.94      -49.54    1.091   0.1               1.007
ss_cold   17.00      -35.03    1.083   0.1               1.007
ss_hot    15.12      -26.47    1.082   0.1               1.007
ff_cold   18.09      -26.68    1.100   0.1               1.007
ff_hot    16.43      -28.29    1.099   0.1               1.007
========= ========== ========= ======= ================= ========

The gain row (at least 10 dB) holds with 5.1 dB to spare at ss_hot, and over the 40 mismatch samples at each corner the least gain is 14.81 dB (ss_hot). The stability row holds at every corner with the least mu 1.082 (ss_hot, 0.1 GHz). The stretch row for S11 (at most -10 dB) is met at every corner, -26.47 dB at worst (ss_hot).

Power sweep and device stress
-----------------------------

The pout bench (xschem/pout_tb.sch) runs one transient at each corner. The available input power steps from -25 dBm in 4 dB steps to -13 dBm and then in 0.5 dB steps to +3 dBm, 35 steps of 8 RF periods each (280 periods). The post script benches/pout_post.py takes each step's last 4 periods as its steady state. It takes the output power and the input power from a Fourier component at 2.4 GHz, the DC power from the VDD supply, and the terminal voltages of every one of the 246 MOS devices.

======================== ==============================================================
figure                   meaning
======================== ==============================================================
pout.gain_ss_db          gain at the first step, the small-signal reference of this corner
pout.op1db_dbm           output power where the gain first falls 1 dB below gain_ss_db, interpolated between the steps that bracket it
pout.ip1db_dbm           the input power at that point
pout.pae_pct             power-added efficiency at that point, VDD power with the replica and divider
pout.stress_ratio        worst terminal-pair voltage (GS, GD, DS against the 1.65 V rating, DB and SB against BVNPW) of any device, over every step up to and including the first step past P1dB
pout.soa_ratio           the same against the model library's safe-operating-area limits (1.6 V for all six pairs), printed only
pout.ds_range_margin_v   1.5 V (the model's characterised drain-source range) minus the worst VDS, printed only
pout.worst_vds_v         worst VDS of any device over the same steps
pout.drain_peak_v        highest drain voltage over the same steps
pout.gb_max_v            highest gate-to-bulk voltage, printed only
======================== ==============================================================

A sweep in which no step compresses by 1 dB fails the bench, so a corner with gain expansion never reports its last step as P1dB.

========= ========== =========== ======= ======= ======== ============= ========
corner    gain (dB)  OP1dB (dBm) PAE (%) stress  worst V  set by        drain V
========= ========== =========== ======= ======= ======== ============= ========
tt        16.92      12.32       21.6    0.905   1.493    M3 DS         4.31
ss_cold   16.98      12.37       22.1    0.927   1.530    M3 DS         4.17
ss_hot    15.10      11.14       17.8    0.842   1.389    M3 DS         4.04
ff_cold   18.08      12.42       21.6    0.944   1.558    M3 DS         4.51
ff_hot    16.42      11.50       17.8    0.905   1.492    M1 DS         4.38
========= ========== =========== ======= ======= ======== ============= ========

The p1db row (at least 10 dBm) holds at every corner, with 1.14 dB to spare at ss_hot, and the plan's budget of 10.5 dBm with 0.64 dB. The stress row holds at every corner, with the worst device at 0.944 of its rating (an M3 drain-source voltage of 1.558 V at ff_cold), within the step's target of 0.97 and 1.6 V. The stretch row for PAE (at least 15%) is met at every corner, 17.8% at worst (ss_hot and ff_hot).

Against the model's characterised drain-source range of 1.5 V, the worst VDS is 1.558 V at ff_cold and 1.530 V at ss_cold, so the margin (pout.ds_range_margin_v) is -0.058 V and -0.030 V there. The safe-operating-area ratio is 2.5 to 2.8 at every corner, set by the drain-to-bulk voltage of M3 (up to 4.5 V against the model's 1.6 V). In a merged stack on a common substrate the upper devices sit high above the bulk by construction, so this pair cannot meet the model's single-device limit. The process specification rates DB against the junction breakdown (12 V). Neither figure gates.

Start-up
--------

The startup bench (xschem/startup_tb.sch) ramps VDD from 0 to 3.3 V in 1 us with no RF and runs to 2 us. Its post script benches/startup_post.py prints startup.worst_ratio (the worst terminal-pair voltage of any device over its rating during the whole run), startup.gb_max_v and startup.settle_ns (the time after the ramp until VS stays within 1% of its final value for at least the last quarter of the run). A VS that ends below half the corner's supply is refused as a dead stack supply, so the bench fails instead of reporting a settling time. The post script reads the corner's supply from SIGNOFF_VDD, which signoff sets, so you set it yourself when you run it by hand.

========= ============ ========== ==========
corner    worst ratio  set at     settle (ns)
========= ============ ========== ==========
tt        0.629        1000 ns    0
ss_cold   0.651        1000 ns    0
ss_hot    0.635        1000 ns    0
ff_cold   0.620        1000 ns    0
ff_hot    0.603        1000 ns    0
========= ============ ========== ==========

The worst pair is the drain-source voltage of an M3 device at the end of the ramp, where it reaches its DC value, so no device overshoots during the 1 us ramp. The ladder taps hold 218 fF each and follow the ramp within a few ns.

The rating is held for a supply that rises from 0 to 3.3 V in 1 us or slower, as on this bench. A faster rise is not covered. During a fast rise the drains follow VS while T3 lags behind RF3 and CT3 and G3 behind RG3 and C3, so M3 holds more than its share at the end of the ramp. With a 20 ns ramp the extracted driver takes an M3 drain-source voltage past its rating at ss_cold, so that case fails: 1.659 V, 1.005 of the rating, the same at the bench's reltol of 1e-4 and in a copy of the deck at 1e-5. The other four corners stay within it, 0.955 at worst (ss_hot). These figures are from ``signoff sim build/ramp20/ramp20.toml startup --corner C --samples 0`` on the layout of commit 8c7bb5c, where build/ramp20/startup.sp is the bench deck with its VDD source changed to ``pwl(0 0 20n {vdd})`` and build/ramp20/ramp20.toml a copy of signoff/driver.toml that points at it. The same command with ``--schematic`` gave 0.956 at ss_cold at commit e3ea71d.

Two tones
---------

The twotone bench (xschem/twotone_tb.sch) drives two equal tones at 2.375 and 2.425 GHz, at -25 and then -20 dBm per tone, for 60 ns each. Its post script benches/twotone_post.py takes the tones and the products at 2.325 and 2.475 GHz from the last 40 ns of each run, and prints the output power per tone, the third-order products, OIP3 and IM3 at each level, and the slopes between the levels.

========= =========== =========== ========== =========
corner    OIP3 (dBm)  IM3 (dBc)   fund slope IM3 slope
========= =========== =========== ========== =========
tt        22.90       -62.0       0.99       2.96
ss_cold   22.54       -61.2       0.99       2.98
ss_hot    20.86       -61.5       0.99       2.88
ff_cold   24.06       -62.0       0.99       3.02
ff_hot    22.49       -62.2       0.99       2.97
========= =========== =========== ========== =========

OIP3 and IM3 are taken at -25 dBm per tone. The slopes near 1 and 3 show that both levels lie in the small-signal region. The stretch row for OIP3 (at least 20 dBm) holds at every corner, with 0.86 dB to spare at ss_hot.

Design attempts
---------------

The input match, converged tolerance and a new balance of the drain load, RDROP, C2 and C3 were found in the attempts below. Each was run with ``signoff sim BENCH --schematic --samples 0 --corner C`` for the op, ac and pout benches at the five corners, at reltol 1e-4, on netlists and bench decks edited from the schematic of commit 758745d by a scratch script that is not part of the project. The change column names the attempt it starts from. Attempts 14 to 17, 24 and 26 to 33 had the divider set again at tt for the 30, 34 and 36% split, and attempts 20 and 32 for 31, 33 and 36%, so their split column is taken against other shares than they were set for. Attempts 14 to 17 and 28 to 33 had the input's shunt capacitor and series inductor set again for the least S11 at tt. The figures are the worst over the five corners, with the corner that sets each. The last column gives, where it was run, OP1dB at ss_hot and 3.0 V and the stress at ff_hot and 3.6 V.

=== ============================================= ============ ============= =========== ========= ======== ========== ========== ============
no. change                                        P1dB (dBm)   stress        PAE (%)     gain (dB) S11 (dB) Iq tt (mA) split (mV) crossings
=== ============================================= ============ ============= =========== ========= ======== ========== ========== ============
1   commit 758745d, no input match                10.30 ss_hot 0.941 ff_cold 14.4 ff_hot 14.55     -2.7     18.6       26.2       not run
2   the plan's trial match (9 nH, 150 fF, 1:1.37) 9.99 ss_hot  0.932 ff_cold 14.0 ff_hot 15.75     -25.7    18.6       26.2       not run
3   2 with COP and CON 22 um (higher load)        10.15 ff_hot 1.032 ff_cold 13.5 ff_hot 16.55     -23.0    18.6       26.2       not run
4   2 with COP and CON 27 um (lower load)         9.51 ss_hot  0.869 ff_cold 12.8 ss_hot 15.07     -22.8    18.6       26.2       not run
5   2 with 5 nH drain inductors                   9.76 ss_hot  0.964 ff_cold 12.9 ff_hot 15.74     -22.2    18.6       33.2       not run
6   2 with RDROP 30 um wide                       10.43 ss_hot 0.966 ff_cold 15.2 ff_hot 15.82     -25.7    18.8       34.3       not run
7   2 with RREF 15 um (Iq 8% up)                  9.94 ss_hot  0.928 ff_cold 12.8 ff_hot 16.07     -26.4    20.0       37.8       not run
8   2 with RREF 18 um (Iq 7% down)                10.05 ss_hot 0.939 ff_cold 15.0 ff_hot 15.44     -25.0    17.4       34.0       not run
9   2 with RREF 20 um (Iq 14% down)               10.13 ss_hot 0.944 ff_cold 16.0 ss_hot 15.05     -24.2    16.0       48.1       not run
10  2 with RREF 18 um, RDROP 27 um                10.29 ss_hot 0.958 ff_cold 15.7 ff_hot 15.48     -25.0    17.4       40.3       not run
11  2 with 32 fingers, replica unchanged          10.31 ss_hot 0.919 ff_cold 12.8 ff_hot 16.13     -16.9    21.0       27.7       not run
12  2 with 32 fingers, RREF 19 um                 10.46 ss_hot 0.938 ff_cold 14.6 ff_hot 15.65     -17.5    18.8       40.5       not run
13  2 with 36 fingers, RREF 21 um                 10.85 ss_hot 0.939 ff_cold 14.8 ff_hot 15.43     -13.0    19.3       52.9       not run
14  13 with divider and match retuned             10.44 ss_hot 0.927 ff_cold 14.1 ff_hot 15.88     -26.4    19.1       29.9       not run
15  14 with RB1P and RB1N 226 ohm                 10.46 ss_hot 0.930 ff_cold 14.0 ff_hot 14.74     -25.8    19.1       29.9       not run
16  14 with RB1P and RB1N 174 ohm                 10.48 ss_hot 0.935 ff_cold 13.9 ff_hot 13.86     -24.6    19.1       29.9       not run
17  14 with RREF 23 um, RDROP 30 um               10.91 ss_hot 0.974 ff_cold 16.4 ff_hot 15.56     -26.8    17.9       32.7       not run
18  17 with C3 8.2 um                             11.03 ss_hot 0.956 ff_cold 16.9 ff_hot 15.64     -27.1    17.9       32.7       not run
19  17 with C2 13.3 um                            10.74 ss_hot 0.948 ff_cold 15.8 ff_hot 15.43     -25.0    17.9       32.7       not run
20  17 with a split of 31, 33, 36%                11.10 ss_hot 0.958 ff_cold 16.8 ff_hot 15.61     -26.7    18.1       52.2       not run
21  17 with RDROP 28 um                           10.77 ss_hot 0.963 ff_cold 16.0 ff_hot 15.54     -26.8    17.9       30.1       not run
22  17 with C3 8.6 um                             11.11 ss_hot 0.978 ff_cold 17.2 ff_hot 15.70     -26.4    17.9       32.7       not run
23  17 with C3 8.2 um, C2 13.7 um                 10.95 ss_hot 0.949 ff_cold 16.6 ff_hot 15.58     -26.6    17.9       32.7       not run
24  17 with C3 8.2 um, RREF 25 um                 11.05 ss_hot 0.959 ff_cold 17.8 ss_hot 15.28     -26.0    16.7       34.3       not run
25  23 with RREF 25 um                            10.96 ss_hot 0.956 ff_cold 17.5 ff_hot 15.22     -26.8    16.7       34.3       not run
26  25 with RF2 31 um, RF3 17 um                  10.96 ss_hot 0.955 ff_cold 17.5 ff_hot 15.22     -26.8    16.7       27.6       9.83, 1.016
27  26 with RDROP 27 um                           10.77 ss_hot 0.932 ff_cold 16.9 ff_hot 15.19     -26.7    16.6       27.2       9.61, 0.991
28  27 with 40 fingers, RREF 28 um                10.98 ss_hot 0.927 ff_cold 17.1 ff_hot 14.99     -26.1    16.7       29.0       9.82, 0.995
29  27 with 44 fingers, RREF 30.6 um              11.10 ss_hot 0.925 ff_cold 16.9 ff_hot 14.79     -25.2    16.9       30.4       9.94, 1.007
30  28 with C3 8.64 um, C2 14.44 um               11.26 ss_hot 0.946 ff_cold 18.1 ff_hot 15.16     -26.7    16.7       29.0       10.12, 1.003
31  30 with RDROP 28 um                           11.34 ss_hot 0.950 ff_cold 18.3 ff_hot 15.17     -26.7    16.7       30.4       10.20, 1.018
32  30 with a split of 31, 33, 36%                11.45 ss_hot 0.948 ff_cold 18.6 ff_hot 15.23     -26.6    16.8       48.1       10.33, 1.007
33  30 with C2 14.0 um                            11.15 ss_hot 0.942 ff_cold 17.8 ff_hot 15.11     -26.4    16.7       29.0       10.01, 0.990
=== ============================================= ============ ============= =========== ========= ======== ========== ========== ============

The trial match (attempt 2) cost 0.3 dB of OP1dB at ss_hot and brought S11 under -25 dB. A higher drain load (3) raised the gain but took the stress past 1 at ff_cold, and a lower one (4, 5) lost P1dB. A lower current helped P1dB and PAE a little (8, 9), and a higher one hurt both (7). A wider stack at about the same current (12, 13) raised P1dB at ss_hot by 0.5 to 0.9 dB, but retuning the match for the wider gate gave most of it back (14). Lower gate bias resistors (15, 16) cost 1 to 2 dB of gain and bought no P1dB, so a lower Q of the match did not help. RDROP and C3 trade P1dB at ss_hot against stress at ff_cold (17 to 22), and C2 and the split move both as well (19, 20, 32, 33). The wider level-shift feeds (26) cut the split error at ff_hot from 34.3 to 27.6 mV. Attempt 33 met every row and the step's targets at the five corners and held both supply crossings in those runs, OP1dB 10.01 dBm at ss_hot and 3.0 V against the 10 dBm row and stress 0.990 at ff_hot and 3.6 V against 1.0, so both crossing margins were thin. After these attempts RDROP was redrawn 32 um wide and 2.42 um long, with the same resistance, for its head contacts (Devices), the tap capacitors CT2 and CT3 were cut from 489 to 218 fF, which lowered M3's drain-source voltage at the end of a 20 ns supply ramp on the schematic (the block is rated for a rise of 1 us or slower, Start-up), and C2 was raised from 14.0 to 14.1 um to win back the P1dB that the smaller taps cost at ss_hot and 3.0 V. The crossings of that design (Supply crossings) leave ss_hot at 3.0 V 0.006 dB short of the row.

Compression study
-----------------

The plan named two ways to keep the devices within their rating at the compression drive: a dropping resistor to a stack supply below VDD (way 1), and a bias high in class AB with no dropping resistor (way 2). doc/compression_study.rst gives both on the project's pout bench at the five corners. Way 2 gives 1.9 to 2.5 dB more OP1dB but takes a device past its rating at every corner (stress 1.023 to 1.153), so the driver is built for way 1.

Supply crossings
----------------

The cases at 3.0 and 3.6 V were run once with ``signoff sim signoff/driver.toml BENCH --schematic --samples 0 --corner C --at vdd=V`` at commit e3ea71d, each with its corner's own resistor and capacitor models, and have not been run on the extracted driver. The 20 ns ramp row is of the extracted driver at commit 8c7bb5c (Start-up). The limits are the rows' (p1db at least 10 dBm, stress at most 1.0, iq at most 25 mA) and the plan's 50 mV budget for the split.

========================= ============================================================ ========================= =================
case                      figures                                                      margin                    state
========================= ============================================================ ========================= =================
ss_cold at 3.0 V, op      Iq 12.59 mA, worst VDS 42.7 mV off its share (M3)             7.3 mV on the split       holds
ff_hot at 3.6 V, op       Iq 21.82 mA, worst VDS 48.1 mV off its share (M3)             3.18 mA, 1.9 mV           holds
ss_hot at 3.0 V, pout     OP1dB 9.994 dBm, stress 0.764, PAE 16.9%                      -0.006 dB on p1db         misses the p1db row
ff_hot at 3.6 V, pout     OP1dB 12.51 dBm, stress 0.992 (M2 DS, 1.638 V)                0.008 on stress           holds
ss_cold at 3.0 V, pout    OP1dB 11.25 dBm, stress 0.853                                 1.25 dB on p1db           holds
ff_cold at 3.6 V, pout    OP1dB 13.40 dBm, stress 1.034 (M3 DS, 1.706 V)                -0.034 on stress          misses the stress row
20 ns ramp, startup       worst ratio 1.005 at ss_cold (M3 DS, 1.659 V at 20 ns)        -0.005 on the rating      fails the rating
========================= ============================================================ ========================= =================

The plan's crossings are ss_cold and ff_hot at 3.0 V and ff_hot at 3.6 V, with the two passive crossings not run yet. ss_cold at 3.0 V for pout and ff_cold at 3.6 V were added here, because the binding corners of P1dB and stress at 3.3 V are ss_hot and ff_cold. The supply range trades the two against each other through VS, which a resistive dropper moves with VDD, and the built design sits between them with less than 0.01 of margin at ss_hot and 3.0 V and at ff_hot and 3.6 V (attempts 26 to 33 above). The three failing cases are listed in signoff/pending as crumb:crossing:ss_hot_3v0, crumb:crossing:ff_cold_3v6 and crumb:crossing:ramp_20ns.

Layout
------

.. image:: driver_layout.png
   :alt: the driver's layout

The picture is drawn from build/driver/driver.gds by ``make picture`` (``python -m crumb.picture build/driver/driver.gds doc/driver_layout.png``), with the kit's layer colours. ``make driver`` draws the layout with ``crumb block driver``, which reads the schematic's netlist (build/driver/driver.spice) and takes every device size from it, so a size changed in the schematic reaches both views. Every cell comes from the project's generators. No cell is drawn by hand and no kit cell is copied.

The block is 142.46 um wide and 73.5 um tall, 10,471 um2 against the 20,000 um2 area row and the plan's budget of 8,000 um2. The MIM capacitors take 3,356 um2 of it (Devices above).

The two stacks lie left and right of the centre line, the N side a mirror image of the P side, with the drains towards the top edge and the gates towards the bottom edge. Each stack is the merged three-device stack of the stack generator with 0.8 um source and drain straps and its shield (``--shield`` in the user guide), inside a ptap ring on VSS drawn by the ring generator. The shield keeps the G1 and G3 buses apart with the source bus between them, and puts a source line between the G2 bus and the drain bus, so the coupling from G1 to G3 and from the drain to G2 is under 4 fF a side (the user guide's coupling table, held at 5 fF by ``make check-coupling``). Every source column rises to a TopMetal1 source strap over the diffusion, and every drain column rises to a TopMetal1 drain strap above it. The three gate buses run past both ends of the row and rise to Metal3 there, so the outer end of each bus carries its capacitor and the inner end its feed from the centre.

=================== ==================================================================================================
part                place
=================== ==================================================================================================
COP, CON            above the stacks; the drain strap joins the top plate, which runs to DP or DN at the top edge
CINP, CINN          below the stacks; the top plate runs to INP or INN at the bottom edge, the bottom plate to G1
CSHP, CSHN          beside the input capacitors, the bottom plate joined to INP or INN in TopMetal1
C3P, C3N            below the outer end of the G3 bus
C2P, C2N            above the outer end of the G2 bus
ROP, RON            between C2 and the output capacitor, from the output plate to C2's ground plate
RDROP               on the centre line, turned so that the VDD head faces left and the VS head right
RREF, RLA to RLC    left of RDROP; RF2 and RF3 right of it
RG2, RG3, RB1       each side's gate feeds, next to the inner ends of its stack's buses
MR1, MR2            the replica, on the centre line below the channel, drawn by the mirror generator with its dummies
MD2, MD3, MCAP1/2   either side of the replica, drawn by the stack generator as one device each with a tap
CT2, CT3            at the bottom of the centre column
=================== ==================================================================================================

VDD and VS leave at the top edge on 3 um TopMetal1 bars over RDROP's heads, and VSS leaves at the bottom edge on a 4 um TopMetal2 spine that joins a TopMetal2 bar over both stacks. The bias nets cross the centre on a channel of Metal3 tracks (VB1, VB1R, T3, T2, X3, X2, VSS and VS), with a Metal4 drop from every pin to its track. Each rppd is drawn by the ladder generator as a ladder of one unit of the schematic's size.

The reference current runs from RREF on its own short track (VB1R) into the replica's Metal2 drain strap, below the joint of the replica's gate pad. The VB1 track that feeds RB1P, RB1N and the MOS capacitors leaves from the top of that strap, where no current flows, so the feeds take the replica's gate voltage and not a point on the reference current's path. The replica's source bus rises straight to the TopMetal2 ground spine, which the two stacks' source bars feed, instead of through the channel's ground track. Every joint on a supply or bias net holds at least two cuts a level (``python -m crumb.layout.joints`` lists every via joint of the layout with its net and fails on a single cut, and tests/test_joints.py runs it on the built layout and on copies with one cut taken out). Each column riser of the stacks holds two TopVia1 and eight cuts on each lower level, and each source strap reaches its TopMetal2 bar through 16 TopVia2. The one exception is inside the stack primitive: each finger's gate head, each drain column's tap to the Metal1 drain bus and each source column's taps to the source bus and the source line of the shield hold one Via1 of the primitive's own, because the stack current takes the column risers and a gate or a shield carries none. The joint check leaves those out. ROP and RON are 1 um wide and 4.225 um long, the same resistance as the earlier 0.5 by 2 um, so their RF current stays under the rppd density.

Each port is labelled once, on its pin at the cell edge. The channel's VSS and VS tracks carry no label, because an "rc" extraction keeps one label of each connected piece as the port's node (Extraction below). tests/test_block.py counts every label of every layer in the built layout and requires each port name exactly once.

C2, C3, CT2, CT3, CSHP and CSHN hold VSS on their top plate (the first terminal of cap_cmim) and the signal on the bottom plate, so each ground plate reaches the TopMetal2 ground through a TopVia2. The schematic holds the same orientation. The kit's cap_cmim model puts 55 mohm in series with the top plate and is otherwise the same both ways round.

Every internal net is labelled in the top cell: G1P to G3N, VB1, T2, T3, X2 and X3 on metal, and the 160 merged islands of the two stacks on the Activ layer as xsp_n1_0 to xsn_n2_39. The extracted netlist is flat, so the op, pout and startup benches match each device to the schematic: a stack device by its gate and bulk, and any other device by its four nets (src/crumb/stress.py). A stack position that holds fewer or more devices than the schematic fails the bench, and tests/test_stress.py holds that with one device taken out of a small flat netlist and one added. A device tied off on all four terminals, as the replica's dummies are, is left out, as LVS leaves it out.

The layout is clean in the kit's DRC deck and in its antenna deck (``make check-antenna`` runs ``crumb check antenna`` on it with the primitives), and LVS matches 273 devices and the nine ports.

Current paths
~~~~~~~~~~~~~

The table below holds every wire, contact and via that carries DC in the block, and every resistor that carries RF current, against the maximum current densities of the process specification (section 2.15, and section 2.8 for rppd). ``make paths`` writes it with ``python -m crumb.layout.paths build/driver/driver.gds --run build/signoff/driver``, which measures the drawn widths and cut counts in the layout and takes the currents from the last sign-off run, and refuses a run whose report names another layout. The table here was made by ``make paths`` from ``signoff run signoff/driver.toml -j 5`` on the layout of commit 72fd61a.

===== ======================================================== =========================================================
rows  what they cover                                          current
===== ======================================================== =========================================================
stack VDD, RDROP, VS, the drain and source paths of both       the largest mean supply current of the pout bench up to
      stacks, VSS                                              the first step past P1dB (pout.idd_max_ma)
bias  RREF and the replica, RF2, RF3, MD2 and MD3, the         DC on the op bench, from the voltage across each resistor
      divider RLC, RLB and RLA, the gate feeds, the joints
      between the centre channel's Metal3 tracks and the top
      metals, the replica's source lift to the TopMetal2 spine
RF    the bodies and head contacts of ROP, RON, RB1P, RB1N,    RMS on the pout bench at the first step past P1dB, from
      RG2P, RG2N, RG3P and RG3N                                the swing of the driven end (vrms figures of
                                                               benches/pout_post.py)
===== ======================================================== =========================================================

Every current is the largest over the five corners, and the from column names the bench and corner that set it. A resistor that carries both DC and RF current takes the larger of the two. The metal and vias of the RF paths are held at their DC current only, because the densities of the specification are electromigration limits for DC, and the gate and output wiring carries RF current with no DC part. In the stack rows VDD, RDROP, VS and VSS carry all of the supply current and each side's drain and source carry half. A drain column and an inner source column each serve two fingers, so each carries the side's current over its 20 drain columns, and the Metal1 of a column and its Metal2 strap are each taken as carrying the whole column current.

A bias branch current is the voltage across its resistor divided by Rppd.resistance at the corner's resistor process (res in signoff/driver.limits.toml), with the resistor's size from build/driver/driver.spice. A device group (the replica MR1 and MR2, MD2, MD3) carries what the resistors bring to its drain net. The RF current of a resistor is the RMS of its driven end over its resistance, with the far end at AC ground. At the first step past P1dB VB1, T2 and T3 swing by at most 2.2 mV RMS at every corner, against 165 mV or more on the G1 gates (read once from the pout.raw files of a sign-off run on the layout of commit 32cb171).

The current in the metal follows from where it enters. A joint that splits the metal carries what enters on one side of it. A wire is cut across at every step between its vias and contacts, and its row gives the cut with the least margin. Current spreads evenly over the cuts of one via level and over the contacts of a head or diffusion. A wire inside a loop of metal is held to all the current that enters the loop, at its least width. The pads between the levels of one via stack have no row of their own, and a joint's row names every level and is held to the level with the least capacity. An rppd head counts the contacts of 0.16 um that fit at the kit's pitch of 0.34 um along its contact bar, which gives one contact for a 0.5 um resistor and three for a 1 um one.

The densities of the specification hold for 11 years at 105 C, and the table holds at that temperature only. The currents include ss_hot and ff_hot, which run at 125 C, but the limits are those of 105 C, because the specification gives neither a density nor a derating at 125 C. The table therefore claims no lifetime at 125 C. The resistances hold no temperature term, and the note under the table gives how far the currents can be off at the corners' temperatures by the kit's rppd model card.

.. include:: current_paths.rst

In the first table of this kind, on the layout of commit 32cb171, RLA's heads held one contact each, which carried 0.365 mA of DC at ff_hot against 0.3 mA. RLA is now 1 um wide and 9.445 um long, the same resistance at tt (2496.6 against 2496.3 ohm), with three contacts a head. Every row now meets its limit.

tests/test_paths.py regenerates the table from the built layout and the last sign-off run and requires it to equal this one, so a change of a drawn width, a cut count or a current fails the test until the table is written again. It requires every margin to be at least 1, every joint of a supply or bias net to hold two cuts a level, and the list under the table to name every row under its limit. It checks the RREF, MD2, VS track, ground track and replica lift rows against hand figures from the run's node voltages, and an RMS row against a hand sine. It takes one cut out of the ground track's joint and one out of RB1P's feed joint, which must lower the count and be named, and a missing or damaged op.raw or post.log must make the command fail with one line.

Extraction and run time
~~~~~~~~~~~~~~~~~~~~~~~

signoff extracts the layout with Magic. The pout bench at tt (280 periods of 2.4 GHz) was timed on both extractions, by running the deck that ``signoff sim signoff/driver.toml pout --corner tt`` wrote again with ngspice on one core, and for "rc" from a copy of signoff/driver.toml whose driver cell sets parasitics = "rc". These runs were made on the layout as drawn just before commit 8603085, with 0.6 um source and drain straps and 1.64 um VDD and VS bars, which the commit widened to 0.8 um and 3 um. OP1dB is the pout bench's and Iq the op bench's, both at tt.

=============== ============ =========== ============== ============ =========== ========== ======
parasitics      instances    capacitors  resistors      run (s)      per period  OP1dB      Iq
=============== ============ =========== ============== ============ =========== ========== ======
c               275          709         0              72.1         0.26 s      13.29 dBm  16.7 mA
rc              275          1,099       2,426          265.6        0.95 s      5.12 dBm   7.5 mA
=============== ============ =========== ============== ============ =========== ========== ======

CI runs about 4,500 such periods (pout and twotone at five corners and the fault's pout), so "c" takes about 20 minutes of transients on two cores and "rc" well over the 45-minute budget. CI therefore uses "c".

Wire resistance
~~~~~~~~~~~~~~~

The "rc" Iq of 7.5 mA in the table above came from the labels, not from the drawn path. The layout of commit 8603085 labelled VSS and VS twice, on the pin and again on the Metal3 track of the centre channel. signoff's "rc" extraction keeps one label of each connected piece as the port's node, and it kept the track's. The whole stack current then reached the port through the track's joint to the top metals, one cut on each of Via3, Via4, TopVia1 and TopVia2, and the stack's sources sat about 0.1 V above the port. The layout now labels each port once, on its pin, and every supply and bias joint holds two cuts or more (Layout above).

signoff/driver.toml extracts with "c" unless you set ``-D parasitics=rc``. ``make rc`` runs every driver bench on the "rc" extraction at tt into build/signoff/driver_rc_tt. The table sets its figures beside those of ``signoff run signoff/driver.toml`` ("c"), both on the layout of commit 72fd61a.

============== ================ ============ ============ ============
row            limit            "c" at tt    "rc" at tt   difference
============== ================ ============ ============ ============
gain           at least 10 dB   18.30 dB     16.95 dB     -1.34 dB
p1db           at least 10 dBm  13.37 dBm    13.07 dBm    -0.30 dB
stress         at most 1.0      1.068        1.044        -0.024
stress_startup at most 1.0      0.630        0.626        -0.003
iq             at most 25 mA    16.69 mA     16.13 mA     -3.4%
stability      at least 1.0     1.091        1.088        -0.002
pae            at least 15%     26.48%       25.46%       -1.02%
oip3           at least 20 dBm  25.15 dBm    24.17 dBm    -0.98 dB
s11            at most -10 dB   -17.19 dB    -11.65 dB    +5.54 dB
============== ================ ============ ============ ============

Four figures (gain, S11, OIP3 and stress) move by more than the plan's 0.3 dB or 0.02 of stress. To find the wire behind each, the "rc" decks of ``make rc`` on the layout of commit 32cb171 were run again by hand with the wire resistors of one group of nets set to 1 uohm in a copy of the extracted netlist.

- The gain and S11 follow the G1 wiring. With the G1P and G1N wires shorted, the gain is 17.75 dB and S11 -19.8 dB, and with every wire shorted 17.85 dB and -24.4 dB. In the "rc" network, CINP's plate sees about 25 ohm to the 40 gates of M1 in parallel. The path runs through the two-cut joints from Metal5 down to the Metal1 gate bus (about 4.5 ohm a level), the 12.7 um Metal3 track from the bus's outer end to CINP, the Metal1 bus itself, fed from that one end, and each finger's gate. On the "rc" netlist of commit 72fd61a S11 is -11.65 dB at tt, close to the stretch row's -10 dB and past the plan's -15 dB budget, so the input match of step 8c is re-tuned on this netlist as well.
- The stress and OIP3 follow the ground wiring. With the VSS wires shorted the stress is 1.061 and OIP3 24.79 dBm, and with every wire shorted 1.069 and 25.07 dBm, against the "c" figures of 1.069 and 25.00 dBm. The G1 wires alone move OIP3 by 0.04 dB. These twotone runs shorted the wires with 1 mohm, because 1 uohm stalled the transient.
- The quiescent current is 3.4% lower, because the stack's sources sit 6.1 mV above the VSS pin and the replica's source about 3 mV (below).

``make check-rc``, which ``make`` and ``make test`` run after the sign-off, runs the op bench on the "rc" extraction at the five corners into build/signoff/driver_rc, and ``python -m crumb.rccheck`` holds it against the op runs of the signed-off "c" run in build/signoff/driver. It fails where a corner's "rc" Iq differs from its "c" Iq by more than 5%, or where a stack source sits more than 15 mV above the VSS pin (op.src_rise_mv, the highest source of a position 1 device). A missing or garbled log, or a pair of runs that are not one "c" and one "rc" extraction, also fails it. It takes about 20 s. In a copy of the project that holds no signed-off run, ``make rc-reference`` runs the "c" op runs first and ``RC_REFERENCE=build/signoff/driver_c`` points the check at them. The table is from ``make check-rc`` after ``signoff run signoff/driver.toml`` on the layout of commit 72fd61a.

========= =========== ============ ============ ======= ============ ==================
corner    "c" Iq (mA) "rc" Iq (mA) difference   margin  source rise  margin (of 15 mV)
========= =========== ============ ============ ======= ============ ==================
tt        16.69       16.13        -3.37%       1.63%   6.14 mV      8.86 mV
ss_cold   14.47       14.00        -3.23%       1.77%   5.32 mV      9.68 mV
ss_hot    14.97       14.55        -2.81%       2.19%   5.54 mV      9.46 mV
ff_cold   18.70       17.97        -3.87%       1.13%   6.84 mV      8.16 mV
ff_hot    19.46       18.80        -3.42%       1.58%   7.17 mV      7.83 mV
========= =========== ============ ============ ======= ============ ==================

The fault vss_track_label (tests/faults/vss_track_label.patch) labels the channel's VSS track again, as commit 8603085 did. signoff/driver.toml lists it with ``make rc-reference check-rc RC_REFERENCE=build/signoff/driver_c`` as its command, which must fail. With it, the "rc" Iq at tt is 14.49 mA against 16.69 mA, 13% low.

The source rise was compared once with a hand calculation from the drawn path and Magic's resistances (the kit's Magic extraction rules, ihp-sg13g2-extract.tech, at the typical corner: 9 ohm for each cut of Via1 to Via4, 2.2 ohm for TopVia1, 1.1 ohm for TopVia2, 17 ohm for a contact, 11 mohm a square of TopMetal2). At tt on "rc" each side carries 8.07 mA, and an inner source column of two fingers 0.40 mA (layout of commit 72fd61a). The farthest inner column drops 2.6 mV through its 14 contacts, 11 Via1 and its riser of eight cuts a level and two TopVia1 (6.5 ohm). The 16 TopVia2 of a side add 0.6 mV, the TopMetal2 bar over the stack 1.0 mV at its far end (half of its 0.24 ohm, the current spread along it), the centre bar 0.9 mV (0.11 ohm) and the ground spine, which carries both sides, 1.5 mV (0.09 ohm). The sum is 6.5 mV, against 6.14 mV from the op bench, 6% high. tests/test_rccheck.py repeats this sum from the drawn layout.

Specification rows
------------------

``signoff run signoff/driver.toml`` runs every row of the locked specification on the extracted layout. The figures below come from ``signoff run signoff/driver.toml -j 5`` on the layout of commit 72fd61a (the shielded stacks, ROP, RON and RLA 1 um wide), which ended SIGNOFF OPEN driver, with DRC, LVS and extraction passed and the fault vss_track_label caught. The margin is the distance from the worst figure to the limit, positive where the row is met.

====================== ================== ================ ================== =========== ============================ ========
row                    limit              worst figure     corner             margin      state                        run
====================== ================== ================ ================== =========== ============================ ========
gain                   at least 10 dB     16.44 dB         ss_hot             6.44 dB     met after extraction         72fd61a
gain_mismatch          at least 10 dB     18.07 dB         tt, sample 8       8.07 dB     met after extraction         72fd61a
gain_mismatch_corners  at least 10 dB     16.25 dB         ss_hot, sample 8   6.25 dB     met after extraction         72fd61a
p1db                   at least 10 dBm    12.23 dBm        ss_hot             2.23 dB     met after extraction         72fd61a
stress                 at most 1.0        1.104            ff_cold            -0.104      missed at four corners       72fd61a
stress_startup         at most 1.0        0.651            ss_cold            0.349       met after extraction         72fd61a
iq                     at most 25 mA      19.47 mA         ff_hot             5.53 mA     met after extraction         72fd61a
iq_mismatch            at most 25 mA      17.41 mA         tt, sample 13      7.59 mA     met after extraction         72fd61a
iq_mismatch_corners    at most 25 mA      20.10 mA         ff_hot, sample 13  4.90 mA     met after extraction         72fd61a
stability              at least 1.0       1.082            ss_hot             0.082       met after extraction         72fd61a
area                   at most 20,000 um2 10,471 um2       bounding box       9,529 um2   met                          72fd61a
pae (stretch)          at least 15%       22.14%           ff_hot             7.14%       met after extraction         72fd61a
oip3 (stretch)         at least 20 dBm    22.80 dBm        ss_hot             2.80 dB     met after extraction         72fd61a
s11 (stretch)          at most -10 dB     -15.67 dB        ff_hot             5.67 dB     met after extraction         72fd61a
====================== ================== ================ ================== =========== ============================ ========

Every row but stress is met at the five corners and over the mismatch samples. After extraction the top device takes more of the swing than on the schematic: M3's drain-source voltage reaches 1.822 V at ff_cold at the first step past P1dB (1.558 V on the schematic), and the stress row is met only at ss_hot (0.965). The gate capacitors are of the size of the wiring added by extraction, so C2, C3 and the drain load are re-tuned on the extracted netlist in step 8c, and the row stays in signoff/pending until then. The fault top_cap_4x cannot be caught while the clean design misses the stress row, so it is listed as driver:faults:top_cap_4x. S11 moved from -20.17 to -15.67 dB at worst with the shield, because G1 holds more wiring to ground (29.4 against 23.1 fF a side), and the input match is re-tuned in step 8c as well.

=========== ======================= ============ ========== ========== =========== ======== ===========
corner      pout gain_ss (dB)       OP1dB (dBm)  PAE (%)    stress     worst VDS   drain V  supply (mA)
=========== ======================= ============ ========== ========== =========== ======== ===========
tt          18.28                   13.37        26.5       1.068      1.762       4.50     24.83
ss_cold     18.28                   13.47        27.3       1.071      1.767       4.35     24.70
ss_hot      16.42                   12.23        22.3       0.965      1.592       4.18     22.30
ff_cold     19.56                   13.38        26.1       1.104      1.822       4.69     25.04
ff_hot      17.86                   12.54        22.1       1.025      1.692       4.55     24.30
=========== ======================= ============ ========== ========== =========== ======== ===========

The worst VDS is M3's at every corner, at the first step past P1dB. The supply current is pout.idd_max_ma, the largest mean over the steps up to that one, which the current-path table takes at ff_cold.

The schematic met every row at commit dfe01d8 (gain 15.12 dB, P1dB 11.14 dBm and stability 1.082 at ss_hot, stress 0.944 at ff_cold, Iq 19.46 mA at ff_hot, S11 -26.47 dB), and the fault top_cap_4x failed its stress row at every corner (1.108 to 1.270).

Each run of ``signoff run signoff/driver.toml`` leaves its figures in build/signoff/driver/. report.json holds the verdict and every check with its items and figures, and spec/table.md and spec/values.csv hold the row table with the least, greatest and worst figure of each row and where the worst one was found. The deck, log and post-script output of every corner and sample are in the bench's folder under spec/ (spec/pout/ff_cold/post.log, for example). ``signoff sim`` leaves the same files for one bench, in the folder it names on its last line.

Stress after the stack's shield
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stacks were then drawn with their shield (Layout above), which took the coupling from G1 to G3 from 16.36 to 3.62 fF a side and from the drain to G2 from 11.78 to 3.71 fF (the user guide's coupling table), with no capacitor re-tuned. Both columns come from ``signoff sim signoff/driver.toml pout --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`` on the "c" extraction, before at commit 2e8bdfc and after on that tree with the shield added, which commit 72fd61a holds together with the wider RLA (the table above, from commit 72fd61a, gives the same stress to 0.001). The worst pair is M3's drain-source voltage at the first step past P1dB at every corner, before and after.

=========== ============== ============= ==================== =================== ==================== ===================
corner      stress before  stress after  OP1dB before (dBm)   OP1dB after (dBm)   M3 VDS before (V)    M3 VDS after (V)
=========== ============== ============= ==================== =================== ==================== ===================
tt          1.069          1.068         13.26                13.37               1.764                1.762
ss_cold     1.071          1.071         13.38                13.47               1.767                1.767
ss_hot      0.984          0.965         12.16                12.21               1.623                1.592
ff_cold     1.116          1.104         13.28                13.38               1.841                1.821
ff_hot      1.027          1.025         12.46                12.54               1.695                1.692
=========== ============== ============= ==================== =================== ==================== ===================

The shield bought 0.012 of stress at ff_cold and 0.019 at ss_hot, and under 0.002 at tt, ss_cold and ff_hot. OP1dB rose by 0.05 to 0.10 dB and the small-signal gain by 0.29 to 0.47 dB, while the wiring on G1 fell from 44.32 to 38.23 fF a side. The capacitance that G3 lost to G1 went mostly to VSS, so G3 still holds about as much wiring as before (41.57 against 43.87 fF), and the stress row is still missed at four corners. The re-tune of C2, C3 and the drain load in step 8c starts from these figures.
