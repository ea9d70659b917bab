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
70 C, 0.85 V). The run is `make crossings` on commit 8ed28e0's netlists
(schematic), configuration crossings/haapole_crossings.toml, which restates
the specification's rows unchanged. It took 5.7 minutes on 8 cores.

2. Results
==========

The following table gives each row's figure at the four crossings, with
the rows that missed marked.

======================= ============ ============ ============== ==============
Figure                  sf           fs           ss, low RC,    ff, high RC,
                                                  0 C, 0.85 V    70 C, 0.85 V
======================= ============ ============ ============== ==============
Pole after trim (Hz)    552.1 miss   556.1 miss   559.4 miss     554.9 miss
Pole to quadrature      1.101        1.111        1.113          1.113
Drift (%)               50.0 miss    67.1 miss    24.8 miss      30.1 miss
Wake-up, three starts   2.55 ms miss no value     3.77 ms miss   no value
Active power (uW)       1.473        1.545        1.203          1.786
Power-down (nA)         1.52         7.07         0.71           8.35
THD vo1 (dBc)           -77.8        -80.6        -71.1          -63.9
THD vo2 (dBc)           -43.2        -48.6        -44.1          -33.7 miss
Input noise (uVrms)     57.7 miss    61.1 miss    59.9 miss      59.1 miss
LP pole, code 11 (Hz)   476.4        505.7        470.7          520.5
LP slope (dB/decade)    -17.2 miss   -20.7        -20.0          -25.4 miss
Responses               6            6            6              6
DDCC1, DDCC2 margin     70, 71       69, 67       72, 72         70, 69
vcm margin, act. and pd 89, 64       67, 60       89, 62         81, 76
======================= ============ ============ ============== ==============

Active power is specified at tt only and the pole at code 11 at tt only;
they are shown for comparison. The wake-up's start after a supply ramp did
not settle at any crossing, and at fs and the hot crossing no start
settled.

3. New cases
============

Two cases fail here and nowhere in the sign-off corners. At ff with high
passives, 70 C and 0.85 V, Vo2's THD is -33.7 dBc (HD2 -35.1, HD3
-39.8 dBc). R1 is high there and gm2 R1 is 1.48, so vo2 swings 1.5 times
vo1; whether TA2's output range or its linearity sets the distortion is
not yet known. The low-pass slope there reads -25.4 dB/decade, steeper than
the row allows, for a cause not yet known. Both stand in the pending list.
