.. Typed out by gen/datasheet.tcl; edit the generator or rerun it, not this file.

Fitted by the model bench of the CI run of commit d89a164, 2026-12-27, at each corner, from its own block runs. The unit counts are the design's and are not fitted.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - is1
     - 1.227e-17
     - 9.1387e-18
     - 1.5378e-17
   * - n1
     - 1.0239
     - 1.0241
     - 1.0237
   * - tn1
     - 0.00016704
     - 0.00016647
     - 0.00016764
   * - xti1
     - 2.2451
     - 2.2541
     - 2.2369
   * - eg1
     - 1.0369
     - 1.0364
     - 1.0374
   * - is8
     - 1.215e-17
     - 9.0216e-18
     - 1.5275e-17
   * - n8
     - 1.0235
     - 1.0236
     - 1.0234
   * - tn8
     - 0.00017422
     - 0.00017423
     - 0.00017423
   * - xti8
     - 2.1755
     - 2.1787
     - 2.1732
   * - eg8
     - 1.0403
     - 1.0402
     - 1.0404
   * - iso
     - 1.2444e-17
     - 9.3052e-18
     - 1.5536e-17
   * - no
     - 1.0245
     - 1.0248
     - 1.0241
   * - tno
     - 0.00016516
     - 0.00016395
     - 0.0001664
   * - xtio
     - 2.263
     - 2.2784
     - 2.2481
   * - ego
     - 1.0354
     - 1.0345
     - 1.0364
   * - runit
     - 461.44
     - 504.09
     - 418.8
   * - tc1
     - 8.5049e-5
     - 9.2236e-5
     - 7.6399e-5
   * - tc2
     - 3.6966e-7
     - 3.7223e-7
     - 3.6657e-7
   * - rtest0
     - 75028
     - 93734
     - 56322
   * - tctest0
     - -0.0022942
     - -0.002295
     - -0.0022929
   * - tc2test0
     - 2.1021e-6
     - 2.1018e-6
     - 2.1026e-6
   * - rtest1
     - 75025
     - 93731
     - 56320
   * - tctest1
     - -0.0022944
     - -0.0022952
     - -0.0022932
   * - tc2test1
     - 2.102e-6
     - 2.1017e-6
     - 2.1025e-6
   * - rtest2
     - 75054
     - 93765
     - 56344
   * - tctest2
     - -0.0022921
     - -0.002293
     - -0.0022905
   * - tc2test2
     - 2.1029e-6
     - 2.1024e-6
     - 2.1035e-6
   * - rtest3
     - 73.76
     - 80.463
     - 67.259
   * - tctest3
     - 0.004156
     - 0.0041469
     - 0.004153
   * - tc2test3
     - 4.5343e-6
     - 4.4889e-6
     - 4.5691e-6
   * - units1
     - 32
     - 32
     - 32
   * - units8
     - 256
     - 256
     - 256
   * - unitso
     - 16
     - 16
     - 16
   * - r1_units
     - 8
     - 8
     - 8
   * - r2_units
     - 55
     - 55
     - 55

