.. written by tools/code_table.py from the model bench's parameter files; run make codes

f0 code table
=============

The f0 code is the filter's only trim. The table gives the code that puts the model's f0 closest
to 1 kHz at Q = 1, with each corner's parameter file, at 0, 27 and 70 C. The block runs of a
corner are made at its own temperature, and the model carries gm per unit current and the
mirror delay to the others with the thermal voltage. Model figures are marked model, and the
whole circuit's AC on transistors with the extracted core is marked extracted.

.. list-table:: Code to choose, Q = 1
   :header-rows: 1

   * - corner
     - temperature (C)
     - code (model)
     - f0 at that code (model, Hz)
     - f0 at code 16 (model, Hz)
     - code (extracted)
     - f0 at that code (extracted, Hz)
   * - tt
     - 0
     - 14
     - 992.6
     - 1058.2
     - not run
     - not run
   * - tt
     - 27
     - 17
     - 992.8
     - 963.0
     - 17
     - 994.4
   * - tt
     - 70
     - 22
     - 998.7
     - 842.3
     - not run
     - not run
   * - slow
     - 0
     - 18
     - 1010.7
     - 951.8
     - 18
     - 1007.2
   * - slow
     - 27
     - 21
     - 1000.2
     - 866.2
     - not run
     - not run
   * - slow
     - 70
     - 26
     - 991.7
     - 757.6
     - not run
     - not run
   * - fast
     - 0
     - 11
     - 1003.5
     - 1188.0
     - not run
     - not run
   * - fast
     - 27
     - 14
     - 1013.9
     - 1081.2
     - not run
     - not run
   * - fast
     - 70
     - 18
     - 1004.2
     - 945.7
     - 18
     - 1010.5

The whole circuit at tt with code 16 gave the following, against the model with the tt
parameter file.

.. list-table:: Code 16 over temperature at tt
   :header-rows: 1

   * - temperature (C)
     - f0 (extracted, Hz)
     - f0 (model, Hz)
     - model error (%)
   * - 0
     - 1054.1
     - 1058.2
     - +0.39
   * - 70
     - 849.0
     - 842.3
     - -0.79

Q of the model at every Q code, at the code chosen for each corner at its own temperature.

.. list-table:: Q at every Q code (model)
   :header-rows: 1

   * - corner
     - code
     - q code
     - Q set
     - Q (model)
     - f0 (model, Hz)
   * - tt
     - 17
     - 0
     - 0.71
     - 0.725
     - 993.2
   * - tt
     - 17
     - 1
     - 1.00
     - 1.016
     - 992.8
   * - tt
     - 17
     - 2
     - 1.50
     - 1.531
     - 992.5
   * - tt
     - 17
     - 3
     - 2.50
     - 2.584
     - 992.0
   * - slow
     - 18
     - 0
     - 0.71
     - 0.727
     - 1011.1
   * - slow
     - 18
     - 1
     - 1.00
     - 1.017
     - 1010.7
   * - slow
     - 18
     - 2
     - 1.50
     - 1.531
     - 1010.4
   * - slow
     - 18
     - 3
     - 2.50
     - 2.582
     - 1009.9
   * - fast
     - 18
     - 0
     - 0.71
     - 0.724
     - 1004.6
   * - fast
     - 18
     - 1
     - 1.00
     - 1.015
     - 1004.2
   * - fast
     - 18
     - 2
     - 1.50
     - 1.531
     - 1003.8
   * - fast
     - 18
     - 3
     - 2.50
     - 2.590
     - 1003.4
