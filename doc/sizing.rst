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

An input out of range, an unknown kit or corner, a missing or garbled table, a limits file without its rows or its tt corner at 27 C, or an ngspice error stops the run before the sizes and the page are written. Decks already written to build/sizing stay there.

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

At each inductance and SR time (60 and 100 ns) the engine takes these steps, twice over, so that the bank's loss enters the critical conductance and the area left by the rest of the block bounds the quad.

#. The quad: for each of the twelve types and pfet finger counts from 8 to 384, the critical current at each point is where the quad's net Gm reaches G0, the inductor's Gp plus the bank's and the switches' loss and the loop-resistance allowance. The noise factor is F = (S_quad + 4 k T G0) / (4 k T Gp), and the merit is (Gm/I)/F with Gm/I = G0 / I_crit. The average current of each candidate comes from its own TRIM and SR legs as below. A quad keeps the tail if the tail node at the critical current lies 20 mV above the mirror unit's headroom at every point. The headroom is the drain voltage at which the unit carries 95 % of the current it carries at the reference unit's own drain voltage (VDS = VG), where the copy is exact. The pick rules are in the generated section.
#. The quench-off switches: the short between the pins and two side switches of a quarter of its width are the narrowest whole pfet fingers that release the tank from 1.2 V to 1 mV in 100 ns at the slowest point, from the slowest root of L, Rs and C with the switches' conductance across them. The on-resistance is that of a pfet whose source sits at VDD.
#. The bank: for each switch width, the least unit side that covers the target capacitance at every point with a 0.4 % frequency margin at both ends, and the fixed array in the middle of the range that leaves. The switch with the least worst loss at the kept codes wins. The fixed array stacks cap_mim_m3_2 over cap_mim_m3_1 when the kit models the two alike.
#. The SA leg: a base leg enabled by QUENCH and four binary TRIM bits, in mirror units, spanning the critical current of every point with a 5 % margin at both ends. At each point the kept code is the largest whose current stays below critical, as the gain loop keeps it.
#. The SR leg: the largest number of mirror units that keeps the ON envelope of a 100 uV input below 50 mV at every point, but never fewer than take Gm 10 % above G0 everywhere. A weak-inversion pair's large-signal Gm goes as 1 - a^2/4 with a the amplitude over 2 n Vt, so it has fallen by 10 % near 45 mV at 27 C, and 50 mV is taken as the end of the linear range.

Once the inductance is chosen, the engine sizes that design again with each mirror-unit candidate (widths of 2 to 8 um and lengths of 0.5 to 4 um, each drawn in Magic for its cell size) and picks the unit with the least area whose tail stays 20 mV above its headroom at the SA and SR currents of every point within the area row. Without one, it takes the largest worst margin within the area row. When the pick differs from the drawn mirror_unit, the run says so, and the leaf cell's defaults must be redrawn at the pick before the study is taken.

The loop-resistance allowance stands for the resistance in series with the tank capacitance that the layout adds: the tank straps, the contacts and the capacitor plates. A resistance r in series with C adds r (w0 C)^2 = r / (w0 L)^2 across the tank at resonance, in proportion to the inductor's own Rs, so the allowance is a share of G0 that the tiler must meet.

The quench of the predictions holds Gm at 0 while the common mode settles, then at the kept code's Gm until REGEN, then at the Gm of the SA and SR currents until QUENCH falls. The ratio takes the effective window of that whole quench at the chosen code's offset and at half a bank step, and F at the SA current. The thermal bound takes the sized quad at the SA current that the 150 uA budget leaves after the bias and the SR leg, and lets the inductor's loss grow to all of that Gm but the other loss, up to the Gp of the lowest inductance of the study that fits the area row. It takes the whole on-time with the input on the tank.

Limits of the engine
~~~~~~~~~~~~~~~~~~~~

* The quad is characterised on an ideal tail, so a tail node below the mirror's headroom shows as a negative margin and is not simulated with the real mirror. The netlist's tail switch (doc/netlist.rst) drops a few mV more at the SR current, which the margins leave out.
* The average current takes the bias reference's VDD current and the legs. The leakage of the enable logic, about 2 uA at fs and ff, 125 C with QUENCH low in the netlist, is left out.
* The noise of the whole window is taken at the SA current, and the SR step is taken as linear. The offset is held at its SA-state value through regeneration, while the tank moves toward its free-running frequency, which makes the ratio slightly optimistic.
* The area is the sum of the drawn leaf cells' boxes, the bank units widened with their MIM and switch, and 30 % for routing. It is an estimate until the tiler exists, and the choice of inductance can turn on it.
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
     - 167.4
     - 168.3
     - kicked tank at three tail currents
     - 15 %
   * - SA-state resonance of code 7 (MHz)
     - 403.893
     - 403.890
     - .ac of the tank as built
     - 0.2 %
   * - noise factor F
     - 2.347
     - 2.270
     - .noise of the tank as built
     - 5 %
   * - release decay rate (1/us)
     - 95.0
     - 98.1
     - the tank as built, kicked with the switches on
     - 15 %
   * - common-mode settling at QUENCH rise (ns)
     - 6.1
     - 4.7
     - two quench cycles with the whole bank on
     - 30 %
   * - SA-state resonance of code 5 (MHz)
     - 410.155
     - 410.155
     - hand, from the bank's capacitances
     - 1e-6
   * - thermal bound at a 300 uA SA current
     - 10.312
     - 10.312
     - hand, from the quad's figures
     - 1e-6
   * - thermal bound of the chosen design at tt, 27 C
     - 8.082
     - 8.082
     - hand, from the bound's printed inputs
     - 1e-6

In the settling run, holds gated by QUENCH keep the bank's switch nodes at -0.048 V or above, while holds left on let them dip to -0.251 V as the common mode falls, which is review case R3. The test also holds the bound's binding row (area or current) in both orders and with the area limit just past the 5.6 nH design, the engine's picks in both orders, each limit just inside and just past, the switch sizing and loads by hand, and the refusals of an inductance outside the study, the kit nokit, an unknown option or corner, a missing or garbled table, and a limits file in other units, without its area row or without tt.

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
     - 68543
     - 92.9
     - current, sensitivity, area
   * - 3.9
     - 100
     - 128 x 4 um, nfet x8 at L 0.3 um
     - 5.06 (fs 125)
     - 5.02 (fs 125)
     - 1.51
     - 204.1 (ff 125)
     - 60707
     - 92.8
     - current, sensitivity, area
   * - 4.7
     - 100
     - 96 x 4 um, nfet x8 at L 0.5 um
     - 4.94 (fs 125)
     - 4.66 (fs 125)
     - 1.40
     - 169.5 (fs 125)
     - 51546
     - 93.2
     - current, sensitivity, area
   * - 5.6
     - 100
     - 64 x 4 um, nfet x4 at L 0.5 um
     - 4.60 (fs 125)
     - 4.14 (fs 125)
     - 1.24
     - 143.3 (ff 125)
     - 39722
     - 85.0
     - sensitivity
   * - 6.8
     - 100
     - 96 x 4 um, nfet x8 at L 0.3 um
     - 4.23 (fs 125)
     - 3.72 (fs 125)
     - 1.12
     - 120.5 (fs 125)
     - 40450
     - 86.1
     - sensitivity, area
   * - 8.2
     - 100
     - 128 x 4 um, nfet x8 at L 0.3 um
     - 3.33 (fs 125)
     - 3.28 (fs 125)
     - 0.98
     - 116.7 (fs 125)
     - 40877
     - 91.2
     - sensitivity, area
   * - 10.0
     - 100
     - 128 x 4 um, nfet x8 at L 0.3 um
     - 2.98 (fs 125)
     - 2.94 (fs 125)
     - 0.88
     - 101.5 (fs 125)
     - 38234
     - 82.2
     - sensitivity
   * - 12.0
     - 100
     - 96 x 4 um, nfet x8 at L 0.5 um
     - 3.05 (fs 125)
     - 2.85 (fs 125)
     - 0.86
     - 84.5 (fs 125)
     - 34416
     - 93.8
     - sensitivity

The engine chose 5.6 nH, the inductance that meets the most rows other than the sensitivity row and then gives the largest worst ratio at half a bank step. It misses the sensitivity row, which stays on the pending list with these figures. The worst ratio is 4.60 at fs 125 with the chosen code's offset and 4.14 at fs 125 at half a bank step. The largest average current is 143.3 uA at ff 125, and the area is 39722 um2.

.. list-table:: Sizes at 5.6 nH
   :header-rows: 1

   * - part
     - size
     - note
   * - quad pfet
     - 256 um, L 0.35 um
     - 64 fingers of 4 um a device
   * - quad nfet
     - 1024 um, L 0.5 um
     - 512 fingers of 2 um a device
   * - mirror unit
     - 2.00 uA at tt, 27 C
     - w 2 um, L 1 um, switch L 0.15 um
   * - SA base leg
     - 65 units
     - enabled by QUENCH
   * - TRIM LSB
     - 9 units
     - bits of 1, 2, 4 and 8 LSB
   * - TRIM step
     - 13.0 % of the least critical current
     - 6 bits would hold a 5 % step
   * - SR leg
     - 106 units
     - enabled by REGEN for the last 100 ns
   * - bank unit
     - MIM 21.25 x 21.25 um, switch 64 um
     - 2^k units a bit
   * - bank unit at tt, 27 C
     - on 458 fF, 24.9 uS; off 11.7 fF, 6.84 uS
     - Gp is 1761 uS; the off loss is the holds' and pull-ups'
   * - fixed array
     - 22.39 pF at tt
     - cap_mim_m3_2 stacked over cap_mim_m3_1
   * - quench-off short
     - 20 um
     - pfet, L 0.35 um
   * - quench-off side switches
     - 8 um each
     - pfet, L 0.35 um

Every G0 carries a loop-resistance allowance of 20 mohm in series with the tank capacitance, which adds 99.2 uS at 5.6 nH (5.6 % of Gp). The tiler must hold the resistance of the tank straps, contacts and capacitor plates, summed around the loop from TANKP through the fixed array and back to TANKN, within that allowance. The bank's own switches are not part of it, because their loss is in the bank unit's figures.

The 4-bit TRIM spans the critical current of every point with a 5 % margin at both ends, so its step is 13.0 % of the least critical current. A step of 5 % would need 6 bits, which changes the port list. The block counts 156 devices after merging, against a budget of about 120.

The quad is picked by the rule "no quad keeps the tail in saturation at every point, so the largest worst (Gm/I)/F among those within 30 mV of the closest tail, within the current and area rows" from 144 candidates (nfet length, nfet over pfet width, pfet fingers). Its net Gm/I is the simulated one, less the output conductance. The column from the tables reads gm/ID at VDS 0.2 V, the lowest the tables hold, while the pfet sits at VSD = VSG. The last two columns show what a quad sized for each point alone would gain, which is what a pfet pair in segments selected per corner could give.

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
     - 10.96
     - 11.56
     - 2.14
     - 0.223
     - 0.155
     - 0.299
     - 11.0
     - 2.22
     - 192 (0.3 um, x1)
     - 1.08
   * - tt, 27 C
     - 9.11
     - 9.54
     - 2.12
     - 0.357
     - 0.291
     - 0.297
     - 13.0
     - 2.39
     - 192 (0.3 um, x1)
     - 1.09
   * - tt, 125 C
     - 6.87
     - 7.46
     - 2.15
     - 0.521
     - 0.460
     - 0.248
     - 16.5
     - 2.66
     - 96 (0.3 um, x4)
     - 1.04
   * - ss, -40 C
     - 11.05
     - 11.69
     - 2.13
     - 0.120
     - 0.063
     - 0.280
     - 6.2
     - 2.09
     - 192 (0.3 um, x1)
     - 1.08
   * - ss, 27 C
     - 9.24
     - 9.68
     - 2.10
     - 0.258
     - 0.201
     - 0.289
     - 6.4
     - 2.20
     - 192 (0.3 um, x1)
     - 1.09
   * - ss, 125 C
     - 7.30
     - 7.65
     - 2.11
     - 0.433
     - 0.377
     - 0.256
     - 6.9
     - 2.39
     - 192 (0.3 um, x1)
     - 1.08
   * - ff, -40 C
     - 10.88
     - 11.47
     - 2.15
     - 0.331
     - 0.250
     - 0.318
     - 11.2
     - 2.23
     - 192 (0.3 um, x1)
     - 1.08
   * - ff, 27 C
     - 8.91
     - 9.41
     - 2.14
     - 0.458
     - 0.382
     - 0.292
     - 14.3
     - 2.46
     - 192 (0.3 um, x1)
     - 1.07
   * - ff, 125 C
     - 5.96
     - 7.22
     - 2.21
     - 0.595
     - 0.530
     - 0.242
     - 19.6
     - 2.99
     - 48 (0.3 um, x8)
     - 1.05
   * - sf, -40 C
     - 11.11
     - 11.68
     - 2.13
     - 0.135
     - 0.069
     - 0.336
     - 11.4
     - 2.17
     - 192 (0.3 um, x1)
     - 1.08
   * - sf, 27 C
     - 9.27
     - 9.66
     - 2.11
     - 0.269
     - 0.205
     - 0.291
     - 14.7
     - 2.36
     - 192 (0.3 um, x1)
     - 1.10
   * - sf, 125 C
     - 7.33
     - 7.61
     - 2.13
     - 0.440
     - 0.379
     - 0.232
     - 20.3
     - 2.67
     - 192 (0.3 um, x1)
     - 1.09
   * - fs, -40 C
     - 10.78
     - 11.41
     - 2.16
     - 0.315
     - 0.246
     - 0.255
     - 8.1
     - 2.23
     - 192 (0.3 um, x1)
     - 1.08
   * - fs, 27 C
     - 8.69
     - 9.37
     - 2.14
     - 0.445
     - 0.378
     - 0.269
     - 7.9
     - 2.36
     - 96 (0.3 um, x4)
     - 1.06
   * - fs, 125 C
     - 5.14
     - 7.10
     - 2.25
     - 0.564
     - 0.508
     - 0.257
     - 5.8
     - 2.92
     - 32 (0.3 um, x8)
     - 1.17

.. list-table:: Tail margin over the drawn mirror unit's headroom
   :header-rows: 1

   * - point
     - at the SA current (mV)
     - at the SR current (mV)
   * - tt, -40 C
     - -76
     - -143
   * - tt, 27 C
     - 60
     - -6
   * - tt, 125 C
     - 273
     - 211
   * - ss, -40 C
     - -160
     - -217
   * - ss, 27 C
     - -31
     - -88
   * - ss, 125 C
     - 176
     - 121
   * - ff, -40 C
     - 13
     - -68
   * - ff, 27 C
     - 165
     - 89
   * - ff, 125 C
     - 353
     - 288
   * - sf, -40 C
     - -201
     - -267
   * - sf, 27 C
     - -22
     - -86
   * - sf, 125 C
     - 208
     - 147
   * - fs, -40 C
     - 60
     - -9
   * - fs, 27 C
     - 176
     - 109
   * - fs, 125 C
     - 307
     - 251

The engine then sizes the design at 5.6 nH again with each mirror-unit candidate and picks the unit by the rule "no unit within the area row keeps the tail 20 mV above its headroom at every point, so the largest worst margin within the area row". The headroom of a unit is the drain voltage at which it carries 95 % of the current it carries at the reference unit's own drain voltage (VDS = VG), from the sweeps of sizing/bias.tcl. Below the knee, the lvt device's output conductance still costs several per cent for each 0.1 V, so a longer unit holds its current better than a wider one.

.. list-table:: Mirror-unit candidates, chosen: w2, l1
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
     - 40825
     - -204 at sf, -40 C
     - -266 at sf, -40 C
   * - w 4 um, L 0.5 um
     - 1.45 x 5.11
     - 0.378
     - 40326
     - -239 at sf, -40 C
     - -304 at sf, -40 C
   * - w 2 um, L 1 um
     - 1.95 x 3.10
     - 0.336
     - 39722
     - -201 at sf, -40 C
     - -267 at sf, -40 C
   * - w 4 um, L 1 um
     - 1.95 x 5.11
     - 0.353
     - 40872
     - -242 at sf, -40 C
     - -312 at sf, -40 C
   * - w 8 um, L 1 um
     - 1.95 x 9.11
     - 0.352
     - 45394
     - -247 at ss, -40 C
     - -302 at ss, -40 C
   * - w 2 um, L 2 um
     - 2.95 x 3.10
     - 0.225
     - 40841
     - -94 at sf, -40 C
     - -158 at sf, -40 C
   * - w 4 um, L 2 um
     - 2.95 x 5.11
     - 0.240
     - 42309
     - -175 at ss, -40 C
     - -243 at sf, -40 C
   * - w 8 um, L 2 um
     - 2.95 x 9.11
     - 0.292
     - 49395
     - -187 at ss, -40 C
     - -243 at ss, -40 C
   * - w 4 um, L 4 um
     - 4.95 x 5.11
     - 0.188
     - 49789
     - -25 at ss, -40 C
     - -78 at ss, -40 C
   * - w 8 um, L 4 um
     - 4.95 x 9.11
     - 0.151
     - 57396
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
     - average current (uA)
     - release (ns)
     - frequency error (%)
   * - tt, -40 C
     - 187.5
     - 2
     - 4.2
     - 12
     - 125.1
     - 80.4
     - 7
     - -0.47
     - 1.64
     - 8.46 / 6.71
     - 9.52
     - 2.54 / 2.01
     - 25.3
     - 83.8
     - 68.3
     - 0.332
   * - tt, 27 C
     - 229.3
     - 5
     - 4.0
     - 11.5
     - 161.7
     - 91.0
     - 7
     - -0.32
     - 1.64
     - 7.41 / 5.70
     - 8.08
     - 2.22 / 1.71
     - 11.4
     - 93.9
     - 72.6
     - 0.267
   * - tt, 125 C
     - 313.4
     - 10
     - 3.5
     - 11.3
     - 216.4
     - 104.8
     - 7
     - -0.50
     - 1.63
     - 6.14 / 4.68
     - 6.66
     - 1.84 / 1.40
     - 5.8
     - 118.2
     - 77.0
     - 0.270
   * - ss, -40 C
     - 178.2
     - 4
     - 5.6
     - 14
     - 161.7
     - 90.2
     - 1
     - -1.19
     - 1.84
     - 7.88 / 6.43
     - 9.76
     - 2.37 / 1.93
     - 10.9
     - 73.4
     - 75.8
     - 0.431
   * - ss, 27 C
     - 213.6
     - 7
     - 6.1
     - 13.1
     - 208.0
     - 101.0
     - 1
     - -0.99
     - 1.84
     - 7.18 / 5.47
     - 8.36
     - 2.15 / 1.64
     - 5.9
     - 81.8
     - 80.5
     - 0.406
   * - ss, 125 C
     - 271.4
     - 12
     - 1.8
     - 10.3
     - 253.2
     - 114.6
     - 1
     - -1.08
     - 1.84
     - 5.88 / 4.49
     - 7.05
     - 1.76 / 1.35
     - 4.6
     - 101.5
     - 85.0
     - 0.400
   * - ff, -40 C
     - 189.1
     - 0
     - 5.9
     - 11.5
     - 101.2
     - 72.1
     - 14
     - 1.07
     - 1.45
     - 7.68 / 7.05
     - 9.47
     - 2.30 / 2.11
     - 56.2
     - 91.3
     - 62.7
     - 0.002
   * - ff, 27 C
     - 237.1
     - 3
     - 2.8
     - 10.3
     - 131.4
     - 82.8
     - 14
     - 1.13
     - 1.45
     - 6.43 / 5.93
     - 7.99
     - 1.93 / 1.78
     - 22.1
     - 104.2
     - 67.3
     - 0.057
   * - ff, 125 C
     - 371.5
     - 9
     - 2.8
     - 11
     - 179.1
     - 95.9
     - 14
     - 0.65
     - 1.45
     - 5.61 / 4.71
     - 6.29
     - 1.68 / 1.41
     - 8.9
     - 143.3
     - 71.9
     - 0.013
   * - sf, -40 C
     - 185.5
     - 2
     - 7.0
     - 14.9
     - 130.5
     - 80.9
     - 14
     - 1.22
     - 1.46
     - 7.63 / 7.19
     - 9.57
     - 2.29 / 2.16
     - 20.1
     - 80.4
     - 77.4
     - 0.099
   * - sf, 27 C
     - 228.5
     - 5
     - 5.9
     - 13.4
     - 165.8
     - 90.9
     - 14
     - 1.40
     - 1.46
     - 6.20 / 6.09
     - 8.09
     - 1.86 / 1.83
     - 10.1
     - 91.6
     - 79.1
     - 0.166
   * - sf, 125 C
     - 302.6
     - 10
     - 1.9
     - 11.2
     - 205.3
     - 103.4
     - 14
     - 1.27
     - 1.46
     - 5.26 / 4.97
     - 6.68
     - 1.58 / 1.49
     - 6.8
     - 115.8
     - 80.8
     - 0.168
   * - fs, -40 C
     - 185.7
     - 2
     - 2.4
     - 10.1
     - 126.0
     - 81.3
     - 1
     - -1.44
     - 1.83
     - 7.11 / 6.25
     - 9.55
     - 2.13 / 1.87
     - 25.9
     - 84.7
     - 62.6
     - 0.315
   * - fs, 27 C
     - 230.1
     - 5
     - 3.4
     - 10.3
     - 165.9
     - 92.5
     - 1
     - -1.35
     - 1.83
     - 6.28 / 5.31
     - 8.14
     - 1.88 / 1.59
     - 10.8
     - 95.0
     - 68.3
     - 0.374
   * - fs, 125 C
     - 384.2
     - 12
     - 4.8
     - 11
     - 223.3
     - 104.8
     - 0
     - 1.56
     - 1.82
     - 4.60 / 4.14
     - 6.33
     - 1.38 / 1.24
     - 5.2
     - 139.5
     - 75.5
     - 0.273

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
     - 400.4
     - 187.5
     - 2.054
     - 1.761 (5.6 nH)
     - 292.9
     - 1.761
     - 2.265
     - 300
     - area
     - 9.52
   * - tt, 27 C
     - 407.3
     - 229.3
     - 2.089
     - 1.761 (5.6 nH)
     - 328.3
     - 1.761
     - 2.439
     - 300
     - area
     - 8.08
   * - tt, 125 C
     - 408.5
     - 313.4
     - 2.153
     - 1.761 (5.6 nH)
     - 391.7
     - 1.761
     - 2.707
     - 300
     - area
     - 6.66
   * - ss, -40 C
     - 423.5
     - 178.2
     - 1.970
     - 1.761 (5.6 nH)
     - 209.1
     - 1.761
     - 2.153
     - 300
     - area
     - 9.76
   * - ss, 27 C
     - 427.8
     - 213.6
     - 1.973
     - 1.761 (5.6 nH)
     - 212.1
     - 1.761
     - 2.277
     - 300
     - area
     - 8.36
   * - ss, 125 C
     - 428.2
     - 271.4
     - 1.982
     - 1.761 (5.6 nH)
     - 220.9
     - 1.761
     - 2.417
     - 300
     - area
     - 7.05
   * - ff, -40 C
     - 373.5
     - 189.1
     - 2.057
     - 1.761 (5.6 nH)
     - 295.6
     - 1.761
     - 2.290
     - 300
     - area
     - 9.47
   * - ff, 27 C
     - 383.2
     - 237.1
     - 2.112
     - 1.761 (5.6 nH)
     - 350.8
     - 1.761
     - 2.499
     - 300
     - area
     - 7.99
   * - ff, 125 C
     - 383.5
     - 371.5
     - 2.213
     - 1.761 (5.6 nH)
     - 452.5
     - 1.761
     - 3.035
     - 300
     - area
     - 6.29
   * - sf, -40 C
     - 404.3
     - 185.5
     - 2.061
     - 1.761 (5.6 nH)
     - 299.7
     - 1.761
     - 2.238
     - 300
     - area
     - 9.57
   * - sf, 27 C
     - 409.8
     - 228.5
     - 2.119
     - 1.761 (5.6 nH)
     - 358.6
     - 1.761
     - 2.433
     - 300
     - area
     - 8.09
   * - sf, 125 C
     - 410.8
     - 302.6
     - 2.217
     - 1.761 (5.6 nH)
     - 456.6
     - 1.761
     - 2.691
     - 300
     - area
     - 6.68
   * - fs, -40 C
     - 399.0
     - 185.7
     - 2.002
     - 1.761 (5.6 nH)
     - 241.2
     - 1.761
     - 2.250
     - 300
     - area
     - 9.55
   * - fs, 27 C
     - 405.6
     - 230.1
     - 2.000
     - 1.761 (5.6 nH)
     - 238.7
     - 1.761
     - 2.404
     - 300
     - area
     - 8.14
   * - fs, 125 C
     - 400.6
     - 384.2
     - 1.976
     - 1.761 (5.6 nH)
     - 215.2
     - 1.761
     - 2.997
     - 300
     - area
     - 6.33

The SR leg is the largest that keeps the ON envelope of a 100 uV input below 50 mV at every point, where the quad's large-signal Gm has fallen by about 10 %, but never less than takes Gm 10 % above G0. Taken as linear, the envelope at the end of the on-time runs from 4.6 mV to 56.2 mV, because the SR leg is fixed while Gm/I moves with the corner. At 1 of the 15 points (ff, -40 C) it passes 50 mV, so the ratio there is a figure of the linear model.

The rise times run from 1 to 100 mV, under the SR step and under a slope from the SA to the SR Gm over the SR time starting from a least envelope of 0.1 mV. The bank code is the one whose SA-state resonance is closest to 403.5 MHz, and the frequency error is the free-running one at the SR current.

.. list-table:: Codes at tt, 27 C
   :header-rows: 1

   * - code
     - SA-state resonance (MHz)
     - free-running (MHz)
     - shift (%)
   * - 0
     - 427.93
     - 427.03
     - 0.21
   * - 1
     - 424.12
     - 423.24
     - 0.21
   * - 2
     - 420.40
     - 419.54
     - 0.20
   * - 3
     - 416.78
     - 415.94
     - 0.20
   * - 4
     - 413.25
     - 412.44
     - 0.20
   * - 5
     - 409.81
     - 409.02
     - 0.19
   * - 6
     - 406.46
     - 405.68
     - 0.19
   * - 7
     - 403.18
     - 402.42
     - 0.19
   * - 8
     - 399.98
     - 399.24
     - 0.19
   * - 9
     - 396.86
     - 396.14
     - 0.18
   * - 10
     - 393.81
     - 393.11
     - 0.18
   * - 11
     - 390.83
     - 390.14
     - 0.18
   * - 12
     - 387.92
     - 387.24
     - 0.17
   * - 13
     - 385.06
     - 384.41
     - 0.17
   * - 14
     - 382.28
     - 381.63
     - 0.17
   * - 15
     - 379.55
     - 378.92
     - 0.17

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
     - 53.9
     - 22.9
     - 6.9
     - 83.8
     - 0.44
     - 1.02
     - 11.9
     - 5.7
     - 2.8
     - 2.55
     - 0.00
   * - tt, 27 C
     - 66.1
     - 21.2
     - 6.6
     - 93.9
     - 0.34
     - 0.70
     - 8.9
     - 3.2
     - 1.6
     - 3.13
     - 0.00
   * - tt, 125 C
     - 90.7
     - 20.7
     - 6.8
     - 118.2
     - 0.21
     - 0.42
     - 5.5
     - 1.4
     - 0.7
     - 4.29
     - 0.20
   * - ss, -40 C
     - 50.4
     - 17.6
     - 5.3
     - 73.4
     - 0.54
     - 1.55
     - 16.3
     - 9.2
     - 4.6
     - 2.39
     - 0.00
   * - ss, 27 C
     - 60.2
     - 16.6
     - 5.1
     - 81.8
     - 0.43
     - 1.06
     - 12.8
     - 5.3
     - 2.7
     - 2.85
     - 0.00
   * - ss, 125 C
     - 80.0
     - 16.3
     - 5.2
     - 101.5
     - 0.29
     - 0.66
     - 8.5
     - 2.5
     - 1.2
     - 3.79
     - 0.04
   * - ff, -40 C
     - 53.4
     - 29.0
     - 8.9
     - 91.3
     - 0.35
     - 0.60
     - 8.1
     - 3.4
     - 1.7
     - 2.53
     - 0.00
   * - ff, 27 C
     - 69.1
     - 26.6
     - 8.5
     - 104.2
     - 0.25
     - 0.43
     - 5.7
     - 1.9
     - 0.9
     - 3.27
     - 0.03
   * - ff, 125 C
     - 108.3
     - 26.2
     - 8.7
     - 143.3
     - 0.14
     - 0.26
     - 3.3
     - 0.7
     - 0.4
     - 4.60
     - 1.06
   * - sf, -40 C
     - 51.7
     - 22.0
     - 6.7
     - 80.4
     - 0.59
     - 1.45
     - 14.0
     - 8.4
     - 4.2
     - 2.45
     - 0.00
   * - sf, 27 C
     - 64.5
     - 20.7
     - 6.3
     - 91.6
     - 0.48
     - 0.99
     - 11.2
     - 4.6
     - 2.3
     - 3.06
     - 0.00
   * - sf, 125 C
     - 89.1
     - 20.3
     - 6.4
     - 115.8
     - 0.34
     - 0.62
     - 7.9
     - 2.1
     - 1.1
     - 4.22
     - 0.01
   * - fs, -40 C
     - 54.4
     - 23.1
     - 7.2
     - 84.7
     - 0.30
     - 0.65
     - 8.9
     - 3.6
     - 1.8
     - 2.57
     - 0.00
   * - fs, 27 C
     - 66.7
     - 21.4
     - 6.9
     - 95.0
     - 0.20
     - 0.45
     - 5.9
     - 2.0
     - 1.0
     - 3.16
     - 0.08
   * - fs, 125 C
     - 109.7
     - 22.4
     - 7.4
     - 139.5
     - 0.11
     - 0.25
     - 3.3
     - 0.7
     - 0.3
     - 4.56
     - 2.16

The charge at QUENCH rise comes back from VDD when the quench-off switches pull the tank up again, so it is part of the SA charge and the average does not count it twice. With the bank's holds gated by QUENCH the capacitors keep their charge, and only the quad and the switches are charged. Stiff holds with the whole bank on would add the bank's MIM, as the column shows.

.. list-table:: Area and devices
   :header-rows: 1

   * - part
     - area (um2)
     - devices after merging
   * - quad
     - 4153
     - 6
   * - bank
     - 18552
     - 52
   * - fixed
     - 5703
     - 4
   * - mirror
     - 1859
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
     - 9167
     - 
   * - total
     - 39722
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
     - 204.9
     - 3
     - 8.46
     - 8.41
     - the row fails without the fault
   * - tt, 27 C
     - 251.6
     - 6
     - 7.41
     - 7.29
     - the row fails without the fault
   * - tt, 125 C
     - 338.5
     - 12
     - 6.14
     - 6.05
     - the row fails without the fault
   * - ss, -40 C
     - 194.1
     - 5
     - 7.88
     - 7.84
     - the row fails without the fault
   * - ss, 27 C
     - 232.5
     - 9
     - 7.18
     - 6.73
     - the row fails without the fault
   * - ss, 125 C
     - 296.0
     - 14
     - 5.88
     - 5.61
     - the row fails without the fault
   * - ff, -40 C
     - 207.1
     - 1
     - 7.68
     - 1.30
     - the row fails without the fault
   * - ff, 27 C
     - 259.6
     - 4
     - 6.43
     - 1.10
     - the row fails without the fault
   * - ff, 125 C
     - 383.8
     - 10
     - 5.61
     - 0.86
     - the row fails without the fault
   * - sf, -40 C
     - 202.3
     - 3
     - 7.63
     - 1.34
     - the row fails without the fault
   * - sf, 27 C
     - 249.9
     - 6
     - 6.20
     - 1.10
     - the row fails without the fault
   * - sf, 125 C
     - 331.1
     - 11
     - 5.26
     - 0.86
     - the row fails without the fault
   * - fs, -40 C
     - 204.8
     - 3
     - 7.11
     - 7.16
     - the row fails without the fault
   * - fs, 27 C
     - 251.8
     - 6
     - 6.28
     - 6.27
     - the row fails without the fault
   * - fs, 125 C
     - 373.2
     - 12
     - 4.60
     - 4.63
     - the row fails without the fault
