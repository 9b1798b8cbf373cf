Leaf cells
==========

``sro_core`` is tiled from a few hand-drawn leaf cells. Each cell is a Magic Tcl script in layout/cells/ that paints the layout rectangle by rectangle, so no kit device generator or kit cell is used. Every script takes its sizes as parameters, because the tiler draws the cells again at the sizes that the sizing engine chooses. The committed SPICE schematic beside each script holds the default sizes, and sign-off matches the cells drawn at those defaults.

Drawing a cell
--------------

``make`` draws every cell at its defaults into build/mag/. To draw one at other sizes, run its script in Magic and give the sizes as ``-name value`` pairs, with ``-name`` for the cell's name and ``-out`` for the folder::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        layout/cells/mim_unit.tcl -wcap 12.0 -lcap 12.0 -npull 6 -name mim_unit_12 -out build/mag </dev/null

Lengths are given in um as plain decimals on the 5 nm grid. A script refuses a size outside the table below, a value that is not a plain number, a missing value, an unknown parameter and any kit but sky130A. It then prints ``error:`` with the reason, exits with status 1 and writes no file. The tiler can also source a script and call its draw procedure, for example ``nfet_finger::draw nfet_w3 -w 3.0``.

Cells and parameters
--------------------

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 16 46

   * - cell
     - parameter
     - default
     - range
     - meaning
   * - nfet_finger
     - -w, -l
     - 2.0, 0.15
     - 0.42 to 10.0, 0.15 to 4.0
     - width and length of one nfet_01v8_lvt finger
   * - pfet_finger
     - -w, -l
     - 4.0, 0.35
     - 0.42 to 10.0, 0.35 only
     - width and length of one pfet_01v8_lvt finger
   * - mim_unit
     - -wcap, -lcap
     - 20, 20
     - 2.0 to 30.0 each
     - width (along x) and length of each cap_mim_m3_1
   * - mim_unit
     - -wswitch, -lswitch
     - 4, 0.15
     - 0.42 to 10.0, 0.15 to 4.0
     - the nfet switch between the two capacitors
   * - mim_unit
     - -whold, -lhold
     - 0.42, 4.0
     - 0.42 to 10.0, 0.15 to 8.0
     - the two nfets that hold the switch nodes at VSS
   * - mim_unit
     - -wpull, -npull, -l
     - 0.42, 4, 0.35
     - 0.42 to 10.0, 1 to 8, 0.35 only
     - width, count in series and length of the pfets that hold each switch node at VDD
   * - mirror_unit
     - -w, -l, -lswitch
     - 2.0, 1.0, 0.15
     - 0.42 to 10.0, 0.15 to 4.0, 0.15 to 4.0
     - common width, mirror length and enable-switch length
   * - guard_segment
     - -length, -width
     - 10.0, 0.6
     - 0.41 to 200.0, 0.29 to 5.0
     - length and width of a straight tap strip
   * - guard_corner
     - -width
     - 0.6
     - 0.29 to 5.0
     - side of the square corner piece
   * - guard_ring
     - -width, -inner_x, -inner_y
     - 0.6, 10.0, 10.0
     - 0.29 to 5.0, 0.41 to 200.0 each
     - a closed ring of corners and segments around an opening of inner_x by inner_y

Every cell also takes ``-kit``, whose only value is sky130A. The least widths are the 0.42 um of the kit's lvt models, the least nfet length is 0.15 um, and every pfet of the block is drawn at 0.35 um. The MIM limits are the kit's cap_mim_m3_1 limits in Magic's sky130A set-up. The least guard width is the 0.083 um2 metal1 area of the corner square, and the least segment length holds one 0.17 um contact with 0.12 um of tap at each end. The upper limits of the transistor widths and lengths and of the guard lengths bound what the tiler is expected to ask for.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - cell
     - ports, in order
     - layer
   * - nfet_finger
     - D, G, S, B
     - metal1; B is the substrate tap
   * - pfet_finger
     - D, G, S, B
     - metal1; B is the n-well tap
   * - mim_unit
     - TANKP, TANKN, EN, HOLD, VDD, VSS
     - TANKP and TANKN on metal3 (the bottom plates), HOLD on metal2, the others on metal1
   * - mirror_unit
     - D, EN, G, S, B
     - metal1; G is the mirror gate at the source end, EN the switch gate at the drain end
   * - guard_segment, guard_corner, guard_ring
     - VSS
     - metal1 over the tap

Notes on the cells
------------------

Each transistor finger is drawn with its source and drain contacted along their whole width and its gate contacted above the diffusion. The nfet cells carry their own substrate tap and the pfet cell its own well and well tap, so every cell is clean in Magic's latch-up rules on its own.

In mim_unit the switch sits between the two capacitors, and both switch nodes are held by an nfet to VSS when the unit is on and by a stack of pfets to VDD when it is off, so that the tank swing never forward-biases a junction of the switch. The VDD hold is gated by EN inside the cell. The VSS hold has its own gate, HOLD, so that the bank can tie it to EN or turn it off while QUENCH is low (review case R3 in doc/design_review.rst). The holds must be weak, because any conductance from a switch node to a rail loads the tank through the series capacitor. That is why the VDD hold is a stack of minimum pfets and the VSS hold a long nfet. The sizing engine will size both against the tank loss. The MIM top plate faces the switch node and the bottom plate the tank pin, which keeps the bottom plate's larger parasitic on the tank rather than on the switched node.

Magic's extraction of mim_unit at its defaults reports about 35 fF from each switch node to its tank pin (the pex run of ``signoff run signoff/sro.toml``). It comes from the metal4 strap over the metal3 bottom plate inside the MIM, where the top plate lies between the two, so it is expected to be an over-count of about 4 % of each capacitor. This has not been checked against a second extraction yet, and the bank benches must take it into account.

The guard pieces abut: tap, li and metal1 cover each piece completely, and the contacts stay 0.12 um inside each end, so the cuts keep their spacing across a joint. guard_ring (layout/guard_ring.tcl) places four corners and four segments, the upright ones turned by 90 degrees, and signs off as one closed ring. Sign-off's LVS refuses a cell without devices under the analog kind, so the guard pieces are held to their schematics' ports by tests/test_devicefree.tcl instead. That item is listed in signoff/pending.

Cell areas
----------

These are the areas that LVS reported for the default cells in ``signoff run signoff/sro.toml``, on the extracted layout with its implants.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
   * - nfet_finger
     - 3.01
   * - pfet_finger
     - 6.57
   * - mim_unit
     - 1061.1
   * - mirror_unit
     - 7.13
   * - guard_segment
     - 8.71
   * - guard_corner
     - 0.72
   * - guard_ring
     - 131.1
