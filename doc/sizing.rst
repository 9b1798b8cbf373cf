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

The engine is sizing/sro.tcl. It reads the specification's corners from signoff/sro.limits.toml, simulates what the model cannot take from the gm/ID tables, sizes the block at every E12 inductance from 2.7 to 12 nH, predicts every row at the 15 points, and keeps the inductance that meets the most rows other than the sensitivity row and then gives the largest worst ratio. Run it with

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
     - corners of the specification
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

An input out of range, an unknown kit or corner, a missing or garbled table, or any ngspice error stops the run before anything is written.

What the engine simulates
~~~~~~~~~~~~~~~~~~~~~~~~~

Every run loads the kit's combined models as signoff's header does, one ngspice process per corner with the three temperatures in a loop, and keeps its deck and log in build/sizing. A later run reuses a log whose deck is unchanged, so a second study takes about 40 s of Tcl and no simulation.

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
     - the same quad types released from VDD at QUENCH rise onto mirror units of 2 uA, at 2, 5 and 15 uA a finger
     - the time to come within 10 mV of the on-state common mode
   * - sizing/bank.tcl
     - one mim_unit with MIM sides of 8 to 30 um and switches of 16 to 64 um, on and off, .ac at 403.5 MHz; the MIM alone; the quench-off pfet at 0 and 1.2 V of gate
     - unit C and loss, MIM capacitance at each cap corner, switch on-resistance and off capacitance per um
   * - sizing/bias.tcl
     - the mirror unit swept in drain voltage at unit currents of 0.5 to 20 uA; the beta-multiplier reference with its start-up leg, .op and power-up
     - mirror headroom, reference current, bias VDD current, ready time

Because the quad scales with its fingers at a fixed current a finger, one characterisation serves every width. The capacitor bank is interpolated in the square of the MIM side.

How the block is sized
~~~~~~~~~~~~~~~~~~~~~~

At each inductance the engine takes these steps, twice over so that the bank's loss enters the critical conductance.

#. The quad: for each of the twelve types and pfet finger counts from 8 to 384, the critical current at each point is where the quad's net Gm reaches G0, the inductor's Gp plus the bank's and the switches' loss. The noise factor is F = (S_quad + 4 k T G0) / (4 k T Gp), and the merit is (Gm/I)/F with Gm/I = G0 / I_crit. A quad keeps the tail if the tail node at the critical current lies 20 mV above the mirror unit's headroom (the drain voltage at which the unit gives 95 % of its current at 0.6 V) at every point. The pick rules are in the generated section.
#. The quench-off switches: the short between the pins and two side switches of a quarter of its width are the narrowest whole pfet fingers that release the tank from 1.2 V to 1 mV in 100 ns at the slowest point, from the slowest root of L, Rs and C with the switches' conductance across them.
#. The bank: for each switch width, the least unit side that covers the target capacitance at every point with a 0.4 % frequency margin at both ends, and the fixed array in the middle of the range that leaves. The switch with the least worst loss at the kept codes wins. The fixed array stacks cap_mim_m3_2 over cap_mim_m3_1 when the kit models the two alike.
#. The SA leg: a base leg enabled by QUENCH and four binary TRIM bits, in mirror units, spanning the critical current of every point with a 5 % margin at both ends. At each point the kept code is the largest whose current stays below critical, as the gain loop keeps it.
#. The SR leg: enough mirror units that the ON envelope of a 100 uV input reaches 20 mV by the end of the on-time at every point. The study tries SR times of 60, 80 and 100 ns and keeps the best design of each inductance by the same rule as the inductance.

The quench of the predictions holds Gm at 0 while the common mode settles, then at the kept code's Gm until REGEN, then at the SA and SR current's Gm until QUENCH falls. The ratio takes the effective window of that whole quench at the chosen code's offset and at half a bank step, and F at the SA current.

Limits of the engine
~~~~~~~~~~~~~~~~~~~~

* The quad is characterised on an ideal tail, so a tail node below the mirror's headroom shows as a negative margin and is not simulated with the real mirror.
* The noise of the whole window is taken at the SA current, and the SR step is taken as linear.
* The area is the sum of the drawn leaf cells' boxes, the bank units widened with their MIM, and 30 % for routing. It is an estimate until the tiler exists.
* The kick of the common-mode fall assumes a 0.1 % mismatch between the pins and a tank that rings by 2/(w0 t) of a ramp of length t.

Checks of the engine
~~~~~~~~~~~~~~~~~~~~

``tclsh tests/run.tcl test_sizing`` holds the engine against hand figures and against ngspice runs written in the test, on the 6.8 nH design with an 80 ns SR time at tt, 27 C. The figures below are from that run.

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
     - 403.960
     - 403.954
     - .ac of the tank as built
     - 0.2 %
   * - noise factor F
     - 2.177
     - 2.152
     - .noise of the tank as built
     - 5 %
   * - SA-state resonance of code 5 (MHz)
     - 409.711
     - 409.711
     - hand, from the bank's capacitances
     - 1e-6
   * - common-mode settling at QUENCH rise (ns)
     - 5.9
     - 5.7
     - two quench cycles with the whole bank on
     - 30 %

In the settling run, holds gated by QUENCH keep the bank's switch nodes at -0.05 V or above, while holds left on let them dip to -0.24 V as the common mode falls, which is review case R3. The test also holds the picks of the engine in both orders, each limit just inside and just past, and every refusal listed above.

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
     - 96 x 4 um, nfet x8 at L 0.3 um
     - 5.98 (fs 125)
     - 5.68 (fs 125)
     - 1.70
     - 278.8 (ff 125)
     - 65971
     - 96.7
     - current, sensitivity, area
   * - 3.9
     - 100
     - 96 x 4 um, nfet x8 at L 0.3 um
     - 5.64 (fs 125)
     - 5.33 (fs 125)
     - 1.60
     - 230.3 (ff 125)
     - 57369
     - 95.3
     - current, sensitivity, area
   * - 4.7
     - 100
     - 64 x 4 um, nfet x8 at L 0.3 um
     - 5.16 (fs 125)
     - 4.83 (fs 125)
     - 1.45
     - 189.5 (ff 125)
     - 46999
     - 95.0
     - current, sensitivity, area
   * - 5.6
     - 100
     - 48 x 4 um, nfet x8 at L 0.3 um
     - 4.49 (fs 125)
     - 4.42 (fs 125)
     - 1.33
     - 164.3 (ff 125)
     - 39612
     - 85.9
     - current, sensitivity
   * - 6.8
     - 80
     - 96 x 4 um, nfet x8 at L 0.5 um
     - 4.18 (fs 125)
     - 4.01 (fs 125)
     - 1.20
     - 134.0 (fs 125)
     - 41378
     - 87.5
     - sensitivity, area
   * - 8.2
     - 100
     - 96 x 4 um, nfet x8 at L 0.5 um
     - 3.59 (fs 125)
     - 3.58 (fs 125)
     - 1.07
     - 119.2 (fs 125)
     - 38325
     - 92.7
     - sensitivity
   * - 10.0
     - 60
     - 128 x 4 um, nfet x8 at L 0.5 um
     - 3.27 (fs 125)
     - 3.11 (fs 125)
     - 0.93
     - 110.9 (fs 125)
     - 39923
     - 83.3
     - sensitivity
   * - 12.0
     - 60
     - 128 x 4 um, nfet x8 at L 0.5 um
     - 3.03 (fs 125)
     - 2.80 (fs 125)
     - 0.84
     - 98.5 (fs 125)
     - 37680
     - 95.3
     - sensitivity

The engine chose 8.2 nH, the inductance that meets the most rows other than the sensitivity row and then gives the largest worst ratio. It misses the sensitivity row, which stays on the pending list with these figures. The worst ratio is 3.59 at fs 125 with the chosen code's offset and 3.58 at fs 125 at half a bank step. The largest average current is 119.2 uA at fs 125, and the area is 38325 um2.

.. list-table:: Sizes at 8.2 nH
   :header-rows: 1

   * - part
     - size
     - note
   * - quad pfet
     - 384 um, L 0.35 um
     - 96 fingers of 4 um a device
   * - quad nfet
     - 3072 um, L 0.5 um
     - 1536 fingers of 2 um a device
   * - mirror unit
     - 2.00 uA at tt, 27 C
     - w 2 um, L 1 um
   * - SA base leg
     - 36 units
     - enabled by QUENCH
   * - TRIM LSB
     - 8 units
     - bits of 1, 2, 4 and 8 LSB
   * - TRIM step
     - 20.9 % of the least critical current
     - 7 bits would hold a 0.05 step
   * - SR leg
     - 133 units
     - enabled by REGEN for the last 100 ns
   * - bank unit
     - MIM 16.25 x 16.25 um, switch 64 um
     - 2^k units a bit
   * - bank unit at tt, 27 C
     - on 269 fF, 8.4 uS; off 11.5 fF, 6.61 uS
     - Gp is 1203 uS; the off loss is the holds' and pull-ups'
   * - fixed array
     - 11.42 pF at tt
     - cap_mim_m3_2 stacked over cap_mim_m3_1
   * - quench-off short
     - 12 um
     - pfet, L 0.35 um
   * - quench-off side switches
     - 4 um each
     - pfet, L 0.35 um

The 4-bit TRIM spans the critical current of every point with a 5 % margin at both ends, so its step is 20.9 % of the least critical current. A step of 5 % would need 7 bits, which changes the port list. The block counts 129 devices after merging, against a budget of about 120.

The quad is picked by the rule "no quad keeps the tail in saturation at every point, so the largest worst (Gm/I)/F among those within 30 mV of the closest tail, within the current row" from 144 candidates (nfet length, nfet over pfet width, pfet fingers). Its net Gm/I is the simulated one, less the output conductance. The column from the tables reads gm/ID at VDS 0.2 V, the lowest the tables hold, while the pfet sits at VSD = VSG. The last two columns show what a quad sized for each point alone would gain, which is what a pfet pair in segments selected per corner could give.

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
     - 12.27
     - 12.79
     - 5.57
     - 0.318
     - 0.215
     - 0.299
     - 8.5
     - 2.00
     - 384 (0.5 um, x8)
     - 1.09
   * - tt, 27 C
     - 10.10
     - 10.54
     - 5.47
     - 0.467
     - 0.366
     - 0.311
     - 9.3
     - 2.12
     - 384 (0.5 um, x8)
     - 1.08
   * - tt, 125 C
     - 7.35
     - 8.30
     - 5.50
     - 0.647
     - 0.555
     - 0.302
     - 10.8
     - 2.41
     - 96 (0.5 um, x8)
     - 1.00
   * - ss, -40 C
     - 12.35
     - 12.86
     - 5.58
     - 0.206
     - 0.121
     - 0.280
     - 7.4
     - 2.02
     - 384 (0.5 um, x8)
     - 1.10
   * - ss, 27 C
     - 10.21
     - 10.62
     - 5.45
     - 0.361
     - 0.274
     - 0.294
     - 7.8
     - 2.09
     - 384 (0.5 um, x8)
     - 1.09
   * - ss, 125 C
     - 7.95
     - 8.43
     - 5.40
     - 0.562
     - 0.475
     - 0.298
     - 8.2
     - 2.19
     - 256 (0.5 um, x8)
     - 1.03
   * - ff, -40 C
     - 12.18
     - 12.73
     - 5.60
     - 0.423
     - 0.307
     - 0.321
     - 5.9
     - 2.02
     - 384 (0.5 um, x8)
     - 1.07
   * - ff, 27 C
     - 9.84
     - 10.46
     - 5.53
     - 0.565
     - 0.454
     - 0.324
     - 7.4
     - 2.20
     - 192 (0.5 um, x8)
     - 1.03
   * - ff, 125 C
     - 5.68
     - 8.06
     - 5.67
     - 0.712
     - 0.623
     - 0.301
     - 9.9
     - 2.82
     - 24 (0.3 um, x8)
     - 1.19
   * - sf, -40 C
     - 12.48
     - 12.89
     - 5.56
     - 0.228
     - 0.127
     - 0.347
     - 5.9
     - 1.93
     - 384 (0.5 um, x8)
     - 1.10
   * - sf, 27 C
     - 10.30
     - 10.67
     - 5.46
     - 0.379
     - 0.279
     - 0.342
     - 7.5
     - 2.06
     - 384 (0.5 um, x8)
     - 1.10
   * - sf, 125 C
     - 8.06
     - 8.46
     - 5.43
     - 0.576
     - 0.478
     - 0.313
     - 10.2
     - 2.25
     - 384 (0.5 um, x8)
     - 1.05
   * - fs, -40 C
     - 12.04
     - 12.66
     - 5.58
     - 0.411
     - 0.307
     - 0.253
     - 10.1
     - 2.04
     - 384 (0.5 um, x8)
     - 1.06
   * - fs, 27 C
     - 9.47
     - 10.36
     - 5.54
     - 0.544
     - 0.450
     - 0.270
     - 9.4
     - 2.29
     - 128 (0.5 um, x8)
     - 1.00
   * - fs, 125 C
     - 4.50
     - 7.83
     - 5.82
     - 0.660
     - 0.592
     - 0.278
     - 8.2
     - 3.28
     - 16 (0.3 um, x8)
     - 1.56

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
     - average current (uA)
     - release (ns)
     - frequency error (%)
   * - tt, -40 C
     - 106.4
     - 1
     - 10.5
     - 14.6
     - 60.5
     - 55.6
     - 7
     - -0.07
     - 1.38
     - 7.08 / 6.13
     - 15.37
     - 2.12 / 1.84
     - 64.3
     - 75.9
     - 0.046
   * - tt, 27 C
     - 130.2
     - 3
     - 7.7
     - 12.2
     - 78.0
     - 63.2
     - 7
     - 0.99
     - 1.39
     - 5.74 / 5.30
     - 12.17
     - 1.72 / 1.59
     - 69.3
     - 81.1
     - 0.262
   * - tt, 125 C
     - 181.3
     - 7
     - 1.0
     - 8.94
     - 98.8
     - 72.5
     - 7
     - 0.73
     - 1.39
     - 4.91 / 4.34
     - 8.89
     - 1.47 / 1.30
     - 86.6
     - 86.2
     - 0.062
   * - ss, -40 C
     - 104.6
     - 3
     - 4.5
     - 14.2
     - 75.6
     - 62.9
     - 1
     - 1.03
     - 1.58
     - 6.62 / 5.88
     - 16.04
     - 1.99 / 1.76
     - 57.4
     - 83.9
     - 0.129
   * - ss, 27 C
     - 126.9
     - 5
     - 6.2
     - 12.8
     - 97.0
     - 70.6
     - 2
     - -0.73
     - 1.56
     - 6.08 / 5.15
     - 12.71
     - 1.82 / 1.54
     - 61.6
     - 87.4
     - 0.345
   * - ss, 125 C
     - 163.6
     - 8
     - 5.8
     - 11.6
     - 124.9
     - 79.7
     - 2
     - -0.18
     - 1.57
     - 5.48 / 4.37
     - 9.62
     - 1.64 / 1.31
     - 71.9
     - 92.7
     - 0.145
   * - ff, -40 C
     - 104.6
     - 0
     - 5.8
     - 10.4
     - 47.5
     - 50.0
     - 14
     - -0.68
     - 1.20
     - 6.82 / 6.33
     - 14.79
     - 2.05 / 1.90
     - 74.9
     - 70.6
     - 0.043
   * - ff, 27 C
     - 131.3
     - 2
     - 0.8
     - 8.41
     - 61.7
     - 57.4
     - 14
     - 0.08
     - 1.21
     - 6.03 / 5.38
     - 11.65
     - 1.81 / 1.61
     - 80.9
     - 76.2
     - 0.103
   * - ff, 125 C
     - 233.1
     - 7
     - 2.4
     - 8.84
     - 84.4
     - 66.7
     - 13
     - 0.95
     - 1.22
     - 4.37 / 4.16
     - 7.34
     - 1.31 / 1.25
     - 109.9
     - 81.9
     - 0.048
   * - sf, -40 C
     - 102.0
     - 1
     - 10.4
     - 15.6
     - 61.8
     - 56.3
     - 14
     - -0.24
     - 1.21
     - 7.19 / 6.47
     - 15.80
     - 2.16 / 1.94
     - 61.8
     - 87.4
     - 0.221
   * - sf, 27 C
     - 125.5
     - 3
     - 6.5
     - 12.1
     - 77.8
     - 63.5
     - 14
     - 0.83
     - 1.22
     - 5.96 / 5.58
     - 12.50
     - 1.79 / 1.67
     - 67.5
     - 89.3
     - 0.239
   * - sf, 125 C
     - 164.4
     - 6
     - 2.1
     - 9.75
     - 96.8
     - 71.5
     - 14
     - 1.12
     - 1.22
     - 4.78 / 4.68
     - 9.41
     - 1.43 / 1.40
     - 80.2
     - 92.4
     - 0.098
   * - fs, -40 C
     - 109.9
     - 1
     - 12.6
     - 14.6
     - 61.6
     - 55.9
     - 1
     - 1.03
     - 1.58
     - 6.45 / 5.77
     - 14.98
     - 1.93 / 1.73
     - 65.0
     - 69.7
     - 0.408
   * - fs, 27 C
     - 138.9
     - 4
     - 1.1
     - 8.9
     - 77.4
     - 64.2
     - 1
     - 1.41
     - 1.59
     - 5.07 / 4.85
     - 11.69
     - 1.52 / 1.46
     - 75.0
     - 75.7
     - 0.017
   * - fs, 125 C
     - 290.4
     - 12
     - 3.9
     - 9.82
     - 105.8
     - 73.8
     - 0
     - 1.53
     - 1.55
     - 3.59 / 3.58
     - 6.34
     - 1.08 / 1.07
     - 119.2
     - 83.2
     - 0.219

The rise times run from 1 to 100 mV, under the SR step and under a slope from the SA to the SR Gm over the SR time starting from a least envelope of 0.1 mV. The bank code is the one whose SA-state resonance is closest to 403.5 MHz, and the frequency error is the free-running one at the SR current.

.. list-table:: Codes at tt, 27 C
   :header-rows: 1

   * - code
     - SA-state resonance (MHz)
     - free-running (MHz)
     - shift (%)
   * - 0
     - 425.32
     - 419.82
     - 1.31
   * - 1
     - 422.14
     - 416.77
     - 1.29
   * - 2
     - 419.04
     - 413.78
     - 1.27
   * - 3
     - 416.00
     - 410.86
     - 1.25
   * - 4
     - 413.03
     - 407.99
     - 1.23
   * - 5
     - 410.12
     - 405.19
     - 1.22
   * - 6
     - 407.28
     - 402.44
     - 1.20
   * - 7
     - 404.49
     - 399.75
     - 1.18
   * - 8
     - 401.75
     - 397.11
     - 1.17
   * - 9
     - 399.07
     - 394.52
     - 1.15
   * - 10
     - 396.45
     - 391.99
     - 1.14
   * - 11
     - 393.87
     - 389.50
     - 1.12
   * - 12
     - 391.35
     - 387.05
     - 1.11
   * - 13
     - 388.87
     - 384.66
     - 1.10
   * - 14
     - 386.44
     - 382.30
     - 1.08
   * - 15
     - 384.06
     - 379.99
     - 1.07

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
     - 28.6
     - 28.8
     - 6.9
     - 64.3
     - 0.39
     - 0.91
     - 7.0
     - 9.6
     - 4.8
     - 1.98
     - 0.00
   * - tt, 27 C
     - 36.0
     - 26.6
     - 6.6
     - 69.3
     - 0.28
     - 0.71
     - 5.0
     - 5.9
     - 3.0
     - 2.50
     - 0.00
   * - tt, 125 C
     - 53.8
     - 25.9
     - 6.8
     - 86.6
     - 0.14
     - 0.54
     - 2.8
     - 3.0
     - 1.5
     - 3.73
     - 0.10
   * - ss, -40 C
     - 30.0
     - 22.1
     - 5.3
     - 57.4
     - 0.49
     - 1.54
     - 10.2
     - 15.4
     - 7.7
     - 2.08
     - 0.00
   * - ss, 27 C
     - 35.7
     - 20.8
     - 5.1
     - 61.6
     - 0.37
     - 1.13
     - 7.7
     - 9.5
     - 4.7
     - 2.48
     - 0.00
   * - ss, 125 C
     - 46.2
     - 20.5
     - 5.2
     - 71.9
     - 0.22
     - 0.80
     - 4.7
     - 5.2
     - 2.6
     - 3.21
     - 0.02
   * - ff, -40 C
     - 29.6
     - 36.4
     - 8.9
     - 74.9
     - 0.29
     - 0.56
     - 4.6
     - 5.6
     - 2.8
     - 2.05
     - 0.00
   * - ff, 27 C
     - 39.1
     - 33.3
     - 8.5
     - 80.9
     - 0.19
     - 0.46
     - 3.0
     - 3.5
     - 1.8
     - 2.71
     - 0.01
   * - ff, 125 C
     - 68.3
     - 32.9
     - 8.7
     - 109.9
     - 0.09
     - 0.32
     - 1.5
     - 1.4
     - 0.7
     - 4.73
     - 0.53
   * - sf, -40 C
     - 27.4
     - 27.6
     - 6.7
     - 61.8
     - 0.53
     - 1.27
     - 8.6
     - 13.9
     - 7.0
     - 1.90
     - 0.00
   * - sf, 27 C
     - 35.2
     - 26.0
     - 6.3
     - 67.5
     - 0.42
     - 0.99
     - 6.7
     - 8.4
     - 4.2
     - 2.44
     - 0.00
   * - sf, 125 C
     - 48.3
     - 25.5
     - 6.4
     - 80.2
     - 0.27
     - 0.73
     - 4.4
     - 4.5
     - 2.3
     - 3.35
     - 0.01
   * - fs, -40 C
     - 28.8
     - 29.0
     - 7.2
     - 65.0
     - 0.25
     - 0.59
     - 4.9
     - 6.2
     - 3.1
     - 2.00
     - 0.00
   * - fs, 27 C
     - 41.2
     - 26.9
     - 6.9
     - 75.0
     - 0.15
     - 0.53
     - 3.1
     - 3.8
     - 1.9
     - 2.86
     - 0.04
   * - fs, 125 C
     - 83.7
     - 28.1
     - 7.4
     - 119.2
     - 0.07
     - 0.35
     - 1.6
     - 1.3
     - 0.6
     - 5.80
     - 1.08

The charge at QUENCH rise comes back from VDD when the quench-off switches pull the tank up again, so it is part of the SA charge and the average does not count it twice. With the bank's holds gated by QUENCH the capacitors keep their charge, and only the quad and the switches are charged. Stiff holds with the whole bank on would add the bank's MIM, as the column shows.

.. list-table:: Area and devices
   :header-rows: 1

   * - part
     - area (um2)
     - devices after merging
   * - quad
     - 11122
     - 12
   * - bank
     - 13525
     - 52
   * - fixed
     - 2906
     - 2
   * - mirror
     - 1756
     - 14
   * - switches
     - 33
     - 3
   * - bias
     - 139
     - 46
   * - routing
     - 8844
     - 
   * - total
     - 38325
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
     - 113.0
     - 2
     - 7.08
     - 1.27
     - the row fails without the fault
   * - tt, 27 C
     - 137.9
     - 4
     - 5.74
     - 1.17
     - the row fails without the fault
   * - tt, 125 C
     - 187.1
     - 7
     - 4.91
     - 0.91
     - the row fails without the fault
   * - ss, -40 C
     - 111.3
     - 3
     - 6.62
     - 6.16
     - the row fails without the fault
   * - ss, 27 C
     - 134.6
     - 6
     - 6.08
     - 5.52
     - the row fails without the fault
   * - ss, 125 C
     - 172.2
     - 9
     - 5.48
     - 5.02
     - the row fails without the fault
   * - ff, -40 C
     - 110.6
     - 0
     - 6.82
     - 0.16
     - the row fails without the fault
   * - ff, 27 C
     - 138.2
     - 2
     - 6.03
     - 0.09
     - the row fails without the fault
   * - ff, 125 C
     - 218.1
     - 6
     - 4.37
     - 0.11
     - the row fails without the fault
   * - sf, -40 C
     - 108.5
     - 2
     - 7.19
     - 0.17
     - the row fails without the fault
   * - sf, 27 C
     - 133.1
     - 4
     - 5.96
     - 0.11
     - the row fails without the fault
   * - sf, 125 C
     - 173.3
     - 6
     - 4.78
     - 0.06
     - the row fails without the fault
   * - fs, -40 C
     - 116.8
     - 2
     - 6.45
     - 6.35
     - the row fails without the fault
   * - fs, 27 C
     - 145.6
     - 4
     - 5.07
     - 4.99
     - the row fails without the fault
   * - fs, 125 C
     - 251.3
     - 10
     - 3.59
     - 4.64
     - the row fails without the fault
