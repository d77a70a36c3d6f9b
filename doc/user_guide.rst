CRUMB user guide
================

You run every command in this guide from the repository root, after ``make`` has built the virtual environment and you have activated it with ``source .venv/bin/activate``. That puts ``crumb`` on your PATH and lets ``python -m crumb.MODULE`` find the package.

Every option with a unit is read by one parser, so a spelling is taken or refused alike by every command. You write a plain number in the option's unit or a number with an SI suffix, and the unit's letters may follow the suffix.

=========== ========================= ================================= =====================================
quantity    plain number              suffixes                          examples
=========== ========================= ================================= =====================================
length      um                        p, n, u, m (SPICE's milli)        0.13, 130n, 130nm, 5u, 5um
capacitance F                         a, f, p, n, u, m                  400f, 400fF, 1.2p, 4e-13
resistance  ohm                       k, meg                            500, 2k, 2.5k, 0.2meg, 2kohm
=========== ========================= ================================= =====================================

A value that is garbled, not above zero or too large to read is refused in one line that names the option. A resistance written with M is refused too, because SPICE reads M as milli. Write meg for megohm. When an output cannot be written (a read-only folder, say), the command exits 2 with one line that names the -o path.

Stacked NMOS
------------

``crumb prim stack`` draws n sg13_lv_nmos devices in series, repeated over a number of fingers, and writes the layout and its subcircuit from the same parameters.

::

    crumb prim stack --n N --w W --fingers F (--merged | --contacted) [--l L] [--no-tap] [--strap S] [--shield] -o OUT.gds

Every finger is one series chain from S to D. The fingers lie side by side on one diffusion row and are mirrored in turn, so neighbouring fingers share their source or drain column. The source bus (Metal1) runs under the row and the drain bus (Metal1) over it.

The gates are placed so that no gate poly runs under the drain or under another position's bus, because in the driver a gate-to-drain capacitance round the stack couples the output back to the input. Gate positions 1 and 3 are contacted below the row, beyond the source bus, and positions 2 and 4 above it, between the row and the drain bus. Neighbouring positions always go to opposite sides, because a head cannot sit beside its neighbour's poly at Gat.b. On each side the heads of both positions lie on one level and the buses lie beyond it. The outer position's heads reach their bus in Metal2 through Via1, over the inner bus. Each drain column reaches the drain bus through Via1 and a Metal2 strap over the gate buses above the row. The D pin stays on Metal1. Gate head centres are snapped to the grid, so any gate length on the 5 nm grid draws on grid.

A substrate tap strip under the cell ties the bulk, unless ``--no-tap`` leaves it out for a cell that will be placed in a guard ring.

With ``--shield`` no gate bus runs beside another gate bus or beside the drain bus. Below the row of a stack of three or four, the heads of position 3 lie next to the row, and the G1 bus runs one level further out through G1's own heads, two spacings (0.44 um) below them, so no G1 metal lies beside a G3 head. The source bus follows, as wide as a gate bus, and the G3 bus lies beyond it, so G3's Metal2 jumps cross the G1 bus and the source bus. Above the row, a source line as wide as a gate bus lies outside each gate bus, so the last one sits between the gate buses and the drain bus. Every source column reaches the source bus and the lines through its own Metal2 and one Via1 at each, so a shielded cell suits a block that takes the source current from the columns, as the driver does through its risers. The devices and the netlist are the same as without the option. G1's poly runs on past position 3's heads to its own, and no gate poly runs under another position's bus or the drain. Outside CI, a scratch run of ``signoff run --only drc,lvs`` on eleven shielded stacks (n of 2 to 4, both styles, 1 to 8 fingers, widths of 0.15 to 10 um, with and without straps) found every cell clean, and ``crumb check antenna`` found no violation, on the tree of commit 72fd61a.

The table gives the coupling between the ports of the extracted stacks (w 4 um, 8 fingers), summed from the capacitors that ``signoff extract signoff/prims.toml stack3_merged stack3_contacted`` wrote. Before is commit e5a4995, where G1 and G3 were contacted above the drain bus. After is commit aae19a5.

========== ================== ================== ================== ==================
pair       merged, before     merged, after      contacted, before  contacted, after
========== ================== ================== ================== ==================
D to G1    1.74 fF            0.16 fF            2.22 fF            0.07 fF
G1 to G3   1.56 fF            2.44 fF            1.89 fF            2.56 fF
D to G2    0.20 fF            1.80 fF            0.09 fF            2.17 fF
D to G3    0.36 fF            0.26 fF            0.37 fF            0.25 fF
========== ================== ================== ================== ==================

The drain-to-input coupling falls by a factor of 10 or more. G1 to G3 rises, because the two buses below the row now run side by side 0.22 um apart and G3's Metal2 jumps cross the G1 bus. D to G2 rises, because the drain straps cross the G2 bus. In the driver, G2 and G3 sit on gate capacitors, so these couplings load the input and the drain towards nodes that carry only part of the swing.

In a merged stack the internal nodes are bare diffusion at the kit's minimum gate spacing (Gat.b), with no contact or metal. In a contacted stack each internal node holds a contact column at minimum rules, so the gap is the contact size plus twice the contact-to-gate spacing (Cnt.a + 2 Cnt.f), and the column is strapped in Metal1. The strap is local to its finger, so both styles have the same nets and the same transistors. Fingers narrower than Cnt.a + 2 Cnt.c get widened diffusion round each contact, and their contacts move to Cnt.c + Gat.d from the gate, as in the kit's own PCell.

All rules and layers are read from the kit at run time: the design rules from the SG13_dev PCell library's technology file and the layer numbers from the kit's KLayout layer properties.

Options
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - option
     - meaning
     - accepted
   * - ``--n``
     - devices in series
     - 1 to 4
   * - ``--w``
     - width of one finger, a length
     - from the kit's minimum (0.15 um) to its maximum (10 um), on the 5 nm grid; below 0.3 um a multiple of 10 nm
   * - ``--fingers``
     - series chains in parallel
     - 1 to the kit's maximum (100)
   * - ``--l``
     - gate length, a length (default 0.13)
     - from the kit's minimum to its maximum (10 um), on the 5 nm grid
   * - ``--merged``
     - internal nodes as bare diffusion
     - exactly one of the two styles
   * - ``--contacted``
     - internal nodes contacted and strapped
     - exactly one of the two styles
   * - ``--no-tap``
     - leave out the substrate tap strip
     - optional
   * - ``--strap``
     - width of every source and drain column's Metal1, a length; the source columns get Metal2 of the same width over the row, and the drain straps are as wide
     - optional, merged stacks only; at least one Via1 with its end caps (0.29 um), at most the column pitch less M1.e, a multiple of 10 nm
   * - ``--shield``
     - source metal between neighbouring gate buses and between the gate buses and the drain bus
     - optional, 2 to 4 devices
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - a name ending in .gds; missing folders are created

A refused command prints one line that names the parameter and exits with status 2. The kit's PCell draws fingers below 0.3 um that are not a multiple of 10 nm without contacts, so those widths are refused. After drawing, the cell is inspected, and a cell with a source or drain region that holds no contact is refused too. Outputs are written under a temporary name and renamed, so a refused command leaves no file and an existing file of the same name is untouched.

Ports
~~~~~

======== ============================================================
port     net
======== ============================================================
D        drain of the top device of every finger (Metal1 bus above the row)
G1 to Gn gate of position 1 (bottom) to n (top), one Metal1 bus each, G1 and G3 below the row, G2 and G4 above it
S        source of the bottom device of every finger (Metal1 bus below the row, between the gate buses with ``--shield``)
B        substrate, through the tap strip (or the guard ring)
======== ============================================================

Every port is a Metal1 pin shape with a text label in the top cell. Each internal island also carries its net name as a text on the Activ drawing layer, so extraction keeps the names n1_0, n2_0 and so on, and benches can probe them.

Netlist
~~~~~~~

The subcircuit holds one instance per device and finger, named XMj_k for position j of finger k, with w equal to the finger width and ng = 1. Instances are repeated and carry no multiplier. The internal nets of finger k are n1_k to n(n-1)_k.

::

    .subckt stack3_merged D G1 G2 G3 S B
    XM1_0 n1_0 G1 S B sg13_lv_nmos w=4u l=0.13u ng=1
    XM2_0 n2_0 G2 n1_0 B sg13_lv_nmos w=4u l=0.13u ng=1
    XM3_0 D G3 n2_0 B sg13_lv_nmos w=4u l=0.13u ng=1
    ...

Signed-off cells
~~~~~~~~~~~~~~~~

signoff/prims.toml lists the stack cells below, built by ``make`` from the table in the Makefile. Each one is clean in the kit's DRC deck, matches its netlist in LVS and extracts. The areas are the figures of ``signoff run signoff/prims.toml`` at commit aae19a5.

================== === ======== ======= ========= =========
cell               n   w (um)   fingers style     area (um2)
================== === ======== ======= ========= =========
stack1_merged      1   4        8       merged    31.07
stack1_contacted   1   4        8       contacted 31.07
casc2_merged       2   4        8       merged    52.16
casc2_contacted    2   4        8       contacted 61.99
stack3_merged      3   4        8       merged    80.21
stack3_contacted   3   4        8       contacted 104.13
stack4_merged      4   4        8       merged    113.53
stack4_contacted   4   4        8       contacted 154.92
stack3_merged_f1   3   4        1       merged    15.47
stack3_merged_f2   3   4        2       merged    24.72
================== === ======== ======= ========= =========

Outside CI, ``make sizes`` draws every n from 1 to 4 in both styles at 1, 2 and 8 fingers and finger widths of 0.15, 0.16, 0.3, 0.5 and 4 um, plus three width and gate length pairs with lengths that are odd multiples of 5 nm (0.15 um with 0.135 um, 4 um with 0.145 um, 0.5 um with 0.295 um), 192 cells in all, and runs ``signoff run --only drc,lvs`` on them. It prints each cell as it is drawn. At commit aae19a5 all 192 were clean in DRC and LVS.

With one device there is no internal node, so stack1_merged and stack1_contacted are the same layout.

Guard ring
----------

``crumb prim ring`` draws a closed guard ring round an existing layout and writes the ringed cell with its netlist.

::

    crumb prim ring --around F.gds --kind ptap|ntap [--width W] [--net NAME] [-o OUT.gds]

The top cell of OUT.gds holds F flattened, so F's port labels stay in the top cell, and a ring of tap diffusion with a contact row and a closed Metal1 loop over it. A ptap ring is P+ diffusion under pSD and ties the substrate. An ntap ring is diffusion inside an NWell ring. Each side of the ring sits at the kit's minimum spacing from F, set by whichever rule binds on that side (Activ space, pSD to N+ diffusion or to an NFET gate, GatPoly to Activ, Metal1 space with the wide-metal rule where it applies, EXTBlock to pSD round an rppd for ptap, and the NWell rules for ntap). The command prints the binding rule of each side.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - option
     - meaning
     - accepted
   * - ``--around``
     - layout to ring; F.spice beside it is read too
     - a readable GDS with shapes on Activ, GatPoly, Cont, Metal1, pSD or NWell, and F.spice beside it
   * - ``--kind``
     - ptap or ntap
     - one of the two
   * - ``--width``
     - tap diffusion width, a length
     - from Cnt.a + 2 Cnt.c (the default) to the kit's tap maximum, on the 5 nm grid
   * - ``--net``
     - name of the ring's net and label
     - default B for ptap, NW for ntap
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - a name ending in .gds; default F_ring.gds beside F, missing folders are created

OUT.spice is F's subcircuit renamed to OUT. A ptap ring ties the substrate, which is the NMOS bulk, so the ring net takes the place of F's bulk port (B for a stack) in the port list and on every device line, and F's own bulk labels in the layout are renamed with it. With ``--net VSS`` round a stack, the ringed cell therefore has the ports D, G1 to Gn, S and VSS. An ntap ring adds its net as a new port. The command refuses to rename where it cannot be done safely: bulks on more than one net, a bulk net that is not a port, a ``--net`` that is already another port of F, or an element other than a MOS or subcircuit instance on the bulk net. It also refuses an F with no F.spice beside it, and an F with nothing on Activ, GatPoly, Cont, Metal1, pSD or NWell, such as a cap_cmim column, because those are the layers the ring keeps its spacing from. It takes a stack, ladder, pair or mirror drawn with ``--no-tap``, or your own cell of the kit's devices and Metal1. Refusals print one line naming the parameter and exit with status 2, as for the stack.

Ring continuity check
~~~~~~~~~~~~~~~~~~~~~

Extraction cannot tell a closed ring from a broken one, because a broken ring still ties the substrate. ``crumb check ring FILE.gds`` judges every ring of the layout.

- Each gate needs a closed loop of the tap kind that ties its bulk: ptap round NMOS gates (outside NWell) and ntap round PMOS gates (in NWell). An ntap ring alone round an NMOS stack fails.
- Every tap kind present is judged, and every gate that it spans must lie in one of its closed loops, so a cut inner ring of a double ring fails even when the outer ring is closed.
- Each loop is judged on its own: its diffusion must be closed, the Metal1 lying on it must be closed too, contacts must tie the two, and no part of its diffusion may lie more than LU.d from a contact.
- Several loops are accepted, one per group of gates, so two stacks side by side, each in its own ring, pass.

It prints one line for each loop and test. A failure starts with ``ring open:``. The command exits 0 when every ring is closed, 1 when one is open, and 2 when it cannot run (a missing or unreadable file, no gate, no tap diffusion).

``make check-rings`` runs the check on every ringed cell. The fault ring_segment (tests/faults/ring_segment.patch) leaves out one side of the ring, and ``signoff run signoff/prims.toml`` holds that the check then prints ``ring open``.

Ringed cells
~~~~~~~~~~~~

These cells of signoff/prims.toml are drawn with ``--no-tap`` and a ptap ring of the default width. Each one is clean in DRC, LVS and extraction and passes the ring check. The areas are the figures of ``signoff run signoff/prims.toml`` at commit aae19a5.

.. list-table::
   :header-rows: 1

   * - cell
     - n
     - style
     - area (um2)
   * - stack1_merged_ring
     - 1
     - merged
     - 37.46
   * - casc2_merged_ring
     - 2
     - merged
     - 60.07
   * - casc2_contacted_ring
     - 2
     - contacted
     - 70.50
   * - stack3_merged_ring
     - 3
     - merged
     - 89.87
   * - stack3_contacted_ring
     - 3
     - contacted
     - 115.09
   * - stack4_merged_ring
     - 4
     - merged
     - 124.94
   * - stack4_contacted_ring
     - 4
     - contacted
     - 168.33

All have w = 4 um and 8 fingers. Round stack3_merged the ring clears the row by Act.b (0.21 um) at the sides and by M1.e (0.22 um, the wide-metal space of the buses) above and below.

Capacitor column
----------------

``crumb prim capcol`` draws a capacitor of a given value as a column of equal cap_cmim units and writes the layout and its subcircuit from the same parameters.

::

    crumb prim capcol --c C [--unit U] [-o OUT.gds]

Each unit is a square of MIM over Metal5 with an array of Vmim vias up to TopMetal1, as the kit's cmim PCell draws it. The units are placed one above the other at the MIM spacing (MIM.b, 0.6 um). One Metal5 rectangle under the whole column is the bottom plate of every unit, and one TopMetal1 strip over the via arrays ties the top plates. The kit's model puts the top plate first, so the first port of every instance is PLUS.

Without ``-o`` the command writes build/capcol/capcol_C.gds and .spice, with C in fF and a decimal point written as p (``--c 400f`` gives capcol_400f.gds, ``--c 113.5f`` gives capcol_113p5f.gds, and a ``--unit`` adds _uU). It prints the path in every case, so ``crumb prim capcol --c 400f`` works as typed in an empty folder.

Options
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - option
     - meaning
     - accepted
   * - ``--c``
     - capacitance at tt, with an SI suffix (400f, 1.2p) or in farads (4e-13)
     - from 2.15 fF (one unit of the least square) to the kit's cmim_maxC (8 pF)
   * - ``--unit``
     - capacitance of one unit (default the value of a 10 um square, 151.6 fF)
     - from 2.15 fF to 8 pF
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - a name ending in .gds; missing folders are created

A value that cannot be read, is zero or negative, or lies outside these limits is refused with one line that names the option, and the command exits with status 2 and writes nothing. Note that a negative value must be written as ``--c=-400f``, because the parser takes ``-400f`` for an option.

Ports
~~~~~

======== ==================================================================
port     net
======== ==================================================================
PLUS     top plates, the TopMetal1 strip (pin and label on TopMetal1)
MINUS    bottom plates, the Metal5 plate (pin and label on its margin below the first unit)
======== ==================================================================

Unit size
~~~~~~~~~

The value of one unit of w by l um is taken from the kit's model at tt:

    C = 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l)

The area term is cap_carea = 1.5E-15 of section cap_typ in libs.tech/ngspice/models/cornerCAP.lib (0.9 and 1.1 times that in cap_bcs and cap_wcs). The perimeter term is CJSW = 40E-18 of model cmim_core in capacitors_mod.lib, and it does not change with the corner. The cap_cmim subcircuit there passes w and l in um, so both terms are per um2 and per um. The temperature coefficients act only away from 27 C.

The unit count is C / U rounded to the nearest whole number, at least 1. Where that would leave each unit below the least square, the count is rounded down instead. The side of the square for C divided by the count is solved from the model and rounded to the 5 nm grid, so that the column's model value lies within 1% of C, or the command is refused. In tests/test_capcol.py a sweep over the whole range in steps of 1.3%, with four unit choices at each step, stays within 0.41%.

These rules of the kit's technology file (sg13g2_tech.json, Mim_*, TV1_* and TM1_*) bind the drawing:

========================== ==================================================================
rule                       effect
========================== ==================================================================
MIM.a, 1.14 um             least side, but 1.14 um squared is below MIM.f
MIM.f, 1.3 um2             binds the least square at 1.145 um (2.15 fF)
MIM.g, 5625 um2            never binds, because cmim_maxC allows only a 73 um square
cmim_maxC, 8 pF            largest column and largest unit
MIM.b, 0.6 um              space between units
MIM.c, 0.6 um              Metal5 beyond every MIM edge
MIM.d, 0.36 um             least MIM beyond every via; the arrays are centred as in the PCell
TV1.a, 0.42 um             via size, at the PCell's spacing of 0.84 um
TV1.d, 0.42 um             TopMetal1 beyond the via array
TM1.a, 1.64 um             least top plate width; binds on units under 2.4 um (one via), and under 1.64 um the top plate overhangs the MIM
========================== ==================================================================

Extraction adds the coupling of the TopMetal1 strip to the bare Metal5 between and round the units, 0.4% on the signed-off columns. It is a larger share on small units, where the gaps are wide beside a unit and the top plate can overhang the MIM. In a scratch run of ``signoff run --only drc,lvs,pex`` on such cells, ten units of 1.58 um (``--c 40f --unit 4f``) extracted 1.29 fF of plate coupling (3.2%) and one least square 0.14 fF (6.5%). The value that the command reaches within 1% is the model value of the MIM alone.

Bench
~~~~~

benches/capcol.sp measures each extracted column of signoff/prims.toml between its plates. It drives PLUS with a 1 V AC source at 2.4 GHz and holds MINUS at AC ground through a second source, and takes C = Im(I) / omega from the current in that source. The capacitance of either plate to the substrate therefore does not enter. The deck prints c_400f_ff, c_113f_ff and c_942f_ff. It includes the generator's netlists from build/gds and the kit's typical MIM model, so it also runs by itself in ngspice after ``make layouts``, with the kit's .spiceinit beside it, and then gives the model value of each column.

The bench runs at tt only, as the stretch rows capcol_400f, capcol_113f and capcol_942f, because every column is sized at tt and cap_wcs and cap_bcs scale the area term by 1.1 and 0.9. The goals capcol_400f_ratio, capcol_113f_ratio and capcol_942f_ratio hold each figure over its request between 0.98 and 1.02.

Signed-off columns
~~~~~~~~~~~~~~~~~~

signoff/prims.toml lists three columns, built by ``make`` from the CAPCOLS table in the Makefile with the default unit. capcol_113f and capcol_942f stand for the driver's C3 (an 8.64 um square, 113.35 fF) and CINP (a 25 um square, 941.5 fF). Each one is clean in DRC, matches its netlist in LVS and extracts. The figures below are those of ``signoff run signoff/prims.toml`` at commit 488485d, which gave SIGNOFF PASS.

============= ======= ===== ========= ========= ========== ======= ==========
cell          --c     units side (um) model     extracted  ratio   area (um2)
============= ======= ===== ========= ========= ========== ======= ==========
capcol_400f   400f    3     9.375     400.0 fF  401.78 fF  1.0044  322.8
capcol_113f   113f    1     8.625     112.97 fF 113.40 fF  1.0035  96.53
capcol_942f   942f    6     10.175    941.5 fF  945.73 fF  1.0040  742.22
============= ======= ===== ========= ========= ========== ======= ==========

Hand check
~~~~~~~~~~

tests/test_capcol.py reads every MIM rectangle back from the drawn GDS, sums the area and perimeter terms of the model over them, and holds the sum against the bench's figure on the columns that ``signoff extract`` wrote. The simulated value may lie at most 0.3% below the hand figure and 0.8% above it, to leave room for the plate coupling. On the same tree the test printed these figures.

============= =========== =========== ===================
cell          hand        simulated   simulated over hand
============= =========== =========== ===================
capcol_400f   400.01 fF   401.78 fF   +0.44%
capcol_113f   112.97 fF   113.40 fF   +0.38%
capcol_942f   941.54 fF   945.73 fF   +0.45%
============= =========== =========== ===================

Without the perimeter term the hand figures fall 1.0% to 1.2%, and the simulated values then lie 1.5% to 1.6% above them, so the test fails. It also fails with the area term doubled, with the simulated values halved, and with the bottom plates of capcol_400f cut from MINUS.

Internal-node capacitance
-------------------------

The reason to merge the internal diffusion is a smaller capacitance to the substrate at the internal nodes. The specification holds the merged three-device stack's worst internal node at no more than 0.6 of the same node of the contacted stack (row cint_ratio). The cint bench measures it on the extracted stack3_merged and stack3_contacted at every corner.

The bench (xschem/cint_tb.sch, netlisted to benches/cint.sp) drives every net of each stack with the same 1 V AC source at 2.4 GHz, with the substrate B at ground. Capacitance between two driven nets then carries no current, and the current into an internal position is set only by its junction and wiring capacitance to the substrate. Each internal position is driven on all eight fingers together, so a figure is the sum over fingers. The DC voltages put 1.1 V across each device (position j at j/3 of vdd).

The gates are held at their source voltages for the row, so that no channel forms. With a channel, the channel's bulk charge adds to the node a capacitance that is neither junction nor wiring and that is part of the device model. The bench also repeats the run with each gate 0.6 V above its source and prints that ratio as ratio_on, which gates nothing.

The schematic holds the kit's model lines and includes the two stack netlists from build/gds, so it simulates by itself in xschem after ``make layouts``. Under ``signoff`` the deck's own model and cell lines are replaced by signoff's.

A probe on a net that does not exist reads 0 A in ngspice without an error, so an island that lost its name would drop out of a sum silently. The deck therefore prints every finger of every position as well as the sums (merged_n1_f7_ff, for example), and the post script fails unless every finger of both stacks, both positions and both bias settings is printed, reads above 0.01 fF, and adds up to its sum. It also fails when the supply it printed (vdd_v) differs from the corner's.

The post script benches/cint_post.py picks the position with the largest merged-to-contacted ratio and prints these figures:

==================== =====================================================
figure               meaning
==================== =====================================================
cint.merged_nJ_ff    merged stack, position J, summed over fingers, fF
cint.contacted_nJ_ff contacted stack, position J, fF
cint.merged_nJ_fK_ff finger K of position J, fF (and contacted, and _on)
cint.vdd_v           supply of the run, V
cint.ratio           worst position's merged over contacted, channels off
cint.merged_ff       merged figure at that position
cint.contacted_ff    contacted figure at that position
cint.worst_position  the position that sets the ratio
cint.ratio_on        the same ratio with every gate 0.6 V above its source
==================== =====================================================

``signoff run signoff/prims.toml`` at commit aae19a5 gave these ratios. The row is met at every corner.

========= ======== ========= ==========
corner    ratio    position  ratio_on
========= ======== ========= ==========
tt        0.549    1         0.570
ss_cold   0.553    1         0.566
ss_hot    0.545    2         0.563
ff_cold   0.553    1         0.579
ff_hot    0.545    2         0.574
========= ======== ========= ==========

At tt, position 1 of the merged stack has 5.79 fF against 10.55 fF on the contacted stack.

Hand check
~~~~~~~~~~

::

    signoff extract signoff/prims.toml stack3_merged stack3_contacted
    python -m crumb.cint build/gds/stack3_merged.gds build/gds/stack3_contacted.gds \
        build/extracted/stack3_merged.spice build/extracted/stack3_contacted.spice

``python -m crumb.cint`` computes the same figures from the drawn layouts and the kit's junction parameters, so it shares no input with the bench. The two netlists are the extracted ones that ``signoff extract`` writes to build/extracted/. A schematic netlist, such as build/gds/stack3_merged.spice, has no junction areas or perimeters, and the command refuses it with a line that names build/extracted/ and exits with status 1. Each island of a position is the finger width times Gat.b (merged) or Cnt.a + 2 Cnt.f (contacted), with two gate edges and two STI edges, and the island count of each position is taken from the GDS. Each junction component of the PSP model is evaluated at the node's reverse bias, C = CJOR (1 + V/VBIR)^-P, with CJORBOT, CJORSTI, CJORGAT and their VBIR and P read from the kit's model card at the process corner. Metal1 over the field adds wiring capacitance with the kit's Metal1-to-substrate area and perimeter coefficients from its Magic extraction file. The straps of the contacted stack lie wholly over their own diffusion, so that term is zero for these cells. The temperature shift of the built-in voltage between the model's reference (21 C) and 27 C is left out.

The extracted netlists are only held to the drawing: the extracted ad + as and STI edge of each position must lie within 2% of the drawn figures, or the hand check fails. A copy of the extracted netlists with as and ad doubled therefore fails, where before it moved the ratio from 0.549 to 0.515 and still passed. tests/test_cint.py holds the hand figures of position 1 at tt within 10% of the bench. In that test at commit aae19a5 the hand calculation gave 5.765 fF merged and 10.49 fF contacted against 5.795 and 10.55 fF from the bench, a ratio of 0.550 against 0.549.

Planted faults
~~~~~~~~~~~~~~

Two patches under tests/faults change the merged stack and must fail the row. ``signoff run signoff/prims.toml`` applies each to a copy of the project, rebuilds the layouts and simulates the row.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - result at commit aae19a5
   * - merged_contact
     - every copy of position 1 contacted, gap widened and strapped
     - ratio 1.00 at every corner, caught
   * - merged_contact_island
     - one contact on one island of one finger, gap widened
     - ratio 0.602 to 0.609, caught

The one-island fault is caught by less than 0.01 at its weakest corner.

rppd ladder
-----------

``crumb prim ladder`` draws a string of identical rppd units (the kit's unsalicided p+ poly resistor) in series, with a tap at each end and between segments, and writes the layout and its subcircuit from the same parameters.

::

    crumb prim ladder --taps N --r R [--unit-r RU] [--names A,B,...] [--no-tap] [-o OUT.gds]
    crumb prim ladder --segments S1,S2,... --unit-r RU [--taps N] [--names A,B,...] [--no-tap] [-o OUT.gds]

The units stand side by side, each a straight body with a contact head at either end, as the kit's rppd PCell draws it with no bend. Neighbouring units are joined head to head in Metal1, at the top and the bottom in turn, so the current snakes along the row. One SalBlock, EXTBlock and pSD cover all the bodies. The units are 0.18 um apart (Gat.b, which is also the kit's least poly space of a bent rppd), which also clears the contact bars and the head pads. A substrate tap strip under the row ties the bodies to B, unless ``--no-tap`` leaves it out for a ring. Every unit is its own rppd device, so the tap ratios follow the unit counts and, to first order, do not move with the sheet resistance, the head resistance or the temperature.

Options
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - option
     - meaning
     - accepted
   * - ``--taps``
     - ports along the string, both ends counted, so N taps make N - 1 segments
     - 2 or more, and at most one more than the number of units allowed
   * - ``--r``
     - resistance of each segment when all are equal, ohm
     - a whole multiple of the unit
   * - ``--unit-r``
     - resistance of one unit, ohm (default ``--r``, one unit per segment)
     - 394 ohm to 508 kohm, the rppd of 0.5 um width between the kit's length limits
   * - ``--segments``
     - unequal segments as whole numbers of units, from the first tap
     - counts of 1 or more, with ``--unit-r`` and without ``--r``
   * - ``--names``
     - tap names from the first tap (default T0 to Tn)
     - one plain SPICE name per tap, all different, none equal to B or of the internal form nJ_K
   * - ``--no-tap``
     - leave out the substrate tap strip
     - optional
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - a name ending in .gds; default under build/ladder/, missing folders are created

A ladder holds at most 101 units, the stripes of the kit's largest bent rppd (rppd_maxB 100). Values take the suffixes k and meg (2k, 2.5k, 0.2meg). M is refused, because SPICE reads it as milli. A value that is garbled, zero, negative or outside the range is refused with one line that names the option, and exit status 2. Nothing is written then.

With ``--segments`` there is no single segment resistance, so ``--r`` is refused there and the unit is given with ``--unit-r``. ``--taps`` may be left out with ``--segments``. When it is given, it must equal the number of segments plus one.

Without ``-o``, the output goes to build/ladder/ under a name made from the parameters, and the command prints its path.

======================================== ================================
command                                  default output
======================================== ================================
``--taps 4 --r 2k``                      build/ladder/ladder_4x2k.gds
``--taps 4 --r 2.5k``                    build/ladder/ladder_4x2p5k.gds
``--taps 4 --r 2k --unit-r 1k``          build/ladder/ladder_4x2k_u1k.gds
``--segments 4,7,8 --unit-r 637``        build/ladder/ladder_s4_7_8x637.gds
======================================== ================================

Ports
~~~~~

======== ============================================================
port     net
======== ============================================================
T0       first end of the string (bottom head of the leftmost unit)
T1 to Tn joint after each segment, and the far end of the string
B        substrate under every unit, through the tap strip (or the guard ring)
======== ============================================================

Every port is a Metal1 pin shape with a text label in the top cell. A tap between segments is labelled on the Metal1 joint between the two units, so it lies at the top or the bottom of the row depending on how many units come before it. With ``--no-tap``, ``crumb prim ring --around F.gds --kind ptap --net VSS`` puts the ladder in a ring and renames B to VSS on every unit, as it does for the bulk of a stack. The ring also clears the ladder's EXTBlock by EXTB.c (0.31 um).

Unit size
~~~~~~~~~

The unit width is the kit's minimum, 0.5 um (Rppd.a and rppd_minW). It is the width of the driver's divider resistors, and it gives the least area for a given resistance. The length then follows from the unit resistance and the kit's ngspice model, and is rounded to the 5 nm grid:

    R = Rsh l / (w + dw) + 2 Rhead / w

============= ========================= ===========================================================
figure        value                     source
============= ========================= ===========================================================
Rsh           260 ohm/sq (typical)      rsh_rppd in cornerRES.lib, res_typ (234 at res_bcs, 286 at res_wcs)
dw            0.012 um                  weff = w + 0.006e-6 of the rppd subcircuit in resistors_mod.lib, and xw = 0.006 of its res_rppd model card
Rhead         35 ohm um                 rzspec = 35e-6 of the rppd subcircuit, so 70 ohm per head at 0.5 um
============= ========================= ===========================================================

The model card adds its xw to the subcircuit's weff, which already holds 0.006 um, so the width that ngspice divides by is w + 0.012 um. A single rppd of 0.5 um by 3.62 um simulated to 1978.3 ohm in ngspice at 27 C with res_typ, the figure this formula gives. The kit's PCell figure (CbResCalc, with rppdG2_rspec 260, rppdG2_lwd 0.006u and rppd_rzspec 35e-6 from sg13g2_tech.json) uses w + 0.006 um and reads 1.1% higher at 0.5 um. The generator sizes the unit with the simulated figure, and reads all three figures from the kit's model files at run time.

========== ============ =============================
--unit-r   l (um)       unit at typical (ohm)
========== ============ =============================
394        0.5          393.9, the least unit
637        0.98         637.7
2k         3.665        2001.1
508k       1000         507952, the greatest unit
========== ============ =============================

Netlist
~~~~~~~

The subcircuit holds one rppd per unit, named XRj_k for unit k of segment j, with m=1 and b=0 as the kit's own netlists write them. The nets inside segment j are nj_1 and onwards.

::

    .subckt ladder_4x2k T0 T1 T2 T3 B
    XR0_0 T0 T1 B rppd w=0.5u l=3.665u m=1 b=0
    XR1_0 T1 T2 B rppd w=0.5u l=3.665u m=1 b=0
    XR2_0 T2 T3 B rppd w=0.5u l=3.665u m=1 b=0
    .ends

The driver's divider
~~~~~~~~~~~~~~~~~~~~

The divider under the driver's supply is RLA, RLB and RLC (xschem/driver.sch), 0.5 um wide and 4.64, 8.38 and 9.98 um long. ``--segments 4,7,8 --unit-r 637`` comes within 2.2% of each. Every split of fewer units misses one of them by more (2, 4 and 5 units miss RLA by 9%). The lowest tap is T1 (X2 in the driver) and the next is T2 (X3).

============ ================== ================== ===========
resistor     driver (kohm)      ladder (kohm)      error
============ ================== ================== ===========
RLA          2.496              2.551 (4 units)    +2.2%
RLB          4.395              4.464 (7 units)    +1.5%
RLC          5.208              5.101 (8 units)    -2.0%
ratio at X2  0.2063             0.2105             +2.0%
ratio at X3  0.5696             0.5789             +1.6%
============ ================== ================== ===========

The driver's figures are the model's at typical. The ladder's own ratios (4/19 and 11/19) are what its goals hold.

Tap ratio bench and goals
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's LVS merges series resistors before it compares them, so it cannot tell which unit of a segment a tap follows. The ladder bench checks the ratios on the extracted cells. benches/ladder.sp grounds the first tap of each ladder, puts the last at the corner's supply, leaves the inner taps open and prints each inner tap's voltage over the span as ``NAME_ratio_K`` and the span's resistance as ``NAME_r_kohm``. The post script benches/ladder_post.py reads each cell's design ratios from its netlist in build/gds (units below the tap over all units), and prints each tap's error and the largest one as ``NAME_ratio_error_pct``. It fails when a tap's ratio is missing or printed twice, when the netlist's units differ in size or do not form one string through every tap in order, or when a number is garbled.

signoff runs a bench only for a specification row, so each ladder has a stretch row on its largest error (ladder_4x2k_ratio and ladder_divider_ratio in signoff/prims.toml), and a goal on that row holds it at 1% or less.

Drawn ratio check
~~~~~~~~~~~~~~~~~

``crumb check ladder FILE.gds`` follows the drawn string through its head poly, contacts and Metal1, sizes each body from the drawing and the model, and holds each tap's ratio and the end-to-end resistance within 1% of the netlist beside the layout. A unit whose two heads lie on one net is counted as shorted. A failure starts with ``ladder ratio off:`` or ``ladder resistance off:``. The command exits 0 when all agree, 1 when one is off, and 2 when it cannot run. ``make check-ladders`` runs it on every ladder cell.

Hand check
~~~~~~~~~~

::

    signoff extract signoff/prims.toml ladder_4x2k ladder_divider
    python -m crumb.ratios build/gds/ladder_4x2k.gds build/gds/ladder_divider.gds

``python -m crumb.ratios`` computes the end-to-end resistance and the inner tap ratios from the drawn bodies and the model figures above. It reads only the port order from the netlist beside the layout. tests/test_ladder.py runs the bench on the extracted netlists at tt and holds each ratio within 0.5% and each resistance within 1% of the hand figures. Doubling every length in the extracted netlist, or swapping two taps in its port list, fails that comparison. In that test the figures were:

====================== =========== ===========
figure                 hand        bench
====================== =========== ===========
ladder_4x2k_r_kohm     6.0034      6.00392
ladder_4x2k_ratio_1    0.333333    0.333332
ladder_4x2k_ratio_2    0.666667    0.666666
ladder_divider_r_kohm  12.1155     12.1157
ladder_divider_ratio_1 0.210526    0.210526
ladder_divider_ratio_2 0.578947    0.578946
====================== =========== ===========

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - result
   * - ladder_short
     - Metal1 from head to head over every unit of the second segment
     - LVS fails, T1 and T2 shorted
   * - ladder_short_unit
     - Metal1 over the first unit of the second segment, where it holds more than one unit
     - ``make check-ladders`` prints ``ladder ratio off`` (tap 1 +5.6%, tap 2 -4.0% on ladder_divider)

signoff takes no fault on a goal, so ladder_short_unit is held by the drawn ratio check. In a ``signoff run`` of a patched copy outside the fault check, the goal on spec.ladder_divider_ratio also failed at 5.56%, and LVS failed too, because it compares the merged length of the segment (6.86 um in the netlist, 5.88 um drawn).

Signed-off cells
~~~~~~~~~~~~~~~~

signoff/prims.toml lists the ladder cells below, built by ``make`` from the rules in the Makefile. Each one is clean in DRC, matches its netlist in LVS and extracts. The figures are those of ``signoff run signoff/prims.toml`` at commit 488485d, which gave SIGNOFF PASS.

================== ========================================== ============ ============== ================
cell               command                                    area (um2)   wiring (fF)    largest error
================== ========================================== ============ ============== ================
ladder_4x2k        ``--taps 4 --r 2k``                        12.55        2.35           0.0004%
ladder_divider     ``--segments 4,7,8 --unit-r 637``          37.71        8.06           0.0002%
ladder_4x2k_ring   ``--taps 4 --r 2k --no-tap``, ptap ring    22.41        2.60           not benched
================== ========================================== ============ ============== ================

The largest error is the same at all five corners.

Interdigitated pair
-------------------

``crumb prim pair`` draws two matched devices, A and B, both sg13_lv_nmos or both sg13_lv_pmos, interleaved on a shared diffusion row, and writes the layout and its subcircuit from the same parameters.

::

    crumb prim pair --type nmos|pmos --w W --fingers F [--l L] [--common-centroid] [--no-tap] [-o OUT.gds]

The fingers are placed in slots of two round a shared drain column, with a source column between neighbouring slots, so every finger has S on one side and its own drain on the other. On one row the slots follow the pattern ABBA, repeated, so that A and B share their centroid along the row. With ``--common-centroid`` the cell has two rows. The upper row holds half of each side in ABBA order and the lower row the same order with A and B exchanged (ABBA above BAAB), so the centroids also coincide across the rows. Every row ends in a dummy finger at each end, so that the outermost active fingers see the same neighbours as the inner ones.

The gates of A are contacted above the row and those of B below it. The two fingers of a slot are joined by one poly bar whose contact sits over the drain column, and the bar's Metal1 pad lies on the gate bus, GA above the row and GB below it. The drains of A go up in Metal2, over GA, to the DA bus, and those of B down to the DB bus. Every source column goes up through Via1 and Via2 to a Metal3 bus over the row, so S crosses no other net's metal. The wiring of B is therefore the mirror image of the wiring of A, and both gate buses and both drain buses have the same length. In the two-row cell, the buses of the two rows are joined in Metal4 (GA and DA at the left end, GB and DB at the right end), and the two source buses by a Metal3 line over the middle source column.

The cell sits in a closed ring of the bulk's tap, drawn by the guard ring code at the kit's spacing: a ptap ring on B round an NMOS pair, and an ntap ring on NW round a PMOS pair. A PMOS pair sits in one NWell that covers the ring and encloses the PMOS diffusion by at least NW.c (0.31 um). All rules and layers are read from the kit at run time, as for the stack.

Dummies
~~~~~~~

The gate and the outer diffusion of each dummy are tied in Metal1 to the ring, so to B in an NMOS cell and to NW in a PMOS cell. Its inner diffusion is the row's last source column. An NMOS dummy's gate therefore sits at the lowest potential of the cell and a PMOS dummy's at the highest, and the dummy stays off whatever the pair's common source does. Because the source and drain of a dummy lie on different nets (S and the bulk), LVS compares the dummies with the netlist instead of dropping them as shorted devices.

``--no-tap`` leaves the ring out of an NMOS cell that will be placed in a guard ring (``crumb prim ring --around F.gds --kind ptap``). Such a cell has no bulk contact of its own, so its dummies are tied to S at the gate and at both diffusions, and netgen then drops them as shorted devices. ``--no-tap`` is refused for PMOS, because the NWell of an ntap ring drawn round the cell would not tie the cell's own well.

Options
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - option
     - meaning
     - accepted
   * - ``--type``
     - device type
     - nmos (sg13_lv_nmos) or pmos (sg13_lv_pmos)
   * - ``--w``
     - width of one finger, um, or with a suffix (500n, 2u)
     - from the kit's minimum (0.15 um) to its maximum (10 um), on the 5 nm grid; below 0.3 um a multiple of 10 nm
   * - ``--fingers``
     - fingers of each side
     - a multiple of 4, up to the kit's maximum (100)
   * - ``--l``
     - gate length, um, or with a suffix (default 0.13)
     - from the kit's minimum (0.13 um) to its maximum (10 um), on the 5 nm grid
   * - ``--common-centroid``
     - two rows, ABBA above BAAB
     - optional
   * - ``--no-tap``
     - leave out the ptap ring, dummies tied to S
     - optional, NMOS only
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - a name ending in .gds; default under build/pair/, missing folders are created

The limits are the kit's nmos or pmos figures (minW, maxW, minL, maxL and maxNG) in its technology file. The finger count must be a multiple of 4, because each side fills an even number of two-finger slots, which ABBA needs on one row and which leaves a source column in the middle of each row of the two-row cell. A refused command prints one line that names the option and exits with status 2, and nothing is written. A value that is garbled, zero, negative, missing or past a limit is refused. A negative value must be written as ``--w=-2``, because the parser takes ``-2`` for an option. Outputs are written under a temporary name and renamed.

Without ``-o`` the command writes build/pair/pair_TYPE_wW_fF.gds and .spice, with ``_lL`` for a gate length other than 0.13 um, ``_cc`` for two rows and ``_notap`` without the ring, a decimal point written as p. ``crumb prim pair --type nmos --w 2 --fingers 8`` writes build/pair/pair_nmos_w2_f8.gds and prints the path.

Ports
~~~~~

======== ============================================================
port     net
======== ============================================================
DA, DB   drains of A and B (Metal1 buses above and below the row)
GA, GB   gates of A and B (Metal1 buses through the gate heads)
S        common source (Metal3 bus over the row)
B        substrate of an NMOS pair, through the ptap ring
NW       NWell of a PMOS pair, through the ntap ring
======== ============================================================

Every port is a pin shape with a text label in the top cell. In the two-row cell the upper row's buses carry the labels.

Netlist
~~~~~~~

The subcircuit holds one instance per finger, row by row from the left, named XA_k, XB_k and XDUMMY_k, with w equal to the finger width and ng = 1, and no multiplier. The dummies are written with their terminals as drawn.

::

    .subckt pair_nmos DA DB GA GB S B
    XDUMMY_0 S B B B sg13_lv_nmos w=2u l=0.13u ng=1
    XA_0 DA GA S B sg13_lv_nmos w=2u l=0.13u ng=1
    XA_1 DA GA S B sg13_lv_nmos w=2u l=0.13u ng=1
    XB_0 DB GB S B sg13_lv_nmos w=2u l=0.13u ng=1
    ...

Balance bench and goals
~~~~~~~~~~~~~~~~~~~~~~~

Balance between the two sides is what the interdigitation is for. benches/pair.sp measures the extracted pair_nmos, pair_pmos and pair_nmos_cc at 2.4 GHz. It holds four copies of each cell, each copy with one of DA, DB, GA and GB driven by 1 V AC and every other net held at AC ground by its bias source, and takes C = -Im(I) / omega from the current in the driven net's source. Each figure is therefore the whole capacitance of that net to everything else: wiring, junctions and the devices' own capacitance at the bias. Both sides are biased alike in saturation, NMOS gates 0.7 V and drains 0.6 V above S and B at ground, and PMOS gates and drains as far below S and NW at 1.2 V. The deck prints pair_CELL_da_ff, _db_ff, _ga_ff and _gb_ff, and the difference of the two drains and of the two gates over their mean, in %, as pair_CELL_drain_mismatch_pct and pair_CELL_gate_mismatch_pct.

signoff runs a bench only for a specification row, so each of these six differences has a stretch row (pair_nmos_drains, pair_nmos_gates and so on in signoff/prims.toml), and a goal on each row holds it at 2% or less at the worst of the five corners.

Signed-off pairs
~~~~~~~~~~~~~~~~

signoff/prims.toml lists the pairs below, built by ``make`` from the PAIRS table in the Makefile. Each one is clean in the kit's DRC deck and its antenna deck, matches its netlist in LVS and extracts. The figures are those of ``signoff run signoff/prims.toml`` at commit 6031356, which gave SIGNOFF PASS.

============== ==================================================== ========== ===========
cell           options                                              area (um2) wiring (fF)
============== ==================================================== ========== ===========
pair_nmos      ``--type nmos --w 2 --fingers 8``                    58.71      20.58
pair_pmos      ``--type pmos --w 2 --fingers 8``                    68.89      21.91
pair_nmos_cc   ``--type nmos --w 2 --fingers 8 --common-centroid``  66.36      24.33
============== ==================================================== ========== ===========

The capacitances are those at tt, and the differences the largest of the five corners.

============== ======= ======= ======= ======= ========== ==========
cell           DA (fF) DB (fF) GA (fF) GB (fF) drains (%) gates (%)
============== ======= ======= ======= ======= ========== ==========
pair_nmos      19.154  19.138  23.730  23.689  0.084      0.179
pair_pmos      16.395  16.379  18.129  18.089  0.101      0.233
pair_nmos_cc   20.342  20.342  25.147  25.147  0.000      0.000
============== ======= ======= ======= ======= ========== ==========

Outside CI, a scratch run of ``signoff run --only drc,lvs`` on 74 pairs and mirrors of both types, with finger widths from 0.15 to 10 um, gate lengths from 0.13 to 10 um, pairs of 4 to 12 fingers a side on one and two rows, and mirrors from the reference alone to 1:8, found every cell clean, and ``crumb check antenna`` found no violation on any of them.

The two-row cell's two sides agree to the six digits that the deck prints, because the cell is drawn so that a half turn about its centre exchanges the wiring of A and B. The one-row cells differ by 0.02 fF at the drains and 0.04 fF at the gates, which the extracted wiring gives as well (below).

Hand check
~~~~~~~~~~

tests/test_pair.py draws the three cells, extracts them with ``signoff extract``, runs the bench at tt and compares the simulated differences DA - DB and GA - GB with the differences of the extracted wiring capacitors on the same nets. Every drain terminal of A and B carries the same junction area and perimeter in the extracted netlist, which the test checks, so the junctions cancel and the difference is the wiring's. The two may differ by 0.001 fF, for the deck's six printed digits, plus 2%. On the same tree the test printed these figures.

============== =========== ============ ==============
cell           difference  hand (fF)    simulated (fF)
============== =========== ============ ==============
pair_nmos      DA - DB     +0.01602     +0.0161
pair_nmos      GA - GB     +0.04111     +0.0411
pair_pmos      DA - DB     +0.01656     +0.0166
pair_pmos      GA - GB     +0.04066     +0.0406
pair_nmos_cc   DA - DB     0.00000      0.0000
pair_nmos_cc   GA - GB     0.00000      0.0000
============== =========== ============ ==============

The comparison fails when omega is written as the frequency, and when the bench probes the same drain or the same gate twice. The hand figures come from the same Magic extraction that the bench simulates, so the check holds the bench's probes and arithmetic, not the extractor. A calculation from the drawn wires or a second extractor is not built.

Current mirror
--------------

``crumb prim mirror`` draws a 1:N current mirror of sg13_lv_nmos or sg13_lv_pmos on one row, with the reference and the output interleaved round one centroid and a dummy at each end, and writes the layout and its subcircuit from the same parameters.

::

    crumb prim mirror --type nmos|pmos --ratio N --w W [--fingers F] [--l L] [--no-tap] [-o OUT.gds]

A unit is F fingers of width W. The reference is one unit and the output N units, all in two-finger slots round shared drains as in the pair. The reference slots are spread evenly among the output slots and symmetrically about the middle of the row, so both halves share a centroid. A 1:4 mirror of two-finger units draws the slots OOROO, and a 1:1 mirror of four-finger units ORRO. A reference of an odd number of slots needs the middle slot, so a ratio N that is odd with F/2 odd cannot share a centroid, and is refused.

Every gate is contacted above the row on the REF bus. The reference drains go up in Metal2 and land on that bus, which connects the reference as a diode, and the output drains go down to the OUT bus. The sources, the dummies, the ring and the NWell are drawn as for the pair, and the dummies are tied in the same way.

The driver's replica
~~~~~~~~~~~~~~~~~~~~

MR1 and MR2 in xschem/driver.sch are two diode-connected sg13_lv_nmos of 5 by 0.13 um between VB1 and VSS. They are the reference half of a mirror whose output is the 40 fingers of M1 in each stack, which ``crumb prim stack`` draws and which the driver layout places apart from the replica. ``--ratio 0`` therefore draws the reference alone, with its dummies and its ring, and the cell has no OUT port. This keeps one command, one arrangement rule and one netlist form for every mirror, where a separate reference option would have needed a second form for the same devices. mirror_replica, drawn with ``crumb prim mirror --type nmos --ratio 0 --w 5``, holds MR1 and MR2 as one slot of two fingers. Its REF is VB1, and its S and B are VSS.

Options
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - option
     - meaning
     - accepted
   * - ``--type``
     - device type
     - nmos (sg13_lv_nmos) or pmos (sg13_lv_pmos)
   * - ``--ratio``
     - output units for one reference unit
     - a whole number from 0 (the reference alone) while N x F stays within the kit's maximum (100) fingers
   * - ``--w``
     - width of one finger, um, or with a suffix (5u)
     - as for the pair
   * - ``--fingers``
     - fingers of one unit (default 2)
     - even, from 2 to the kit's maximum (100); a multiple of 4 for an odd ratio
   * - ``--l``
     - gate length, um, or with a suffix (default 0.13)
     - as for the pair
   * - ``--no-tap``
     - leave out the ptap ring, dummies tied to S
     - optional, NMOS only
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - a name ending in .gds; default under build/mirror/, missing folders are created

Refusals, outputs and values behave as for the pair. Without ``-o`` the command writes build/mirror/mirror_TYPE_1xN_wW_fF.gds, or mirror_TYPE_ref_wW_fF.gds for ``--ratio 0``, with the same endings as the pair for the gate length and ``--no-tap``.

Ports
~~~~~

======== ============================================================
port     net
======== ============================================================
REF      reference drain and every gate (Metal1 bus above the row)
OUT      output drain (Metal1 bus below the row); absent at ``--ratio 0``
S        common source (Metal3 bus over the row)
B        substrate of an NMOS mirror, through the ptap ring
NW       NWell of a PMOS mirror, through the ntap ring
======== ============================================================

The subcircuit holds one instance per finger, named XREF_k, XOUT_k and XDUMMY_k, as for the pair.

::

    .subckt mirror_nmos_1x4 REF OUT S B
    XDUMMY_0 S B B B sg13_lv_nmos w=5u l=0.13u ng=1
    XOUT_0 OUT REF S B sg13_lv_nmos w=5u l=0.13u ng=1
    ...
    XREF_0 REF REF S B sg13_lv_nmos w=5u l=0.13u ng=1
    ...

Ratio bench and goals
~~~~~~~~~~~~~~~~~~~~~

benches/mirror.sp measures the extracted mirror_nmos_1x4 and mirror_pmos_1x4 at the driver replica's current density, 0.042 mA per um of width (16.7 mA in the 2 x 200 um of M1 at tt), so 0.42 mA into the 10 um reference. A voltage-controlled source holds the output drain at the reference's diode voltage, so both halves see the same drain voltage, and 0 V sources in the two drains measure the currents. The PMOS mirror's sources and NWell sit at 1.2 V. The deck prints the output over the reference current as mirror_nmos_ratio and mirror_pmos_ratio, the reference's gate voltage as mirror_nmos_vgs_v and mirror_pmos_vsg_v, and the gate voltage of mirror_replica at the same current as replica_vgs_v, which is VB1 in the driver.

The stretch rows mirror_nmos_ratio and mirror_pmos_ratio run at the five corners, and the goals mirror_nmos_ratio_over_n and mirror_pmos_ratio_over_n hold the worst corner within 2% of 4. The stretch rows mirror_nmos_sigma and mirror_pmos_sigma take the standard deviation of each ratio over 40 fixed-seed mismatch samples at tt.

Signed-off mirrors
~~~~~~~~~~~~~~~~~~

signoff/prims.toml lists the mirrors below, built by ``make`` from the MIRRORS table in the Makefile. Each one is clean in the kit's DRC deck and its antenna deck, matches its netlist in LVS and extracts. The figures are those of the same ``signoff run signoff/prims.toml`` as for the pairs.

================ ========================================= ========== ===========
cell             options                                   area (um2) wiring (fF)
================ ========================================= ========== ===========
mirror_nmos_1x4  ``--type nmos --ratio 4 --w 5``           54.53      19.99
mirror_pmos_1x4  ``--type pmos --ratio 4 --w 5``           65.06      21.23
mirror_replica   ``--type nmos --ratio 0 --w 5``           23.94      5.34
================ ========================================= ========== ===========

signoff/prims.toml extracts the three mirrors with parasitics = "rc", so their netlists hold the wire resistance of the source, drain and gate wiring as well as its capacitance. The ladders keep "c", because Magic's "rc" extraction can fail on a cell with no MOS device. The table gives the ratios of both extractions. The "c" figures are from ``signoff run signoff/prims.toml -j 3`` on the tree of commit 72fd61a before its mirrors were set to "rc", with every primitive's GDS equal to that of commit 2e8bdfc, and the "rc" figures from the same command after. The gate voltages are those of the "c" run.

========= ============ ============ ============ ============ ====================== ============
corner    NMOS, "c"    NMOS, "rc"   PMOS, "c"    PMOS, "rc"   NMOS VGS, replica (V)  PMOS VSG (V)
========= ============ ============ ============ ============ ====================== ============
tt        4.00000      4.00522      4.00000      4.00354      0.6526                 0.7574
ss_cold   4.00000      4.00554      4.00000      4.00370      0.7306                 0.8359
ss_hot    4.00000      4.00447      4.00000      4.00304      0.6699                 0.8032
ff_cold   4.00000      4.00563      4.00000      4.00402      0.6280                 0.7030
ff_hot    4.00000      4.00460      4.00000      4.00342      0.5586                 0.6488
========= ============ ============ ============ ============ ====================== ============

Over the 40 mismatch samples at tt of the "rc" run, the NMOS ratio had a mean of 4.032 and a standard deviation of 0.119 (3.0% of 4), from 3.780 to 4.255, and the PMOS ratio a mean of 3.989 and a standard deviation of 0.097 (2.4%), from 3.822 to 4.235. With "c" they were 4.027 and 0.119, from 3.773 to 4.252, and 3.986 and 0.098, from 3.817 to 4.234.

With "c" the ratio is 4 at every corner to the six digits printed. That extraction holds capacitance only, every finger has the same size and junctions, and the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits take no layout-stress parameters, so the extracted mirror can only differ from N through leakage. What the dummies and the shared centroid do against stress and gradients therefore does not show in these figures. The wire resistance of "rc" raises the ratio by 0.11 to 0.14% for the NMOS mirror and 0.08 to 0.10% for the PMOS mirror, well inside the goals' 2%.

Hand check
~~~~~~~~~~

tests/test_mirror.py reads every finger of the drawn mirrors back from the GDS with KLayout's device extraction, counts the reference and output fingers, sums their widths and compares that drawn ratio with the bench's ratio at tt on the netlists that ``signoff extract`` wrote, within 0.5%. On the same tree the test printed these figures.

================ ================== ================== ======= =========
cell             reference fingers  output fingers     drawn   simulated
================ ================== ================== ======= =========
mirror_nmos_1x4  2 of 5 um          8 of 5 um          4       4.00000
mirror_pmos_1x4  2 of 5 um          8 of 5 um          4       4.00000
================ ================== ================== ======= =========

With one output finger taken out of the extracted netlist of mirror_nmos_1x4, the bench gave 3.5 and the comparison failed. The test also holds the deck's reference current at 0.042 mA per um of the drawn reference width.

Driver layout
-------------

The driver is drawn whole by one command, from its schematic netlist and the primitives above.

::

    crumb block driver [--schematic build/driver/driver.spice] [-o build/driver/driver.gds]

``make driver`` netlists xschem/driver.sch into build/driver/driver.spice and then runs the command. The option ``--datasheet`` is refused with one line that names its row in signoff/pending (crumb:datasheet), because the CACE datasheet is not built yet. It reads every device size from that netlist: the stack's finger width, length and finger count, each rppd's width and length, each cap_cmim's side and the replica's, diodes' and MOS capacitors' sizes. It draws two merged stacks with 0.8 um straps and ``--shield`` inside ptap rings, one capacitor column of one unit for each cap_cmim, a one-unit ladder for each rppd, the reference half of a mirror for the replica and a one-device stack for each other MOS device, places them as doc/driver.rst describes, and wires them. The command exits 2 with one line when the netlist is missing or cannot be read, and prints the block's size when it has written the GDS.

The cell is named driver. Its ports are labelled in the top cell on the metal they leave on.

====== ========== =============================================
port   metal      edge
====== ========== =============================================
INP    TopMetal1  bottom, on the input capacitor's top plate
INN    TopMetal1  bottom
DP     TopMetal1  top, on the output capacitor's top plate
DN     TopMetal1  top
OUTP   Metal5     top, on the output capacitor's bottom plate
OUTN   Metal5     top
VS     TopMetal1  top, right of the centre line
VDD    TopMetal1  top, left of the centre line
VSS    TopMetal2  bottom, on the centre line
====== ========== =============================================

The couplings between the stack's gates and its drain are held by a check of the project's own. ``make check-coupling`` extracts the driver with ``signoff extract signoff/driver.toml driver`` (a few seconds) and runs ``python -m crumb.coupling build/extracted/driver.spice`` on the netlist. The check sums the capacitors between each pair of one side's stack nets (G1P, G2P, G3P, DP and VSS on the P side, and the same on the N side), taking every piece of a net in an "rc" netlist (NET__n) as the net. It prints every pair above 1 fF on either side and exits 1 where G1 to G3 or the drain to G2 is above 5 fF on either side, naming the larger side. A missing netlist, a stack net with no capacitor or a value that is not a capacitance makes it exit 2 with one line. ``make`` and ``make test`` run the target.

The table gives both sides before and after the stacks were drawn with ``--shield``, each from ``signoff extract signoff/driver.toml driver`` and ``python -m crumb.coupling build/extracted/driver.spice``. Before is commit 2e8bdfc, where the G1 and G3 buses ran 0.22 um apart below the row and the G2 bus as close to the drain bus above it. After is the tree of commit 72fd61a.

======== ============ ============ ============ ============
pair     before, P    before, N    after, P     after, N
======== ============ ============ ============ ============
D-G2     11.78 fF     11.78 fF     3.71 fF      3.71 fF
D-G3     2.61 fF      2.61 fF      3.69 fF      3.69 fF
D-VSS    73.70 fF     73.70 fF     82.39 fF     82.39 fF
G1-G2    1.22 fF      1.22 fF      1.37 fF      1.37 fF
G1-G3    16.36 fF     16.36 fF     3.62 fF      3.62 fF
G1-VSS   23.11 fF     23.09 fF     29.38 fF     29.36 fF
G2-G3    1.18 fF      1.18 fF      1.18 fF      1.18 fF
G2-VSS   15.91 fF     15.91 fF     23.84 fF     23.84 fF
G3-VSS   22.53 fF     22.53 fF     31.87 fF     31.87 fF
======== ============ ============ ============ ============

G1 to G3 falls from 16.36 to 3.62 fF and the drain to G2 from 11.78 to 3.71 fF a side, and most of what they lose now goes to VSS, so the G2 and G3 buses keep their wiring for the re-tune. Summed over every capacitor of the same netlists, G3P holds 41.57 fF (43.87 fF before) and G2P 30.93 fF (30.92 fF before). What is left between G1 and G3 is mostly G3's Metal2 jumps over the G1 bus, and between the drain and G2 the drain straps over the G2 bus and the drain columns' ends below it. D to G3 rises by about 1 fF, because the source bus no longer lies between the row and the heads, so G3's heads sit nearer the drain columns' ends.

signoff/driver.toml names build/driver/driver.gds as the driver's layout and build/driver/driver.spice as its schematic, so ``signoff run signoff/driver.toml`` judges the layout in DRC and LVS and runs every bench on its extracted netlist. It extracts with capacitance only ("c"), and ``-D parasitics=rc`` adds the wire resistance. ``make check-rc`` runs the op bench on the "rc" extraction at the five corners and fails where its quiescent current differs from the signed-off "c" run's by more than 5%, or a stack source sits more than 15 mV above the VSS pin. ``make rc`` runs every driver bench on "rc" at tt into build/signoff/driver_rc_tt. ``python -m crumb.layout.joints GDS`` lists every via joint of a driver layout with fewer than two cuts on a supply or bias net and exits 1 when it finds one.

Two commands write the driver's figures for doc/ from the built layout. ``make picture`` draws doc/driver_layout.png with ``python -m crumb.picture GDS PNG [--width N]``, which refuses a picture over 200 kB. ``make paths`` writes doc/current_paths.rst with ``python -m crumb.layout.paths GDS --run build/signoff/driver``, which measures the widths and the contact and via counts on the current paths from the GDS and sets them against the process specification's densities. The current is the largest pout.idd_max_ma over the corners of the last sign-off run, read from each corner's post.log in that run's folder. The command refuses in one line when the folder holds no report, when the report is of another layout than the GDS (by its hash), or when a corner's figure is missing or garbled. ``--current-ma I`` gives the current by hand instead. Both commands exit 2 with one line when the layout is missing or cannot be measured.

Antenna check
-------------

signoff does not judge antennas, so ``make`` runs the kit's KLayout antenna deck (libs.tech/klayout/tech/drc/rule_decks/antenna.drc under the kit) on every primitive it builds, and the build fails on any violation.

::

    crumb check antenna FILE.gds [FILE.gds ...]

The command runs the deck once for each layout, in batch mode with one thread, and reads the report database it writes. It prints one line for each layout, ``antenna: FILE: clean, N rules run`` or ``antenna violation: FILE: N (RULE COUNT, ...)``. It exits 0 when every layout is clean, 1 when one has a violation, and 2 when it cannot run (a missing layout, no klayout on PATH, no deck in the kit, a deck that fails, or a report that is missing or cannot be read). ``make check-antenna`` runs it on every stack, ring, ladder, column, pair and mirror of signoff/prims.toml and on the driver, and ``make`` and ``make test`` run that target.

tests/cases/antenna/long_wire.py writes a case for the deck: one minimum NMOS gate (0.13 by 0.15 um) tied to a 0.3 um Metal1 wire. The deck's limit for Metal1 over gate area without a diode is 200 (rule Ant.b_Metal1). tests/test_antenna.py draws a 12 um wire (ratio 189), which must pass, and a 13 um wire (ratio 205) and a 60 um wire, which must fail with one Ant.b_Metal1 violation, as must the command on either order of a clean and a failing layout. ``make check-antenna`` found every one of its 23 primitives clean at commit 488485d, and all 29 at commit 6031356 with the pairs and mirrors.
