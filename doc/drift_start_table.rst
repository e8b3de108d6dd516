.. Written by doc/drift_start.py from the signoff sim runs of the start-records targets of 26 December 2026 on 76e4abc.

.. list-table:: Drift with the test short and with the outside short, and substrate shift (mV)
   :header-rows: 1

   * - Corner
     - Sample
     - Test short, old
     - Test short, new
     - Difference
     - Outside short, old
     - Outside short, new
     - Difference
     - Shift, old
     - Shift, new
     - Difference
   * - tt
     - 1
     - 1.2806
     - 1.3015
     - +0.0209
     - 1.2630
     - 1.2813
     - +0.0182
     - 0.1673
     - 0.1623
     - -0.0050
   * - tt
     - 2
     - 0.3032
     - 0.3203
     - +0.0171
     - 0.2858
     - 0.3017
     - +0.0158
     - 0.1111
     - 0.0997
     - -0.0114
   * - ss_hot
     - 1
     - 1.1757
     - 1.2964
     - +0.1207
     - 1.1778
     - 1.2764
     - +0.0986
     - 0.1313
     - 0.1295
     - -0.0018
   * - ss_hot
     - 2
     - 0.3217
     - 0.3331
     - +0.0114
     - 0.3058
     - 0.3200
     - +0.0141
     - 0.1131
     - 0.1114
     - -0.0017

.. list-table:: Drift with the test short less that with the outside short (mV)
   :header-rows: 1

   * - Corner
     - Sample
     - Old
     - New
     - Difference
   * - tt
     - 1
     - 0.0176
     - 0.0203
     - +0.0027
   * - tt
     - 2
     - 0.0173
     - 0.0186
     - +0.0012
   * - ss_hot
     - 1
     - -0.0022
     - 0.0200
     - +0.0222
   * - ss_hot
     - 2
     - 0.0159
     - 0.0132
     - -0.0028

.. list-table:: Differential y1 at the start of each drift window (mV)
   :header-rows: 1

   * - Corner
     - Sample
     - Test short, old
     - Test short, new
     - Outside short, old
     - Outside short, new
   * - tt
     - 1
     - 83.3
     - 3.5
     - 83.5
     - 11.1
   * - tt
     - 2
     - 59.3
     - 0.9
     - 59.4
     - 3.1
   * - ss_hot
     - 1
     - 467.9
     - 3.4
     - 393.9
     - 10.9
   * - ss_hot
     - 2
     - 51.2
     - 0.9
     - 58.8
     - 3.1

.. list-table:: cpu_s of each run (s)
   :header-rows: 1

   * - Corner
     - Sample
     - Old, three transients
     - Drift, both shorts
     - Substrate, both windows
   * - tt
     - 1
     - 3680
     - 324
     - 528
   * - tt
     - 2
     - 3466
     - 401
     - 428
   * - ss_hot
     - 1
     - 2592
     - 358
     - 234
   * - ss_hot
     - 2
     - 2293
     - 346
     - 328
