Sizing
======

The sizing engine takes every size of ``sro_core`` and every prediction of its rows from the thesis model of the super-regenerative oscillator (Fu, *Ultra-Low-Power Super Regenerative Receivers for Wireless Communication*, sections 2.2 to 2.5) and from the gm/ID tables of doc/tables.rst. The model is the Tcl package sizing/theory.tcl. This page describes the model and how to call it. The sizing study that builds on it comes with the engine.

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
