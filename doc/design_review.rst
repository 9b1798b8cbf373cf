Design review
=============

The plan of ``sro_core`` went through several reviews. The first found the fifteen cases numbered 1 to 15 below, and the plan now carries a fix for each. The second, R1 to R3, came later and was worked on with the leaf cells. A schematic probe of the quad on the tank then found P1 to P3, and a review of the revised plan found Q1 to Q3. The sizing study found S1 to S5, and a third review found V1 to V5, of which V1 and V3 to V5 are listed here. For each case the table gives the failing case, how badly it hurts, the fix or the reason for none, and the test or run that covers it. Where that test does not exist yet, the table names the step of the plan that adds it, and signoff/pending holds the part or row that it will close.

The steps of the plan are: 1 leaf cells, 2 gm/ID tables, 3 sizing engine, 4 netlist and schematic-level benches, 5 tiler and ring check, 6 sign-off of the extracted layout with the faults, 7 model proof, 8 views and datasheet, 9 corner crossings and mismatch, 10 the monitor.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The off-time hold kept the tank at VDD - VSGp, so every quad pfet went on carrying current in the off-time (about 163 uA average at tt from the off-time alone).
     - blocks current
     - Pfet switches tie both tank pins to VDD in the off-time and in power-down, which cuts off the whole quad. The common-mode reference is gone.
     - The netlist holds both tank pins at VDD through the quench-off switches while QON is low, and its tail switch cuts every mirror leg. tests/test_bench_startup.tcl (cases "startup quad off with QUENCH low") reads each quad device's drain current with QUENCH low at tt, 27 C, fs, 125 C and ff, 125 C: at most 59 nA (an nfet at ff, 125 C), 0.033 % of its current at the kept code, against a bound of 1 %. The regeneration bench averages the VDD current over a whole quench period at every point: 71.0 to 154.9 uA at schematic level, over the row at fs and ff, 125 C (signoff run at 8ae2016 after the repairs of the SR time).
   * - 2
     - Mid-rail quench-off switches had -0.33 to +0.27 V of overdrive over the corners, and the tank alone needs about 200 ns to fall to 1 mV.
     - blocks release
     - Rail-referenced pfet switches with the full 1.2 V of gate drive.
     - The netlist's quench-off pfets take their gate from QON, with the full 1.2 V of drive. The release bench (bench/release.tcl) releases the tank from its largest amplitude in 56.0 to 76.6 ns at the 15 points at schematic level (release/schematic, signoff run at 8ae2016 after the repairs of the SR time), and tests/test_bench_release.tcl holds it at tt, 27 C within 15 % of the engine's decay rate (66.7 ns against 63.4 ns from the bench's own 488 mV). The row on the extracted block (step 6) and the crossing run at ss and fs, -40 C (step 9) are not run yet.
   * - 3
     - The gain-loop search ran on a symmetric netlist with no input, so every code seemed to decay and TRIM ended at 15, about 35 % above critical.
     - blocks sensitivity
     - A fixed differential pulse at QUENCH rise, the envelope compared at two times in the SA window, a start at the predicted code, at most 15 steps, and a failing figure when no code decays.
     - The regeneration bench (bench/regen.tcl) pulses the tank by 1 mV x C at QUENCH rise, compares the envelope at 80 and 190 ns, starts at the engine's code, steps one code a cycle for at most 15 steps, and prints ratios of 0 when no code decays. tests/test_bench_regen.tcl runs the search at tt, 27 C from TRIM 15, above critical, and from TRIM 0, below it: both keep TRIM 4, as the search from the engine's TRIM 5 does, and the kept code's band of 202.2 to 220.2 uA centres 7.9 % below the engine's critical current of 229.3 uA. The search rule is also held on made-up envelopes from either side, at both ends of the range and at the step limit.
   * - 4
     - A ratio read from two OFF cycles has four degrees of freedom, so a true ratio of 12 fails one of 15 points with probability 0.97, and trnoise changes between runs.
     - breaks sign-off
     - The ratio is computed from noiseless impulse responses weighted by the .noise density; a seeded trrandom run over at least 50 OFF cycles confirms it at tt, 27 C; the noise-sizing check runs trnoise beside trrandom.
     - The regeneration bench computes OFF from its kicked and impulse runs and S from .noise (doc/sensitivity.rst). tests/test_regen_confirm.tcl injects a seeded trrandom current of density S over 50 OFF and 10 ON on-times at tt, 27 C and reads 8.50 against the computed 7.62, within its bound of 2.68 (three standard errors), and a repeat in a second ngspice process prints the same 20 figures. Its OFF envelope has come out 9.7 to 17 % below the computed one in three runs with their own draws, which stays an open question (doc/sensitivity.rst). The noise-sizing check runs trnoise beside trrandom (case 14).
   * - 5
     - The input current was calibrated in a state the block never reaches, which gives at least 1.4 times the input that 100 uV needs.
     - passes sensitivity with too much input
     - The input is 100 uV x Gp of the stated inductor, with no calibration run.
     - tests/test_bench_regen.tcl (case regen_input_current_by_hand) holds the input at 176.088 nA against 176.087 nA by hand, 100 uV / (40 x 2 pi x 403.5 MHz x 5.6 nH), and at 52.826 nA for 30 uV, and finds both amplitudes in the bench's deck.
   * - 6
     - The startup figure read the tail reference through a device probe, which the extracted netlist renumbers, so every run would be void.
     - breaks sign-off of startup
     - The figure is the VDD current with QUENCH low, settled within 1 %, and a schematic-level test shows it settles no earlier than the tail reference.
     - The startup bench (bench/startup.tcl) reads only the VDD current, averaged over whole RF periods, so no device is probed. It runs at the 15 points at schematic level (signoff run, startup/schematic). tests/test_bench_startup.tcl runs it once more at tt, 27 C with the mirror gate GATE probed, and the VDD current settles after GATE in both runs (case "startup VDD current settles no earlier than GATE at tt, 27 C"). See also R1 and S2.
   * - 7
     - No corner moved the MIM, because the kit's process sections load the nominal capacitor, and a bank sized that way misses the cap-high crossing by about 5 %.
     - blocks frequency
     - Each corner carries res and cap (tt nominal, ss and fs high, ff and sf low); the crossings add ss with cap low and ff with cap high; the L study includes the MIM spread.
     - The corners are in signoff/sro.limits.toml and signoff applies them. The bank bench gives bank.error_pct of 0.007 to 0.45 % at the 15 points at schematic level (frequency/schematic, signoff run at 8ae2016 after the repairs of the SR time), the worst at ss, 125 C, with cap high. The crossing run (step 9) is not run yet.
   * - 8
     - At 125 C the plan's 4.7 nH gives a ratio of about 8.6 with an SA leg of 103 uA instead of 90 uA, and 3.3 nH reaches 10 only over area and current.
     - blocks sensitivity or current
     - The L study runs at 125 C with every loss and the frequency offset, the budget is split from the 125 C numbers, the quad sits near an inversion coefficient of 0.2, and the fixed array may stack cap_mim_m3_2. A row out of reach after three recorded attempts stays printed as unmet.
     - The thesis model (sizing/theory.tcl) gives 9.65 at 4.7 nH, 27 C with F = 1.7 over 250 ns, and 7.20 at 125 C with the probe's F of 2.3. The engine's L study (doc/sizing.rst, make sizing) runs all 15 points with every loss, a loop-resistance allowance of 20 mohm and the offset. No inductance reaches a ratio of 10 at every point: in the study after the repairs of the SR time the worst ratio at half a bank step falls from 5.46 at 3.3 nH to 2.63 at 10 nH and 2.82 at 12 nH, always at fs, 125 C, and 2.7 nH gives no bank. The engine keeps 5.6 nH, which holds the current row (143.1 uA) and the area estimate (39473 um2), with a worst ratio of 4.44 at the chosen offset and 4.01 at half a step, both at fs, 125 C. 6.8, 8.2, 10 and 12 nH also hold both rows, with worst ratios of 3.39, 2.83, 2.63 and 2.82 at half a step. Measured at schematic level (attempt 1 resized, doc/sensitivity.rst), the ratio at 125 C is 5.01 (fs) to 6.28 (tt) and the current 109.4 to 154.9 uA, over the row at fs and ff.
   * - 9
     - The 4-bit bank steps about 0.8 % in frequency, so the input can sit 1.6 MHz off the tank, which cuts the signal to about 0.76 over a 250 ns window.
     - blocks sensitivity at some corners
     - The engine's ratio includes sinc(pi df T), the bench picks the code as a frequency-locked loop would and drives 403.5 MHz, and the bank's off-capacitance is kept low.
     - The model's offset loss over the whole two-step sensitivity curve is larger than sinc(pi df T) over the SA window (case "theory review figures" of tests/test_theory.tcl: 0.705 against 0.757 at 1.6 MHz). The engine takes the offset from the whole curve and ranks the inductances by the ratio at half a bank step. At 5.6 nH the chosen code sits up to 1.56 MHz off (fs, 125 C) and half a step is 1.45 to 1.84 MHz, so the ratio at tt, 27 C is 7.41 at the chosen offset and 5.70 at half a step. The regeneration bench picks the code by its SA-state resonance at the kept TRIM at every point. At fs, 125 C, the engine's worst point, it picks code 0 at 404.915 MHz, 0.35 % above 403.5 MHz, and measures 5.13 against the engine's 4.60 (doc/sensitivity.rst).
   * - 10
     - The sign-off load with unmerged unit fingers was estimated at 58 to 136 minutes on 2 cores, against 60.
     - breaks CI
     - Noiseless sensitivity runs, the search started at the predicted code, at most 30 time points per RF period in regeneration runs, merged extraction if needed, and one extracted regeneration run timed before the benches are completed.
     - The netlist merges parallel fingers and units into one instance with a multiplier: 156 devices after merging at 5.6 nH, of which the bias reference holds 46, the bank 52 and the logic 30. bench/time_1us.tcl runs one quench period of the whole netlist (1 us at 30 points per RF period, 12144 time points) in 10.0 s on one core, 5.3 us a device and time point, half the 0.17 s per device and microsecond that the plan assumed. The three benches of this step take 13 to 20 s (bank), 7 to 12 s (release) and 4 to 6 s (startup) at one point, about 35 s, and the whole schematic sign-off runs in about 1 minute on 8 cores. The regeneration bench takes about 40 s a point on one core (doc/sensitivity.rst), and signoff runs it at the 15 points and the 30 mismatch samples, and again at the 15 points for the gm_width_halved fault, one point at a time. CI on a clean clone at 4adde4a, with the bench's current still taken at 30 points a period over the whole quench period, took 3312 s on 2 cores: the spec check 1365 s and the fault check 881 s of it (doc/netlist.rst). The bench has since taken the current from a run at 10 points a period, about 10 % of a point.
   * - 11
     - A halved quad loses about 18 % of gm/ID, and the gain loop can restore the SA level by raising TRIM, so the fault may catch nothing.
     - breaks the faults check
     - The design is not narrowed. The engine predicts at which corners the halved quad fails, and if none, the fault stays listed as a miss with that reason.
     - The engine predicts the halved quad at every point (doc/sizing.rst, table "Halved quad"). The sized design already misses the sensitivity row at all 15 points, so the fault cannot show as a catch of that row. The halved quad also takes half the quad's capacitance off the tank, which at the ff and sf corners (MIM low) moves the tank beyond the bank and drops the ratio to 0.85 to 1.38. The fault entry gm_width_halved (tests/faults/gm_width_halved.patch halves the fingers in the sizes file that sizing/sro.tcl writes, and `make netlist` rebuilds the netlist from it) runs the sensitivity row at the 15 points. The intact design misses the row at all 15, so signoff counts no catch, and the fault stays on signoff/pending as sro:faults:gm_width_halved with both designs' ratios (signoff run at 8ae2016 after the repairs of the SR time): 0.09 (sf, 27 C) to 9.50 (ss, -40 C) for the halved quad, and 5.01 (fs, 125 C) to 8.72 (tt, -40 C) for the intact one. The halved quad reads higher than the intact one at the six ss and fs points, by up to 27 % at fs, 125 C, and falls to 0.09 to 1.04 at the ff and sf points, where the tank runs beyond the bank as the engine predicted. Before the repairs (the quad with nfets at L 0.5 um, signoff run at 285dbe1) it read 1.36 to 8.79 and at most 2 % above the intact quad.
   * - 12
     - Metal between the two tank rails could crash the frequency bench, which is no catch, and a short inside one unit moves the bank by one step only.
     - breaks the faults check
     - The short joins one unit's two tank-side terminals (TANKP and TANKN of mim_unit, both on metal3), which kills the tank, and every bench prints a failing figure when the tank does not oscillate.
     - The two bank-short fault entries (steps 5 and 6). The quad's tiler (step 5, first part) keeps the tank nets apart inside sro_core_quad, TANKP on its metal3 bus along the top and TANKN along the bottom, and lvs in ``signoff run`` matches the drawn quad to its schematic. The bank's layout, where the short is planted, comes with the second part of step 5. Listed as part:fault:bank_unit_short.
   * - 13
     - The gm/ID tables stopped at VSB = 0 while the quad's nfets sit about 0.25 V above the tail.
     - degrades prediction margin
     - The tables add VSB = 0.3 V and VDS = 1.0 V.
     - The tables hold VSB 0 and 0.3 V and VDS 0.2, 0.6 and 1.0 V (step 2, doc/tables.rst). The lookup interpolates VSB at equal overdrive, and the nfet point of tests/test_gmid.tcl at VSB 0.2 V agrees with a fresh .op within 0.4 % in ID/W, gm/ID, cgg/W and vth. The model proof at all 15 points (step 7) is not run yet.
   * - 14
     - The noise-sizing check on a 0.5 us record has about 30 % sampling error against its 20 % tolerance.
     - makes the check meaningless
     - The check runs for at least 10 us.
     - bench/noise_check.tcl holds the block at TRIM 0 with QUENCH high, five codes below the kept code at tt, 27 C, where the tank decays at 1.4e7 /s, and runs a trnoise and a trrandom source sized from S over 20 us each, in two ngspice processes side by side. The sampling error of each variance is then 6 %, and at 10 us (8.5 %) trnoise, which draws a new record every run, would miss 20 % in about one run in fifty. tests/test_noise_check.tcl reads 0.867 (trnoise) and 0.859 (trrandom) of the .noise integral at tt, 27 C, and holds the sizing, the variance, the integral and the 20 % judgement against hand figures.
   * - 15
     - The plan's shares were wrong: the SA leg takes 70 % of the current at 125 C, and MIM about 80 % of the core.
     - degrades margin
     - The budget table was rewritten from the 125 C and MIM-corner numbers.
     - The engine's budget at the worst current point (ff, 125 C, 5.6 nH) is SA 108.3 uA, SR 26.2 uA and bias 8.7 uA of 143.3 uA, so 76, 18 and 6 %. The MIM takes about 79 % of the area before routing (bank 18552 and fixed array 5703 of 30555 um2) and the quad 14 %. The measured figures of step 6 are not run yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The beta multiplier has a stable state at zero current. At ss, -40 C, with a start-up leg too weak to leave it, the VDD current settles at once to leakage plus the start-up current, so the startup figure reads about 0.1 us and the row passes on a dead block.
     - passes a dead block
     - Both startup runs also require the settled VDD current to match the conducting-state current at that corner within a stated tolerance, and print a failing time otherwise.
     - The startup bench takes the final value from the conducting-state operating point, judges that op conducting only if the SA leg carries half of its VDD current, and prints 1000 us for a run whose settled current lies more than 5 % from it. tests/test_bench_startup.tcl applies tests/faults/startup_leg_weak.patch (the injector's drain cut from the core) to a copy of the netlist: at ss, -40 C the VDD run settles at 0.66 uA against 103.4 uA and the bench prints t_ready_us = 1000, while the PD run still starts, because releasing PD kicks the core. An injector 16 times weaker (L of 8 um) still starts at ss, -40 C, so that weakening is not caught.
   * - R2
     - Trapezoidal integration runs an LC tank slow by about (w h)^2/12, which is 0.36 % (1.5 MHz) at 30 points per RF period, so a tank 1.19 % off would read 0.82 % and pass.
     - passes frequency
     - The frequency figure is taken from runs with at least 100 points per RF period. Regeneration runs at coarser steps shift the input frequency by the known step error.
     - bench/step_error.sp runs a lossless 4.7 nH tank at 403.5 MHz and reads -0.363 % at 30 points and -0.033 % at 100 points per period, which tests/test_step_error.tcl holds against the formula. The bank bench takes every frequency from kicked runs at 100 points per period of the band's highest frequency, about 107 points per period of f0, and tests/test_bench_bank.tcl holds its window at tt, 27 C to 25 periods and 2684 points against 2683 by hand. The regeneration bench runs at 30 points a period and moves its input by the step error, from 403.5 MHz to 402.035 MHz (atan(pi/30)/(pi/30) of it). At tt, 27 C its kicked tank rings at 401.736 MHz between 80 and 190 ns, which less the step error is 403.200 MHz, within 0.004 % of the SA-state resonance that the bench takes at 100 points a period (tests/test_bench_regen.tcl). Before this move the input sat 1.5 MHz further from the tank, and the ratio at tt, 27 C read 5.47 instead of 7.62.
   * - R3
     - At QUENCH rise the tank common mode falls about 0.5 V into up to 32 pF of bank MIM. Stiff VSS holds cost the tail about 16 pC (50 ns of the SA window at 310 uA); weak ones let the on-units' switch nodes fall to about -0.5 V and forward-bias their junctions, every cycle.
     - costs sensitivity, risks junction forward bias
     - The gate of mim_unit's VSS hold devices is its own port, HOLD, apart from the switch gate EN, so the bank can turn the VSS holds off while QUENCH is low and the capacitors keep their on-state charge between cycles. The settling is budgeted with the whole bank on.
     - The netlist gates each bank bit's HOLD by QON, a transmission gate from CODE[k] that is pulled to VSS while QUENCH is low or PD is high, so the holds are off in the off-time and the bank keeps its charge. HOLD0 follows QON within 2.2 ns at fs, 125 C and 2.0 ns at ss, -40 C (tests/test_netlist.tcl). The engine's settling budget and the settling run of tests/test_sizing.tcl: 0.6 to 7.8 ns at 5.6 nH in the study after the repairs of the SR time, and at tt, 27 C two quench cycles of the 6.8 nH test design settle in 3.35 ns against the engine's 3.53 ns with the switch nodes at -0.046 V or above, while holds left on let them dip to -0.266 V (test_sizing in the CI run at 8215bc1, where the drawn quad's area has moved that design's quad back to 96 fingers at L 0.3 um; with the 128 fingers at L 0.5 um that it carried before, the engine's 6.8 ns lay 54 % from the 4.4 ns of ngspice). The quad's tiler (step 5, first part) is built, the bank's is not yet. The regeneration bench found the other side of this choice: with QUENCH low an on-unit's switch nodes float, so after power-down or a long pause they sit near VDD and the first on-time sees an open bank for about 80 ns (the kicked tank rang at 425 MHz for its first 25 ns at tt, 27 C in a probe outside the repository). In periodic operation each on-time's holds bring the nodes back down, and the bench starts every on-time from that periodic charge (doc/sensitivity.rst). Whether the block may need a first cycle after PD before it receives is a question for attempt 2.

Probe of the quad on the tank
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - In the cross-coupled quad each pfet's VSD equals its VSG, 0.08 to 0.2 V at 125 C, so its output conductance takes about a quarter of its gm, and the net Gm/I stayed at 6.3 to 7 per volt at 125 C against the 9 that the hand estimate assumed.
     - blocks sensitivity or current
     - The engine sizes the quad for the largest (Gm/I)/F with Gm net of output conductance and reports it per point.
     - The engine simulates the quad on the tank at every point (sizing/quad.tcl). Its net Gm/I at 5.6 nH is 10.9 to 11.2 per volt at -40 C and 5.1 (fs) to 7.4 (sf) at 125 C, and the tables at VDS 0.2 V read 1.22 and 1.40 times the simulated figure at ff and fs, 125 C and about 1.05 times elsewhere. The critical current at tt, 27 C agrees with a kicked tank in ngspice within 0.5 % (tests/test_sizing.tcl, case sizing_critical_tt27).
   * - P2
     - F - 1 = 1/(4 Vt Gm/I) held to about 10 % (F about 2.3 at 125 C), so the ratio at 125 C is at most about 9 within 150 uA at zero offset (3.3 nH) and about 6.7 at the worst offset.
     - the sensitivity row at 125 C is likely out of reach
     - The engine prints the thermal bound beside each prediction, and the measurement definitions are not changed. A row out of reach after three recorded attempts stays printed as unmet with its best figure.
     - The engine's F from .noise of the quad is 2.13 to 2.97 at 5.6 nH, and agrees with a .noise of the tank as built within 3.6 % at tt, 27 C on the 6.8 nH test design (tests/test_sizing.tcl). The thermal bound of the sized quad within the current and area rows is 6.29 to 9.70 and below 10 at every point (doc/sizing.rst, table "Thermal bound"), and the prediction is 0.70 to 0.92 of it. regen.ratio_100u at 125 C is 5.01 to 6.28 at schematic level (signoff run at 8ae2016 after the repairs of the SR time).
   * - P3
     - At ss, -40 C the tail node sat at 0.01 to 0.09 V at the critical current, which leaves no room for a saturated tail.
     - blocks function at ss, -40 C
     - The engine sizes quad and tail together for the tail's headroom at every point and reports the tail node voltage.
     - The engine reports the tail node at the SA and SR currents against the mirror unit's headroom, now the drain voltage at which the unit carries 95 % of its current at VDS = VG, and prints the margin at every point (doc/sizing.rst, table "Tail margin"). See S4.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - At the fast-pfet corners at 125 C the pfet's VSD = VSG falls to 0.06 to 0.26 V, and the critical current at 3.3 nH is 556 to 868 uA depending on width, so the SA leg alone averages over 150 uA. A wider pfet helps the tail at ss, -40 C and makes this worse.
     - blocks current at fast hot corners, and sensitivity
     - The engine studies the quad over a grid of pfet and nfet widths at all 15 points, reports the best fixed width and the best width per point, and takes the lower bound on L from the current row at the fast hot corners.
     - The engine studies 144 quads at all 15 points. At 5.6 nH the fixed quad is 256 um of pfet and 1024 um of nfet at L = 0.3 um since the repairs of the SR time (L = 0.5 um before). The current row bounds L from below at 5.6 nH (143.1 uA there, 169.5 uA at 4.7 nH). The regeneration bench measures 154.9 uA at fs and 151.7 uA at ff, 125 C, both over the row (signoff run at 8ae2016 after the repairs of the SR time).
   * - Q2
     - The SA-state resonance sits 0.3 to 0.4 % above the free-running frequency at the SR current, so a code picked by the free-running frequency leaves the SA resonance 1.1 to 1.7 MHz off the input.
     - blocks sensitivity
     - The regeneration bench picks the code by the SA-state resonance, and the engine predicts both frequencies and their shift for every code.
     - The engine predicts both frequencies of every code at every point (build/sizing/sro.dict and the code table of doc/sizing.rst). At 5.6 nH the shift is 0.11 to 0.27 %. The bank bench prints the SA-state resonance of the code closest to 403.5 MHz (bank.sa_code, bank.f_sa_mhz) from kicked runs at 100 points per period or more, and tests/test_bench_bank.tcl holds both of code 7's frequencies at tt, 27 C against the engine within 0.2 % (free-running 402.253 MHz against 402.424 MHz, SA state 403.103 MHz against 403.180 MHz). At the 15 points every candidate lies within 0.092 % of the engine for its code. At sf, 27 C the bench's SA pick is code 15 and the engine's 14, about half a step either side of 403.5 MHz. The regeneration bench makes the same pick at the kept TRIM and prints it (regen.code, regen.f_sa_mhz): code 15 at 402.183 MHz at sf, 27 C and sf, 125 C, and the engine's code at the other 13 points.
   * - Q3
     - With unmerged unit fingers and about twelve impulse runs a point, the extracted regeneration bench costs 2.3 to 5.3 hours on 2 cores.
     - breaks CI
     - One kicked run gives the impulse response, merged extraction, shared hold stacks and mirror switch nodes, and a device budget of about 120.
     - The netlist counts 156 devices after merging, over the budget of about 120, because the bias reference holds 46 and the leakage-safe logic 30. One quench period of the whole netlist takes 10.0 s on one core (case 10). The regeneration bench runs about 41000 time points a point at tt, 27 C: two search cycles of 2515, two SA-state runs of 3324 at 100 points per period, six on-times of about 3810, and a whole quench period of about 4100 at 10 points a period for the current. That is about 40 s on one core, so the 45 runs of the spec check took 1365 s on 2 cores in CI at 4adde4a, and the fault's 15 runs, which signoff takes one at a time, 881 s. An extracted netlist with its devices merged costs 1.5 to 3 times as much a time point if Magic's rc extraction adds nodes in that proportion (the device count stays the same), which would put the regeneration load at 28 to 56 minutes on 2 cores, so the extracted sro_core may need parasitics "c" or a merged netlist through signoff's extracted key. The timed extracted run comes with the tiler (step 5).

Findings of the sizing study
----------------------------

The sizing study at all 15 points and its review found S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The area row bounds the tank capacitance near 28 pF, because each farad of bank costs four in MIM and the MIM spread makes the bank a quarter of C. With Q = 40, Gp is then near 1.76 mS, the ratio at 27 C is at most about 9.4 even with F = 1.7 over 280 ns, and the engine's bound let L fall at no area cost.
     - the sensitivity row is out of reach at 27 C and 125 C with this capacitance density
     - The engine's bound holds the area row as well as the current row. The row is worked in three recorded attempts, and Q stays at its stated 40.
     - The engine holds Gp in its bound to 1.761 mS, the Gp of 5.6 nH, the lowest inductance of the study that fits 40000 um2, and the area row binds at all 15 points: 6.29 (ff, 125 C) to 9.76 (ss, -40 C), against 6.44 to 14.98 before (doc/sizing.rst, table "Thermal bound"). tests/test_sizing.tcl holds the binding row in both orders, the area limit just past the 5.6 nH design, and the tt, 27 C bound against a hand calculation from its printed inputs (8.082). Attempt 1 is measured at all 15 points in doc/sensitivity.rst; attempts 2 and 3 are not run yet.
   * - S2
     - The startup row read the VDD current with QUENCH low, which is the reference's alone and settles at 0.16 us, while the gate of the loaded mirror takes about 0.5 us, so a block could pass with its tail not ready.
     - breaks the startup row's meaning
     - The row reads the VDD current with QUENCH high, REGEN low and TRIM at 0, averaged over whole RF periods.
     - The startup bench runs the row that way at the 15 points at schematic level, 0.94 to 1.58 us, the longest at ss, 125 C (startup/schematic, signoff run at 8ae2016 after the repairs of the SR time). tests/test_bench_startup.tcl holds the VDD current's settling after GATE's at tt, 27 C in both runs (case "startup VDD current settles no earlier than GATE at tt, 27 C").
   * - S3
     - On a fresh clone ``make test`` alone stopped in the sizing tests because the leaf cells were not drawn, and the runner died without its closing line.
     - breaks the README's two commands
     - ``make test`` builds the cells, the sizing study and the netlist before it runs the tests. A test file that stops counts as one failure, the runner goes on, and the closing line is always printed.
     - tests/test_runner.tcl runs the runner on a tree of two test files, the first of which stops, and expects the second to run, the file to count as a failure and the closing line "2 passed, 1 failed". The runner also gives each file its own scratch folder and removes each file's globals after it, because a variable of one file broke a case of another. The fresh-clone run is part of the CI run.
   * - S4
     - The tail node sat at 0.126 V at ss, -40 C against the 0.280 V that the drawn 2 um by 1 um mirror unit needs at 2 uA, so the tail leaves saturation at the cold slow corner.
     - degrades sensitivity and the gain loop at ss, -40 C
     - The engine sizes the mirror unit for headroom at every point and the leaf cell follows.
     - The engine sizes the chosen design again with ten mirror units from 2 um by 0.5 um to 8 um by 4 um, drawn in Magic for their area, and reports each one's margins (doc/sizing.rst, table "Mirror-unit candidates"). In the study after the repairs of the SR time the tail of the 5.6 nH design sits 269 mV below the drawn unit's headroom at the SR current at sf, -40 C and below it at the SA current at five points. The room that the SR leg no longer takes lets five units fit the area row, and the engine picks 2 um by 2 um, which leaves the tail 141 mV below at the SA and 212 mV below at the SR current at sf, -40 C in 39870 um2; it is not drawn yet, because its gate capacitance would slow the mirror gate that sets the startup row (doc/sizing.rst). Longer units hold their current better, because below the knee the lvt device's output conductance costs several per cent for each 0.1 V: the best, 4 um by 4 um, still leaves the tail 49 mV below at the SA and 104 mV below at the SR current at ss, -40 C, and takes 48696 um2. The case sizing_tail_headroom of tests/test_sizing.tcl fails with these figures and is listed as a miss. The regeneration bench shows the cost at ss, -40 C: the ON envelope there ends at 4.7 mV against 25.7 mV at tt, 27 C (doc/sensitivity.rst).
   * - S5
     - While the intact design misses the sensitivity row at every point, the halved quad has nothing to flip, and a fault entry would read as caught.
     - makes the fault meaningless
     - signoff counts a catch only where the item passes without the fault, so the fault item stays open with the ratios of both designs, and the design is not narrowed for it.
     - The fault entry gm_width_halved runs, and signoff reports "spec:sensitivity fails without the fault too, so it can catch nothing". The item stays on signoff/pending with both designs' ratios (case 11).

Review of the revised plan (third round)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The tank loss had no allowance for on-chip series resistance. At 5.6 nH each 36 mohm of strap or contact adds 10 % to G0, and at ff, 125 C 43 mohm moves the current over the row.
     - blocks current after extraction
     - A loop-resistance allowance in the engine's G0, the fixed array next to the pins, tank straps as parallel metal4 and metal5 plates, full contact arrays, and the extracted passive tank's decay held against the engine's G0.
     - The engine carries 20 mohm in every G0, which adds 99.2 uS at 5.6 nH (5.6 % of Gp), and doc/sizing.rst states it for the tiler to meet. With it the largest predicted current is 143.3 uA at ff, 125 C, against 139.8 uA without (case "sizing loop allowance by hand" of tests/test_sizing.tcl holds r / (w0 L)^2). The quad's tiler keeps sro_core_quad out of the tank loop: it is a shunt element on the pins, whose tank buses are metal3 along its top and bottom edge (75.6 x 1.5 um) for the top assembly to strap from above. The extracted quad's Gnet is 0.04 % below the schematic's at the engine's critical current at tt, 27 C (``make quad``, doc/cells.rst), but it is a DC figure and does not show the loss that the drawn quad's wiring adds at 403.5 MHz. The extracted passive-tank decay comes with the bank's tiler (step 5, second part).
   * - V3
     - A stacked fixed array with its metal3 plate on one pin puts about 70 fF more on that pin, and the common-mode fall at QUENCH rise then kicks the tank by 56 to 140 uV, as much as the input builds, and corrupts the kicked run.
     - blocks sensitivity after extraction
     - The fixed array in mirrored halves, a layout check of the two pins' extracted capacitance to VSS, the engine's kick from the extracted imbalance, and a bench that subtracts the no-input run before it takes envelopes and keeps D in OFF.
     - The netlist writes the fixed array in mirrored halves: each pin takes the same terminal of one cap_mim_m3_1 group and of one cap_mim_m3_2 group (XF1 to XF4). The regeneration bench subtracts the no-input run from its kicked and impulse runs and keeps that run's end envelope as D in OFF: D stays below 0.001 mV at the 15 points of the symmetric schematic, and reaches 15.5 mV over the 30 mismatch samples at tt, 27 C, where device mismatch alone kicks the tank and sets OFF (doc/sensitivity.rst). The impulse checks agree with the kicked curve within 2.52 % at all 45 runs. The drawn quad loads its pins alike: 142.06 and 141.64 fF to VSS, 137.78 and 138.39 fF to VDD and 687.04 and 687.08 fF to TAIL in its extraction at tt, 27 C (``make quad``, doc/cells.rst). The pin-balance check of the whole bank and the engine's kick from the extracted imbalance come with the bank's tiler (step 5, second part).
   * - V4
     - At 30 points per RF period an oscillating tank runs 0.363 % slow, so a code truly 1.19 % off would read 0.83 % and pass.
     - breaks the frequency row and the model proof
     - Every frequency figure at 100 points per period or more.
     - The bank bench takes its free-running and SA-state frequencies from kicked runs at about 107 points per period of f0 (100 at the top of the screen's band), and holds code 7 at tt, 27 C within 0.2 % of the engine (see Q2). The model proof (step 7) is not built yet.
   * - V5
     - With the tank free just below critical, the startup row would ring for 0.4 to 5 us after each step and cost about 130 s a point.
     - breaks CI
     - TRIM at 0, a bench resistor across the pins, the run ended near 2.5 us, the final value from the conducting-state operating point, and the bench's time in the CI table.
     - The startup bench puts 2 w0 L (28.4 ohm at 5.6 nH) across the pins, runs 1000 RF periods (2.47 to 2.49 us) at 2 points a period with Gear integration, and takes 4 to 6 s a point. The op with a nodeset on GATE gives the final value.
