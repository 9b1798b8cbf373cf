Sensitivity
===========

The sensitivity row asks for an ON/OFF envelope ratio of at least 10 at the end of regeneration, with 100 uV across the inductor's own loss at 403.5 MHz, at every corner at -40, 27 and 125 C. Its stretch rows ask the same at 30 uV and over 30 mismatch samples at tt, 27 C. The plan's analysis finds the row out of reach at 27 C and 125 C within the area row and the stated Q of 40, so the row is worked in three recorded attempts, each measured by the regeneration bench at all 15 points. This page holds that record.

The regeneration bench
----------------------

bench/regen.tcl is a command bench: signoff runs it once for each point and each mismatch sample, and every simulation of one point runs in one ngspice process on signoff's header and netlist, one thread, at 30 time points per RF period (100 for the frequency runs). To run it at the three temperatures of one corner while you work on the design:

.. code-block:: sh

    signoff sim signoff/sro.toml regen --schematic --corner tt --samples 0

At each point the bench runs the gain loop as the loop would, then measures:

1. **Periodic state.** Every on-time starts from the operating point with QUENCH low, which holds the tank at VDD and the mirror gate at its settled level, as 700 ns of off-time do. The bank needs more: with QUENCH low its holds are off and an on-unit's switch nodes float, so the operating point alone would leave them near VDD and the first on-time would see an open bank for about 80 ns. In periodic operation the holds pull those nodes to their on-state level in every on-time, and the nodes follow the common mode up by VDD less its SA level when QUENCH falls. The bench takes both from an operating point in the SA state and sets them as the initial condition of the switch nodes (``.ic`` on ``xdut.xbK.a`` and ``xdut.xbK.b``), again after the bank code or TRIM has moved. At tt, 27 C and 125 C and at ff and fs, 125 C this gives the ratio and the current within 2 %, and the same kept TRIM and code, as a copy of the bench outside the repository that runs a whole quench period before each on-time, at two to three times the cost (both compared before the input was moved by the step error, see 4). A run that holds QUENCH high from its start, such as the pick below, takes the SA state's own node voltages.
2. **Trim search.** Each cycle is one on-time from the quenched operating point, with a fixed differential pulse of 1 mV x C across the tank at QUENCH rise. The envelope of the tank voltage over two RF periods at 40 % and 95 % of the SA window (80 and 190 ns after QUENCH rise) decides: a code whose later envelope is smaller decays. The loop starts at the engine's TRIM code, steps one code a cycle, keeps the largest code that decays, and stops after at most 15 steps. Where no code decays the ratios print 0.
3. **Bank code.** At the kept TRIM the bench screens all 16 codes by .ac in the SA state (QUENCH high, REGEN low), runs the two codes nearest 403.5 MHz as kicked tanks at 100 points per RF period, and picks the one whose ringing frequency lies closest to 403.5 MHz, as the bank bench does. Where that code differs from the engine's, the trim search runs again at the picked code from the kept TRIM.
4. **Envelopes.** Six noiseless on-times follow at the kept TRIM and picked code: no input (its end envelope is D), the input of 100 uV x Gp and of 30 uV x Gp, a run kicked at QUENCH rise, and two impulse runs at 100 ns and 220 ns after QUENCH rise. The input is a sinusoidal current across the tank, 176.09 nA for 100 uV at 5.6 nH. At 30 points a period the trapezoidal rule runs the tank 0.365 % slow while the source's sine stays exact, so the input is moved by the same step error, from 403.5 MHz to 402.035 MHz, and keeps its true offset from the tank (review case R2). Every envelope at the end of regeneration is taken over the last five RF periods before QUENCH falls.
5. **OFF envelope.** The kicked run, less the no-input run, gives the envelope E(t), and A(tau) = k E(end)/E(tau) is the envelope that a unit charge at tau leaves at the end, with k = 1/C from the SA-state resonance and the stated inductor. Each impulse run, less the no-input run, must land within 10 % of A at its time. S is the input-referred current density at the tank from .noise in the SA state, read at the SA-state resonance. OFF is then sqrt(D^2 + S/2 x integral of A(tau)^2 dtau) over the on-time.
6. **Current.** A seventh run, at 10 points a period, takes the 100 uV input over a whole quench period of 1 us, and the bench averages the VDD current over it. The current follows the tail and the bias, not the tank's phase, and the coarse step costs a third as much a microsecond.

A missing .noise output, a line of the control script's log that cannot be read, an impulse check more than 10 % from the kicked curve, or no decaying code prints ratios of 0 with the reason, never a ratio. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - ratio_100u, ratio_30u
     - ON over OFF at 100 uV and 30 uV
   * - iavg_ua
     - average VDD current over one quench period, uA
   * - trim_start, trim_kept, trim_steps
     - the search's start code, kept code (-1 when none decays) and steps
   * - code, f_sa_mhz
     - the picked bank code and its SA-state resonance
   * - on_100u_mv, on_30u_mv, off_mv, d_mv
     - the envelopes at the end of regeneration
   * - s_pa2_hz
     - S, pA^2/Hz
   * - check1_err_pct, check2_err_pct
     - the impulse runs against the kicked curve
   * - gain
     - E(end) over the kicked run's first envelope
   * - seconds
     - wall time of the point

One point takes about 40 s on one core (38.8 s at tt, 27 C in a run of tests/test_bench_regen.tcl). The noise the quench-off switches leave on the tank when QUENCH rises is not in OFF: the confirmation run reads the switches' shunt as 290 ohm and bounds that share at 2.1 % of OFF^2 at tt, 27 C.

The bench is held by tests/test_bench_regen.tcl and the confirmation by tests/test_regen_confirm.tcl, both part of ``make test``. At tt, 27 C:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - bench
     - reference
     - source
   * - input current at 100 uV (nA)
     - 176.088
     - 176.087
     - hand, 100 uV / (Q w0 L)
   * - kept TRIM against the engine's critical current
     - 202.2 to 220.2 uA
     - 229.3 uA
     - engine; the middle lies 7.9 % below, within 15 %
   * - search from TRIM 15 and from TRIM 0
     - 4 and 4
     - 4
     - the bench's own search from the engine's TRIM 5
   * - kicked tank between 80 and 190 ns at 30 points a period, less the step error (MHz)
     - 403.200
     - 403.183
     - the SA-state resonance at 100 points a period
   * - supply current at 10 points a period (uA)
     - 103.106
     - 103.104
     - the same run at 30 points a period, 0.5 %
   * - impulse checks at 100 and 220 ns
     - 1.50 % and -0.87 %
     - 10 %
     - the kicked curve
   * - ratio_100u
     - 7.6197
     - 8.4961
     - the confirmation run, bound 2.6800 (3 standard errors)
   * - variance of a trnoise and a trrandom source over 20 us, against the .noise integral
     - 0.867 and 0.859
     - 1
     - the noise-sizing check at TRIM 0, 20 %

The impulse checks lie within 2.52 % at all 15 points and all 30 samples of the signoff run below. The confirmation injects a Gaussian trrandom current of density S across the tank, sampled three times an RF period as the noise-sizing check samples it, over 50 OFF and 10 ON on-times at the bench's kept TRIM and code, and a repeat in a second ngspice process prints the same digits. It agrees with the computed ratio within its bound, but its OFF envelope, 2.79 mV against the bench's 3.37 mV, has come out low in each of three runs with their own draws (by 9.7 %, 12 % and 17 %, the first two on an earlier bench), each by 1.4 to 1.8 of its standard errors and all on the same side. Its breakpoints also take 3.4 % off the ON envelope of a noiseless run with the source silenced. The noise-sizing check (bench/noise_check.tcl, tests/test_noise_check.tcl) holds a trnoise and a trrandom source, each sized from S, to the integral of the .noise output density within 20 %, at TRIM 0 over 20 us, where the sampling error is 6 %. Its two sources read 0.86 and 0.87 of the integral, so part of that shortfall may lie in the transient source rather than in the computed OFF, and the question stays open.

Attempt 1: the DC-coupled quad at 5.6 nH
----------------------------------------

Attempt 1 is the design that the sizing study chose (doc/sizing.rst): L = 5.6 nH, a complementary quad of 64 pfet fingers of 4 um at L = 0.35 um and 512 nfet fingers of 2 um at L = 0.5 um per side, an SA leg of 65 mirror units plus 9 per TRIM step, and an SR leg of 106 units for the last 100 ns of the 300 ns on-time, as netlist/sro_core.spice held it at that commit. The figures below are from ``signoff run signoff/sro.toml`` at commit 285dbe1 (the spec check, at schematic level), and the halved quad's from the same run's fault gm_width_halved. The engine's figures are its predictions at the chosen code's offset and its thermal bound within the current and area rows.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 12 10 16 12

   * - point
     - ratio, 100 uV
     - ratio, 30 uV
     - halved quad
     - engine
     - TRIM kept / engine
     - code / engine
     - current (uA) measured / engine
     - bound
   * - tt, -40 C
     - 8.69
     - 2.65
     - 8.79
     - 8.46
     - 2 / 2
     - 7 / 7
     - 88.4 / 83.8
     - 9.52
   * - tt, 27 C
     - 7.62
     - 2.30
     - 7.52
     - 7.41
     - 4 / 5
     - 7 / 7
     - 103.1 / 93.9
     - 8.08
   * - tt, 125 C
     - 6.31
     - 1.90
     - 6.42
     - 6.14
     - 7 / 10
     - 7 / 7
     - 131.8 / 118.2
     - 6.66
   * - ss, -40 C
     - 7.50
     - 2.25
     - 7.64
     - 7.88
     - 5 / 4
     - 1 / 1
     - 74.6 / 73.4
     - 9.76
   * - ss, 27 C
     - 6.95
     - 2.09
     - 6.58
     - 7.18
     - 6 / 7
     - 1 / 1
     - 90.8 / 81.8
     - 8.36
   * - ss, 125 C
     - 5.84
     - 1.75
     - 5.50
     - 5.88
     - 8 / 12
     - 1 / 1
     - 111.9 / 101.5
     - 7.05
   * - ff, -40 C
     - 6.67
     - 2.28
     - 1.78
     - 7.68
     - 0 / 0
     - 14 / 14
     - 98.4 / 91.3
     - 9.47
   * - ff, 27 C
     - 6.30
     - 1.95
     - 1.58
     - 6.43
     - 2 / 3
     - 14 / 14
     - 112.4 / 104.2
     - 7.99
   * - ff, 125 C
     - 5.73
     - 1.73
     - 1.36
     - 5.61
     - 6 / 9
     - 14 / 14
     - 155.4 / 143.3
     - 6.29
   * - sf, -40 C
     - 7.72
     - 2.32
     - 1.42
     - 7.63
     - 2 / 2
     - 14 / 14
     - 75.2 / 80.4
     - 9.57
   * - sf, 27 C
     - 6.34
     - 1.91
     - 1.55
     - 6.20
     - 4 / 5
     - 15 / 14
     - 97.2 / 91.6
     - 8.09
   * - sf, 125 C
     - 4.97
     - 1.49
     - 1.47
     - 5.26
     - 7 / 10
     - 15 / 14
     - 127.8 / 115.8
     - 6.68
   * - fs, -40 C
     - 6.97
     - 2.11
     - 7.04
     - 7.11
     - 1 / 2
     - 1 / 1
     - 88.4 / 84.7
     - 9.55
   * - fs, 27 C
     - 6.23
     - 1.87
     - 5.89
     - 6.28
     - 3 / 5
     - 1 / 1
     - 100.3 / 95.0
     - 8.14
   * - fs, 125 C
     - 5.13
     - 1.54
     - 4.33
     - 4.60
     - 9 / 12
     - 0 / 0
     - 158.4 / 139.5
     - 6.33

The best figure of attempt 1 is its worst point, 4.97 at sf, 125 C. The ratio lies between 4.97 and 8.69 (tt, -40 C), below 10 at every point, and the 30 uV row between 1.49 and 2.65. The engine predicted 4.60 to 8.46, within 6 % of the measured ratio at 13 points and within 15 % at all 15. The current row is missed at fs, 125 C (158.4 uA) and ff, 125 C (155.4 uA). Over the 30 mismatch samples at tt, 27 C the ratio is 1.13 to 7.19, the 30 uV ratio 0.81 to 2.51, and the current 94.3 to 111.2 uA.

What the measurement shows:

- **The SA current is not steady.** When QUENCH rises, the mirror legs' drains leave 0 V and their gate charge, about 0.83 fC a unit, kicks the mirror gate up. The reference's diode unit (33.7 uS) then restores the gate with a time constant near 105 ns. At tt, 27 C with TRIM 7 the SA current lies 50 % above its settled value 10 ns after QUENCH rise, 19 % at 100 ns and 8 % at 190 ns, and at tt, 125 C with TRIM 13 84 %, 33 % and 15 %. The SR leg kicks the gate again at REGEN rise. The engine assumes a steady SA current after a few ns. The kept code and the current show the difference more than the ratio does. The search compares envelopes at 80 and 190 ns, after the largest swing.
- **The gain loop keeps other codes than the engine.** The kept TRIM lies below the engine's by one to four codes at 11 points and above it by one at ss, -40 C, as the excess SA current that lasts into the compare window would make it: the tank grows at codes that the engine holds below critical.
- **The SR step is weak at the slow and cold corners.** At ss, -40 C the ON envelope ends at 4.7 mV, against 25.7 mV at tt, 27 C, with a gain of 6.1 from the kick to the end, because the tail leaves the mirror unit's headroom at the SR current (miss:sizing_tail_headroom).
- **Mismatch kicks the tank.** In the mismatch samples the no-input run ends at up to 15.5 mV, against 0.7 mV at the least, because the common-mode fall at QUENCH rise meets unequal device capacitances on the two pins. D then sets OFF, and the ratio falls to 1.13 at the worst sample. These figures, and those of the resized quad below, overstate the mismatch: the netlist writes each merged group of fingers or mirror units as one leaf device inside an instance with a multiplier, so the kit, which scales a device's mismatch by 1/sqrt(l w mult), draws one mismatch for the whole group at the size of a single finger.
- **The halved quad fails at every point, as does the intact one.** It reads 1.36 (ff, 125 C) to 8.79 (tt, -40 C), lower than the intact quad at 11 points and higher by at most 2 % at tt, -40 and 125 C, ss, -40 C and fs, -40 C. At the ff and sf points, where the MIM is low, it loses half the quad's capacitance and the bank runs out (code 15), and the ratio falls to 1.36 to 1.79. signoff counts no catch, because the row fails without the fault too.

The figures of the SA current and its causes come from a schematic probe outside the repository, which held the mirror gate on an ideal source or split the gate line to separate the causes. The same probe tried repairs on copies of the netlist. A fourfold reference current with a charge-cancelling capacitor on the gate, switched with QUENCH and weighted by TRIM, held the SA current within 4 % at 10 ns and 1.1 % from 50 ns on at tt, 27 C and 125 C, fs, 125 C and ss, -40 C, for 6 uA more with QUENCH low, about 113 um2 of gate and 35 devices, and its TRIM switches leaked 8 uA in the SA state at fs, 125 C. It moved the kept TRIM to within one code of the engine's at tt, 27 C and 125 C, but changed the ratio there by less than 2 % (on the bench before its input was moved by the step error). A MOS capacitor alone on the gate slowed the bias beyond the startup row.

The engine's thermal bound, which holds the area row as well as the current row, lies between 6.29 (ff, 125 C) and 9.76 (ss, -40 C) and is below 10 at every point. Its inputs at every point are in doc/sizing.rst, table "Thermal bound". At tt, 27 C the current row leaves an SA budget of 407.3 uA, but the area row holds Gp to 1.761 mS, the Gp of 5.6 nH, the lowest inductance whose design fits 40000 um2, so the bound takes 229.3 uA, where the quad's Gm is 2.089 mS, with the design's other loss of 328.3 uS, F = 2.44 and the whole 300 ns on-time, and gives 8.08. The area row binds at all 15 points. The measured ratio lies 5 % (tt, 125 C) to 30 % (ff, -40 C) below the bound.

Attempt 1 resized after the repairs of the SR time
--------------------------------------------------

The repairs of the engine's SR time (doc/sizing.rst) moved its pick at 5.6 nH. The quad's room now comes from each candidate's own design, SR leg included, in place of an SR leg taken as large as the SA leg, and the pick counts the tail's margin at the SR current. The study keeps 5.6 nH and 100 ns and now picks 64 pfet fingers of 4 um at L = 0.35 um and 512 nfet fingers of 2 um at L = 0.3 um per side, an SA leg of 63 mirror units plus 9 per TRIM step, and an SR leg of 102 units, which is netlist/sro_core.spice now; the engine's worst ratio went from 4.60 to 4.44 (4.14 to 4.01 at half a bank step). The figures below are from ``signoff run signoff/sro.toml`` on that netlist (8ae2016, the spec check at schematic level), and the halved quad's from the same run's fault gm_width_halved.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 12 10 16 12

   * - point
     - ratio, 100 uV
     - ratio, 30 uV
     - halved quad
     - engine
     - TRIM kept / engine
     - code / engine
     - current (uA) measured / engine
     - bound
   * - tt, -40 C
     - 8.72
     - 2.66
     - 7.04
     - 8.49
     - 2 / 2
     - 7 / 7
     - 85.3 / 81.6
     - 9.44
   * - tt, 27 C
     - 7.62
     - 2.30
     - 5.98
     - 7.42
     - 4 / 5
     - 7 / 7
     - 100.2 / 91.9
     - 8.06
   * - tt, 125 C
     - 6.28
     - 1.89
     - 4.55
     - 6.11
     - 7 / 10
     - 7 / 7
     - 128.7 / 116.2
     - 6.66
   * - ss, -40 C
     - 8.21
     - 2.46
     - 9.50
     - 8.21
     - 5 / 4
     - 1 / 1
     - 71.0 / 71.7
     - 9.70
   * - ss, 27 C
     - 7.13
     - 2.14
     - 7.91
     - 7.24
     - 6 / 7
     - 1 / 1
     - 88.2 / 80.3
     - 8.36
   * - ss, 125 C
     - 5.79
     - 1.74
     - 6.83
     - 5.82
     - 8 / 12
     - 1 / 1
     - 109.4 / 100.0
     - 7.07
   * - ff, -40 C
     - 6.41
     - 2.22
     - 1.04
     - 7.44
     - 0 / 0
     - 14 / 14
     - 94.8 / 88.6
     - 9.38
   * - ff, 27 C
     - 6.43
     - 1.98
     - 0.86
     - 6.49
     - 2 / 3
     - 14 / 14
     - 108.9 / 101.7
     - 7.94
   * - ff, 125 C
     - 5.89
     - 1.77
     - 0.92
     - 5.72
     - 6 / 9
     - 14 / 14
     - 151.7 / 140.8
     - 6.29
   * - sf, -40 C
     - 7.39
     - 2.22
     - 0.38
     - 7.31
     - 2 / 2
     - 14 / 14
     - 72.8 / 78.4
     - 9.49
   * - sf, 27 C
     - 6.32
     - 1.90
     - 0.09
     - 6.25
     - 4 / 5
     - 14 / 14
     - 94.7 / 89.6
     - 8.06
   * - sf, 125 C
     - 5.60
     - 1.68
     - 0.34
     - 5.47
     - 7 / 10
     - 14 / 14
     - 125.2 / 113.9
     - 6.67
   * - fs, -40 C
     - 7.30
     - 2.22
     - 8.74
     - 7.42
     - 1 / 2
     - 1 / 1
     - 85.1 / 82.5
     - 9.49
   * - fs, 27 C
     - 5.95
     - 1.80
     - 7.55
     - 6.34
     - 4 / 5
     - 1 / 1
     - 104.3 / 93.0
     - 8.13
   * - fs, 125 C
     - 5.01
     - 1.51
     - 6.35
     - 4.44
     - 9 / 13
     - 0 / 0
     - 154.9 / 143.1
     - 6.37

The ratio lies between 5.01 (fs, 125 C) and 8.72 (tt, -40 C), a little above the earlier quad's 4.97 to 8.69, and the 30 uV row between 1.51 and 2.66. The engine predicted 4.44 to 8.49, within 3 % of the measured ratio at 12 points, 6 % at fs, 27 C and 13 to 14 % at fs, 125 C and ff, -40 C. The current row is missed at fs, 125 C (154.9 uA) and ff, 125 C (151.7 uA), less than before. The impulse checks lie within 4.2 %. Over the 30 mismatch samples at tt, 27 C the ratio is 1.13 to 7.58, the 30 uV ratio 0.91 to 2.35, the current 92.0 to 107.9 uA, and the no-input envelope D 0.56 to 22.5 mV. The halved quad now reads above the intact one at the six ss and fs points, by up to 27 % (fs, 125 C), where a smaller quad needs less SA current; at ff and sf the bank runs out (code 15) and it falls to 0.09 to 1.04. The engine's thermal bound within the current and area rows lies between 6.29 (ff, 125 C) and 9.70 (ss, -40 C), and the measured ratio 5 % (tt, 27 C) to 32 % (ff, -40 C) below it. What the measurement of the earlier quad showed above holds for this one as far as these figures go; the SA current's kick at QUENCH rise was probed on the earlier quad only.

Attempts 2 and 3
----------------

Attempts 2 and 3 are not run yet. Attempt 2 works on the quad at the hot corners and on the bank's loss, and attempt 1 adds a first task to it: an SA current that holds steady from QUENCH rise to REGEN. Attempt 3 works on the bank's share of the area, to let C grow toward 40 pF within the area row. The sensitivity row stays on signoff/pending, with the figures of its two stretch rows in its reason, until an attempt meets it, or until three attempts and the analysis show it out of reach.
