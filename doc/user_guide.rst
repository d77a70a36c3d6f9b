CRUMB user guide
================

Stacked NMOS
------------

``crumb prim stack`` draws n sg13_lv_nmos devices in series, repeated over a number of fingers, and writes the layout and its subcircuit from the same parameters.

::

    crumb prim stack --n N --w W --fingers F (--merged | --contacted) [--l L] [--no-tap] -o OUT.gds

Every finger is one series chain from S to D. The fingers lie side by side on one diffusion row and are mirrored in turn, so neighbouring fingers share their source or drain column. Gate positions 1 and 3 are contacted above the row and positions 2 and 4 below it, each position joined by its own Metal1 bus. The source bus runs under the row and the drain bus over it, both in Metal1, with the gate poly passing beneath them. A substrate tap strip under the cell ties the bulk, unless ``--no-tap`` leaves it out for a cell that will be placed in a guard ring.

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
     - at least the kit's minimum (0.15 um), on the 5 nm grid; below 0.3 um a multiple of 10 nm
   * - ``--fingers``
     - series chains in parallel
     - 1 or more
   * - ``--l``
     - gate length, um (default 0.13)
     - at least the kit's minimum, on the 5 nm grid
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
     - an existing folder, name ending in .gds

A refused command prints one line that names the parameter and exits with status 2. The kit's PCell draws fingers below 0.3 um that are not a multiple of 10 nm without contacts, so those widths are refused. After drawing, the cell is inspected, and a cell with a source or drain region that holds no contact is refused too. Outputs are written under a temporary name and renamed, so a refused command leaves no file and an existing file of the same name is untouched.

Ports
~~~~~

======== ============================================================
port     net
======== ============================================================
D        drain of the top device of every finger (Metal1 bus above the row)
G1 to Gn gate of position 1 (bottom) to n (top), one Metal1 bus each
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

signoff/prims.toml lists the stack cells below, built by ``make`` from the table in the Makefile. Each one is clean in the kit's DRC deck, matches its netlist in LVS and extracts. The areas are the figures of ``signoff run signoff/prims.toml`` at commit 1c5712d.

================== === ======== ======= ========= =========
cell               n   w (um)   fingers style     area (um2)
================== === ======== ======= ========= =========
stack1_merged      1   4        8       merged    30.30
stack1_contacted   1   4        8       contacted 30.30
casc2_merged       2   4        8       merged    49.48
casc2_contacted    2   4        8       contacted 60.30
stack3_merged      3   4        8       merged    70.95
stack3_contacted   3   4        8       contacted 94.12
stack4_merged      4   4        8       merged    94.80
stack4_contacted   4   4        8       contacted 131.86
stack3_merged_f1   3   4        1       merged    13.68
stack3_merged_f2   3   4        2       merged    21.87
================== === ======== ======= ========= =========

Outside CI, ``make sizes`` draws every n from 1 to 4 in both styles at 1, 2 and 8 fingers and finger widths of 0.15, 0.16, 0.3, 0.5 and 4 um, 120 cells in all, and runs ``signoff run --only drc,lvs`` on them. At commit 4882f5a all 120 were clean in DRC and LVS.

With one device there is no internal node, so stack1_merged and stack1_contacted are the same layout.

Guard ring
----------

``crumb prim ring`` draws a closed guard ring round an existing layout and writes the ringed cell with its netlist.

::

    crumb prim ring --around F.gds --kind ptap|ntap [--width W] [--net NAME] -o OUT.gds

The top cell of OUT.gds holds F flattened, so F's port labels stay in the top cell, and a ring of tap diffusion with a contact row and a closed Metal1 loop over it. A ptap ring is P+ diffusion under pSD and ties the substrate. An ntap ring is diffusion inside an NWell ring. Each side of the ring sits at the kit's minimum spacing from F, set by whichever rule binds on that side (Activ space, pSD to N+ diffusion or to an NFET gate, GatPoly to Activ, Metal1 space with the wide-metal rule where it applies, and the NWell rules for ntap). The command prints the binding rule of each side.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - option
     - meaning
     - accepted
   * - ``--around``
     - layout to ring; F.spice beside it is read if present
     - a readable GDS with shapes
   * - ``--kind``
     - ptap or ntap
     - one of the two
   * - ``--width``
     - tap diffusion width, um
     - at least Cnt.a + 2 Cnt.c (the default), on the 5 nm grid
   * - ``--net``
     - name of the ring's net and label
     - default B for ptap, NW for ntap
   * - ``-o``
     - output GDS; the netlist is written beside it as .spice
     - an existing folder, name ending in .gds

OUT.spice is F's subcircuit renamed to OUT, with the ring net added to its ports where it is not one already. A ptap ring round a stack drawn with ``--no-tap`` takes over the stack's bulk port B. Refusals print one line naming the parameter and exit with status 2, as for the stack.

Ring continuity check
~~~~~~~~~~~~~~~~~~~~~

Extraction cannot tell a closed ring from a broken one, because a broken ring still ties the substrate. ``crumb check ring FILE.gds`` passes only when the tap diffusion forms one closed loop round every transistor gate of the layout, the Metal1 lying on that diffusion forms one closed loop round them too, contacts tie the two together, and no part of the tap diffusion lies more than LU.d from a contact. It prints one line for each of these. A failure starts with ``ring open:``. The command exits 0 on a closed ring, 1 on an open one, and 2 when it cannot run (a missing or unreadable file, no gate, no tap diffusion).

``make check-rings`` runs the check on every ringed cell. The fault ring_segment (tests/faults/ring_segment.patch) leaves out one side of the ring, and ``signoff run signoff/prims.toml`` holds that the check then prints ``ring open``.

Ringed cells
~~~~~~~~~~~~

These cells of signoff/prims.toml are drawn with ``--no-tap`` and a ptap ring of the default width. Each one is clean in DRC, LVS and extraction and passes the ring check. The areas are the figures of ``signoff run signoff/prims.toml`` at commit e278b69.

.. list-table::
   :header-rows: 1

   * - cell
     - n
     - style
     - area (um2)
   * - stack1_merged_ring
     - 1
     - merged
     - 36.25
   * - casc2_merged_ring
     - 2
     - merged
     - 56.22
   * - casc2_contacted_ring
     - 2
     - contacted
     - 67.54
   * - stack3_merged_ring
     - 3
     - merged
     - 78.78
   * - stack3_contacted_ring
     - 3
     - contacted
     - 102.97
   * - stack4_merged_ring
     - 4
     - merged
     - 103.72
   * - stack4_contacted_ring
     - 4
     - contacted
     - 142.31

All have w = 4 um and 8 fingers. Round stack3_merged the ring clears the row by Act.b (0.21 um) at the sides and by M1.b (0.18 um) above and below.

Internal-node capacitance
-------------------------

The reason to merge the internal diffusion is a smaller capacitance to the substrate at the internal nodes. The specification holds the merged three-device stack's worst internal node at no more than 0.6 of the same node of the contacted stack (row cint_ratio). The cint bench measures it on the extracted stack3_merged and stack3_contacted at every corner.

The bench (xschem/cint_tb.sch, netlisted to benches/cint.sp) drives every net of each stack with the same 1 V AC source at 2.4 GHz, with the substrate B at ground. Capacitance between two driven nets then carries no current, and the current into an internal position is set only by its junction and wiring capacitance to the substrate. Each internal position is driven on all eight fingers together, so a figure is the sum over fingers. The DC voltages put 1.1 V across each device (position j at j/3 of vdd).

The gates are held at their source voltages for the row, so that no channel forms. With a channel, the channel's bulk charge adds to the node a capacitance that is neither junction nor wiring and that is part of the device model. The bench also repeats the run with each gate 0.6 V above its source and prints that ratio as ratio_on, which gates nothing.

The post script benches/cint_post.py picks the position with the largest merged-to-contacted ratio and prints these figures:

==================== =====================================================
figure               meaning
==================== =====================================================
cint.merged_nJ_ff    merged stack, position J, summed over fingers, fF
cint.contacted_nJ_ff contacted stack, position J, fF
cint.ratio           worst position's merged over contacted, channels off
cint.merged_ff       merged figure at that position
cint.contacted_ff    contacted figure at that position
cint.worst_position  the position that sets the ratio
cint.ratio_on        the same ratio with every gate 0.6 V above its source
==================== =====================================================

``signoff run signoff/prims.toml`` at commit c59a4fd gave these ratios. The row is met at every corner.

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

``python -m crumb.cint MERGED.spice CONTACTED.spice`` computes the same figures from an extracted netlist and the kit's junction parameters. For every device terminal on a position it takes the extracted area, the gate width as gate-edge length and the rest of the extracted perimeter as STI-edge length, and evaluates each junction component of the PSP model at the node's reverse bias, C = CJOR (1 + V/VBIR)^-P, with CJORBOT, CJORSTI, CJORGAT and their VBIR and P read from the kit's model card at the process corner. It adds the extracted wiring capacitance from the position's nets to B. The temperature shift of the built-in voltage between the model's reference (21 C) and 27 C is left out. tests/test_cint.py holds the hand figures of position 1 at tt within 10% of the bench. At commit c59a4fd the hand calculation gave 5.76 fF merged, 10.49 fF contacted and a ratio of 0.550, within 0.6% of the bench.

Planted faults
~~~~~~~~~~~~~~

Two patches under tests/faults change the merged stack and must fail the row. ``signoff run signoff/prims.toml`` applies each to a copy of the project, rebuilds the layouts and simulates the row.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - result at commit c59a4fd
   * - merged_contact
     - every copy of position 1 contacted, gap widened and strapped
     - ratio 1.00 at every corner, caught
   * - merged_contact_island
     - one contact on one island of one finger, gap widened
     - ratio 0.602 to 0.609, caught

The one-island fault is caught by less than 0.01 at its weakest corner.
