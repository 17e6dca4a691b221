.. Typed out by gen/datasheet.tcl; edit the generator or rerun it, not this file.

At tt the output noise is 21.69 uVrms (the devices add up to 21.69 uVrms). The largest blocks, by share of the noise power: xcore 65.44 %, xfilter 17.64 %, xoutbuf 10.16 %, xrefbuf 4.783 %. The largest devices:

.. list-table:: Largest noise contributors at tt
   :header-rows: 1

   * - Device
     - uVrms
     - Share of power (%)
   * - xdut.xcore.xmnb
     - 6.505
     - 8.993
   * - xdut.xcore.xmna
     - 6.503
     - 8.989
   * - xdut.xcore.xmpb1
     - 4.941
     - 5.188
   * - xdut.xcore.xmpb2
     - 4.556
     - 4.411
   * - xdut.xoutbuf.xmpp
     - 4.346
     - 4.014
   * - xdut.xcore.xmpb3
     - 4.055
     - 3.494
   * - xdut.xoutbuf.xmpn
     - 3.552
     - 2.682
   * - xdut.xcore.xmpb4
     - 3.487
     - 2.584

At ss_cold the output noise is 18.85 uVrms (the devices add up to 18.85 uVrms). The largest blocks, by share of the noise power: xcore 66.18 %, xfilter 17.25 %, xoutbuf 10.63 %, xrefbuf 4.538 %. The largest devices:

.. list-table:: Largest noise contributors at ss_cold
   :header-rows: 1

   * - Device
     - uVrms
     - Share of power (%)
   * - xdut.xcore.xmnb
     - 5.807
     - 9.490
   * - xdut.xcore.xmna
     - 5.806
     - 9.486
   * - xdut.xcore.xmpb1
     - 4.342
     - 5.305
   * - xdut.xcore.xmpb2
     - 3.995
     - 4.492
   * - xdut.xoutbuf.xmpp
     - 3.878
     - 4.232
   * - xdut.xcore.xmpb3
     - 3.543
     - 3.533
   * - xdut.xoutbuf.xmpn
     - 3.228
     - 2.931
   * - xdut.xcore.xmpb4
     - 3.037
     - 2.595

At ff_hot the output noise is 25.36 uVrms (the devices add up to 25.36 uVrms). The largest blocks, by share of the noise power: xcore 64.16 %, xfilter 17.86 %, xoutbuf 10.01 %, xrefbuf 5.055 %. The largest devices:

.. list-table:: Largest noise contributors at ff_hot
   :header-rows: 1

   * - Device
     - uVrms
     - Share of power (%)
   * - xdut.xcore.xmnb
     - 7.404
     - 8.521
   * - xdut.xcore.xmna
     - 7.402
     - 8.516
   * - xdut.xcore.xmpb1
     - 5.664
     - 4.988
   * - xdut.xcore.xmpb2
     - 5.241
     - 4.269
   * - xdut.xoutbuf.xmpp
     - 5.073
     - 4.000
   * - xdut.xcore.xmpb3
     - 4.693
     - 3.424
   * - xdut.xcore.xmpb4
     - 4.085
     - 2.594
   * - xdut.xoutbuf.xmpn
     - 4.051
     - 2.551


.. list-table:: Output noise density by block at tt (nV/sqrt(Hz))
   :header-rows: 1

   * - Block
     - 10 Hz
     - 10 kHz
   * - total
     - 1012.0
     - 116.2
   * - core
     - 893.1
     - 98.68
   * - refbuf
     - 419.1
     - 21.43
   * - outbuf
     - 217.5
     - 20.41
   * - filter
     - 59.03
     - 50.89
   * - tree
     - 19.32
     - 16.66
   * - string
     - under 1 %
     - 3.512


.. list-table:: Largest device densities at tt (nV/sqrt(Hz))
   :header-rows: 1

   * - Device
     - 10 Hz
     - 10 kHz
   * - xdut.xcore.xmna
     - 439.5
     - 34.13
   * - xdut.xcore.xmnb
     - 439.5
     - 34.13
   * - xdut.xcore.xmpb4
     - 327.8
     - 17.25
   * - xdut.xcore.xmpb1
     - 189.9
     - 28.97
   * - xdut.xcore.xmpb2
     - 201.8
     - 26.46
   * - xdut.xcore.xmpb3
     - 224.0
     - 23.03
   * - xdut.xrefbuf.xmno
     - 226.4
     - 9.621
   * - xdut.xrefbuf.xmnd
     - 225.8
     - 9.595


.. list-table:: Output noise density by block at ff_hot (nV/sqrt(Hz))
   :header-rows: 1

   * - Block
     - 10 Hz
     - 10 kHz
   * - total
     - 1203.0
     - 132.6
   * - core
     - 1063.0
     - 111.6
   * - refbuf
     - 493.1
     - 25.45
   * - outbuf
     - 260.1
     - 23.32
   * - filter
     - 65.16
     - 58.09
   * - tree
     - 25.92
     - 23.10
   * - string
     - under 1 %
     - 4.006


.. list-table:: Largest device densities at ff_hot (nV/sqrt(Hz))
   :header-rows: 1

   * - Device
     - 10 Hz
     - 10 kHz
   * - xdut.xcore.xmnb
     - 483.0
     - 38.55
   * - xdut.xcore.xmna
     - 483.0
     - 38.55
   * - xdut.xcore.xmpb4
     - 398.3
     - 19.47
   * - xdut.xcore.xmpb1
     - 251.9
     - 32.20
   * - xdut.xcore.xmpb2
     - 264.9
     - 29.45
   * - xdut.xcore.xmpb3
     - 289.1
     - 25.71
   * - xdut.xrefbuf.xmno
     - 267.4
     - 11.58
   * - xdut.xrefbuf.xmnd
     - 266.6
     - 11.54

