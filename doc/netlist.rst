Netlist and benches
===================

sizing/netlist.tcl turns the sizes of the last sizing study (build/sizing/sro.dict) into the transistor-level subcircuit ``sro_core`` in netlist/sro_core.spice, and writes the engine's predictions that the benches start from into netlist/sro_core.points. Both files are generated and committed, and sign-off fails while either differs from a fresh build. After a new study, run ``make netlist`` and commit both.

The block
---------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V
   * - TANKP, TANKN
     - analog
     - inductor pins, RF input and oscillator output
   * - QUENCH
     - input
     - high during the on-time; low quenches the oscillator
   * - REGEN
     - input
     - high during the regeneration step, inside the on-time
   * - PD
     - input
     - high powers the block down
   * - CODE[3:0]
     - input
     - capacitor bank code, CODE[3] the MSB
   * - TRIM[3:0]
     - input
     - SA level of the tail current, TRIM[3] the MSB

The netlist is built from the leaf-cell schematics in layout/cells/ at the engine's sizes, each written as a subcircuit named ``sro_core_<cell>``, and from kit devices. Parallel fingers and units are one instance with a multiplier, so the simulation time follows the merged device count, which the writer prints (156 at 5.6 nH). ngspice passes an instance's multiplier into a subcircuit only where the devices inside carry an ``m`` of their own, so the writer gives each leaf device ``m=1``. tests/test_netlist.tcl holds the base leg's current at 65 units' worth at tt, 27 C.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - part
     - contents
   * - -Gm quad
     - the subcircuit ``sro_core_quad`` (TANKP, TANKN, TAIL, VDD, VSS), as the tiler draws it: the pfet pair and the nfet pair cross-coupled on TANKP and TANKN, the nfet sources on TAIL, and one shorted dummy finger at each row end (4 pfet and 32 nfet dummies at 5.6 nH, from the floorplan in layout/quad_plan.tcl)
   * - mirror array
     - the bias reference (``sro_core_bias``, the beta multiplier of sizing/bias.tcl with its start-up leg) driving the gate GATE of a diode-connected reference unit; the SA base leg, the four TRIM legs of 1, 2, 4 and 8 LSB and the SR leg, each a group of mirror units with its enable on VDD, TRIM[k] and REGEN, joined at LEGS
   * - tail switch
     - an nfet of 32 fingers of 2 um from LEGS to TAIL on QON, which cuts every leg while QUENCH is low or PD is high
   * - quench-off switches
     - the pfet short between the pins and a pfet from each pin to VDD, all on while QON is low
   * - bank
     - 2^k mim_unit cells for bit k, EN on CODE[k] and HOLD on HOLDk
   * - fixed array
     - cap_mim_m3_1 and cap_mim_m3_2 stacked, in two mirrored halves, each pin on the metal3 plate of one half
   * - enables
     - QON = QUENCH and not PD, from the PD inverter, a NAND and a driver whose pull-up and pull-down paths are stacks of two lvt devices; HOLDk passes CODE[k] through a transmission gate (an nfet on QON and two pfets in series on QONB) and is pulled to VSS by an nfet on QONB

The stacks and the 0.5 um nfet length keep the logic's leakage at 125 C small. A first version had one AND gate of single lvt devices for each enable, and in a schematic operating point it drew 34.5 uA with PD high at fs, 125 C, most of it in the gates' output stages. The cases "netlist supply and enables" of tests/test_netlist.tcl hold the present logic at fs and ff, 125 C and ss, -40 C:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - point
     - QUENCH low (uA)
     - PD high (uA)
     - QON rise and fall (ns)
     - HOLD0 rise (ns)
   * - fs, 125 C
     - 7.97
     - 0.943
     - 3.6, 5.4
     - 2.2
   * - ff, 125 C
     - 9.15
     - 0.530
     - 3.1, 4.3
     - 1.8
   * - ss, -40 C
     - 5.30
     - 0.002
     - 3.5, 5.0
     - 2.0

The current with QUENCH low is mostly the bias reference's. An nfet alone passing CODE[k] left HOLDk a threshold below VDD, which made the holds so slow at -40 C that the startup bench's VDD run at tt, -40 C settled after 1.63 us in a whole sign-off run, against 1.16 us with the transmission gate (``signoff sim signoff/sro.toml startup --schematic --corner tt``), so the gate passes the full level.

A bank unit's holds pull its switch nodes to VSS only while QUENCH is high, so the bank keeps its charge while the tank is held at VDD and the common-mode fall at QUENCH rise does not charge it again (review case R3).

The benches
-----------

The bank, release, startup and regeneration benches are Tcl command benches in bench/, which signoff runs at every corner and at -40, 27 and 125 C on the netlist of sro_core: the schematic now, the extracted layout later. Each writes one deck on signoff's header and netlist, runs every simulation of its point in that one ngspice process with one thread, and prints its figures as ``name = value``. The off-chip inductor of the stated tank (L and Rs = w0 L / Q) and the sources are the bench's own. A bench reads the engine's kept TRIM code and codes from netlist/sro_core.points, and counts its runs in RF periods. When the tank does not oscillate or the reference does not start, a bench prints a failing figure and exits 0. It exits non-zero only when a simulation fails or an input is missing or garbled.

.. list-table::
   :header-rows: 1
   :widths: 12 48 24 16

   * - bench
     - what it runs
     - figures
     - failing figure
   * - bank
     - QUENCH and REGEN high at the kept TRIM code: an .ac screen of the 16 codes over f0 +-7 % in 0.1 % steps, then kicked free-running runs of the nearest code on each side of f0, at 100 points per period of the band's top (about 107 per period of f0), 5 periods skipped and 25 measured from rising zero crossings. The same with REGEN low gives the SA-state ringing. A candidate counts if its envelope grows past 1.5 times the 2 mV kick (SR) or still exceeds a quarter of it (SA).
     - error_pct, code, f_mhz, sa_code, f_sa_mhz, and the window's periods and points
     - error_pct = 100, code = -1
   * - release
     - QUENCH and REGEN high with TRIM at 15 and a small kick: a growth run of 140 periods at 10 points a period finds the envelope's largest peak, and a second run drops QUENCH and REGEN there and goes on for 100 periods at 30 points a period. The envelope is the chain of half-cycle peaks of the differential voltage.
     - t_1mv_ns (QUENCH's 50 % point to the last 1 mV of envelope), peak_mv, growth_pct, droop_pct
     - the time to the run's end if still above 1 mV, and 1000 if the tank stays under 100 mV or its amplitude still moves by 3 %
   * - startup
     - QUENCH high, REGEN low, TRIM 0, a resistor of 2 w0 L across the pins: the op with PD low (nodeset on GATE) and with QUENCH low, then a run with PD falling and one with VDD ramping in 100 ns, each 1000 RF periods at 2 points a period with Gear integration. The VDD current is integrated over each whole RF period.
     - t_ready_us (the larger of the two runs' times), t_pd_us, t_vdd_us, i_op_ua and the settled currents
     - 1000 when a run settles more than 5 % from the conducting-state op, when the op is not conducting (the SA leg carries less than half its current), or when a run is still outside 1 % at its end
   * - regen
     - The quench cycle of 1 us with a 300 ns on-time and REGEN for its last 100 ns: the gain loop's trim search from the engine's code, the SA-state pick of the bank code at the kept TRIM, noiseless on-times with and without the input and with a kick or an impulse, .noise in the SA state, and one whole quench period for the current (doc/sensitivity.rst).
     - ratio_100u, ratio_30u, iavg_ua, the kept TRIM and code, the envelopes and the impulse checks
     - ratios of 0 when no TRIM code decays, S or a log line cannot be read, or an impulse check misses the kicked curve by more than 10 %

To run one bench while you design, give signoff the bench and a corner::

    signoff sim signoff/sro.toml bank --schematic --corner tt

The tests run the benches outside signoff through tests/benches.tcl, which writes a header equal to signoff's.

Results at schematic level
--------------------------

A whole ``signoff run`` on the netlist of the study after the repairs of the SR time (8ae2016) gives these worst figures over the 15 points. The current and sensitivity rows are missed, and doc/sensitivity.rst gives every point.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - row
     - limit
     - worst
     - at
     - least
   * - frequency (bank.error_pct)
     - 1.0 %
     - 0.4528 %
     - ss, 125 C
     - 0.0074 %
   * - release (release.t_1mv_ns)
     - 150 ns
     - 76.63 ns
     - ss, 125 C
     - 55.98 ns
   * - startup (startup.t_ready_us)
     - 2 us
     - 1.5757 us
     - ss, 125 C
     - 0.9390 us
   * - current (regen.iavg_ua)
     - 150 uA
     - 154.9 uA
     - fs, 125 C
     - 71.0 uA
   * - sensitivity (regen.ratio_100u)
     - at least 10
     - 5.01
     - fs, 125 C
     - 8.72, the best

Time
----

One quench period of the whole netlist (bench/time_1us.tcl, 1 us at 30 points per RF period) takes 10.0 s on one core, 5.3 us a device and time point. At tt, 27 C run alone, the bank bench takes 13 to 20 s, the release bench about 10 s, the startup bench about 5 s and the regeneration bench about 40 s.

With the regeneration bench, CI on a clean clone at 4adde4a took 3312 s on 2 cores (taskset -c 0,1). Of that the spec check took 1365 s for its 90 bench runs, 45 of them the regeneration bench's, and the fault check 881 s, because signoff runs the halved quad's 15 points one at a time. A whole signoff run on 8 cores at 285dbe1, beside other runs and not on a clean clone, took 380 s for the spec check and 296 s for the faults. The table below is the CI run before the regeneration bench.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - CI run at a17384b on a clean clone
     - 2 cores (taskset -c 0,1)
     - 8 cores
   * - whole .ci/run
     - 557 s
     - 361 s
   * - sizing study, from no stored run
     - 197 s
     - 129 s
   * - spec check of signoff run (45 bench runs)
     - 188 s
     - 48 s
