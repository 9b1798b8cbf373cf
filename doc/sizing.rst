Sizing
======

The sizing engine takes every size of ``sro_core`` and every prediction of its rows from the thesis model of the super-regenerative oscillator (Fu, *Ultra-Low-Power Super Regenerative Receivers for Wireless Communication*, sections 2.2 to 2.5) and from the gm/ID tables of doc/tables.rst. The model is the Tcl package sizing/theory.tcl. This page describes the model and how to call it, then the engine that sizes the block on it, and ends with the tables of the last sizing study.

The model
---------

The block is a parallel tank whose conductance the quench controls. The off-chip inductor is L in series with Rs = w0 L / Q, and the on-chip capacitance C = 1/(w0^2 L) tunes it to f0 = 403.5 MHz. Across the tank sit the loss of the bank and the output conductance of the quad, and the quad's negative conductance Gm, which the tail current sets. The tank neither grows nor decays when Gm equals the critical conductance

    G0 = Gp + G_bank + G_out,   Gp = Rs / (w0 L)^2 = 1 / (Q w0 L)

and its envelope A(t) follows

    dA/dt = -w0 delta(t) A + I(t) / (2 C),   delta(t) = (G0 - Gm(t)) / (2 w0 C)

where I(t) is the in-phase amplitude of the input current. Gp is exact here, not an approximation. The characteristic equation of the L-Rs-C tank with a conductance G across it is s^2 L C + s (Rs C - G L) + 1 - G Rs = 0, whose roots have a real part of zero at G = Rs C / L, which is 1/(Q w0 L) when C = 1/(w0^2 L). At that point the tank rings at w0 sqrt(1 - 1/Q^2), 0.03 % below f0 at Q = 40. The parallel equivalent 1/(Rs (Q^2 + 1)) of eq. 4.3 is 0.06 % lower than Gp at Q = 40, and it is not the critical conductance.

For the complementary quad (section 3.3.D, eq. 3.9 rederived for a differential tank) both cross-coupled pairs lie across the tank, so Gm = (gmN + gmP)/2 and the output conductance is G_out = (gdsN + gdsP)/2.

Four quantities of the quench carry the thesis's results. They all come from the exponent w0 times the integral of delta:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - function
     - definition
     - meaning
   * - sensitivity g(t)
     - exp(w0 integral from 0 to t of delta), eq. 2.21
     - the weight with which an input at time t reaches the end of regeneration
   * - super-regenerative gain u(t)
     - exp(-w0 integral from 0 to t of delta), eqs. 2.22 and 2.37
     - the growth of the envelope since time 0
   * - envelope p(t)
     - exp(-w0 integral from t2 to t of delta), eq. 2.23
     - the pulse shape, 1 at its peak t2
   * - regenerative gain Kr
     - G0 / (2 C) times the integral of g, eq. 2.25
     - the response over the passive response I/G0

An input of amplitude I leaves the envelope A = (I / G0) Kr u(t), which is eq. 2.27 with the passive gain K0 = 1/G0.

Quench responses
----------------

Under a step-controlled quench (eqs. 2.43 to 2.49) Gm steps at time 0 from a level below G0 to one above it. The envelope decays at a = (G0 - Gm_before)/(2 C) before the step and grows at b = (Gm_after - G0)/(2 C) after it, so

    rise time from A1 to A2 = ln(A2 / A1) / b
    sensitivity width = integral of g over its peak = 1/a + 1/b
    -3 dB bandwidth = sqrt(x) / pi,   x = (sqrt((a^2 + b^2)^2 + 4 a^2 b^2) - (a^2 + b^2)) / 2

Under a slope-controlled quench (eqs. 2.34 to 2.40) Gm rises through G0 at time 0 at a slope s in S/s. With k = s / (2 C) the envelope is A0 exp(k t^2 / 2) about its least value A0 at the crossing, so

    rise time from A1 to A2 = sqrt(2 ln(A2/A0) / k) - sqrt(2 ln(A1/A0) / k)
    sigma = 1 / sqrt(k),  sensitivity width = sqrt(2 pi) sigma
    -3 dB bandwidth = sqrt(ln 2) / (pi sigma)    (eq. 2.42, the full width)

Any other quench, such as the two-step quench of the block, is given as a list of time and Gm pairs, straight between its points and held outside them. Two points at one time make a step. The model then integrates delta exactly over each straight piece and the sensitivity curve with Simpson's rule, on steps fine enough that ln g changes by at most 0.05 between them.

The ON/OFF ratio
----------------

The ratio of the sensitivity row is the amplitude signal-to-noise ratio of the sensitivity window, because the ON and OFF envelopes see the same gain while the oscillator is linear. For an input current of amplitude V Gp over a window T, with a noise density at the tank of 4 k T_abs F Gp, the per-quadrature SNR and the ratio are

    SNR = V^2 Gp T / (4 k T_abs F),   ratio = sqrt(SNR / 2)

because the RMS OFF envelope holds both quadratures. An input df off the tank keeps the fraction sinc(pi df T) = sin(pi df T) / (pi df T) of its signal while the noise stays. A window that sits slightly off critical at a net rate r (above 0 when damped) weighs its signal with (1 - e^-rT)/r and its noise with (1 - e^-2rT)/(2r), so the ratio sees the effective window signal^2/noise in place of T. A damped and a growing window of the same |r| weigh alike. In general the effective window of a quench is

    T_eff = |integral of g(t) e^(j 2 pi df t) dt|^2 / integral of g(t)^2 dt

which gives T for a flat window, T sinc^2(pi df T) for an offset and the weighting above for a damped window, and which counts the part of the sensitivity curve that lies in regeneration.

Calling the model
-----------------

Source sizing/theory.tcl in tclsh. Every input is in SI units, and every procedure refuses a value that is not a finite number or lies outside its range, with an error that names the input.

.. code-block:: tcl

   source sizing/theory.tcl
   set tank [theory::tank 4.7e-9 40]        ;# L, Q, and f0 (403.5e6 if left out)
   set g0 [theory::critical $tank]           ;# add bank loss and output conductance if known
   theory::step_rise $tank $g0 3.0e-3 1e-3 0.1
   theory::ratio 100e-6 [dict get $tank gp] 250e-9 125 2.3

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - procedure
     - returns
   * - ``theory::tank L Q ?f0?``
     - dictionary of l, q, f0, w0, c, rs and gp
   * - ``theory::critical tank ?bank? ?output?``
     - G0 in S
   * - ``theory::quad gmN gmP gdsN gdsP``
     - dictionary of the differential gm and gds of the quad
   * - ``theory::delta tank G0 Gm``, ``theory::rate tank G0 Gm``
     - delta, and the envelope's decay rate w0 delta in 1/s
   * - ``theory::exponent tank G0 quench t1 t2``
     - w0 times the integral of delta from t1 to t2
   * - ``theory::sensitivity``, ``theory::sr_gain`` (``tank G0 quench t``), ``theory::envelope tank G0 quench t2 t``
     - g(t), u(t) and p(t)
   * - ``theory::regen_gain``, ``theory::width``, ``theory::bandwidth`` (``tank G0 quench start end``)
     - Kr, sensitivity width in s and full -3 dB bandwidth in Hz over a window
   * - ``theory::response tank G0 quench start end df``
     - the amplitude response at df from the tank, 1 at df = 0
   * - ``theory::effective_window tank G0 quench start end ?df?``
     - T_eff in s
   * - ``theory::step tank G0 Gm_before Gm_after``
     - dictionary of width, bandwidth and regen_gain
   * - ``theory::step_gain tank G0 Gm_after t``, ``theory::step_rise tank G0 Gm_after A1 A2``
     - u(t) after the step, and the rise time from A1 to A2
   * - ``theory::slope tank G0 s``
     - dictionary of sigma, width, bandwidth and regen_gain
   * - ``theory::slope_gain tank G0 s t``, ``theory::slope_rise tank G0 s A0 A1 A2``
     - u(t) from the crossing, and the rise time from A1 to A2 above the least envelope A0
   * - ``theory::snr V Gp T temp F``, ``theory::ratio V Gp T temp F``
     - per-quadrature SNR and the ON/OFF ratio, temp in C
   * - ``theory::offset_loss df T``
     - abs(sinc(pi df T))
   * - ``theory::window r T``
     - dictionary of the signal, noise and effective weights of a window

A tank needs Q above 1, because only then does it ring at its critical conductance. A rise time needs the second amplitude to be the larger, and a step or slope that does not take Gm through G0 is refused, because the tank would not regenerate.

Printed slips of the thesis
---------------------------

The thesis is read from a text extraction, and some printed equations carry slips. Each was rederived before use, and the model uses the form in the last column.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - equation
     - printed
     - used
   * - system after eq. 2.7
     - w0 = 1/(LC)
     - w0 = 1/sqrt(LC), as in Table I
   * - eq. 2.11
     - the term 1/delta(t)
     - delta'(t)/w0, which the thesis then drops for a slow quench, as the model does
   * - eqs. 2.21 and 2.22
     - section 2.3 calls the sensitivity s(t) in its text and gives the super-regenerative gain the symbol s(t)
     - g(t) for the sensitivity and u(t) for the gain, as after eq. 2.20
   * - eq. 2.26
     - K0 = 1/60
     - K0 = 1/G0, the k0 of Table I
   * - eq. 2.39
     - exp(-C w^2 / G'), which grows with w for G' < 0
     - exp(-C w^2 / abs(G')), as eq. 2.40 has it
   * - eqs. 2.43 to 2.49
     - G0 and G1 are the net conductances before and after the step, not the critical conductance of Table I
     - the rates a and b above, each taken from G0 and the Gm on its side of the step
   * - eq. 2.49
     - there is no eq. 2.48, and two equations carry the number 2.49
     - the code cites "eq. 2.49, first" for the response and "eq. 2.49, second" for u(t)
   * - eq. 2.49, first
     - the factor G0 G1 / (2C (G0 + G1)), which makes abs(H) at w0 equal 2C / (G0 + G1), a time
     - G0 G1 / (4 C^2), the normalisation of eq. 2.47 that makes abs(H) at w0 equal 1, as eq. 2.32 requires; the -3 dB bandwidth does not depend on this factor
   * - eq. 3.9
     - -1/(RP + RN) = -gmN/2 - gmP
     - -(gmN + gmP)/2, because both pairs lie across the differential tank and their conductances add
   * - eq. 4.3
     - G_L = 1/(Rs (Q^2 + 1)), approximately Rs/(w L)^2
     - Rs/(w0 L)^2, which is the exact critical conductance (see the model above)

The printed signs of eqs. 2.34 to 2.38, 2.40, 2.41 and 2.43 to 2.47 and of the second eq. 2.49 agree with the derivation. Eqs. 2.45 to 2.47 take the Fourier transform with e^(-j w t) and eq. 2.33 with e^(+j w t), which changes no magnitude. The factor w/w0 of eqs. 2.32, 2.40 and 2.49 changes the response by at most 0.4 % within 1.6 MHz of f0, the largest offset the bank leaves, and the model leaves it out of the bandwidth and the offset loss, as eq. 2.42 does.

Checks
------

``tclsh tests/run.tcl test_theory`` (part of ``make test``) holds the model to three references at L = 4.7 nH, Q = 40, f0 = 403.5 MHz, and prints every pair. The figures below are from that run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand
     - model
     - unit
   * - C
     - 33.10208
     - 33.10208
     - pF
   * - Gp
     - 2.098064
     - 2.098064
     - mS
   * - Rs
     - 0.2978937
     - 0.2978937
     - ohm
   * - step rise, 1 to 100 mV, Gm 3.0 mS after the step
     - 338.0301
     - 338.0301
     - ns
   * - step sensitivity width, Gm 1.8 to 3.0 mS
     - 295.5162
     - 295.5162
     - ns
   * - step -3 dB bandwidth, the same step
     - 1.308117
     - 1.308117
     - MHz
   * - slope rise, 10 to 100 mV from 1 mV, s = 2e4 S/s
     - 51.14166
     - 51.14166
     - ns
   * - slope sensitivity width, the same slope
     - 144.2174
     - 144.2174
     - ns
   * - slope -3 dB bandwidth, the same slope
     - 4.606119
     - 4.606119
     - MHz
   * - ratio, 100 uV, 250 ns, 27 C, F = 2.1
     - 8.679884
     - 8.679884
     -
   * - offset loss, 1.6 MHz over 250 ns
     - 0.7568267
     - 0.7568267
     -

The hand figures hold the model to 0.1 %. A fourth-order Runge-Kutta integration of the envelope equation, written in the test apart from the model, holds the step and slope rise times and the decay before a step to 0.1 %, as it does the envelope that a window 2 % below critical followed by a step leaves from an input of 100 uV x Gp. The model's numerical integrals agree with its closed forms to 0.01 %.

The behavioural bench bench/envelope_tank.sp is a second simulation. It runs two ngspice tanks of L, Rs and C with a B-source conductance, one stepped from 1.8 to 3.0 mS at 100 ns and one ramped from 1.0 mS at 2e4 S/s, both kicked to 1 mV, and reads their envelopes from the stored energy. It uses ideal elements, because it checks the model and not the block.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - bench
     - model
     - unit
   * - step, ln of the decay over 100 ns (delta above 0)
     - -0.4549
     - -0.4502
     -
   * - step rise, 2 to 200 mV (delta below 0)
     - 339.0
     - 338.0
     - ns
   * - ramp, ln of the least envelope over the kick
     - -0.4659
     - -0.4553
     -
   * - ramp, time of the least envelope
     - 55.55
     - 54.90
     - ns
   * - ramp rise, 2 to 200 mV
     - 109.0
     - 108.0
     - ns

The test holds each pair within 5 % and requires the step tank to decay while delta is above 0. The energy envelope sqrt(2E/C) ripples at twice the carrier by 1/(2Q) either way, 2.5 % peak to peak, a figure derived from the loss per cycle and read as about that from the ramp tank between 50 and 60 ns in a scratch run of the bench. The least envelope falls on a trough of that ripple, which accounts for the 0.011 between the bench and the model in its log.

The sizing engine
-----------------

The engine is sizing/sro.tcl. It reads the corners and the limits of the specification from signoff/sro.limits.toml, simulates what the model cannot take from the gm/ID tables, sizes the block at every E12 inductance from 2.7 to 12 nH, predicts every row at the 15 points, and keeps the inductance that meets the most rows other than the sensitivity row and then gives the largest worst ratio at half a bank step. Run it with

.. code-block:: sh

   make sizing

which writes build/sizing/sro.dict and build/sizing/sizing.rst and copies the latter over this page. The section after this one is generated, so you change the engine, not that text. Signoff holds this page to a fresh run through its ``[[rebuilt]]`` entry, so a page that no longer matches the engine fails sign-off. ``tclsh sizing/sro.tcl`` alone runs the study into build/sizing and takes these options:

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - option
     - default
     - meaning
   * - ``-out``
     - build/sizing
     - run folders, cache and outputs
   * - ``-inductors``
     - the E12 values from 2.7 to 12 nH
     - inductances to study, in H, each within 2.7 to 12 nH
   * - ``-regen_times``
     - ``"60e-9 100e-9"``
     - SR times to study, in s, each above 0 and below the 300 ns on-time
   * - ``-limits``
     - signoff/sro.limits.toml
     - corners and limits of the specification
   * - ``-tables``
     - tables
     - folder of the gm/ID tables
   * - ``-page``
     - doc/sizing.rst
     - page whose text above the generated section is kept
   * - ``-kit``
     - sky130A
     - the only kit on this machine
   * - ``-jobs``
     - 5
     - ngspice runs at once, one thread each

An input out of range, an unknown kit or corner, a missing or garbled table, a limits file without its rows or its tt corner at 27 C, or an ngspice error stops the run before the sizes and the page are written. Decks already written to build/sizing stay there. An SR time that is not a number, is 0 or below, or is not shorter than the on-time is refused before anything is simulated. Whether an SR time leaves the common mode time to settle depends on the quad and the switches that each design picks, so that is known only from the study: a design whose slowest point settles after REGEN is no design, and an SR time at which no inductance gives a design for that reason stops the run with the settling it needed (for example 299.9 ns, where REGEN comes 0.1 ns after QUENCH rises).

build/sizing/sro.dict begins with a comment line and then holds key and value pairs: l, q and f0 of the tank, quad (finger counts, widths and lengths), mirror (the drawn unit's sizes, and the base, lsb, regen and reference counts), bank (unit side, switch width, fixed capacitance, and fixed_groups, the squares of one group of the fixed array in its mirrored halves), switches (short and side widths), bias (the reference's sizes), cycle (period, on-time and SR time), predictions (every figure at every point, the 16 codes' frequencies included) and area. sizing/netlist.tcl writes the netlist of the block from it (doc/netlist.rst).

What the engine simulates
~~~~~~~~~~~~~~~~~~~~~~~~~

Every run loads the kit's combined models as signoff's header does, one ngspice process per corner with the temperatures of the specification in a loop, and keeps its deck and log in build/sizing. The decks carry the size and time of every model file, so a later run reuses a log only while its deck and the kit are unchanged, and a second study takes under a minute of Tcl and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - package
     - simulation
     - figures
   * - sizing/quad.tcl
     - the quad of one pfet finger on an ideal tail, with a 1 H choke that shorts the tank at DC, for twelve quad types (nfet L of 0.15, 0.3 and 0.5 um, nfet over pfet width of 1, 2, 4 and 8), tail currents from 30 nA to 200 uA a finger; .op, .ac at 403.5 MHz and .noise of a differential current source
     - net Gm = -Re(Y), C = Im(Y)/w, the input-referred current noise, the tail and common-mode voltages
   * - sizing/quad.tcl
     - the same quad types released from VDD at QUENCH rise onto mirror units of 2 uA, at 0.2, 1.5 and 15 uA a finger
     - the time to come within 10 mV of the on-state common mode
   * - sizing/bank.tcl
     - one mim_unit with MIM sides of 8 to 30 um and switches of 16 to 64 um, on and off, .ac at 403.5 MHz; the MIM alone; the quench-off pfet at 0 and 1.2 V of gate
     - unit C and loss, MIM capacitance at each cap corner, switch on-resistance and off capacitance per um
   * - sizing/bias.tcl
     - the drawn mirror unit and ten candidate units swept in drain voltage from 0 to 1 V at unit currents of 0.5 to 20 uA; the beta-multiplier reference with its start-up leg, .op and power-up
     - mirror headroom, reference current, bias VDD current, ready time

Because the quad scales with its fingers at a fixed current a finger, one characterisation serves every width. The bank unit is interpolated in the square of its MIM side.

How the block is sized
~~~~~~~~~~~~~~~~~~~~~~

At each inductance and SR time (60 and 100 ns unless ``-regen_times`` says otherwise) the engine takes these steps twice. The first pass picks the quad on a first guess of the loss and sizes the switches and the bank around it, so that the bank's loss enters the critical conductance. The second pass picks again at that loss and sizes each quad that its rules would take with the rest of its own design, the switches, the bank, the TRIM and the SR leg included; a quad fits when that design fits the area row, and the rules run again until they take a quad already sized. The pick and the area row therefore agree, and the design that the pass keeps is the one that was sized. Before this, the pick held the quad to the room left by a design whose SR leg was taken as large as its SA leg (198 units at 5.6 nH, against the 102 that it carries at 100 ns).

#. The quad: for each of the twelve types and pfet finger counts from 8 to 384, the critical current at each point is where the quad's net Gm reaches G0, the inductor's Gp plus the bank's and the switches' loss and the loop-resistance allowance. The noise factor is F = (S_quad + 4 k T G0) / (4 k T Gp), and the merit is (Gm/I)/F with Gm/I = G0 / I_crit. The average current of each candidate comes from its own TRIM and SR legs as below. A quad keeps the tail if the tail node lies 20 mV above the mirror unit's headroom at every point, both at the critical current and at the SA and SR currents together, so that a tail that leaves the headroom during regeneration counts against the quad. The headroom is the drain voltage at which the unit carries 95 % of the current it carries at the reference unit's own drain voltage (VDS = VG), where the copy is exact. The pick rules are in the generated section.
#. The quench-off switches: the short between the pins and two side switches of a quarter of its width are the narrowest whole pfet fingers that release the tank from 1.2 V to 1 mV in 100 ns at the slowest point, from the slowest root of L, Rs and C with the switches' conductance across them. The on-resistance is that of a pfet whose source sits at VDD.
#. The bank: for each switch width, the least unit side that covers the target capacitance at every point with a 0.4 % frequency margin at both ends, and the fixed array in the middle of the range that leaves. The switch with the least worst loss at the kept codes wins. The fixed array stacks cap_mim_m3_2 over cap_mim_m3_1 when the kit models the two alike.
#. The SA leg: a base leg enabled by QUENCH and four binary TRIM bits, in mirror units, spanning the critical current of every point with a 5 % margin at both ends. At each point the kept code is the largest whose current stays below critical, as the gain loop keeps it.
#. The SR leg: the largest number of mirror units that keeps the ON envelope of a 100 uV input below 50 mV at every point, but never fewer than take Gm 10 % above G0 everywhere. A weak-inversion pair's large-signal Gm goes as 1 - a^2/4 with a the amplitude over 2 n Vt, so it has fallen by 10 % near 45 mV at 27 C, and 50 mV is taken as the end of the linear range.
#. The least ON envelope: a point whose ON envelope of a 100 uV input at the end of the on-time stays below 2 mV has not regenerated. It prints a miss in place of its ratio, and its ratio counts as 0 in the design's worst ratio, so the design misses the sensitivity row. The specification's release row takes 1 mV as the level below which the tank is quiet, and the detector of the next release has to tell an on-time that regenerated from a quiet tank, so the engine asks for twice that level. The SA window alone leaves 0.6 to 1.0 mV of a 100 uV input at 4.7 nH (the designs with SR times of 5 and 10 ns, where the quad cannot reach the SR gain at any point and the SR leg falls to its least size), so a design below 2 mV is one whose SR step has given almost no gain. The design of 5.6 nH ends at 4 to 56 mV.

The SR time of each inductance is the one whose design meets the most rows other than the sensitivity row, then has the fewest points whose tail sits below the mirror unit's headroom at the SA or SR current, then gives the largest worst ratio at half a bank step. A shorter SR time needs a larger SR leg, whose current the tail cannot let flow at such a point, and a ratio there is a figure of the linear model: the prediction table marks it so, and the tail margins at both currents stand beside it.

Once the inductance is chosen, the engine sizes that design again with each mirror-unit candidate (widths of 2 to 8 um and lengths of 0.5 to 4 um, each drawn in Magic for its cell size) and picks the unit with the least area whose tail stays 20 mV above its headroom at the SA and SR currents of every point within the area row. Without one, it takes the largest worst margin within the area row. When the pick differs from the drawn mirror_unit, the run says so, and the leaf cell's defaults are to be redrawn at the pick before the study is taken. Since the repairs of the SR time the run picks w 2 um, L 2 um while w 2 um, L 1 um is drawn: the room that the SR leg no longer takes lets the longer unit fit the area row at 5.6 nH (39894 um2 with the drawn quad), and it leaves the tail 228 mV below its headroom at the SR current at sf, -40 C against 269 mV. A scratch run of the whole study with that unit taken as drawn, made before the engine took the drawn quad's area, keeps 5.6 nH and 100 ns, picks it again, and predicts a worst ratio of 4.23 (3.81 at half a bank step) against 4.44 (4.01), with the tail below the headroom at 7 points against 8. The drawn unit stays at L 1 um for now, against that rule, because its gate capacitance would double on the mirror gate that sets the startup row (1.60 us at ss, 125 C against the 2 us limit in attempt 1), and because attempt 2 reworks the tail (doc/sensitivity.rst); the run's message stays until then.

The loop-resistance allowance stands for the resistance in series with the tank capacitance that the layout adds: the tank straps, the contacts and the capacitor plates. A resistance r in series with C adds r (w0 C)^2 = r / (w0 L)^2 across the tank at resonance, in proportion to the inductor's own Rs, so the allowance is a share of G0 that the tiler must meet.

The quench of the predictions holds Gm at 0 while the common mode settles, then at the kept code's Gm until REGEN, then at the Gm of the SA and SR currents until QUENCH falls. The ratio takes the effective window of that whole quench at the chosen code's offset and at half a bank step, and F at the SA current. The thermal bound takes the sized quad at the SA current that the 150 uA budget leaves after the bias and the SR leg, and lets the inductor's loss grow to all of that Gm but the other loss, up to the Gp of the lowest inductance of the study that fits the area row. It takes the whole on-time with the input on the tank.

Studying the SR time
~~~~~~~~~~~~~~~~~~~~

The SR time trades the SA window against the SR step: a shorter step lengthens the window, which helps the points near tune, but needs a larger SR leg, whose share of the current stays near that of the longer step, and it shortens the effective window of the points half a bank step off. Every study prints the trade at the chosen inductance in its table "SR time at 5.6 nH" (30, 40, 60 and 100 ns, each sized with its own quad, legs and bank). To study other times, or the whole range of inductances at them, give them to the engine, with an output folder of its own so that the sizes that ``make netlist`` reads stay those of the committed study:

.. code-block:: sh

   tclsh sizing/sro.tcl -out build/sr_study -page doc/sizing.rst -regen_times "30e-9 45e-9" -inductors "4.7e-9 5.6e-9"

The first run into a new folder simulates the quad, bank, mirror and bias figures again (a few minutes with five ngspice runs at once); later runs into it reuse them. build/sr_study/sizing.rst then holds the study, whose inductor table shows the SR time that each inductance kept, and build/sr_study/sro.dict its sizes. At 4.7 nH an SR time of 5 or 10 ns gives a design whose quad cannot reach the SR gain at any point: its ON envelope ends at 0.6 to 1.0 mV and every point prints a miss in place of its ratio.

Limits of the engine
~~~~~~~~~~~~~~~~~~~~

* The quad is characterised on an ideal tail, so a tail node below the mirror's headroom shows as a negative margin and is not simulated with the real mirror. The netlist's tail switch (doc/netlist.rst) drops a few mV more at the SR current, which the margins leave out. tests/test_sizing_regen.tcl holds the SR margin to a schematic .op of the block with its own mirror: at ff, 125 C (294 mV) the .op carries 608.4 uA against the engine's 606.4 uA and its tail gives a margin of 295 mV, and at sf, -40 C (-269 mV) it carries 305.1 of the 380.1 uA that the prediction assumes (80 %).
* The quad is characterised as its schematic, whose devices carry no drain junctions (the kit sets ad, as, pd and ps to 0 and the netlist gives none) and no wiring. With the drawn quad extracted in its place, the critical current at fs, 125 C lies less than the TRIM's 5 % margin below TRIM 15.
* The average current takes the bias reference's VDD current and the legs. The leakage of the enable logic, about 2 uA at fs and ff, 125 C with QUENCH low in the netlist, is left out.
* The noise of the whole window is taken at the SA current, and the SR step is taken as linear. The offset is held at its SA-state value through regeneration, while the tank moves toward its free-running frequency, which makes the ratio slightly optimistic.
* The quad's area is the box that the tiler draws (layout/quad_plan.tcl places every finger, track, strap, bus and the guard ring, and ``make layout`` draws from the same plan), so every candidate counts the quad as drawn. The other parts are the sum of the drawn leaf cells' boxes, the bank units widened with their MIM and switch, and 30 % for routing over them. The drawn quad carries no routing share, because its wiring is drawn; the wiring between the sub-cells is still an estimate until the top assembly is drawn, and the choice of inductance can turn on it. At 5.6 nH the drawn quad takes 5054 um2 against the 3514 um2 that the leaf boxes gave (4568 um2 with their routing share), and the design's area goes from 39473 to 39958 um2.
* The kick of the common-mode fall assumes a 0.1 % mismatch between the pins and a tank that rings by 2/(w0 t) of a ramp of length t.

Checks of the engine
~~~~~~~~~~~~~~~~~~~~

``tclsh tests/run.tcl test_sizing`` holds the engine against hand figures and against ngspice runs written in the test, on the 6.8 nH design with an 80 ns SR time at tt, 27 C, which stays fixed while the chosen design moves. The figures below are from that run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - engine
     - reference
     - source
     - tolerance
   * - critical current (uA)
     - 172.6
     - 173.5
     - kicked tank at three tail currents
     - 15 %
   * - SA-state resonance of code 7 (MHz)
     - 403.722
     - 403.719
     - .ac of the tank as built
     - 0.2 %
   * - noise factor F
     - 2.346
     - 2.268
     - .noise of the tank as built
     - 5 %
   * - release decay rate (1/us)
     - 95.5
     - 96.8
     - the tank as built, kicked with the switches on
     - 15 %
   * - common-mode settling at QUENCH rise (ns)
     - 3.5
     - 3.4
     - two quench cycles with the whole bank on
     - 30 %
   * - SA-state resonance of code 5 (MHz)
     - 410.511
     - 410.511
     - hand, from the bank's capacitances
     - 1e-6
   * - thermal bound at a 300 uA SA current
     - 10.140
     - 10.140
     - hand, from the quad's figures
     - 1e-6
   * - thermal bound of the chosen design at tt, 27 C
     - 8.056
     - 8.056
     - hand, from the bound's printed inputs
     - 1e-6

Since the engine takes the drawn quad's area, the 6.8 nH test design carries 96 pfet fingers with nfets of L 0.3 um at four times the pfet width, in place of 128 fingers at L 0.5 um. Its settling is predicted 5 % slow (3.53 against 3.35 ns), within the tolerance. The 128-finger quad's was 54 % slow (6.8 against 4.4 ns) and was a listed miss, so the engine's settling, which takes the quad's release from VDD onto 2 uA mirror units and scales it with the current a finger, fits some quads far better than others. The figures in the table are those of test_sizing in the CI run at 8215bc1.

In the settling run, holds gated by QUENCH keep the bank's switch nodes at -0.046 V or above, while holds left on let them dip to -0.266 V as the common mode falls, which is review case R3. The test also holds the bound's binding row (area or current) in both orders and with the area limit just past the 5.6 nH design, the engine's picks in both orders, each limit just inside and just past, the switch sizing and loads by hand, and the refusals of an inductance outside the study, the kit nokit, an unknown option or corner, a missing or garbled table, and a limits file in other units, without its area row or without tt.

.. The section below is generated by sizing/sro.tcl (make sizing). Edit the engine, not this text.

Sizing study
------------

The engine sizes the block at every E12 inductance from 2.7 to 12 nH and predicts each row at the 15 points. The tables below come from that run. The ratio is the model's, with the noise factor from ngspice .noise of the quad at the SA current and the offset taken over the whole sensitivity curve of the two-step quench. The thermal bound is the ratio that the sized quad would reach over the whole on-time with the input on the tank, with the inductor's loss as large as the current and area rows allow.

.. list-table:: Inductor study
   :header-rows: 1

   * - L (nH)
     - SR time (ns)
     - quad pfet
     - worst ratio, chosen offset
     - worst ratio, half-step offset
     - worst ratio at 30 uV, half-step
     - largest current (uA)
     - area (um2)
     - slowest release (ns)
     - rows missed
   * - 2.7
     - 
     - 
     - no design: no bank switch width from 16, 32, 48, 64 um covers every point with a unit side up to 30 um
     - 
     - 
     - 
     - 
     - 
     - 
   * - 3.3
     - 100
     - 128 x 4 um, nfet x8 at L 0.3 um
     - 5.86 (fs 125)
     - 5.46 (fs 125)
     - 1.64
     - 242.5 (ff 125)
     - 70206
     - 92.9
     - current, sensitivity, area
   * - 3.9
     - 100
     - 128 x 4 um, nfet x8 at L 0.3 um
     - 5.06 (fs 125)
     - 5.02 (fs 125)
     - 1.51
     - 204.1 (ff 125)
     - 62370
     - 92.8
     - current, sensitivity, area
   * - 4.7
     - 100
     - 96 x 4 um, nfet x8 at L 0.5 um
     - 4.94 (fs 125)
     - 4.66 (fs 125)
     - 1.40
     - 169.5 (fs 125)
     - 52125
     - 93.2
     - current, sensitivity, area
   * - 5.6
     - 100
     - 64 x 4 um, nfet x4 at L 0.3 um
     - 4.44 (fs 125)
     - 4.01 (fs 125)
     - 1.20
     - 143.1 (fs 125)
     - 39958
     - 84.9
     - sensitivity
   * - 6.8
     - 100
     - 128 x 4 um, nfet x4 at L 0.3 um
     - 3.78 (fs 125)
     - 3.39 (fs 125)
     - 1.02
     - 135.1 (fs 125)
     - 39176
     - 86.0
     - sensitivity
   * - 8.2
     - 100
     - 192 x 4 um, nfet x2 at L 0.3 um
     - 2.65 (fs 125)
     - 2.63 (fs 125)
     - 0.79
     - 134.6 (fs 125)
     - 36046
     - 90.5
     - sensitivity
   * - 10.0
     - 100
     - 192 x 4 um, nfet x4 at L 0.5 um
     - 2.78 (fs 125)
     - 2.63 (fs 125)
     - 0.79
     - 118.6 (fs 125)
     - 39158
     - 81.3
     - sensitivity
   * - 12.0
     - 100
     - 128 x 4 um, nfet x8 at L 0.5 um
     - 3.03 (fs 125)
     - 2.82 (fs 125)
     - 0.85
     - 91.7 (fs 125)
     - 39008
     - 94.4
     - sensitivity

The engine chose 5.6 nH, the inductance that meets the most rows other than the sensitivity row and then gives the largest worst ratio at half a bank step. It misses the sensitivity row, which stays on the pending list with these figures. The worst ratio is 4.44 at fs 125 with the chosen code's offset and 4.01 at fs 125 at half a bank step. The largest average current is 143.1 uA at fs 125, and the area is 39958 um2.

.. list-table:: Sizes at 5.6 nH
   :header-rows: 1

   * - part
     - size
     - note
   * - quad pfet
     - 256 um, L 0.35 um
     - 64 fingers of 4 um a device
   * - quad nfet
     - 1024 um, L 0.3 um
     - 512 fingers of 2 um a device
   * - mirror unit
     - 2.00 uA at tt, 27 C
     - w 2 um, L 1 um, switch L 0.15 um
   * - SA base leg
     - 63 units
     - enabled by QUENCH
   * - TRIM LSB
     - 9 units
     - bits of 1, 2, 4 and 8 LSB
   * - TRIM step
     - 13.4 % of the least critical current
     - 6 bits would hold a 5 % step
   * - SR leg
     - 102 units
     - enabled by REGEN for the last 100 ns
   * - bank unit
     - MIM 21.5 x 21.5 um, switch 64 um
     - 2^k units a bit
   * - bank unit at tt, 27 C
     - on 468 fF, 26.2 uS; off 11.7 fF, 6.85 uS
     - Gp is 1761 uS; the off loss is the holds' and pull-ups'
   * - fixed array
     - 22.84 pF at tt
     - cap_mim_m3_2 stacked over cap_mim_m3_1
   * - quench-off short
     - 20 um
     - pfet, L 0.35 um
   * - quench-off side switches
     - 8 um each
     - pfet, L 0.35 um

Every G0 carries a loop-resistance allowance of 20 mohm in series with the tank capacitance, which adds 99.2 uS at 5.6 nH (5.6 % of Gp). The tiler must hold the resistance of the tank straps, contacts and capacitor plates, summed around the loop from TANKP through the fixed array and back to TANKN, within that allowance. The bank's own switches are not part of it, because their loss is in the bank unit's figures.

With the schematic quad the 4-bit TRIM spans the critical current of every point with a 5 % margin at both ends, so its step is 13.4 % of the least critical current. A step of 5 % would need 6 bits, which changes the port list. The block counts 156 devices after merging, against a budget of about 120.

The quad is picked by the rule "no quad keeps the tail in saturation at every point, so the largest worst (Gm/I)/F among those within 30 mV of the closest tail, within the current and area rows" from 144 candidates (nfet length, nfet over pfet width, pfet fingers). The second pass sized 9 of them with the rest of their designs, each with its own SA and SR legs, before the rules took one whose design fits the area row: the drawn quad and its legs with their routing share take 7415 um2 of the 7457 um2 that the rest of the design leaves within 40000 um2. Its net Gm/I is the simulated one, less the output conductance. The column from the tables reads gm/ID at VDS 0.2 V, the lowest the tables hold, while the pfet sits at VSD = VSG. The last two columns show what a quad sized for each point alone would gain, which is what a pfet pair in segments selected per corner could give.

.. list-table:: Quad at each point
   :header-rows: 1

   * - point
     - net Gm/I (1/V)
     - Gm/I from the tables (1/V)
     - C (pF)
     - tail at SA (V)
     - tail at SR (V)
     - mirror headroom (V)
     - bank loss over Gp (%)
     - F
     - best pfet fingers alone
     - gain over the fixed quad
   * - tt, -40 C
     - 11.31
     - 11.92
     - 1.59
     - 0.213
     - 0.148
     - 0.299
     - 11.4
     - 2.26
     - 384 (0.5 um, x8)
     - 1.16
   * - tt, 27 C
     - 9.26
     - 9.64
     - 1.59
     - 0.350
     - 0.287
     - 0.297
     - 13.5
     - 2.40
     - 384 (0.5 um, x8)
     - 1.17
   * - tt, 125 C
     - 6.91
     - 7.45
     - 1.63
     - 0.522
     - 0.462
     - 0.248
     - 17.2
     - 2.64
     - 128 (0.5 um, x8)
     - 1.07
   * - ss, -40 C
     - 11.36
     - 12.04
     - 1.57
     - 0.108
     - 0.052
     - 0.280
     - 6.3
     - 2.13
     - 384 (0.5 um, x8)
     - 1.17
   * - ss, 27 C
     - 9.36
     - 9.78
     - 1.57
     - 0.249
     - 0.194
     - 0.289
     - 6.5
     - 2.21
     - 384 (0.5 um, x8)
     - 1.19
   * - ss, 125 C
     - 7.33
     - 7.64
     - 1.60
     - 0.429
     - 0.376
     - 0.256
     - 7.0
     - 2.37
     - 384 (0.5 um, x8)
     - 1.14
   * - ff, -40 C
     - 11.25
     - 11.84
     - 1.60
     - 0.324
     - 0.245
     - 0.318
     - 11.7
     - 2.27
     - 384 (0.5 um, x8)
     - 1.15
   * - ff, 27 C
     - 9.07
     - 9.52
     - 1.61
     - 0.455
     - 0.381
     - 0.292
     - 15.0
     - 2.48
     - 384 (0.5 um, x8)
     - 1.13
   * - ff, 125 C
     - 6.00
     - 7.22
     - 1.69
     - 0.599
     - 0.536
     - 0.242
     - 20.6
     - 2.97
     - 32 (0.3 um, x8)
     - 1.03
   * - sf, -40 C
     - 11.43
     - 12.04
     - 1.57
     - 0.131
     - 0.067
     - 0.336
     - 12.0
     - 2.20
     - 384 (0.5 um, x8)
     - 1.18
   * - sf, 27 C
     - 9.40
     - 9.76
     - 1.57
     - 0.269
     - 0.207
     - 0.291
     - 15.5
     - 2.37
     - 384 (0.5 um, x8)
     - 1.19
   * - sf, 125 C
     - 7.35
     - 7.60
     - 1.60
     - 0.445
     - 0.386
     - 0.232
     - 21.3
     - 2.65
     - 384 (0.5 um, x8)
     - 1.17
   * - fs, -40 C
     - 11.16
     - 11.78
     - 1.60
     - 0.300
     - 0.233
     - 0.255
     - 8.1
     - 2.26
     - 384 (0.5 um, x8)
     - 1.14
   * - fs, 27 C
     - 8.85
     - 9.48
     - 1.61
     - 0.433
     - 0.368
     - 0.269
     - 8.0
     - 2.37
     - 192 (0.5 um, x8)
     - 1.08
   * - fs, 125 C
     - 5.19
     - 7.11
     - 1.72
     - 0.553
     - 0.501
     - 0.257
     - 5.8
     - 2.96
     - 32 (0.3 um, x8)
     - 1.15

.. list-table:: Tail margin over the drawn mirror unit's headroom
   :header-rows: 1

   * - point
     - at the SA current (mV)
     - at the SR current (mV)
   * - tt, -40 C
     - -86
     - -151
   * - tt, 27 C
     - 54
     - -10
   * - tt, 125 C
     - 274
     - 214
   * - ss, -40 C
     - -172
     - -228
   * - ss, 27 C
     - -41
     - -96
   * - ss, 125 C
     - 173
     - 120
   * - ff, -40 C
     - 6
     - -72
   * - ff, 27 C
     - 163
     - 89
   * - ff, 125 C
     - 358
     - 294
   * - sf, -40 C
     - -205
     - -269
   * - sf, 27 C
     - -22
     - -84
   * - sf, 125 C
     - 213
     - 154
   * - fs, -40 C
     - 45
     - -22
   * - fs, 27 C
     - 164
     - 99
   * - fs, 125 C
     - 296
     - 244

The engine then sizes the design at 5.6 nH again with each mirror-unit candidate and picks the unit by the rule "no unit within the area row keeps the tail 20 mV above its headroom at every point, so the largest worst margin within the area row". The headroom of a unit is the drain voltage at which it carries 95 % of the current it carries at the reference unit's own drain voltage (VDS = VG), from the sweeps of sizing/bias.tcl. Below the knee, the lvt device's output conductance still costs several per cent for each 0.1 V, so a longer unit holds its current better than a wider one.

.. list-table:: Mirror-unit candidates, chosen: w2, l2
   :header-rows: 1

   * - unit
     - cell (um)
     - largest headroom (V)
     - area (um2)
     - least SA margin (mV)
     - least SR margin (mV)
   * - w 2 um, L 0.5 um
     - 1.45 x 3.10
     - 0.356
     - 39274
     - -225 at sf, -40 C
     - -289 at sf, -40 C
   * - w 4 um, L 0.5 um
     - 1.45 x 5.11
     - 0.378
     - 39978
     - -264 at sf, -40 C
     - -333 at sf, -40 C
   * - w 2 um, L 1 um
     - 1.95 x 3.10
     - 0.336
     - 39958
     - -205 at sf, -40 C
     - -269 at sf, -40 C
   * - w 4 um, L 1 um
     - 1.95 x 5.11
     - 0.353
     - 42845
     - -228 at ss, -40 C
     - -288 at sf, -40 C
   * - w 8 um, L 1 um
     - 1.95 x 9.11
     - 0.352
     - 46272
     - -247 at ss, -40 C
     - -302 at ss, -40 C
   * - w 2 um, L 2 um
     - 2.95 x 3.10
     - 0.225
     - 39894
     - -155 at sf, -40 C
     - -228 at sf, -40 C
   * - w 4 um, L 2 um
     - 2.95 x 5.11
     - 0.240
     - 45088
     - -118 at ss, -40 C
     - -176 at sf, -40 C
   * - w 8 um, L 2 um
     - 2.95 x 9.11
     - 0.292
     - 50273
     - -187 at ss, -40 C
     - -243 at ss, -40 C
   * - w 4 um, L 4 um
     - 4.95 x 5.11
     - 0.188
     - 49574
     - -49 at ss, -40 C
     - -104 at ss, -40 C
   * - w 8 um, L 4 um
     - 4.95 x 9.11
     - 0.151
     - 58274
     - -36 at ss, -40 C
     - -92 at ss, -40 C

.. list-table:: Predictions at each point
   :header-rows: 1

   * - point
     - critical current (uA)
     - TRIM code
     - below critical (%)
     - Kr
     - step rise (ns)
     - slope rise (ns)
     - bank code
     - offset (MHz)
     - half step (MHz)
     - ratio at 100 uV, chosen / half step
     - thermal bound
     - ratio at 30 uV, chosen / half step
     - ON envelope, linear (mV)
     - tail margin at SA / SR (mV)
     - average current (uA)
     - release (ns)
     - frequency error (%)
   * - tt, -40 C
     - 182.3
     - 2
     - 3.8
     - 11.6
     - 124.8
     - 80.4
     - 7
     - -0.30
     - 1.68
     - 8.49 / 6.56 (linear model)
     - 9.44
     - 2.55 / 1.97 (linear model)
     - 25.6
     - -86 / -151
     - 81.6
     - 68.1
     - 0.216
   * - tt, 27 C
     - 226.6
     - 5
     - 4.6
     - 11.8
     - 166.0
     - 91.7
     - 7
     - -0.32
     - 1.68
     - 7.42 / 5.61 (linear model)
     - 8.06
     - 2.22 / 1.68 (linear model)
     - 10.4
     - 54 / -10
     - 91.9
     - 72.4
     - 0.207
   * - tt, 125 C
     - 313.5
     - 10
     - 4.8
     - 12.1
     - 226.5
     - 106.0
     - 7
     - -0.60
     - 1.67
     - 6.11 / 4.63
     - 6.66
     - 1.83 / 1.39
     - 5.2
     - 274 / 214
     - 116.2
     - 76.8
     - 0.248
   * - ss, -40 C
     - 173.5
     - 4
     - 5.0
     - 13.1
     - 161.8
     - 90.4
     - 1
     - -0.97
     - 1.89
     - 8.21 / 6.25 (linear model)
     - 9.70
     - 2.46 / 1.88 (linear model)
     - 11.0
     - -172 / -228
     - 71.7
     - 76.6
     - 0.355
   * - ss, 27 C
     - 211.0
     - 7
     - 6.4
     - 12.8
     - 212.9
     - 101.9
     - 1
     - -0.95
     - 1.88
     - 7.24 / 5.35 (linear model)
     - 8.36
     - 2.17 / 1.61 (linear model)
     - 5.6
     - -41 / -96
     - 80.3
     - 80.4
     - 0.341
   * - ss, 125 C
     - 270.5
     - 12
     - 2.6
     - 10.6
     - 265.4
     - 116.3
     - 1
     - -1.15
     - 1.88
     - 5.82 / 4.42
     - 7.07
     - 1.75 / 1.33
     - 4.1
     - 173 / 120
     - 100.0
     - 84.9
     - 0.374
   * - ff, -40 C
     - 183.6
     - 0
     - 6.1
     - 11.5
     - 101.0
     - 72.0
     - 14
     - 1.18
     - 1.49
     - 7.44 / 6.91 (linear model)
     - 9.38
     - 2.23 / 2.07 (linear model)
     - 56.1
     - 6 / -72
     - 88.6
     - 62.5
     - 0.113
   * - ff, 27 C
     - 234.3
     - 3
     - 3.8
     - 10.8
     - 133.9
     - 83.1
     - 14
     - 1.08
     - 1.49
     - 6.49 / 5.86
     - 7.94
     - 1.95 / 1.76
     - 20.2
     - 163 / 89
     - 101.7
     - 67.1
     - 0.116
   * - ff, 125 C
     - 371.8
     - 9
     - 4.2
     - 11.9
     - 186.8
     - 96.8
     - 14
     - 0.55
     - 1.48
     - 5.72 / 4.68
     - 6.29
     - 1.72 / 1.40
     - 7.7
     - 358 / 294
     - 140.8
     - 71.6
     - 0.038
   * - sf, -40 C
     - 181.2
     - 2
     - 7.2
     - 14.5
     - 131.0
     - 81.0
     - 14
     - 1.36
     - 1.49
     - 7.31 / 7.05 (linear model)
     - 9.49
     - 2.19 / 2.12 (linear model)
     - 19.7
     - -205 / -269
     - 78.4
     - 77.2
     - 0.207
   * - sf, 27 C
     - 226.8
     - 5
     - 6.9
     - 13.9
     - 171.9
     - 91.9
     - 14
     - 1.37
     - 1.49
     - 6.25 / 6.01 (linear model)
     - 8.06
     - 1.87 / 1.80 (linear model)
     - 8.9
     - -22 / -84
     - 89.6
     - 78.8
     - 0.220
   * - sf, 125 C
     - 304.0
     - 10
     - 3.6
     - 12.1
     - 216.2
     - 104.6
     - 14
     - 1.14
     - 1.49
     - 5.47 / 4.94
     - 6.67
     - 1.64 / 1.48
     - 5.8
     - 213 / 154
     - 113.9
     - 80.5
     - 0.185
   * - fs, -40 C
     - 179.5
     - 2
     - 1.5
     - 9.63
     - 124.8
     - 81.3
     - 1
     - -1.23
     - 1.88
     - 7.42 / 6.08 (linear model)
     - 9.49
     - 2.23 / 1.82 (linear model)
     - 27.5
     - 45 / -22
     - 82.5
     - 63.3
     - 0.461
   * - fs, 27 C
     - 226.1
     - 5
     - 3.5
     - 10.3
     - 168.5
     - 93.1
     - 1
     - -1.31
     - 1.88
     - 6.34 / 5.21
     - 8.13
     - 1.90 / 1.56
     - 10.4
     - 164 / 99
     - 93.0
     - 69.1
     - 0.460
   * - fs, 125 C
     - 381.0
     - 13
     - 0.2
     - 8.82
     - 210.6
     - 106.1
     - 0
     - 1.62
     - 1.87
     - 4.44 / 4.01
     - 6.37
     - 1.33 / 1.20
     - 6.8
     - 296 / 244
     - 143.1
     - 75.4
     - 0.333

The thermal bound assumes that the SA current goes wholly into Gm and that the inductor takes all of Gm but the other loss of the design (bank, quench-off switches and loop allowance), over a window of the whole 300 ns on-time with the 100 uV input on the tank. The current row gives the SA budget, the 150 uA limit less the bias and the SR leg's share, spread over the on-time. The area row holds Gp to at most 1.761 mS, the Gp of 5.6 nH, because that is the lowest inductance of the study whose design fits the area row of 40000 um2. Where the budget's Gm less the other loss would pass that cap, the area row binds and the bound takes the lower current that reaches it, with that current's noise factor. The area row binds at 15 of the 15 points.

.. list-table:: Thermal bound
   :header-rows: 1

   * - point
     - SA budget (uA)
     - SA current (uA)
     - Gm (mS)
     - Gp cap (mS)
     - other loss (uS)
     - Gp (mS)
     - F
     - window (ns)
     - binding row
     - bound
   * - tt, -40 C
     - 403.3
     - 182.3
     - 2.061
     - 1.761 (5.6 nH)
     - 299.8
     - 1.761
     - 2.301
     - 300
     - area
     - 9.44
   * - tt, 27 C
     - 409.9
     - 226.6
     - 2.098
     - 1.761 (5.6 nH)
     - 337.2
     - 1.761
     - 2.456
     - 300
     - area
     - 8.06
   * - tt, 125 C
     - 411.1
     - 313.5
     - 2.165
     - 1.761 (5.6 nH)
     - 404.1
     - 1.761
     - 2.706
     - 300
     - area
     - 6.66
   * - ss, -40 C
     - 425.7
     - 173.5
     - 1.971
     - 1.761 (5.6 nH)
     - 210.6
     - 1.761
     - 2.178
     - 300
     - area
     - 9.70
   * - ss, 27 C
     - 429.9
     - 211.0
     - 1.975
     - 1.761 (5.6 nH)
     - 213.9
     - 1.761
     - 2.282
     - 300
     - area
     - 8.36
   * - ss, 125 C
     - 430.3
     - 270.5
     - 1.984
     - 1.761 (5.6 nH)
     - 223.4
     - 1.761
     - 2.405
     - 300
     - area
     - 7.07
   * - ff, -40 C
     - 377.1
     - 183.6
     - 2.066
     - 1.761 (5.6 nH)
     - 305.3
     - 1.761
     - 2.333
     - 300
     - area
     - 9.38
   * - ff, 27 C
     - 386.5
     - 234.3
     - 2.124
     - 1.761 (5.6 nH)
     - 363.3
     - 1.761
     - 2.525
     - 300
     - area
     - 7.94
   * - ff, 125 C
     - 386.8
     - 371.8
     - 2.231
     - 1.761 (5.6 nH)
     - 469.8
     - 1.761
     - 3.037
     - 300
     - area
     - 6.29
   * - sf, -40 C
     - 407.0
     - 181.2
     - 2.071
     - 1.761 (5.6 nH)
     - 309.7
     - 1.761
     - 2.277
     - 300
     - area
     - 9.49
   * - sf, 27 C
     - 412.4
     - 226.8
     - 2.132
     - 1.761 (5.6 nH)
     - 371.6
     - 1.761
     - 2.456
     - 300
     - area
     - 8.06
   * - sf, 125 C
     - 413.4
     - 304.0
     - 2.235
     - 1.761 (5.6 nH)
     - 474.6
     - 1.761
     - 2.702
     - 300
     - area
     - 6.67
   * - fs, -40 C
     - 401.9
     - 179.5
     - 2.004
     - 1.761 (5.6 nH)
     - 242.7
     - 1.761
     - 2.279
     - 300
     - area
     - 9.49
   * - fs, 27 C
     - 408.3
     - 226.1
     - 2.001
     - 1.761 (5.6 nH)
     - 240.6
     - 1.761
     - 2.410
     - 300
     - area
     - 8.13
   * - fs, 125 C
     - 403.4
     - 381.0
     - 1.976
     - 1.761 (5.6 nH)
     - 215.3
     - 1.761
     - 2.962
     - 300
     - area
     - 6.37

The SR leg is the largest that keeps the ON envelope of a 100 uV input below 50 mV at every point, where the quad's large-signal Gm has fallen by about 10 %, but never less than takes Gm 10 % above G0. Taken as linear, the envelope at the end of the on-time runs from 4.1 mV to 56.1 mV, because the SR leg is fixed while Gm/I moves with the corner. At 1 of the 15 points (ff, -40 C) it passes 50 mV, so the ratio there is a figure of the linear model. A point whose envelope stays below 2 mV has not regenerated and prints a miss in place of its ratio; this design has none.

Where the tail node sits below the mirror unit's headroom at the SA or at the SR current, the leg cannot carry the current that the prediction assumes, so the ratio there is marked as a figure of the linear model; that holds at 8 of the 15 points. The quad pick counts the lesser of the two margins at each point.

The rise times run from 1 to 100 mV, under the SR step and under a slope from the SA to the SR Gm over the SR time starting from a least envelope of 0.1 mV. The bank code is the one whose SA-state resonance is closest to 403.5 MHz, and the frequency error is the free-running one at the SR current.

.. list-table:: Codes at tt, 27 C
   :header-rows: 1

   * - code
     - SA-state resonance (MHz)
     - free-running (MHz)
     - shift (%)
   * - 0
     - 428.58
     - 427.97
     - 0.14
   * - 1
     - 424.66
     - 424.06
     - 0.14
   * - 2
     - 420.84
     - 420.26
     - 0.14
   * - 3
     - 417.12
     - 416.56
     - 0.14
   * - 4
     - 413.50
     - 412.95
     - 0.13
   * - 5
     - 409.97
     - 409.43
     - 0.13
   * - 6
     - 406.53
     - 406.01
     - 0.13
   * - 7
     - 403.18
     - 402.67
     - 0.13
   * - 8
     - 399.90
     - 399.41
     - 0.12
   * - 9
     - 396.71
     - 396.22
     - 0.12
   * - 10
     - 393.59
     - 393.11
     - 0.12
   * - 11
     - 390.54
     - 390.08
     - 0.12
   * - 12
     - 387.56
     - 387.11
     - 0.12
   * - 13
     - 384.65
     - 384.21
     - 0.12
   * - 14
     - 381.81
     - 381.38
     - 0.11
   * - 15
     - 379.02
     - 378.60
     - 0.11

The SR time trades the SA window against the SR step. The engine sizes the chosen inductance again at each SR time below, with its own quad, legs and bank, as "tclsh sizing/sro.tcl -regen_times" would with one time. The study above picks between 60 and 100 ns at each inductance: the design that meets the most rows other than the sensitivity row, then the one with the fewest points whose tail leaves the mirror unit's headroom, then the largest worst ratio at half a bank step.

.. list-table:: SR time at 5.6 nH
   :header-rows: 1

   * - SR time (ns)
     - SR leg (units)
     - SA window at tt, 27 C (ns)
     - ratio at tt, 27 C, chosen / half step
     - worst ratio, chosen offset
     - worst ratio, half-step offset
     - largest current (uA)
     - area (um2)
     - least tail margin at SR (mV)
   * - 30
     - 336
     - 265
     - 7.85 / 5.58 (linear model)
     - 4.36 (fs 125)
     - 4.01 (fs 125)
     - 138.3 (ff 125)
     - 44404
     - -319 (sf, -40 C)
   * - 40
     - 300
     - 258
     - 7.30 / 5.17 (linear model)
     - 3.99 (fs 125)
     - 3.84 (fs 125)
     - 150.5 (ff 125)
     - 39889
     - -403 (sf, -40 C)
   * - 60
     - 177
     - 238
     - 7.53 / 5.39 (linear model)
     - 4.21 (fs 125)
     - 3.85 (fs 125)
     - 144.1 (ff 125)
     - 39958
     - -324 (sf, -40 C)
   * - 100
     - 102
     - 197
     - 7.42 / 5.61 (linear model)
     - 4.44 (fs 125)
     - 4.01 (fs 125)
     - 143.1 (fs 125)
     - 39958
     - -269 (sf, -40 C)

.. list-table:: Current and common mode at each point
   :header-rows: 1

   * - point
     - SA (uA)
     - SR (uA)
     - bias (uA)
     - average (uA)
     - common-mode fall (V)
     - charge, gated holds (pC)
     - charge, stiff holds, bank on (pC)
     - settling (ns)
     - share of the SA window (%)
     - kick of a 0.1 % mismatch (uV)
     - side-switch leakage (uA)
   * - tt, -40 C
     - 52.6
     - 22.1
     - 6.9
     - 81.6
     - 0.44
     - 0.85
     - 11.6
     - 4.8
     - 2.4
     - 2.49
     - 0.00
   * - tt, 27 C
     - 64.9
     - 20.4
     - 6.6
     - 91.9
     - 0.34
     - 0.59
     - 8.8
     - 2.7
     - 1.4
     - 3.07
     - 0.00
   * - tt, 125 C
     - 89.5
     - 19.9
     - 6.8
     - 116.2
     - 0.21
     - 0.37
     - 5.4
     - 1.2
     - 0.6
     - 4.24
     - 0.20
   * - ss, -40 C
     - 49.4
     - 17.0
     - 5.3
     - 71.7
     - 0.54
     - 1.28
     - 16.0
     - 7.8
     - 3.9
     - 2.34
     - 0.00
   * - ss, 27 C
     - 59.2
     - 16.0
     - 5.1
     - 80.3
     - 0.43
     - 0.89
     - 12.6
     - 4.5
     - 2.2
     - 2.81
     - 0.00
   * - ss, 125 C
     - 79.0
     - 15.7
     - 5.2
     - 100.0
     - 0.29
     - 0.56
     - 8.4
     - 2.1
     - 1.1
     - 3.74
     - 0.04
   * - ff, -40 C
     - 51.7
     - 27.9
     - 8.9
     - 88.6
     - 0.35
     - 0.50
     - 7.9
     - 2.9
     - 1.4
     - 2.45
     - 0.00
   * - ff, 27 C
     - 67.6
     - 25.5
     - 8.5
     - 101.7
     - 0.25
     - 0.37
     - 5.6
     - 1.6
     - 0.8
     - 3.20
     - 0.03
   * - ff, 125 C
     - 106.8
     - 25.2
     - 8.7
     - 140.8
     - 0.14
     - 0.23
     - 3.2
     - 0.7
     - 0.3
     - 4.22
     - 1.06
   * - sf, -40 C
     - 50.5
     - 21.2
     - 6.7
     - 78.4
     - 0.58
     - 1.18
     - 13.7
     - 7.0
     - 3.5
     - 2.39
     - 0.00
   * - sf, 27 C
     - 63.4
     - 19.9
     - 6.3
     - 89.6
     - 0.47
     - 0.82
     - 11.0
     - 3.9
     - 1.9
     - 3.00
     - 0.00
   * - sf, 125 C
     - 87.9
     - 19.5
     - 6.4
     - 113.9
     - 0.34
     - 0.52
     - 7.8
     - 1.8
     - 0.9
     - 4.16
     - 0.01
   * - fs, -40 C
     - 53.1
     - 22.3
     - 7.2
     - 82.5
     - 0.30
     - 0.55
     - 8.7
     - 3.1
     - 1.6
     - 2.51
     - 0.00
   * - fs, 27 C
     - 65.5
     - 20.6
     - 6.9
     - 93.0
     - 0.20
     - 0.39
     - 5.8
     - 1.8
     - 0.9
     - 3.10
     - 0.08
   * - fs, 125 C
     - 114.1
     - 21.6
     - 7.4
     - 143.1
     - 0.11
     - 0.25
     - 3.4
     - 0.6
     - 0.3
     - 4.44
     - 2.16

The charge at QUENCH rise comes back from VDD when the quench-off switches pull the tank up again, so it is part of the SA charge and the average does not count it twice. With the bank's holds gated by QUENCH the capacitors keep their charge, and only the quad and the switches are charged. Stiff holds with the whole bank on would add the bank's MIM, as the column shows.

.. list-table:: Area and devices
   :header-rows: 1

   * - part
     - area (um2)
     - devices after merging
   * - quad
     - 5054
     - 6
   * - bank
     - 18919
     - 52
   * - fixed
     - 5819
     - 4
   * - mirror
     - 1822
     - 15
   * - switches
     - 59
     - 3
   * - bias
     - 139
     - 46
   * - logic
     - 91
     - 30
   * - routing
     - 8055
     - 
   * - total
     - 39958
     - 156

.. list-table:: Halved quad (fault gm_width_halved)
   :header-rows: 1

   * - point
     - critical current (uA)
     - kept TRIM code
     - ratio, sized quad
     - ratio, halved quad
     - sensitivity row
   * - tt, -40 C
     - 198.7
     - 3
     - 8.49
     - 6.93
     - the row fails without the fault
   * - tt, 27 C
     - 247.3
     - 6
     - 7.42
     - 5.93
     - the row fails without the fault
   * - tt, 125 C
     - 337.1
     - 12
     - 6.11
     - 4.57
     - the row fails without the fault
   * - ss, -40 C
     - 187.9
     - 5
     - 8.21
     - 8.51
     - the row fails without the fault
   * - ss, 27 C
     - 228.5
     - 9
     - 7.24
     - 7.36
     - the row fails without the fault
   * - ss, 125 C
     - 293.8
     - 14
     - 5.82
     - 6.38
     - the row fails without the fault
   * - ff, -40 C
     - 200.8
     - 1
     - 7.44
     - 1.34
     - the row fails without the fault
   * - ff, 27 C
     - 255.8
     - 4
     - 6.49
     - 1.04
     - the row fails without the fault
   * - ff, 125 C
     - 381.9
     - 10
     - 5.72
     - 1.01
     - the row fails without the fault
   * - sf, -40 C
     - 196.7
     - 3
     - 7.31
     - 0.89
     - the row fails without the fault
   * - sf, 27 C
     - 246.8
     - 7
     - 6.25
     - 0.70
     - the row fails without the fault
   * - sf, 125 C
     - 331.0
     - 12
     - 5.47
     - 0.53
     - the row fails without the fault
   * - fs, -40 C
     - 197.0
     - 3
     - 7.42
     - 8.28
     - the row fails without the fault
   * - fs, 27 C
     - 245.8
     - 6
     - 6.34
     - 7.38
     - the row fails without the fault
   * - fs, 125 C
     - 367.9
     - 12
     - 4.44
     - 6.17
     - the row fails without the fault
