gm/ID tables
============

The sizing engine takes every transistor size from the gm/ID tables of the two lvt devices. The tables are DC sweeps of nfet_01v8_lvt and pfet_01v8_lvt at each process corner and temperature of the specification, simulated on the kit's combined models exactly as signoff loads them, so the engine and sign-off see the same devices. Both tables are committed and regenerated in CI, where signoff's ``rebuilt`` check fails if a regenerated table differs from the committed one.

Grid
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - axis
     - values
   * - corner
     - tt, ss, ff, sf and fs, with the res and cap corners of signoff/sro.limits.toml
   * - temperature
     - -40, 27 and 125 C
   * - L
     - nfet_01v8_lvt: 0.15, 0.25, 0.5 and 1.0 um; pfet_01v8_lvt: 0.35 um
   * - VGS
     - 0 to 1.2 V in 20 mV steps
   * - VDS
     - 0.2, 0.6 and 1.0 V
   * - VSB
     - 0 and 0.3 V
   * - W
     - 10 um, one finger

For the pfet every voltage is given as a magnitude (VSG, VSD and VBS), so both tables read the same way. Every point holds the five quantities below, to four significant digits.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - name
     - unit
     - meaning
   * - id_w
     - uA/um
     - drain current per um of width
   * - gm_id
     - 1/V
     - gm/ID
   * - gds_id
     - 1/V
     - gds/ID, the output conductance per ampere
   * - cgg_w
     - fF/um
     - total gate capacitance per um of width
   * - vth
     - V
     - the model's threshold, positive for an enhancement device (pfet included)

Note that the pfet's threshold changes sign at the fast-pfet corner at 125 C. At fs, 125 C, VSB 0 and VSD 0.6 V the table gives a vth of -26 mV and an ID/W of 0.46 uA/um at VSG = 0, so an lvt pfet with its gate tied to its source still conducts there. This matters for every pfet that is meant to be off in the SA window, such as the quench-off switches.

.. figure:: figures/gmid_nfet_01v8_lvt.png

   gm/ID against ID/W of nfet_01v8_lvt at tt, VDS 0.6 V, VSB 0 V.

.. figure:: figures/gmid_pfet_01v8_lvt.png

   gm/ID against ID/W of pfet_01v8_lvt at tt, VSD 0.6 V, VBS 0 V.

Generating the tables
---------------------

``make gmid`` runs tables/gmid.tcl, which writes one ngspice deck for each corner into build/tables/run/CORNER/ and runs the five decks side by side, one thread each. Each deck loads the models once and sweeps all five devices at the three temperatures and two bulk voltages inside its control block, with a nested DC sweep of VGS and VDS. The generator prints the progress of every run, checks that each log shows exactly one model load and no ngspice error, and only then writes build/tables/nfet_01v8_lvt.tcl, build/tables/pfet_01v8_lvt.tcl and the two figures. It prints the time it took at the end.

``make tables`` does the same and then copies the tables into tables/ and the figures into doc/figures/. Run it after a change of kit or generator, and commit the result. The generator refuses any kit but sky130A, a missing PDK_ROOT and unknown options, and then writes no table.

Looking up a point
------------------

Source sizing/gmid.tcl and ask for a quantity at a bias, given either VGS or gm/ID::

    source sizing/gmid.tcl
    gmid::lookup nfet_01v8_lvt id_w -corner ss -temp 125 -l 0.25 -vds 0.5 -vsb 0.2 -gmid 15
    gmid::point pfet_01v8_lvt -corner fs -temp -40 -l 0.35 -vds 0.45 -vsb 0.1 -vgs 0.43

``gmid::lookup`` returns one of vgs, id_w, gm_id, gds_id, cgg_w and vth. ``gmid::point`` returns all of them as a dict. Given gm/ID, the lookup takes the VGS on the falling side of the gm/ID peak, which is the side a design uses. The corner, temperature and L must be ones the table holds, because the lookup does not interpolate between them. VDS, VSB and VGS may lie anywhere inside the grid. The lookup refuses a value outside the grid, a gm/ID above the peak or below the value at 1.2 V, a missing or garbled option, and a table file that is missing, garbled, incomplete or made for another kit. Each refusal is an error that names the value and the range.

The lookup interpolates along VGS by a monotone cubic (Fritsch and Carlson), with ID/W taken as its logarithm. Along VDS it uses the same cubic, with gds/ID taken as its reciprocal ID/gds, which rises about linearly with VDS in saturation. Along VSB it compares the two swept curves at equal overdrive VGS - vth and places VSB on sqrt(0.8 V + VSB), because the body effect mostly shifts the threshold along that shape.

Accuracy
--------

``make test`` compares the lookup with fresh ngspice operating points (tests/test_gmid.tcl). Each fresh deck loads the models through the corner's own header and sets the temperature with ``.temp``, so it also checks the generator's temperature loop.

The case "gmid sample of 60 points against fresh .op" draws 60 points with a fixed seed over both devices, every corner, temperature and L, and VDS, VSB and VGS anywhere inside the grid, keeping only points at least 0.15 V into saturation. It printed these relative errors:

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - quantity
     - median
     - 90th percentile
     - largest
   * - id_w
     - 0.51 %
     - 1.82 %
     - 2.60 %
   * - gm_id
     - 0.17 %
     - 1.21 %
     - 1.80 %
   * - gds_id
     - 1.27 %
     - 5.39 %
     - 20.78 %
   * - cgg_w
     - 0.21 %
     - 0.65 %
     - 2.46 %
   * - vth
     - 0.02 %
     - 0.09 %
     - 0.12 %

Most of the error comes from VDS between the grid points 0.2 and 0.6 V, where a device near its saturation knee at 0.2 V bends more than the three points can follow. Two named points show this. At ss, 125 C, L 0.25 um, VDS 0.5 V, VSB 0.2 V and gm/ID 15 the nfet agrees within 0.4 % in every quantity but gds/ID, which is 1.7 % high. At fs, -40 C, VSD 0.45 V, VBS 0.1 V and gm/ID 12 the pfet's ID/W is 1.2 % low and its gds/ID 4.0 % high. These three comparisons are kept as listed misses in signoff/pending. The same pfet bias at the grid point VSD 0.6 V agrees within 1 % in both ID/W and gds/ID. A swapped corner, temperature or device moves at least one of the quantities that agree by more than 1 %, and the test checks that for both points.

Use the tables to seed a design and to compare sizes. Where gds/ID or a device at the edge of saturation decides the result, simulate that circuit in ngspice. The engine does this for the quad, whose pfets sit at VSD = VSG, partly below the lowest VDS of the grid.
