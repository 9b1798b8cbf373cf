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

The -Gm quad
------------

layout/tile.tcl tiles the sub-cells of ``sro_core`` from the engine's sizes in build/sizing/sro.dict. ``make layout`` runs it in Magic and draws ``sro_core_quad`` into build/mag/, with a picture of it in build/figures/ (``make figures`` takes the picture into doc/figures/). The floorplan comes from layout/quad_plan.tcl, which places every finger, track, strap, bus and the guard ring in plain Tcl. The sizing engine reads the same plan, so the area that it counts for each candidate quad is the area drawn. tests/test_tile.tcl holds the drawn box to the plan's and the drawn dummies to the netlist's.

.. image:: figures/sro_core_quad.png
   :alt: sro_core_quad as drawn at 5.6 nH

Each device of a pair is a group of unit fingers, drawn by ``leaf::stack`` at the engine's width and length, without a tap of its own. A row pair is a row drawn upright and a row flipped over it, with the gates facing. The fingers run ABBA along the lower row and BAAB along the upper row, so both devices have one centroid, and the second half of each group of four is mirrored, so each device has as many fingers of each orientation. Every row carries one dummy finger at each end, with its gate, source and drain tied to the tap. The pfet pairs sit in one n-well between two halves of the nfet pairs, so that the two tank buses, one at the bottom and one at the top, see the same surroundings.

The wiring runs in metal2 along the rows and metal3 across them. Three tracks over each row's diffusion take the drains of A (TANKP), the sources (TAIL or VDD) and the drains of B (TANKN), with the source track in the middle so that it couples alike to both tank nets. The gate zone between the rows of a pair holds one device's gate track on each row's pads and the other device's track in the middle, which its pads reach on metal1 jogs into the gap beside each finger. Every other pair swaps the two devices there, so that both tank pins carry as much jog metal. Vertical metal3 straps, in groups of TANKP, the source and TANKN, join the tracks by via2. The TANKP straps end in a metal3 bus along the top and the TANKN straps in one along the bottom, each over the guard ring. The tail straps rise to a metal4 plate over both nfet halves, which runs around the supply plate over the pfets.

.. list-table:: Floorplan parameters (layout/quad_plan.tcl)
   :header-rows: 1

   * - parameter
     - value
     - reason
   * - finger spacing
     - 0.27 um
     - diffusion spacing (difftap.3)
   * - tap strip
     - 0.34 um, 0.27 um from the diffusion
     - shared by the two rows beside it
   * - metal2 tracks
     - 0.28 um wide, 0.14 um apart
     - via1 and via2 with their enclosures along the track
   * - metal3 straps
     - 1.0 um wide, 0.4 um apart
     - two via2 cuts across each strap
   * - guard ring
     - 0.5 um wide, 0.31 um from the n-well
     - p tap to n-well 0.13 um, n-well 0.18 um around the pfets
   * - row length
     - the pfet fingers a device over the pfet pairs, a multiple of 4
     - the split with the squarest box is taken
   * - tank buses
     - the width that both sides allow, 1.5 um at 5.6 nH
     - 0.3 um short of the straps of other nets

The tiler takes ``-sizes`` (default build/sizing/sro.dict), ``-out`` (default build/mag) and ``-kit``. It refuses a missing or garbled sizes file, a sizes file without the quad, an unknown option and any kit but sky130A, and the plan refuses a finger count that is no multiple of 4, nfet fingers that are no multiple of the pfet fingers and a finger narrower than its three tracks (1.12 um).

.. list-table:: Ports of sro_core_quad
   :header-rows: 1

   * - port
     - layer
     - use
   * - TANKP, TANKN
     - metal3 bus along the top and the bottom
     - tank pins
   * - TAIL
     - metal4 plate over the nfets
     - the nfet pair's sources
   * - VDD
     - metal4 plate over the pfets
     - the pfet pair's sources and n-well
   * - VSS
     - metal1 of the guard ring
     - substrate

``make ring`` writes the drawn quad as GDS and runs layout/ring_check.py (KLayout) on it. The check merges the tap and the metal1 of the ring pieces (the instances of cells named ``sro_core_quad_ring_*``) and passes only when each merges into one part with one hole and every gate of the quad lies inside that hole. On the drawn quad it prints that the ring is one closed loop of 8 pieces around 1188 gates, the 1152 fingers and 36 dummies. tests/test_ring.tcl holds it to a dropped side, a side moved 0.27 um or one grid step along, a dropped corner, a side without its metal1, a closed ring beside the quad, a missing, garbled or cut file, a cell that the file does not hold and a layout without ring pieces, each of which fails with its message. The fault guard_ring_drop of ``signoff run`` deletes the bottom side from the drawn quad in a copy and expects ``make ring`` to say that the guard ring is not closed.

Measured quad
~~~~~~~~~~~~~

sro_core_quad passes drc, lvs and pex in ``signoff run signoff/sro.toml``. The figures below come from that run and from ``make quad`` at 194e189, both on the quad drawn at 5.6 nH (64 pfet fingers of 4 um and 512 nfet fingers of 2 um at L 0.3 um a device, in 8 nfet pairs and 1 pfet pair of rows of 64).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - area in lvs, with the ring's implant
     - 5053.8 um2 (77.5 x 65.2 um), equal to the plan's
   * - the engine's earlier estimate from the leaf boxes
     - 3514 um2, or 4568 um2 with its 30 % routing share
   * - TANKP and TANKN to VSS
     - 142.06 and 141.64 fF, 0.42 fF apart
   * - TANKP and TANKN to VDD
     - 137.78 and 138.39 fF
   * - TANKP and TANKN to TAIL
     - 687.04 and 687.08 fF
   * - Gnet at 226.6 uA of tail current, schematic
     - 2.0875 mS
   * - Gnet at 226.6 uA of tail current, extracted
     - 2.0867 mS, 0.04 % below
   * - extraction and bench time
     - about 47 s and 20 s

The drawn quad is 44 % larger than the sum of its leaf boxes, mostly for the spacing between fingers, the gate zone between rows and the ring and buses. Now that the engine takes the drawn area, the 5.6 nH design counts 39958 um2 against 39473 um2 before, and the pick of inductance, quad, legs and bank does not change.

``make quad`` (bench/quad.tcl) reads the capacitances from the C elements of Magic's extraction (``signoff extract``, tt, 27 C), each pin's to VSS, VDD and TAIL; the table leaves out the capacitance from TANKP to TANKN. The bench drives the schematic and the extracted subcircuits with the engine's critical current at tt, 27 C in an ideal source on TAIL, the pins at plus and minus 0.5 mV from a floating common node, so the quad sets its own common mode (0.861 V). Gnet is the differential current's slope by central difference. The bench fails when the extracted Gnet lies more than 3 % from the schematic's in either direction, and when an input or a figure is missing or garbled. tests/test_quad.tcl holds the limit in both directions, the capacitance sums against a hand count and against an ngspice .ac run of the extracted R and C alone, and Gnet against a small-signal .ac run, each within 2 %.

The critical current is where the engine's net Gm reaches G0, and at tt, 27 C that is 226.6 uA times 9.26 mS/mA, 2.098 mS, 0.5 % above the schematic's Gnet. The pins' balance comes from the floorplan: the tracks over each row put the source between the two drains, each pair of rows puts one drain track next to its tap and the other next to its gates, and the gate jogs alternate between the devices. Extractions of earlier draws, not kept, measured 665 against 618 fF to TAIL with the pfets above the nfets and the source track beside one drain track only, and 151.0 against 132.7 fF to VSS with the gate jogs on one device only.

The quad is a shunt element on the tank, so its wiring does not add to the loop resistance that the engine allows for. Gnet is a DC figure, so it does not show the loss that the drawn quad's wiring adds at 403.5 MHz. The tank buses are metal3, 75.6 um long and 1.5 um wide, and the top assembly is to strap them from above along their length.
