.. Typed out by gen/datasheet.tcl; edit the generator or rerun it, not this file.

At tt the output noise is 32.99 uVrms (the devices add up to 32.99 uVrms). The largest blocks, by share of the noise power: xcore 68.39 %, xfilter 16.39 %, xoutbuf 12.49 %, xrefbuf 1.952 %. The largest devices:

.. list-table:: Largest noise contributors at tt
   :header-rows: 1

   * - Device
     - uVrms
     - Share of power (%)
   * - xdut.xcore.xmpb
     - 16.55
     - 25.17
   * - xdut.xcore.xmpa
     - 10.35
     - 9.839
   * - xdut.xcore.xmnb
     - 10.30
     - 9.751
   * - xdut.xcore.xmna
     - 10.30
     - 9.750
   * - xdut.xcore.xmpo
     - 6.332
     - 3.683
   * - xdut.xoutbuf.xmpp
     - 6.320
     - 3.670
   * - xdut.xoutbuf.xmno
     - 5.730
     - 3.016
   * - xdut.xoutbuf.xmnd
     - 5.717
     - 3.002

At ss_cold the output noise is 27.23 uVrms (the devices add up to 27.23 uVrms). The largest blocks, by share of the noise power: xcore 65.43 %, xfilter 18.00 %, xoutbuf 14.34 %, xrefbuf 1.773 %. The largest devices:

.. list-table:: Largest noise contributors at ss_cold
   :header-rows: 1

   * - Device
     - uVrms
     - Share of power (%)
   * - xdut.xcore.xmpb
     - 13.32
     - 23.94
   * - xdut.xcore.xmnb
     - 8.634
     - 10.06
   * - xdut.xcore.xmna
     - 8.634
     - 10.06
   * - xdut.xcore.xmpa
     - 8.461
     - 9.657
   * - xdut.xoutbuf.xmpp
     - 5.690
     - 4.368
   * - xdut.xoutbuf.xmpn
     - 4.956
     - 3.313
   * - xdut.xoutbuf.xmno
     - 4.943
     - 3.297
   * - xdut.xcore.xmpo
     - 4.942
     - 3.295

At ff_hot the output noise is 41.90 uVrms (the devices add up to 41.90 uVrms). The largest blocks, by share of the noise power: xcore 73.01 %, xfilter 13.10 %, xoutbuf 10.34 %, xrefbuf 2.173 %. The largest devices:

.. list-table:: Largest noise contributors at ff_hot
   :header-rows: 1

   * - Device
     - uVrms
     - Share of power (%)
   * - xdut.xcore.xmpb
     - 21.78
     - 27.02
   * - xdut.xcore.xmpa
     - 13.52
     - 10.42
   * - xdut.xcore.xmnb
     - 12.96
     - 9.567
   * - xdut.xcore.xmna
     - 12.96
     - 9.563
   * - xdut.xcore.xmpo
     - 8.495
     - 4.110
   * - xdut.xoutbuf.xmpp
     - 7.210
     - 2.961
   * - xdut.xoutbuf.xmno
     - 6.704
     - 2.560
   * - xdut.xoutbuf.xmnd
     - 6.684
     - 2.545

