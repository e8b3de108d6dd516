Model records
=============

The tables below are written by doc/model_records.py from the model runs of 2026-12-26 on d2d2b81. Each
corner's parameters were fitted by the model bench at that corner, and
every SNDR is taken with a -6 dBFS 1 kHz sine unless a level is given,
with noise seed 1. The noise is an estimate from .noise of each OTA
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
     - 0.43
     - 0.14
     - -2.02
   * - -87
     - 3.23
     - 4.66
     - 0.63
   * - -84
     - 7.16
     - 6.31
     - 8.13
   * - -81
     - 8.76
     - 8.04
     - 10.17
   * - -78
     - 11.06
     - 11.90
     - 15.34
   * - -75
     - 16.05
     - 15.19
     - 15.16
   * - -72
     - 18.55
     - 18.35
     - 18.37
   * - -69
     - 22.06
     - 20.86
     - 21.17
   * - -66
     - 25.98
     - 24.82
     - 24.89
   * - -63
     - 27.00
     - 27.25
     - 26.88
   * - -60
     - 28.87
     - 29.59
     - 29.27
   * - -57
     - 33.10
     - 32.72
     - 33.22
   * - -54
     - 35.84
     - 35.44
     - 36.47
   * - -51
     - 38.59
     - 38.06
     - 38.50
   * - -48
     - 39.42
     - 39.45
     - 38.09
   * - -45
     - 44.86
     - 44.04
     - 44.72
   * - -42
     - 47.76
     - 47.89
     - 49.54
   * - -39
     - 51.23
     - 50.31
     - 53.18
   * - -36
     - 54.24
     - 53.70
     - 55.51
   * - -33
     - 56.59
     - 57.18
     - 61.96
   * - -30
     - 60.16
     - 58.94
     - 63.68
   * - -27
     - 63.93
     - 63.33
     - 66.51
   * - -24
     - 66.72
     - 66.17
     - 69.42
   * - -21
     - 69.93
     - 69.28
     - 72.66
   * - -18
     - 72.66
     - 71.77
     - 75.14
   * - -15
     - 76.17
     - 75.25
     - 78.19
   * - -12
     - 78.90
     - 77.97
     - 80.90
   * - -9
     - 80.98
     - 80.74
     - 82.22
   * - -6
     - 83.68
     - 82.70
     - 84.89
   * - -3
     - 85.17
     - 84.02
     - 86.55
   * - 0
     - 47.19
     - 47.93
     - 39.33
