Model records
=============

The tables below are written by doc/model_records.py from the model runs of 26 December 2026 on d2d2b81 (make -j2 model-records), with the level sweep rewritten from the same parameters on d7a475f. Each
corner's parameters were fitted by the model bench at that corner, and
every SNDR is taken with a -6 dBFS 1 kHz sine unless a level is given,
with noise seed 1 and the 100 mV substrate square wave on, as
the model bench takes it. The noise is an estimate from .noise of each OTA
and kT/C, because ngspice has no periodic noise analysis.

SNDR at each corner
-------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - Without flicker (dB)
     - Transistors at +0.3 V (V)
     - Model at +0.3 V (V)
     - Agreement (% of full scale)
   * - tt
     - 83.09
     - 83.69
     - 0.29993
     - 0.29993
     - 0.0000
   * - ss_hot
     - 82.91
     - 82.90
     - 0.29993
     - 0.30004
     - 0.0122
   * - ss_cold
     - 84.06
     - 84.18
     - 0.29993
     - 0.29982
     - 0.0122
   * - ff_cold
     - 82.88
     - 83.99
     - 0.29982
     - 0.29993
     - 0.0122

SNDR against input level
------------------------

.. list-table::
   :header-rows: 1

   * - Level (dBFS)
     - tt (dB)
     - ss_hot (dB)
     - Ideal loop (dB)
   * - -90
     - 0.79
     - -1.71
     - -2.02
   * - -87
     - 5.39
     - 2.58
     - 0.63
   * - -84
     - 8.52
     - 5.34
     - 8.13
   * - -81
     - 10.06
     - 8.25
     - 10.17
   * - -78
     - 14.49
     - 11.40
     - 15.34
   * - -75
     - 16.29
     - 15.40
     - 15.16
   * - -72
     - 18.89
     - 17.12
     - 18.37
   * - -69
     - 21.87
     - 21.55
     - 21.17
   * - -66
     - 24.18
     - 23.82
     - 24.89
   * - -63
     - 27.48
     - 27.15
     - 26.88
   * - -60
     - 30.15
     - 28.82
     - 29.27
   * - -57
     - 33.85
     - 32.96
     - 33.22
   * - -54
     - 35.67
     - 35.92
     - 36.47
   * - -51
     - 37.15
     - 36.76
     - 38.50
   * - -48
     - 39.34
     - 39.18
     - 38.09
   * - -45
     - 44.68
     - 43.69
     - 44.72
   * - -42
     - 46.91
     - 47.04
     - 49.54
   * - -39
     - 51.38
     - 50.64
     - 53.18
   * - -36
     - 54.25
     - 53.64
     - 55.51
   * - -33
     - 56.55
     - 56.66
     - 61.96
   * - -30
     - 60.72
     - 60.10
     - 63.68
   * - -27
     - 63.75
     - 62.41
     - 66.51
   * - -24
     - 66.86
     - 66.15
     - 69.42
   * - -21
     - 69.77
     - 69.47
     - 72.66
   * - -18
     - 72.67
     - 72.25
     - 75.14
   * - -15
     - 75.53
     - 76.20
     - 78.19
   * - -12
     - 78.93
     - 77.54
     - 80.90
   * - -9
     - 81.51
     - 80.10
     - 82.22
   * - -6
     - 83.09
     - 82.91
     - 84.89
   * - -3
     - 84.39
     - 84.04
     - 86.55
   * - 0
     - 49.55
     - 47.52
     - 39.33
