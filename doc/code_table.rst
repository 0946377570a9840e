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
     - 990.6
     - 1056.2
     - not run
     - not run
   * - tt
     - 27
     - 17
     - 991.0
     - 961.1
     - 17
     - 992.5
   * - tt
     - 70
     - 22
     - 996.9
     - 840.7
     - not run
     - not run
   * - slow
     - 0
     - 18
     - 1009.0
     - 950.1
     - 18
     - 1005.4
   * - slow
     - 27
     - 21
     - 998.5
     - 864.7
     - not run
     - not run
   * - slow
     - 70
     - 26
     - 990.1
     - 756.3
     - not run
     - not run
   * - fast
     - 0
     - 11
     - 1001.3
     - 1185.5
     - not run
     - not run
   * - fast
     - 27
     - 14
     - 1011.7
     - 1078.8
     - not run
     - not run
   * - fast
     - 70
     - 18
     - 1002.1
     - 943.6
     - 18
     - 1008.4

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
     - 1056.2
     - +0.19
   * - 70
     - 849.0
     - 840.7
     - -0.98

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
     - 0.727
     - 991.4
   * - tt
     - 17
     - 1
     - 1.00
     - 1.019
     - 991.0
   * - tt
     - 17
     - 2
     - 1.50
     - 1.539
     - 990.5
   * - tt
     - 17
     - 3
     - 2.50
     - 2.611
     - 990.0
   * - slow
     - 18
     - 0
     - 0.71
     - 0.728
     - 1009.4
   * - slow
     - 18
     - 1
     - 1.00
     - 1.020
     - 1009.0
   * - slow
     - 18
     - 2
     - 1.50
     - 1.539
     - 1008.5
   * - slow
     - 18
     - 3
     - 2.50
     - 2.606
     - 1008.0
   * - fast
     - 18
     - 0
     - 0.71
     - 0.726
     - 1002.5
   * - fast
     - 18
     - 1
     - 1.00
     - 1.019
     - 1002.1
   * - fast
     - 18
     - 2
     - 1.50
     - 1.541
     - 1001.6
   * - fast
     - 18
     - 3
     - 2.50
     - 2.620
     - 1001.1
