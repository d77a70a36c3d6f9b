2.4 GHz stacked driver
======================

The driver is a differential triple-cascode power cell. Each side is one merged stack of three sg13_lv_nmos devices in series, drawn by ``crumb prim stack`` as 28 fingers of 5 um (140 um per device and side, 174 MOS devices in the block with the bias devices). M1 is driven at its gate. M2 and M3 are common-gate devices whose gates sit on small cap_cmim capacitors, so the drain swing divides over the three devices. The stack is fed from VS, which the dropping resistor RDROP makes from VDD, and the drain inductors of the bench run from VS to DP and DN.

This document covers the schematic (xschem/driver.sch) and its operating point and small-signal figures. The large-signal benches, the layout and the figures after extraction are not built yet and are listed in signoff/pending.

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

The gates of M2 and M3 must track their own VGS with body effect, because all devices share the substrate. A divider RLA, RLB and RLC from VS sets X2 and X3 at the wanted source voltages of M2 and M3. The diode-connected devices MD2 and MD3 (2 um each) sit on X2 and X3 and are fed from VS through RF2 and RF3 at about the current density of the stack, so the taps are T2 = X2 + VGS(MD2) and T3 = X3 + VGS(MD3), each with the body effect of the device it copies. T2 and T3 are held by CT2 and CT3 and reach each gate through RG2P, RG2N, RG3P and RG3N. The divider was set at tt for a split of 30, 34 and 36% of the drain voltage.

Devices
-------

The resistances follow the kit's rppd model: 260 ohm per square plus 35 ohm um at each contact. The capacitances follow the cap_cmim model: 1.5 fF/um2 and 40 aF/um of perimeter. The MOS capacitors were measured with ngspice at tt and 0.68 V of gate bias (1.2 pF each).

========================= ================ =================== ================ ==========
device                    kind             size (w x l, um)    value            area (um2)
========================= ================ =================== ================ ==========
xsp, xsn                  merged stack     3 x 28 x 5 x 0.13   140 um/device    
RDROP                     rppd             24 x 2              24.6 ohm         48
RREF                      rppd             1 x 18              4.72 kohm        18
RB1P, RB1N                rppd             1 x 1               328 ohm          1 each
RLA                       rppd             0.5 x 4.2           2.30 kohm        2.1
RLB                       rppd             0.5 x 8.55          4.53 kohm        4.3
RLC                       rppd             0.5 x 10.25         5.41 kohm        5.1
RF2                       rppd             0.5 x 22            11.4 kohm        11
RF3                       rppd             0.5 x 12            6.31 kohm        6
RG2P, RG2N, RG3P, RG3N    rppd             0.5 x 10            5.28 kohm        5 each
ROP, RON                  rppd             0.5 x 2             1.17 kohm        1 each
MR1, MR2                  sg13_lv_nmos     5 x 0.13            replica          
MD2, MD3                  sg13_lv_nmos     2 x 0.13            level shift      
MCAP1, MCAP2              sg13_lv_nmos     10 x 10             1.2 pF each      100 each
CINP, CINN                cap_cmim         25 x 25             942 fF           625 each
CT2, CT3                  cap_cmim         18 x 18             489 fF           324 each
C2P, C2N                  cap_cmim         16.3 x 16.3         401 fF           266 each
C3P, C3N                  cap_cmim         11.5 x 11.5         200 fF           132 each
COP, CON                  cap_cmim         16 x 16             387 fF           256 each
========================= ================ =================== ================ ==========

The areas are drawn device areas (for resistors the body only). The capacitors come to 3,206 um2 of MIM and 200 um2 of MOS gate, which leaves the 20,000 um2 area row within reach and is close to the plan's 8,000 um2 core budget once the stacks and wiring are added. The area row itself is measured on the layout.

RDROP carries the whole stack current. The kit's process specification gives rppd a maximum current density of 1.2 mA per um of width (section 2.8, 11 years at 105 C), so the 24 um width carries 25 mA at 1.04 mA/um. At the highest current found on the schematic (20.3 mA, ff_hot with mismatch) it runs at 0.85 mA/um. rsil was not chosen because the specification limits its current by its contacts instead of giving a density.

ROP and RON load the outputs at low frequency. Without them the output port of the two-port is nearly lossless below 1 GHz (the series output capacitor is open there), and mu sits at 1.0003 near 0.1 GHz. With 1.17 kohm on each output the least mu is 1.08, at a cost of about 0.15 dB of gain.

Bench elements
--------------

The benches (xschem/op_tb.sch and xschem/ac_tb.sch) hold only ideal or stated elements outside the block.

================ ==========================================================================
element          model
================ ==========================================================================
LDP, LDN         8 nH drain inductors from VS, Q = 10 at 2.4 GHz as a series resistor (12.1 ohm)
output balun     ideal centre-tapped transformer, 100 ohm differential to the 50 ohm port, centre tap at ground
input balun      ideal centre-tapped transformer, 1:2 in turns, 50 ohm port to 200 ohm differential
================ ==========================================================================

The baluns are coupled inductors of 10 uH per half with a coupling of 1, so they are ideal down to 0.1 GHz. The centre tap of the output balun returns the common-mode current at 2f0 to ground, which the stress row depends on.

Running the benches
-------------------

``make driver`` draws the stack and netlists the schematic into build/driver/driver.spice. ``make benches`` netlists the bench schematics into benches/op.sp and benches/ac.sp. Each bench schematic holds the kit's model lines and includes the stack netlist, so it also simulates by itself in xschem from the repository root. While you work, ``signoff sim signoff/driver.toml op --schematic`` runs one bench at every corner with 40 mismatch samples (add ``--samples 0`` for the nominal runs only).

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

These are the figures of ``signoff run signoff/driver.toml`` on the schematic at commit 3a4a5aa, nominal corners.

========= ======= ====== ====== ====== ====== ============ ========
corner    Iq (mA) VS (V) VDS1   VDS2   VDS3   split (mV)   DC ratio
========= ======= ====== ====== ====== ====== ============ ========
tt        17.23   2.890  0.829  0.954  1.009  9.0          0.611
ss_cold   15.08   2.911  0.822  0.957  1.046  29.0         0.634
ss_hot    15.36   2.899  0.830  0.955  1.026  13.7         0.622
ff_cold   19.38   2.880  0.829  0.951  0.989  9.8          0.599
ff_hot    19.85   2.867  0.837  0.951  0.965  26.2         0.585
========= ======= ====== ====== ====== ====== ============ ========

The current at ff_hot is 1.15 times that at tt, against the budget of 1.4. Every device's VDS lies within 29 mV of its share at the five corners, against the budget of 50 mV. The worst DC pair is the drain-source voltage of an M3 device, 1.05 V at ss_cold, 0.63 of the 1.65 V rating. The largest gate-to-bulk voltage is on MD3 (2.67 V at ss_cold), which has no rating.

Over the 40 mismatch samples at each corner the current stays between 14.4 and 20.3 mA, so the current rows hold with 4.7 mA to spare at ff_hot. The split error over the mismatch samples is larger than at the nominal corners, because each finger is its own chain and the diodes MD2 and MD3 are small: in a ``signoff sim signoff/driver.toml op --schematic`` run on the tree of this commit it reached 62 mV at ss_cold and 55 mV at ff_hot. The 50 mV budget is held at the nominal corners only.

Two supply crossings were run once with ``signoff sim signoff/driver.toml op --schematic --samples 0 --corner C --at vdd=V``, each with its corner's own resistor and capacitor models. At ss_cold and 3.0 V the current is 13.1 mA and the worst VDS is 52.7 mV off its share, just past the 50 mV budget, so that crossing is listed in signoff/pending. At ff_hot and 3.6 V the current is 22.3 mA and the split error 49.3 mV. The other crossings of the plan are not run yet.

Small signal
------------

========= ========== ========= ======= ================= ========
corner    gain (dB)  S11 (dB)  mu min  at (GHz)          mu' min
========= ========== ========= ======= ================= ========
tt        18.59      -2.14     1.091   0.1               1.022
ss_cold   19.00      -2.35     1.083   0.1               1.028
ss_hot    17.04      -2.55     1.082   0.1               1.028
ff_cold   18.90      -1.63     1.098   3.98              1.017
ff_hot    17.18      -1.90     1.099   0.1               1.016
========= ========== ========= ======= ================= ========

The gain row (at least 10 dB) holds with 6.9 dB to spare at ss_hot, and over the 40 mismatch samples at each corner the least gain is 16.87 dB (ss_hot). The stability row holds at every corner with the least mu 1.082. The stretch row for S11 (at most -10 dB) is missed: the gates are terminated only by the 328 ohm bias resistors, and a match to the 200 ohm differential source would cost gain.

Specification rows
------------------

``signoff run signoff/driver.toml`` runs every row of the locked specification on the schematic. The driver has no layout yet, so every row stays open in signoff/pending even where the schematic meets it.

====================== ============================== ===========================
row                    worst on the schematic         state
====================== ============================== ===========================
gain                   17.04 dB at ss_hot             met on the schematic
gain_mismatch          18.39 dB at tt                 met on the schematic
gain_mismatch_corners  16.87 dB at ss_hot             met on the schematic
iq                     19.85 mA at ff_hot             met on the schematic
iq_mismatch            17.82 mA at tt                 met on the schematic
iq_mismatch_corners    20.34 mA at ff_hot             met on the schematic
stability              1.082 at ss_hot                met on the schematic
s11 (stretch)          -1.63 dB at ff_cold            missed
p1db, stress           not measured                   pout bench not built yet
stress_startup         not measured                   startup bench not built yet
pae, oip3 (stretch)    not measured                   pout and twotone benches not built yet
area                   not measured                   no layout yet
====================== ============================== ===========================
