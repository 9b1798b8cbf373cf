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

build/sizing/sro.dict begins with a comment line and then holds key and value pairs: l, q and f0 of the tank, quad (finger counts, widths and lengths), mirror (unit, base, lsb, regen and reference counts), bank (unit side, switch width, fixed capacitance and its squares), switches (short and side widths), cycle (period, on-time and SR time), predictions (every figure at every point, the 16 codes' frequencies included) and area.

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
     - the mirror unit swept in drain voltage at unit currents of 0.5 to 20 uA; the beta-multiplier reference with its start-up leg, .op and power-up
     - mirror headroom, reference current, bias VDD current, ready time

Because the quad scales with its fingers at a fixed current a finger, one characterisation serves every width. The bank unit is interpolated in the square of its MIM side.

How the block is sized
~~~~~~~~~~~~~~~~~~~~~~

At each inductance and SR time (60 and 100 ns) the engine takes these steps, twice over, so that the bank's loss enters the critical conductance and the area left by the rest of the block bounds the quad.

#. The quad: for each of the twelve types and pfet finger counts from 8 to 384, the critical current at each point is where the quad's net Gm reaches G0, the inductor's Gp plus the bank's and the switches' loss. The noise factor is F = (S_quad + 4 k T G0) / (4 k T Gp), and the merit is (Gm/I)/F with Gm/I = G0 / I_crit. The average current of each candidate comes from its own TRIM and SR legs as below. A quad keeps the tail if the tail node at the critical current lies 20 mV above the mirror unit's headroom (the drain voltage at which the unit gives 95 % of its current at 0.6 V) at every point. The pick rules are in the generated section.
#. The quench-off switches: the short between the pins and two side switches of a quarter of its width are the narrowest whole pfet fingers that release the tank from 1.2 V to 1 mV in 100 ns at the slowest point, from the slowest root of L, Rs and C with the switches' conductance across them. The on-resistance is that of a pfet whose source sits at VDD.
#. The bank: for each switch width, the least unit side that covers the target capacitance at every point with a 0.4 % frequency margin at both ends, and the fixed array in the middle of the range that leaves. The switch with the least worst loss at the kept codes wins. The fixed array stacks cap_mim_m3_2 over cap_mim_m3_1 when the kit models the two alike.
#. The SA leg: a base leg enabled by QUENCH and four binary TRIM bits, in mirror units, spanning the critical current of every point with a 5 % margin at both ends. At each point the kept code is the largest whose current stays below critical, as the gain loop keeps it.
#. The SR leg: the largest number of mirror units that keeps the ON envelope of a 100 uV input below 50 mV at every point, but never fewer than take Gm 10 % above G0 everywhere. A weak-inversion pair's large-signal Gm goes as 1 - a^2/4 with a the amplitude over 2 n Vt, so it has fallen by 10 % near 45 mV at 27 C, and 50 mV is taken as the end of the linear range.

The quench of the predictions holds Gm at 0 while the common mode settles, then at the kept code's Gm until REGEN, then at the Gm of the SA and SR currents until QUENCH falls. The ratio takes the effective window of that whole quench at the chosen code's offset and at half a bank step, and F at the SA current. The thermal bound takes the sized quad at the SA current that the 150 uA budget leaves after the bias and the SR leg, lets the inductor's loss grow to all of that Gm but the other loss, and takes the whole on-time with the input on the tank.

Limits of the engine
~~~~~~~~~~~~~~~~~~~~

* The quad is characterised on an ideal tail, so a tail node below the mirror's headroom shows as a negative margin and is not simulated with the real mirror.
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
     - 160.4
     - 161.1
     - kicked tank at three tail currents
     - 15 %
   * - SA-state resonance of code 7 (MHz)
     - 403.876
     - 403.872
     - .ac of the tank as built
     - 0.2 %
   * - noise factor F
     - 2.272
     - 2.243
     - .noise of the tank as built
     - 5 %
   * - release decay rate (1/us)
     - 93.5
     - 98.0
     - the tank as built, kicked with the switches on
     - 15 %
   * - common-mode settling at QUENCH rise (ns)
     - 6.1
     - 4.8
     - two quench cycles with the whole bank on
     - 30 %
   * - SA-state resonance of code 5 (MHz)
     - 410.137
     - 410.137
     - hand, from the bank's capacitances
     - 1e-6
   * - thermal bound at a 300 uA SA current
     - 10.576
     - 10.576
     - hand, from the quad's figures
     - 1e-6

In the settling run, holds gated by QUENCH keep the bank's switch nodes at -0.05 V or above, while holds left on let them dip to -0.25 V as the common mode falls, which is review case R3. The test also holds the engine's picks in both orders, each limit just inside and just past, the switch sizing and loads by hand, and the refusals of an inductance outside the study, the kit nokit, an unknown option or corner, a missing or garbled table, and a limits file in other units, without its area row or without tt.

.. The section below is generated by sizing/sro.tcl (make sizing). Edit the engine, not this text.

Sizing study
------------

The engine sizes the block at every E12 inductance from 2.7 to 12 nH and predicts each row at the 15 points. The tables below come from that run. The ratio is the model's, with the noise factor from ngspice .noise of the quad at the SA current and the offset taken over the whole sensitivity curve of the two-step quench. The thermal bound is the ratio that the sized quad would reach if the whole SA budget went into Gm over the whole on-time with the input on the tank.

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
     - 6.04 (fs 125)
     - 5.65 (fs 125)
     - 1.69
     - 238.0 (ff 125)
     - 68217
     - 96.7
     - current, sensitivity, area
   * - 3.9
     - 100
     - 96 x 4 um, nfet x8 at L 0.3 um
     - 5.61 (fs 125)
     - 5.27 (fs 125)
     - 1.58
     - 195.0 (ff 125)
     - 57478
     - 96.2
     - current, sensitivity, area
   * - 4.7
     - 100
     - 64 x 4 um, nfet x8 at L 0.3 um
     - 5.17 (fs 125)
     - 4.75 (fs 125)
     - 1.42
     - 157.4 (ff 125)
     - 47211
     - 95.9
     - current, sensitivity, area
   * - 5.6
     - 100
     - 64 x 4 um, nfet x4 at L 0.5 um
     - 4.72 (fs 125)
     - 4.23 (fs 125)
     - 1.27
     - 139.8 (ff 125)
     - 39434
     - 86.8
     - sensitivity
   * - 6.8
     - 100
     - 96 x 4 um, nfet x8 at L 0.3 um
     - 4.18 (fs 125)
     - 3.75 (fs 125)
     - 1.13
     - 119.2 (fs 125)
     - 40305
     - 87.7
     - sensitivity, area
   * - 8.2
     - 100
     - 128 x 4 um, nfet x8 at L 0.3 um
     - 3.46 (fs 125)
     - 3.38 (fs 125)
     - 1.01
     - 110.1 (fs 125)
     - 40741
     - 92.6
     - sensitivity, area
   * - 10.0
     - 100
     - 128 x 4 um, nfet x8 at L 0.5 um
     - 3.34 (fs 125)
     - 3.14 (fs 125)
     - 0.94
     - 101.2 (fs 125)
     - 40309
     - 83.3
     - sensitivity, area
   * - 12.0
     - 100
     - 128 x 4 um, nfet x8 at L 0.5 um
     - 3.07 (fs 125)
     - 2.83 (fs 125)
     - 0.85
     - 91.3 (fs 125)
     - 38262
     - 95.5
     - sensitivity

The engine chose 5.6 nH, the inductance that meets the most rows other than the sensitivity row and then gives the largest worst ratio at half a bank step. It misses the sensitivity row, which stays on the pending list with these figures. The worst ratio is 4.72 at fs 125 with the chosen code's offset and 4.23 at fs 125 at half a bank step. The largest average current is 139.8 uA at ff 125, and the area is 39434 um2.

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
     - w 2 um, L 1 um
   * - SA base leg
     - 62 units
     - enabled by QUENCH
   * - TRIM LSB
     - 8 units
     - bits of 1, 2, 4 and 8 LSB
   * - TRIM step
     - 12.2 % of the least critical current
     - 6 bits would hold a 5 % step
   * - SR leg
     - 104 units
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

The 4-bit TRIM spans the critical current of every point with a 5 % margin at both ends, so its step is 12.2 % of the least critical current. A step of 5 % would need 6 bits, which changes the port list. The block counts 129 devices after merging, against a budget of about 120.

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
     - 11.02
     - 11.62
     - 2.13
     - 0.228
     - 0.159
     - 0.299
     - 11.0
     - 2.10
     - 192 (0.3 um, x1)
     - 1.08
   * - tt, 27 C
     - 9.15
     - 9.59
     - 2.11
     - 0.364
     - 0.296
     - 0.311
     - 13.0
     - 2.24
     - 192 (0.3 um, x1)
     - 1.09
   * - tt, 125 C
     - 6.92
     - 7.50
     - 2.14
     - 0.525
     - 0.463
     - 0.302
     - 16.5
     - 2.56
     - 96 (0.3 um, x4)
     - 1.04
   * - ss, -40 C
     - 11.09
     - 11.74
     - 2.12
     - 0.126
     - 0.067
     - 0.280
     - 6.2
     - 1.97
     - 192 (0.3 um, x1)
     - 1.08
   * - ss, 27 C
     - 9.25
     - 9.73
     - 2.10
     - 0.260
     - 0.203
     - 0.294
     - 6.4
     - 2.13
     - 192 (0.3 um, x1)
     - 1.09
   * - ss, 125 C
     - 7.31
     - 7.69
     - 2.11
     - 0.437
     - 0.381
     - 0.298
     - 6.9
     - 2.28
     - 192 (0.3 um, x1)
     - 1.08
   * - ff, -40 C
     - 10.95
     - 11.53
     - 2.14
     - 0.335
     - 0.253
     - 0.321
     - 11.2
     - 2.12
     - 192 (0.3 um, x1)
     - 1.07
   * - ff, 27 C
     - 8.96
     - 9.47
     - 2.13
     - 0.464
     - 0.386
     - 0.324
     - 14.3
     - 2.33
     - 192 (0.3 um, x1)
     - 1.07
   * - ff, 125 C
     - 5.96
     - 7.26
     - 2.21
     - 0.598
     - 0.533
     - 0.301
     - 19.6
     - 2.89
     - 48 (0.3 um, x8)
     - 1.06
   * - sf, -40 C
     - 11.17
     - 11.74
     - 2.12
     - 0.139
     - 0.072
     - 0.347
     - 11.4
     - 2.05
     - 192 (0.3 um, x1)
     - 1.08
   * - sf, 27 C
     - 9.32
     - 9.71
     - 2.11
     - 0.269
     - 0.206
     - 0.342
     - 14.7
     - 2.30
     - 192 (0.3 um, x1)
     - 1.09
   * - sf, 125 C
     - 7.37
     - 7.66
     - 2.11
     - 0.449
     - 0.386
     - 0.313
     - 20.3
     - 2.49
     - 192 (0.3 um, x1)
     - 1.08
   * - fs, -40 C
     - 10.85
     - 11.48
     - 2.15
     - 0.320
     - 0.250
     - 0.253
     - 8.1
     - 2.11
     - 192 (0.3 um, x1)
     - 1.08
   * - fs, 27 C
     - 8.73
     - 9.43
     - 2.13
     - 0.452
     - 0.383
     - 0.270
     - 7.9
     - 2.22
     - 96 (0.3 um, x4)
     - 1.05
   * - fs, 125 C
     - 5.12
     - 7.15
     - 2.24
     - 0.568
     - 0.512
     - 0.278
     - 5.8
     - 2.79
     - 24 (0.3 um, x8)
     - 1.19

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
     - 177.3
     - 2
     - 4.8
     - 11.6
     - 127.0
     - 80.8
     - 7
     - -0.45
     - 1.64
     - 8.72 / 6.90
     - 14.58
     - 2.62 / 2.07
     - 23.5
     - 80.1
     - 69.5
     - 0.331
   * - tt, 27 C
     - 217.4
     - 5
     - 6.1
     - 12
     - 168.0
     - 91.4
     - 7
     - -0.28
     - 1.64
     - 7.70 / 5.89
     - 11.41
     - 2.31 / 1.77
     - 9.7
     - 88.7
     - 73.9
     - 0.263
   * - tt, 125 C
     - 296.8
     - 11
     - 1.4
     - 9.9
     - 212.0
     - 105.4
     - 7
     - -0.50
     - 1.63
     - 6.23 / 4.76
     - 8.18
     - 1.87 / 1.43
     - 6.4
     - 114.8
     - 78.5
     - 0.272
   * - ss, -40 C
     - 168.6
     - 4
     - 7.2
     - 13.8
     - 166.4
     - 90.8
     - 1
     - -1.17
     - 1.84
     - 8.18 / 6.62
     - 15.37
     - 2.46 / 1.99
     - 9.8
     - 69.6
     - 77.3
     - 0.431
   * - ss, 27 C
     - 202.6
     - 8
     - 2.5
     - 10.4
     - 199.7
     - 101.9
     - 1
     - -1.02
     - 1.84
     - 7.21 / 5.54
     - 12.18
     - 2.16 / 1.66
     - 7.2
     - 80.6
     - 82.2
     - 0.412
   * - ss, 125 C
     - 257.4
     - 13
     - 0.6
     - 9.3
     - 251.1
     - 115.3
     - 1
     - -1.08
     - 1.84
     - 6.01 / 4.59
     - 9.23
     - 1.80 / 1.38
     - 4.8
     - 98.0
     - 86.8
     - 0.402
   * - ff, -40 C
     - 178.8
     - 0
     - 5.1
     - 10.6
     - 101.8
     - 72.5
     - 14
     - 1.08
     - 1.45
     - 7.85 / 7.22
     - 14.03
     - 2.36 / 2.17
     - 56.0
     - 88.3
     - 63.8
     - 0.002
   * - ff, 27 C
     - 224.6
     - 3
     - 4.1
     - 10.4
     - 133.9
     - 83.1
     - 14
     - 1.17
     - 1.45
     - 6.58 / 6.11
     - 10.85
     - 1.97 / 1.83
     - 20.0
     - 99.2
     - 68.5
     - 0.061
   * - ff, 125 C
     - 354.8
     - 10
     - 1.0
     - 9.63
     - 176.3
     - 96.5
     - 14
     - 0.65
     - 1.45
     - 5.69 / 4.77
     - 6.81
     - 1.71 / 1.43
     - 9.8
     - 139.8
     - 73.2
     - 0.011
   * - sf, -40 C
     - 175.6
     - 2
     - 7.7
     - 14.5
     - 132.2
     - 81.2
     - 14
     - 1.25
     - 1.46
     - 7.80 / 7.39
     - 14.86
     - 2.34 / 2.22
     - 18.9
     - 76.9
     - 79.0
     - 0.100
   * - sf, 27 C
     - 216.9
     - 6
     - 0.8
     - 10.3
     - 158.8
     - 91.8
     - 14
     - 1.36
     - 1.46
     - 6.30 / 6.13
     - 11.55
     - 1.89 / 1.84
     - 13.1
     - 91.2
     - 80.7
     - 0.160
   * - sf, 125 C
     - 287.3
     - 10
     - 5.3
     - 12.5
     - 217.0
     - 103.4
     - 14
     - 1.33
     - 1.46
     - 5.37 / 5.16
     - 8.40
     - 1.61 / 1.55
     - 5.5
     - 108.0
     - 82.5
     - 0.176
   * - fs, -40 C
     - 175.4
     - 2
     - 2.9
     - 9.77
     - 128.1
     - 81.8
     - 1
     - -1.41
     - 1.83
     - 7.36 / 6.42
     - 14.44
     - 2.21 / 1.93
     - 24.2
     - 81.0
     - 63.6
     - 0.315
   * - fs, 27 C
     - 217.7
     - 5
     - 5.3
     - 10.6
     - 171.8
     - 92.9
     - 1
     - -1.31
     - 1.83
     - 6.57 / 5.49
     - 11.29
     - 1.97 / 1.65
     - 9.4
     - 89.7
     - 69.5
     - 0.377
   * - fs, 125 C
     - 366.3
     - 13
     - 4.2
     - 10.2
     - 223.7
     - 105.4
     - 0
     - 1.55
     - 1.82
     - 4.72 / 4.23
     - 6.88
     - 1.41 / 1.27
     - 5.3
     - 134.6
     - 77.0
     - 0.270

The SR leg is the largest that keeps the ON envelope of a 100 uV input below 50 mV at every point, where the quad's large-signal Gm has fallen by about 10 %, but never less than takes Gm 10 % above G0. Taken as linear, the envelope at the end of the on-time runs from 4.8 mV to 56.0 mV, because the SR leg is fixed while Gm/I moves with the corner. At 1 of the 15 points (ff, -40 C) it passes 50 mV, so the ratio there is a figure of the linear model.

The rise times run from 1 to 100 mV, under the SR step and under a slope from the SA to the SR Gm over the SR time starting from a least envelope of 0.1 mV. The bank code is the one whose SA-state resonance is closest to 403.5 MHz, and the frequency error is the free-running one at the SR current.

.. list-table:: Codes at tt, 27 C
   :header-rows: 1

   * - code
     - SA-state resonance (MHz)
     - free-running (MHz)
     - shift (%)
   * - 0
     - 427.98
     - 427.05
     - 0.22
   * - 1
     - 424.16
     - 423.25
     - 0.22
   * - 2
     - 420.45
     - 419.56
     - 0.21
   * - 3
     - 416.83
     - 415.96
     - 0.21
   * - 4
     - 413.30
     - 412.45
     - 0.20
   * - 5
     - 409.85
     - 409.03
     - 0.20
   * - 6
     - 406.50
     - 405.70
     - 0.20
   * - 7
     - 403.22
     - 402.44
     - 0.19
   * - 8
     - 400.02
     - 399.26
     - 0.19
   * - 9
     - 396.90
     - 396.15
     - 0.19
   * - 10
     - 393.85
     - 393.12
     - 0.19
   * - 11
     - 390.87
     - 390.15
     - 0.18
   * - 12
     - 387.95
     - 387.25
     - 0.18
   * - 13
     - 385.10
     - 384.42
     - 0.18
   * - 14
     - 382.31
     - 381.64
     - 0.17
   * - 15
     - 379.58
     - 378.93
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
     - 50.6
     - 22.5
     - 6.9
     - 80.1
     - 0.44
     - 0.99
     - 11.7
     - 5.9
     - 2.9
     - 2.40
     - 0.00
   * - tt, 27 C
     - 61.3
     - 20.8
     - 6.6
     - 88.7
     - 0.33
     - 0.67
     - 8.8
     - 3.3
     - 1.6
     - 2.90
     - 0.00
   * - tt, 125 C
     - 87.8
     - 20.3
     - 6.8
     - 114.8
     - 0.20
     - 0.41
     - 5.4
     - 1.4
     - 0.7
     - 4.16
     - 0.20
   * - ss, -40 C
     - 47.0
     - 17.3
     - 5.3
     - 69.6
     - 0.54
     - 1.49
     - 16.2
     - 9.6
     - 4.8
     - 2.22
     - 0.00
   * - ss, 27 C
     - 59.2
     - 16.3
     - 5.1
     - 80.6
     - 0.43
     - 1.05
     - 12.8
     - 5.3
     - 2.7
     - 2.81
     - 0.00
   * - ss, 125 C
     - 76.7
     - 16.0
     - 5.2
     - 98.0
     - 0.28
     - 0.65
     - 8.4
     - 2.5
     - 1.3
     - 3.63
     - 0.04
   * - ff, -40 C
     - 50.9
     - 28.5
     - 8.9
     - 88.3
     - 0.34
     - 0.58
     - 8.0
     - 3.4
     - 1.7
     - 2.41
     - 0.00
   * - ff, 27 C
     - 64.6
     - 26.1
     - 8.5
     - 99.2
     - 0.24
     - 0.41
     - 5.6
     - 1.9
     - 1.0
     - 3.06
     - 0.03
   * - ff, 125 C
     - 105.4
     - 25.7
     - 8.7
     - 139.8
     - 0.14
     - 0.25
     - 3.2
     - 0.7
     - 0.4
     - 4.51
     - 1.06
   * - sf, -40 C
     - 48.6
     - 21.6
     - 6.7
     - 76.9
     - 0.58
     - 1.41
     - 13.9
     - 8.7
     - 4.3
     - 2.30
     - 0.00
   * - sf, 27 C
     - 64.5
     - 20.3
     - 6.3
     - 91.2
     - 0.48
     - 0.99
     - 11.2
     - 4.6
     - 2.3
     - 3.06
     - 0.00
   * - sf, 125 C
     - 81.6
     - 19.9
     - 6.4
     - 108.0
     - 0.33
     - 0.60
     - 7.7
     - 2.2
     - 1.1
     - 3.86
     - 0.01
   * - fs, -40 C
     - 51.1
     - 22.7
     - 7.2
     - 81.0
     - 0.30
     - 0.63
     - 8.8
     - 3.7
     - 1.9
     - 2.42
     - 0.00
   * - fs, 27 C
     - 61.8
     - 21.0
     - 6.9
     - 89.7
     - 0.19
     - 0.43
     - 5.7
     - 2.1
     - 1.0
     - 2.93
     - 0.08
   * - fs, 125 C
     - 105.2
     - 22.0
     - 7.4
     - 134.6
     - 0.11
     - 0.25
     - 3.2
     - 0.7
     - 0.3
     - 4.41
     - 2.16

The charge at QUENCH rise comes back from VDD when the quench-off switches pull the tank up again, so it is part of the SA charge and the average does not count it twice. With the bank's holds gated by QUENCH the capacitors keep their charge, and only the quad and the switches are charged. Stiff holds with the whole bank on would add the bank's MIM, as the column shows.

.. list-table:: Area and devices
   :header-rows: 1

   * - part
     - area (um2)
     - devices after merging
   * - quad
     - 4153
     - 12
   * - bank
     - 18552
     - 52
   * - fixed
     - 5694
     - 2
   * - mirror
     - 1738
     - 14
   * - switches
     - 59
     - 3
   * - bias
     - 139
     - 46
   * - routing
     - 9100
     - 
   * - total
     - 39434
     - 129

.. list-table:: Halved quad (fault gm_width_halved)
   :header-rows: 1

   * - point
     - critical current (uA)
     - kept TRIM code
     - ratio, sized quad
     - ratio, halved quad
     - sensitivity row
   * - tt, -40 C
     - 193.3
     - 3
     - 8.72
     - 8.67
     - the row fails without the fault
   * - tt, 27 C
     - 237.1
     - 7
     - 7.70
     - 7.35
     - the row fails without the fault
   * - tt, 125 C
     - 321.9
     - 12
     - 6.23
     - 6.33
     - the row fails without the fault
   * - ss, -40 C
     - 182.6
     - 5
     - 8.18
     - 8.09
     - the row fails without the fault
   * - ss, 27 C
     - 219.2
     - 9
     - 7.21
     - 7.01
     - the row fails without the fault
   * - ss, 125 C
     - 278.9
     - 14
     - 6.01
     - 5.88
     - the row fails without the fault
   * - ff, -40 C
     - 195.6
     - 1
     - 7.85
     - 1.34
     - the row fails without the fault
   * - ff, 27 C
     - 245.4
     - 4
     - 6.58
     - 1.13
     - the row fails without the fault
   * - ff, 125 C
     - 364.5
     - 10
     - 5.69
     - 0.86
     - the row fails without the fault
   * - sf, -40 C
     - 190.5
     - 3
     - 7.80
     - 1.38
     - the row fails without the fault
   * - sf, 27 C
     - 235.8
     - 7
     - 6.30
     - 1.16
     - the row fails without the fault
   * - sf, 125 C
     - 314.5
     - 12
     - 5.37
     - 0.90
     - the row fails without the fault
   * - fs, -40 C
     - 192.7
     - 3
     - 7.36
     - 7.36
     - the row fails without the fault
   * - fs, 27 C
     - 236.6
     - 6
     - 6.57
     - 6.49
     - the row fails without the fault
   * - fs, 125 C
     - 353.9
     - 13
     - 4.72
     - 4.69
     - the row fails without the fault
