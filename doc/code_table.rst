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
     - 989.7
     - 1055.2
     - not run
     - not run
   * - tt
     - 27
     - 17
     - 990.1
     - 960.3
     - 17
     - 991.9
   * - tt
     - 70
     - 22
     - 996.0
     - 840.0
     - not run
     - not run
   * - slow
     - 0
     - 18
     - 1007.2
     - 948.4
     - 18
     - 1003.9
   * - slow
     - 27
     - 21
     - 996.7
     - 863.1
     - not run
     - not run
   * - slow
     - 70
     - 27
     - 1011.5
     - 755.0
     - not run
     - not run
   * - fast
     - 0
     - 11
     - 999.7
     - 1183.5
     - not run
     - not run
   * - fast
     - 27
     - 14
     - 1010.1
     - 1077.0
     - not run
     - not run
   * - fast
     - 70
     - 18
     - 1000.5
     - 942.1
     - 18
     - 1007.4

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
     - 1055.2
     - +0.11
   * - 70
     - 849.0
     - 840.0
     - -1.06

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
     - 0.737
     - 990.5
   * - tt
     - 17
     - 1
     - 1.00
     - 1.033
     - 990.1
   * - tt
     - 17
     - 2
     - 1.50
     - 1.544
     - 989.6
   * - tt
     - 17
     - 3
     - 2.50
     - 2.588
     - 989.1
   * - slow
     - 18
     - 0
     - 0.71
     - 0.738
     - 1007.6
   * - slow
     - 18
     - 1
     - 1.00
     - 1.034
     - 1007.2
   * - slow
     - 18
     - 2
     - 1.50
     - 1.544
     - 1006.7
   * - slow
     - 18
     - 3
     - 2.50
     - 2.583
     - 1006.2
   * - fast
     - 18
     - 0
     - 0.71
     - 0.736
     - 1000.9
   * - fast
     - 18
     - 1
     - 1.00
     - 1.033
     - 1000.5
   * - fast
     - 18
     - 2
     - 1.50
     - 1.545
     - 1000.0
   * - fast
     - 18
     - 3
     - 2.50
     - 2.598
     - 999.5
