Resonator models
================

Each resonator is described by a Butterworth-van Dyke model: a motional branch of L_m, C_m and R_M in series, with the static capacitance C0 in parallel. The five models come from Table I of Zuo, Van der Spiegel and Piazza, "1.05-GHz CMOS Oscillator Based on Lateral-Field-Excited Piezoelectric AlN Contour-Mode MEMS Resonators", which gives f_s, Q_s, k_t^2 and R_M for each device. Section II of the paper explains why the plain BVD model, without the series resistances of the modified model, fits these lateral-field-excited devices.

The table is kept in data/resonators.csv. It was extracted from the converted text of the paper by data/extract_table.py, so no value in it was typed in. The same file is kept in tests/fixtures/resonators.csv, and a test requires the two to be equal.

Motional branch
---------------

The motional inductance and capacitance follow from the series resonance and its quality factor:

.. math::

   L_m = \frac{R_M Q_s}{2 \pi f_s}, \qquad C_m = \frac{1}{(2 \pi f_s)^2 L_m}

Static capacitance
------------------

The paper quotes the effective coupling k_t^2, defined from the series and parallel resonances as

.. math::

   k_t^2 = \frac{\pi^2}{4} \, \frac{f_p - f_s}{f_p}

The parallel resonance of the BVD model is the frequency where the motional branch resonates with C_m and C0 in series:

.. math::

   f_p = f_s \sqrt{1 + \frac{C_m}{C_0}}

Solve the definition for the frequency ratio. With :math:`a = 4 k_t^2 / \pi^2`,

.. math::

   1 - \frac{f_s}{f_p} = a
   \quad\Rightarrow\quad
   \frac{f_p}{f_s} = \frac{1}{1 - a}

Square it and insert the BVD relation:

.. math::

   1 + \frac{C_m}{C_0} = (1 - a)^{-2}
   \quad\Rightarrow\quad
   C_0 = \frac{C_m}{(1 - 4 k_t^2/\pi^2)^{-2} - 1}

This is the relation the tool uses. It needs k_t^2 below pi^2/4 for a positive C0, and the table reader refuses a k_t^2 of 1 or more. For small coupling, :math:`(1 - a)^{-2} - 1 \approx 2a`, which gives the familiar form

.. math::

   C_0 \approx \frac{\pi^2}{8} \, \frac{C_m}{k_t^2}

The small-coupling form is reported beside the exact one. It reads 0.24 % to 0.73 % high for these five devices.

The static capacitance sets the largest negative resistance that any core can present to the motional branch. With nothing else between the two pins, -Re(Z_in) cannot exceed 1/(2 omega C0), so the ratio of that bound to R_M is the highest gain margin a resonator allows before any circuit is added.

Models
------

The table below is the output of ``eggtimer models`` on data/resonators.csv, from the ``make models`` run at the commit that added this page. Every build prints it again.

.. list-table::
   :header-rows: 1

   * - f_s (GHz)
     - Q_s
     - k_t^2 (%)
     - R_M (ohm)
     - L_m (uH)
     - C_m (fF)
     - C0 (fF)
     - C0, small coupling (fF)
     - 1/(2 omega C0) (ohm)
     - bound / R_M
   * - 0.84
     - 1900
     - 0.67
     - 425
     - 153.0
     - 0.2346
     - 43.03
     - 43.20
     - 2202
     - 5.18
   * - 1.05
     - 1450
     - 1.20
     - 82
     - 18.02
     - 1.2748
     - 130.1
     - 131.1
     - 582.5
     - 7.10
   * - 1.17
     - 2200
     - 0.96
     - 135
     - 40.40
     - 0.4580
     - 58.52
     - 58.86
     - 1162
     - 8.61
   * - 1.30
     - 1700
     - 0.80
     - 143
     - 29.76
     - 0.5036
     - 77.29
     - 77.66
     - 792.0
     - 5.54
   * - 1.64
     - 1450
     - 0.39
     - 330
     - 46.44
     - 0.2028
     - 64.00
     - 64.16
     - 758.1
     - 2.30

The 1.64 GHz device has the smallest bound, only 2.3 times R_M, so it is the hardest to start.

AC check
--------

Each model is checked by an ngspice AC sweep of its admittance. The deck is rendered with jinja2 from eggtimer/templates/bvd_ac.sp.j2, includes the same file that the testbenches include, and drives the model with 1 V between its pins. It runs in its own folder (build/resonators/ac/TAG) with one thread.

The sweep is linear and spans 3 % on either side of the table's f_s, with 50 points in each bandwidth f_s/Q_s. A model that is 2 % off the table still shows its resonance inside the sweep, and a peak at either end of the sweep is an error, not a result.

The figures are taken from the conductance G = Re(Y), because C0 adds only susceptance and leaves G equal to that of the motional branch alone:

- f_s is the frequency of the largest conductance.
- Q is f_s divided by the width between the two frequencies where G falls to half its peak. These are the frequencies where the reactance of the branch equals R_M, so the width is R_M/(2 pi L_m) and the ratio is exactly the Q of the branch. The half-power frequencies are interpolated linearly between sweep points, which reads Q within about 0.02 %.

Both must lie within 2 % of the table. In the run above, the largest error was 0.0003 % (Q of the 1.05 GHz model). The tests also sweep the 1.05 GHz model with its Q raised by 2.1 % and 1.9 % and its f_s lowered by the same amounts, and require the 2.1 % cases to fail and the 1.9 % cases to pass.

Using the models
----------------

``make`` runs ``eggtimer models``, which prints the table, sweeps every model and exits non-zero when a model misses the 2 % limit. It writes one include a resonator into build/resonators, named after f_s (resonator_1p05.inc for the 1.05 GHz device).

.. list-table::
   :header-rows: 1

   * - name in the include
     - meaning
   * - fs, rm (also as .csparam)
     - f_s in Hz and R_M in ohm, readable in a .control section as $&fs and $&rm
   * - qs, lm, cm, c0
     - Q_s, L_m, C_m and C0
   * - bvd_1p05 p n
     - the whole model as a subcircuit, motional branch and C0

A testbench includes exactly one of these files, for example

.. code-block:: spice

   .include $ROOT/build/resonators/resonator_1p05.inc

which is how the zin testbench takes C0, R_M and f_s of the 1.05 GHz resonator.

To extract the table again from the converted text of the paper, run

.. code-block:: sh

   python3 data/extract_table.py PAPER.txt > data/resonators.csv
   cp data/resonators.csv tests/fixtures/resonators.csv
