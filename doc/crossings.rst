..
   -----------------------------------------------------------------------
   crossings.rst  the macro at the crossings of its ranges
   -----------------------------------------------------------------------

======================
haapole crossing runs
======================

1. Runs
=======

Every bench of the macro ran once, without mismatch, at four crossings of
the specification's ranges: the skewed process corners sf and fs (27 C,
0.9 V), slow transistors with low passives (ss, low R and C, 0 C, 0.85 V)
and fast transistors with high passives at low supply (ff, high R and C,
70 C, 0.85 V). The run is the crossing run of commit 8779d7a's netlists
(schematic), with configuration crossings/haapole_crossings.toml, which
restates the specification's rows unchanged. It took 24 minutes on 3
parallel jobs beside a full sign-off run.

2. Results
==========

The following table gives each row's figure at the four crossings, with
the rows that missed marked.

======================= ============ ============ ============== ==============
Figure                  sf           fs           ss, low RC,    ff, high RC,
                                                  0 C, 0.85 V    70 C, 0.85 V
======================= ============ ============ ============== ==============
Pole after trim (Hz)    560.2 miss   556.4 miss   563.7 miss     556.1 miss
Pole to quadrature      1.118        1.112        1.123          1.116
Drift (%)               38.5 miss    66.1 miss    24.9 miss      29.9 miss
Wake-up, four starts    none settle  ramp 2.25 ms none settle    none settle
Active power (uW)       1.214        1.396        0.993          1.665
Power-down (nA)         1.52         7.07         0.71           8.35
THD vo1 (dBc)           -86.2        -80.5        -77.2          -63.4
THD vo2 (dBc)           -43.5        -48.6        -41.8          -33.7 miss
Input noise (uVrms)     60.5 miss    61.5 miss    67.4 miss      59.5 miss
LP pole, code 11 (Hz)   482.3        505.9        487.0          519.3
LP slope (dB/decade)    -16.0 miss   -20.5        -17.2 miss     -24.1 miss
Responses               6            6            6              6
DDCC1, DDCC2 margin     70, 70       69, 67       72, 71         70, 69
vcm margin, act. and pd 86, 66       69, 60       87, 64         82, 77
======================= ============ ============ ============== ==============

Active power is specified at tt only and the pole at code 11 and the
slope at tt only; they are shown for comparison. At sf vo1 ends 0.6 mV
from its active level against a band of 0.49 mV, with DDCC1's wells 13 mV
from their operating-point level, the nonlinear division of section 7.2
of the design notes.

3. New cases
============

Two cases fail here and nowhere in the sign-off corners. At ff with high
passives, 70 C and 0.85 V, Vo2's THD is -33.7 dBc (HD2 -35.1, HD3
-39.8 dBc). R1 is high there and gm2 R1 is 1.49, so vo2 swings 1.5 times
vo1; whether TA2's output range or its linearity sets the distortion is
not yet known. The low-pass slope there reads -24.1 dB/decade, steeper than
the row allows, for a cause not yet known. Both stand in the pending list.
