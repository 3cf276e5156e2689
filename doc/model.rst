Behavioural model
=================

The behavioural model of the tap (``model/tap_model.py``) describes the
differential output of the whole circuit as a polynomial in the weight and
the data, followed by two first-order filters. Its parameters are fitted at
each corner by the command bench ``model`` (``model/bench.py``) from short
simulations of the whole circuit with the Gilbert core extracted from its
layout, and the same bench compares the model with one transistor run of
the high range's THD. Records that are too long for CI use the model
(``model/records.py``).

Equations
---------

The weight and the data are taken in parts of their full scale. The weight
is x = Vx / 0.150 V, and the data is y = Vy / 0.250 V in the low range and
y = Vy / 0.500 V in the high range. Each range has its own parameters, and
the polynomial is::

    out = k [ (x - x_os) y + c_xxy x^2 y + c_xyy x y^2 + c_xyyy x y^3 + c_xxxy x^3 y
              + c_xxxyyy x^3 y^3 ]

The data passes a first-order high-pass at f_lf ahead of the polynomial, as
it does through the input capacitors, and the polynomial's output passes a
first-order pole at f_p. For any waveform y(t) on a uniform time grid both
filters run as bilinear recursions. For a sine of amplitude A at frequency
f, with ``a = A |H_lf(f)|``, the harmonics of the output are::

    c3 = c_xyyy x + c_xxxyyy x^3
    b1 = k [ (x - x_os + c_xxy x^2 + c_xxxy x^3) a + 3/4 c3 a^3 ] |H_p(f)|
    b2 = 1/2 k c_xyy x a^2 |H_p(2f)|
    b3 = 1/4 k c3 a^3 |H_p(3f)|

HD2 is b2 / b1, HD3 is b3 / b1 and THD is the root of b2² + b3² over b1.
The gain against weight is b1 / (A · full scale), signed, in V/V. Weight
linearity is the largest deviation of that gain from its least-squares
line, in percent of the larger of the line's two end values, as the
linearity extractor defines it. The dynamic range is the rms output at
x = 1 and A = 1 over the output noise integrated to 1 GHz.

The output noise is an estimate from ``.noise`` and is held in two
parameters. The density n_w is the white level at 100 MHz, referred to the
input of the pole, so that the time-domain output can add seeded white noise
that the pole then shapes. The total is the output noise of ``.noise``
integrated from 1 kHz to 1 GHz, as the noise bench integrates it, and the
dynamic range uses the total. The white part alone, n_w integrated through
the pole, is 240 µV at tt against a total of 298 µV, because the ``.noise``
spectrum rises below about 10 MHz (0.8 µV/√Hz at 1 kHz at tt). The
time-domain output carries only the white part.

Terms beyond the specification's list
-------------------------------------

The specification names the gain, the weight offset and the terms x²y and
xy². Three more terms are fitted, because the transistors show effects that
those terms cannot produce.

The x·y³ term carries the distortion. In the transistor run of the high
range at full weight, HD3 is −48.4 dBc and HD2 −72.5 dBc at tt, and HD3 is
the larger by 20 to 32 dB at every corner. The term x²y adds only to the
fundamental and xy² makes only a second harmonic, so a third harmonic needs
a cube of the data.

The x³·y term carries the weight linearity. The quad's split expands as the
weight unbalances it (see the note on weight linearity), so the gain curves
with an odd power of the weight, while x²y bends it evenly. With the fitted
parameters of tt the model's nine-step weight linearity is 0.403 % of
full-scale output. With c_xxxy set to zero it is 0.010 %, against 0.396 % from the
linearity bench on the transistors.

The x³·y³ term lets the third harmonic grow faster than the weight. In the
surface of the high range at tt the third harmonic per unit of weight is
1.02e-4 V at x = ±0.25 and 1.13e-4 V at x = ±1, 11 % more, as the quad's
steering compresses at large weight. With x·y³ alone the fit spreads that
growth over the nine weights and reads HD3 at full weight 0.5 dB low.

Fitting bench
-------------

signoff runs ``python3 -m model.bench`` once for each corner from the
project's root. The bench writes its own ``.spiceinit`` in SIGNOFF_DIR (one
thread, no model check, the kit's four OSDI models), a copy of the top level
without its includes of the block files, so that the extracted core of
SIGNOFF_NETLIST is simulated, and four decks. Each deck includes
SIGNOFF_HEADER, SIGNOFF_NETLIST, the top level and the bench fixture. The
decks run one at a time in ``ngspice -b``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulation
     - Parameters
   * - ``surface_low.sp``, ``surface_high.sp``
     - Transient of a 100 MHz data sine at three quarters of full scale
       while the weight steps through the nine levels of the linearity
       bench, 45 ns a step after a 20 ns warm-up, with gear integration,
       reltol 1e-4 and 50 ps steps
     - k, x_os, c_xxy, c_xyy, c_xyyy, c_xxxy, c_xxxyyy
   * - ``response.sp``
     - ``.ac`` from 1 kHz to 20 GHz and ``.noise`` from 1 kHz to 1 GHz, at
       full weight, in each range
     - f_lf, f_p, the lag at 100 MHz, the noise density and total
   * - ``thd.sp``
     - 100 ns of the high range with a full-scale 100 MHz data sine at full
       weight, as the THD bench runs it, 10 ps steps
     - none (the transistor side of the check)

Each weight step of a surface is found by its level, the first 10 ns after
the step are skipped, and the last two data periods are sampled at 256
points a period. The output is read one lag later than the data, the lag
being the phase of the ``.ac`` response at 100 MHz, so that the
least-squares fit sees only the polynomial. A constant for each step takes
up the output offsets, which the model leaves out. The surface is seen
through the output pole, which the model applies once more at each
harmonic, so the fitted k is divided by \|H_p(f)\|, c_xyy is scaled by
\|H_p(f)\| / \|H_p(2f)\|, and c_xyyy and c_xxxyyy by \|H_p(f)\| / \|H_p(3f)\|,
at the surface frequency f. f_lf and f_p are the
−3 dB points of the ``.ac`` response below and above 100 MHz, found by the
response extractor. THD of the transistor run comes from the THD extractor
over the last eight periods.

The bench prints each range's parameters (k_low, x_os_low, c_xxy_low,
c_xyy_low, c_xyyy_low, c_xxxy_low, c_xxxyyy_low, f_lf_low_mhz, f_pole_low_ghz,
noise_low_nv in nV/√Hz, noise_total_low_uv, then the same for the high
range), the rms residual of each surface fit in percent of k, the model's
dynamic range in each range, and thd_model_dbc, thd_transistor_dbc and
thd_error_db (model less transistors). An ngspice exit code other than
zero, a log line with an error, an abort, a step too small or a transient
operating point, a missing or garbled output file, or a figure that is not
finite stops the bench with a non-zero exit and no figure printed.

Frequency and amplitude of the surface
--------------------------------------

A memoryless polynomial holds the distortion of one frequency, and the
transistors' distortion changes with the data frequency. Single-tone
transients of the whole circuit in the high range at full weight and full
scale, made outside the bench from its THD deck with the data frequency
changed (50 ps steps, and 25 ps at 100 MHz), give the HD3 below.

.. list-table::
   :header-rows: 1

   * - Data frequency
     - 10 MHz
     - 25 MHz
     - 50 MHz
     - 66.7 MHz
     - 100 MHz
   * - HD3 at tt
     - −47.6 dBc
     - −47.6 dBc
     - −49.5 dBc
     - −49.3 dBc
     - −48.4 dBc
   * - HD3 at ff_cold
     - −48.5 dBc
     - −47.3 dBc
     - −49.8 dBc
     -
     - −49.8 dBc

Below about 25 MHz of data the common-mode loop (unity-gain frequency 30 to
60 MHz over the corners in the cmfb bench) still holds down the outputs'
common mode at twice the data frequency. In runs of the same deck at tt that
also save the outputs' common mode, it carries 1.0 mV at that harmonic at
10 MHz, 3.7 mV at 25 MHz, 5.5 mV at 50 MHz and 5.2 mV at 100 MHz.

The surface is therefore taken at the check's own 100 MHz, and at three
quarters of full scale, so that the full-scale THD is a prediction in
amplitude and no point of the check's record enters the fit. The
transistors' THD follows the square of the amplitude closely (in the THD
record of ``make records`` at tt it rises 12.3, 7.1 and 5.1 dB from 25 to
50, 75 and 100 % of full scale, against 12.0, 7.0 and 5.0 dB for a pure
cube), so little is lost in the extrapolation.

Two earlier states of the bench, each run with the command of the results
below on the working tree above commit 3d78599, are kept here because they
missed the 1 dB aim.

.. list-table::
   :header-rows: 1

   * - Surface
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 25 MHz, full scale, no x³y³ term
     - +0.42 dB
     - +0.99 dB
     - −0.22 dB
     - +2.19 dB
     - −0.52 dB
   * - 62.5 MHz, full scale, no x³y³ term
     - −1.55 dB
     - −1.05 dB
     - −0.27 dB
     - −1.16 dB
     - −2.51 dB
   * - 100 MHz, three quarters of full scale, with x³y³ (this bench)
     - −0.78 dB
     - −0.86 dB
     - +0.22 dB
     - −0.68 dB
     - −1.38 dB

At 25 MHz the loop's action on the common mode raises the surface's
distortion and offsets the model's missing growth of HD3 with frequency at
tt, but not at ff_cold. At 62.5 MHz the model's HD3 was low at every corner,
by about 1 dB from HD3's growth between 62.5 and 100 MHz and by 0.5 dB from
the missing x³y³ term.

Results
-------

The run below is ``signoff sim signoff/tubular_tap.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 5 --out build/model_dev``
(``make model``) on the working tree above commit 3d78599, with the Gilbert
core extracted and the other blocks as schematics. The row model_thd holds
at tt alone, where thd_error_db is −0.78 dB against the limits of −2 and
+2 dB. It lies within 1 dB at every corner but ff_hot (−1.38 dB), where no
row judges it. The final sign-off run's figures are in the datasheet.

.. list-table:: High range
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - k (V)
     - 0.07070
     - 0.10959
     - 0.05364
     - 0.08381
     - 0.04175
   * - x_os
     - −7.35e−07
     - 2.96e−06
     - 1.9e−05
     - −4.23e−06
     - 1.78e−06
   * - c_xxy
     - −2.69e−05
     - −1.79e−05
     - 8.42e−05
     - −6.34e−05
     - −1.32e−05
   * - c_xyy
     - −0.000305
     - −0.000384
     - −0.000363
     - −0.000375
     - −0.000242
   * - c_xyyy
     - −0.0126
     - −0.02306
     - −0.04845
     - −0.01085
     - −0.006274
   * - c_xxxy
     - 0.01572
     - 0.03327
     - 0.007046
     - 0.02899
     - 0.00201
   * - c_xxxyyy
     - −0.00163
     - −0.000658
     - −0.000352
     - −0.00153
     - −0.00118
   * - f_lf (MHz)
     - 0.0443
     - 0.0541
     - 0.0286
     - 0.0724
     - 0.0378
   * - f_p (GHz)
     - 1.327
     - 1.388
     - 1.208
     - 1.474
     - 1.306
   * - noise density (nV/√Hz)
     - 8.21
     - 8.16
     - 9.07
     - 7.17
     - 8.10
   * - noise total (µV)
     - 298.1
     - 324.2
     - 298.3
     - 290.0
     - 272.9
   * - surface residual (% of k)
     - 0.099
     - 0.105
     - 0.097
     - 0.105
     - 0.092
   * - dynamic range (dB)
     - 44.51
     - 47.68
     - 41.80
     - 46.35
     - 40.63
   * - thd_model_dbc
     - −49.20
     - −44.84
     - −38.24
     - −50.50
     - −54.74
   * - thd_transistor_dbc
     - −48.42
     - −43.98
     - −38.46
     - −49.82
     - −53.36
   * - thd_error_db
     - −0.78
     - −0.86
     - 0.22
     - −0.68
     - −1.38
   * - bench run time
     - 172 s
     - 92 s
     - 149 s
     - 137 s
     - 127 s

.. list-table:: Low range
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - k (V)
     - 0.07071
     - 0.10965
     - 0.05366
     - 0.08381
     - 0.04175
   * - x_os
     - −8.15e−07
     - 2.04e−06
     - 1.81e−05
     - −3.73e−06
     - 2.36e−06
   * - c_xxy
     - −2.66e−05
     - −1.72e−05
     - 8.74e−05
     - −6.26e−05
     - −1.3e−05
   * - c_xyy
     - −0.000342
     - −0.000443
     - −0.000589
     - −0.000402
     - −0.000293
   * - c_xyyy
     - −0.01266
     - −0.02433
     - −0.04916
     - −0.01085
     - −0.006269
   * - c_xxxy
     - 0.01573
     - 0.0333
     - 0.007064
     - 0.02899
     - 0.002011
   * - c_xxxyyy
     - −0.00163
     - −0.000731
     - −0.000358
     - −0.00152
     - −0.00118
   * - f_lf (MHz)
     - 0.0443
     - 0.0540
     - 0.0286
     - 0.0724
     - 0.0378
   * - f_p (GHz)
     - 1.236
     - 1.155
     - 1.052
     - 1.422
     - 1.264
   * - noise density (nV/√Hz)
     - 8.20
     - 8.12
     - 9.07
     - 7.16
     - 8.10
   * - noise total (µV)
     - 297.8
     - 323.2
     - 297.9
     - 289.8
     - 272.7
   * - surface residual (% of k)
     - 0.165
     - 0.155
     - 0.154
     - 0.174
     - 0.159
   * - dynamic range (dB)
     - 44.52
     - 47.69
     - 41.80
     - 46.36
     - 40.63

The run times are the sums of the four ngspice runs as the bench logs them,
one core each. The transistor run reproduces the THD bench's thd_high
(−48.423 dBc at tt with ``signoff sim`` on the same working tree). The
model's dynamic range agrees within 0.05 dB at tt with the noise bench's,
since both divide by the same ``.noise`` total. In the low range the model
gives −49.19 dBc of THD at tt against −48.23 dBc from the THD bench on the
same working tree, which no row compares.

Planted fault
-------------

The planted circuit fault draws the load resistors 8 µm long, four squares
where two are meant. In a run of the model bench at tt on a patched copy of
the working tree above commit 3d78599 (``signoff sim
signoff/tubular_tap.toml model --corner tt --samples 0``), k rose from
0.0707 to 0.1060 in the low range and f_p fell from 1.236 to 0.908 GHz
(0.945 GHz in the high range), while thd_error_db stayed at −0.19 dB, since
the model follows the circuit it is fitted to. The bandwidth row catches the
fault.

Records
-------

``python3 -m model.records RECORD --log LOG --out FOLDER`` reads the
parameters from the command log of a ``model`` bench run (for example
``build/model_dev/spec/model/tt/command.log``) and writes its record as CSV
files and a summary of ``name = value`` lines in FOLDER. A log without one of
the parameters, or with one that is not a number, stops it with a non-zero
exit. The records are:

* ``linearity``: the gain at 100 MHz with a half-scale data tone over 41
  weight steps in each range, with its line and deviation, and the
  deviation over the bench's nine steps.
* ``thd``: HD2, HD3 and THD at full weight and 100 MHz for data amplitudes
  from 5 % to 100 % of full scale in 5 % steps, in each range.
* ``spectrum``: the model's output for a full-scale 100 MHz sine at full
  weight, 2^16 points at 12.8 GS/s after five high-pass time constants,
  with seeded white noise, as a spectrum to 1 GHz in dB from the
  fundamental.
* ``all``: the three in turn.

The results below come from ``python3 -m model.records all`` (``make
model-records``) on the command logs of the run above, with the output under
``build/model_records/CORNER``.

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - weight linearity, 41 steps, low range
     - 0.569 %
     - 1.210 %
     - 0.266 %
     - 1.051 %
     - 0.067 %
   * - weight linearity, 9 steps, low range
     - 0.403 %
     - 0.855 %
     - 0.190 %
     - 0.743 %
     - 0.048 %
   * - THD at half scale, high range
     - −61.3 dBc
     - −57.0 dBc
     - −50.5 dBc
     - −62.5 dBc
     - −66.8 dBc
   * - THD at full scale, high range
     - −49.2 dBc
     - −44.8 dBc
     - −38.2 dBc
     - −50.5 dBc
     - −54.7 dBc
   * - HD3 in the spectrum, high range
     - −49.3 dBc
     - −44.8 dBc
     - −38.2 dBc
     - −50.5 dBc
     - −55.1 dBc
   * - white noise in the spectrum to 1 GHz, high range
     - 238 µV
     - 237 µV
     - 263 µV
     - 209 µV
     - 236 µV

The nine-step linearity of the model lies within 0.02 % of the linearity
bench's figures on the transistors in the sign-off run of commit 0964268
(0.396, 0.850, 0.182, 0.737 and 0.042 %). Over 41 steps the same curves
deviate more, because the least-squares line of a cubic depends on where it
is sampled. At ss_cold (1.210 %) and ff_cold (1.051 %) the 41-step curve
misses the 1 % that the specification sets on nine steps. The high range's
linearity equals the low range's within 0.002 %. The spectrum's HD3 agrees
with the closed form within 0.5 dB, which is the noise in the harmonic's bin,
and its white noise agrees with the closed form within 2 %. The largest bin
other than the three tones is noise, at −68 to −78 dBc.

Tests
-----

``tests/test_model.py`` fits surfaces made with known parameters and gets
them back, with and without output offsets, from arrays and from a surface
file in volts, and checks that the wrong range's full scale, a data read
against the lag, a negated output and either sign of weight offset show in
the fitted figures. It compares the closed-form HD2, HD3 and fundamental
with an FFT of the model's own output through a low pole, checks a known
cubic and the high-pass corner, and checks the weight linearity against the
linearity extractor on its own cubic case. The bench's figures are checked
on a folder of synthetic files at two transistor THDs, one on each side of
the model's, and a missing file, a bad line in a surface file, a weight at
twice its scale, an ngspice error, a transient operating point and a missing
SIGNOFF_DIR must fail. The records must fail on a command log without a
parameter, with a garbled or repeated one, or with a negative pole. The
test inputs are made by ``tests/cases/make_model_cases.py``, and a test
checks that they regenerate identically.
