CRUMB user guide
================

You run every command in this guide from the repository root, after ``make`` has built the virtual environment and you have activated it with ``source .venv/bin/activate``. That puts ``crumb`` on your PATH and lets ``python -m crumb.MODULE`` find the package.

Stacked NMOS
------------

``crumb prim stack`` draws n sg13_lv_nmos devices in series, repeated over a number of fingers, and writes the layout and its subcircuit from the same parameters.

::

    crumb prim stack --n N --w W --fingers F (--merged | --contacted) [--l L] [--no-tap] -o OUT.gds

Every finger is one series chain from S to D. The fingers lie side by side on one diffusion row and are mirrored in turn, so neighbouring fingers share their source or drain column. The source bus (Metal1) runs under the row and the drain bus (Metal1) over it.

The gates are placed so that no gate poly runs under the drain or under another position's bus, because in the driver a gate-to-drain capacitance round the stack couples the output back to the input. Gate positions 1 and 3 are contacted below the row, beyond the source bus, and positions 2 and 4 above it, between the row and the drain bus. Neighbouring positions always go to opposite sides, because a head cannot sit beside its neighbour's poly at Gat.b. On each side the heads of both positions lie on one level and the buses lie beyond it. The outer position's heads reach their bus in Metal2 through Via1, over the inner bus. Each drain column reaches the drain bus through Via1 and a Metal2 strap over the gate buses above the row. The D pin stays on Metal1. Gate head centres are snapped to the grid, so any gate length on the 5 nm grid draws on grid.

A substrate tap strip under the cell ties the bulk, unless ``--no-tap`` leaves it out for a cell that will be placed in a guard ring.

The table gives the coupling between the ports of the extracted stacks (w 4 um, 8 fingers), summed from the capacitors that ``signoff extract signoff/prims.toml stack3_merged stack3_contacted`` wrote. Before is commit e5a4995, where G1 and G3 were contacted above the drain bus. After is commit aae19a5.

================ ================ ================ ================ ================
pair             merged, before   merged, after    contacted, before contacted, after
================ ================ ================ ================ ================
D to G1          1.74 fF          0.16 fF          2.22 fF          0.07 fF
G1 to G3         1.56 fF          2.44 fF          1.89 fF          2.56 fF
D to G2          0.20 fF          1.80 fF          0.09 fF          2.17 fF
D to G3          0.36 fF          0.26 fF          0.37 fF          0.25 fF
================ ================ ================ ================ ================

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
     - width of one finger, um
     - from the kit's minimum (0.15 um) to its maximum (10 um), on the 5 nm grid; below 0.3 um a multiple of 10 nm
   * - ``--fingers``
     - series chains in parallel
     - 1 to the kit's maximum (100)
   * - ``--l``
     - gate length, um (default 0.13)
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
S        source of the bottom device of every finger (Metal1 bus below the row)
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

The top cell of OUT.gds holds F flattened, so F's port labels stay in the top cell, and a ring of tap diffusion with a contact row and a closed Metal1 loop over it. A ptap ring is P+ diffusion under pSD and ties the substrate. An ntap ring is diffusion inside an NWell ring. Each side of the ring sits at the kit's minimum spacing from F, set by whichever rule binds on that side (Activ space, pSD to N+ diffusion or to an NFET gate, GatPoly to Activ, Metal1 space with the wide-metal rule where it applies, and the NWell rules for ntap). The command prints the binding rule of each side.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - option
     - meaning
     - accepted
   * - ``--around``
     - layout to ring; F.spice beside it is read too
     - a readable GDS with shapes, and F.spice beside it
   * - ``--kind``
     - ptap or ntap
     - one of the two
   * - ``--width``
     - tap diffusion width, um
     - from Cnt.a + 2 Cnt.c (the default) to the kit's tap maximum, on the 5 nm grid
   * - ``--net``
     - name of the ring's net and label
     - default B for ptap, NW for ntap
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - a name ending in .gds; default F_ring.gds beside F, missing folders are created

OUT.spice is F's subcircuit renamed to OUT. A ptap ring ties the substrate, which is the NMOS bulk, so the ring net takes the place of F's bulk port (B for a stack) in the port list and on every device line, and F's own bulk labels in the layout are renamed with it. With ``--net VSS`` round a stack, the ringed cell therefore has the ports D, G1 to Gn, S and VSS. An ntap ring adds its net as a new port. The command refuses to rename where it cannot be done safely: bulks on more than one net, a bulk net that is not a port, a ``--net`` that is already another port of F, or an element other than a MOS or subcircuit instance on the bulk net. It also refuses an F with no F.spice beside it. Refusals print one line naming the parameter and exit with status 2, as for the stack.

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
