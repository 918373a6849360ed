Operating point
===============

Vds less Vdsat of every signal-path transistor of the channel, in mV, idle and at the smallest
point of a full-scale pulse, the lower of the two ranges, at each corner. Current and
transconductance are idle at tt. The figures come from the schematic through the ``op`` bench
(``make op``), and this file is written from its run folders by doc/tables/operating_point.tcl.
Devices with no current at tt are copies that conduct only during the hold, and the bench
holds no margin for them.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Id tt (uA)
     - gm tt (mS)
     - idle tt
     - idle slow
     - idle fast
     - pulse tt
     - pulse slow
     - pulse fast
   * - xcsa.xamplifier.xm1
     - pfet_01v8
     - 201.79
     - 3.183
     - 1171.2
     - 1120.5
     - 1221.6
     - 295.0
     - 281.7
     - 269.2
   * - xcsa.xamplifier.xm2
     - pfet_01v8
     - 201.79
     - 3.183
     - 1171.2
     - 1120.5
     - 1221.6
     - 295.0
     - 281.7
     - 269.2
   * - xcsa.xamplifier.xm3
     - pfet_01v8
     - 201.79
     - 3.183
     - 1171.2
     - 1120.5
     - 1221.6
     - 295.0
     - 281.7
     - 269.2
   * - xcsa.xamplifier.xm4
     - pfet_01v8
     - 201.79
     - 3.183
     - 1171.2
     - 1120.5
     - 1221.6
     - 295.0
     - 281.7
     - 269.2
   * - xcsa.xamplifier.xm5
     - nfet_01v8
     - 852.29
     - 10.677
     - 124.2
     - 108.9
     - 138.9
     - 124.3
     - 104.5
     - 139.7
   * - xcsa.xamplifier.xm6
     - nfet_01v8
     - 45.13
     - 1.017
     - 239.5
     - 96.8
     - 394.4
     - 199.7
     - 15.4
     - 141.2
   * - xcsa.xamplifier.xm7
     - pfet_01v8
     - 45.13
     - 0.670
     - 72.3
     - 70.0
     - 73.7
     - 66.0
     - 64.8
     - 65.1
   * - xcsa.xamplifier.xm8
     - pfet_01v8
     - 45.13
     - 0.762
     - 706.6
     - 815.2
     - 584.7
     - 239.5
     - 407.9
     - 47.3
   * - xpz.xnetwork.xmso
     - nfet_01v8_lvt
     - 7.22
     - 0.103
     - 286.3
     - 144.2
     - 457.3
     - 280.0
     - 138.9
     - 450.5
   * - xpz.xnetwork.xmfo
     - pfet_01v8_lvt
     - 7.23
     - 0.117
     - 165.0
     - 141.9
     - 212.9
     - 164.9
     - 141.9
     - 212.9
   * - xpz.xnetwork.xmsd
     - nfet_01v8_lvt
     - 7.23
     - 0.104
     - 502.3
     - 545.6
     - 452.6
     - 502.3
     - 545.6
     - 452.6
   * - xpz.xnetwork.xmfof
     - pfet_01v8_lvt
     - 0.00
     - 0.000
     - -497.0
     - -373.7
     - -555.9
     - -497.0
     - -373.7
     - -555.9
   * - xpz.xnetwork.xmsdf
     - nfet_01v8_lvt
     - 0.00
     - 0.000
     - -508.5
     - -468.1
     - -532.9
     - -508.5
     - -468.1
     - -532.9
   * - xpz.xamplifier.xmnb
     - nfet_01v8
     - 9.59
     - 0.092
     - 580.8
     - 629.9
     - 528.4
     - 580.8
     - 629.9
     - 528.4
   * - xpz.xamplifier.xmnr
     - nfet_01v8
     - 4.91
     - 0.047
     - 1036.0
     - 824.1
     - 1253.1
     - 1035.2
     - 823.6
     - 1252.1
   * - xpz.xamplifier.xmpb
     - pfet_01v8_lvt
     - 4.91
     - 0.052
     - 436.0
     - 599.9
     - 261.6
     - 436.0
     - 599.9
     - 261.6
   * - xpz.xamplifier.xmpt
     - pfet_01v8_lvt
     - 43.78
     - 0.467
     - 384.2
     - 335.4
     - 426.3
     - 368.4
     - 319.5
     - 404.3
   * - xpz.xamplifier.xmp1
     - pfet_01v8_lvt
     - 21.89
     - 0.329
     - 309.6
     - 301.1
     - 317.1
     - 297.2
     - 291.1
     - 303.0
   * - xpz.xamplifier.xmp2
     - pfet_01v8_lvt
     - 21.89
     - 0.329
     - 314.7
     - 281.2
     - 353.4
     - 216.1
     - 200.9
     - 237.5
   * - xpz.xamplifier.xmn1
     - nfet_01v8
     - 21.89
     - 0.119
     - 577.0
     - 623.0
     - 526.6
     - 567.0
     - 613.2
     - 515.1
   * - xpz.xamplifier.xmn2
     - nfet_01v8
     - 21.89
     - 0.119
     - 572.1
     - 642.4
     - 491.1
     - 551.9
     - 625.9
     - 471.7
   * - xpz.xamplifier.xmn3
     - nfet_01v8
     - 88.83
     - 0.660
     - 1123.6
     - 905.4
     - 1349.7
     - 439.6
     - 312.2
     - 587.4
   * - xpz.xamplifier.xmpl
     - pfet_01v8_lvt
     - 96.05
     - 1.026
     - 321.5
     - 494.1
     - 136.4
     - 321.5
     - 494.2
     - 136.3
   * - xshaper.xamplifier.xmnb
     - nfet_01v8
     - 9.59
     - 0.143
     - 556.4
     - 604.4
     - 504.8
     - 556.1
     - 604.1
     - 504.4
   * - xshaper.xamplifier.xmnt
     - nfet_01v8
     - 38.60
     - 0.576
     - 630.7
     - 392.1
     - 881.2
     - 217.0
     - 37.7
     - 409.6
   * - xshaper.xamplifier.xmnl
     - nfet_01v8
     - 50.35
     - 0.742
     - 1217.3
     - 989.1
     - 1453.2
     - 737.3
     - 571.0
     - 911.7
   * - xshaper.xamplifier.xmn1
     - nfet_01v8_lvt
     - 19.36
     - 0.444
     - 389.5
     - 422.8
     - 348.4
     - 389.5
     - 422.9
     - 348.3
   * - xshaper.xamplifier.xmn2
     - nfet_01v8_lvt
     - 19.24
     - 0.442
     - 426.2
     - 460.6
     - 381.3
     - 404.6
     - 442.2
     - 359.3
   * - xshaper.xamplifier.xmp1
     - pfet_01v8_lvt
     - 19.36
     - 0.215
     - 451.8
     - 612.5
     - 280.7
     - 449.5
     - 610.1
     - 278.2
   * - xshaper.xamplifier.xmp2
     - pfet_01v8_lvt
     - 19.24
     - 0.214
     - 415.3
     - 575.0
     - 248.1
     - 334.5
     - 510.9
     - 149.5
   * - xshaper.xamplifier.xmpo
     - pfet_01v8_lvt
     - 61.33
     - 0.770
     - 345.9
     - 517.7
     - 160.4
     - 337.3
     - 510.7
     - 151.2
   * - xbuffer.xreference.xmnb
     - nfet_01v8
     - 9.59
     - 0.143
     - 556.4
     - 604.4
     - 504.8
     - 556.4
     - 604.4
     - 504.8
   * - xbuffer.xreference.xmnt
     - nfet_01v8
     - 38.17
     - 0.571
     - 495.8
     - 291.7
     - 717.7
     - 495.4
     - 291.5
     - 717.2
   * - xbuffer.xreference.xmnl
     - nfet_01v8
     - 49.81
     - 0.736
     - 1062.0
     - 872.1
     - 1267.0
     - 1061.4
     - 871.7
     - 1266.1
   * - xbuffer.xreference.xmn1
     - nfet_01v8_lvt
     - 19.17
     - 0.437
     - 527.6
     - 525.6
     - 515.9
     - 527.5
     - 525.5
     - 515.7
   * - xbuffer.xreference.xmn2
     - nfet_01v8_lvt
     - 19.00
     - 0.433
     - 580.1
     - 573.7
     - 571.4
     - 566.2
     - 563.2
     - 553.2
   * - xbuffer.xreference.xmp1
     - pfet_01v8_lvt
     - 19.17
     - 0.214
     - 451.5
     - 612.2
     - 280.4
     - 451.3
     - 612.1
     - 280.2
   * - xbuffer.xreference.xmp2
     - pfet_01v8_lvt
     - 19.00
     - 0.212
     - 399.4
     - 564.4
     - 225.4
     - 399.3
     - 564.4
     - 225.3
   * - xbuffer.xreference.xmpo
     - pfet_01v8_lvt
     - 51.27
     - 0.670
     - 511.2
     - 641.0
     - 361.6
     - 503.0
     - 635.1
     - 350.3
   * - xbuffer.xamplifier.xm1
     - nfet_01v8
     - 9.59
     - 0.122
     - 583.6
     - 631.4
     - 533.3
     - 583.6
     - 631.3
     - 533.2
   * - xbuffer.xamplifier.xm2
     - nfet_01v8
     - 122.19
     - 1.558
     - 402.0
     - 226.6
     - 588.4
     - 254.3
     - 100.5
     - 419.1
   * - xbuffer.xamplifier.xm3
     - nfet_01v8_lvt
     - 55.26
     - 1.002
     - 864.5
     - 999.8
     - 717.0
     - 864.5
     - 999.8
     - 717.0
   * - xbuffer.xamplifier.xm4
     - nfet_01v8_lvt
     - 66.93
     - 1.161
     - 829.6
     - 978.9
     - 659.5
     - 829.6
     - 978.9
     - 659.5
   * - xbuffer.xamplifier.xm5
     - pfet_01v8
     - 55.69
     - 0.600
     - 150.2
     - 136.0
     - 162.4
     - 150.2
     - 136.0
     - 162.2
   * - xbuffer.xamplifier.xm6
     - pfet_01v8
     - 55.99
     - 0.603
     - 178.7
     - 153.0
     - 210.1
     - 122.7
     - 113.8
     - 126.0
   * - xbuffer.xamplifier.xm24
     - pfet_01v8
     - 31.10
     - 0.385
     - 175.0
     - 150.2
     - 201.0
     - 174.8
     - 150.2
     - 200.6
   * - xbuffer.xamplifier.xm25
     - pfet_01v8
     - 31.27
     - 0.388
     - 203.4
     - 167.1
     - 248.7
     - 141.1
     - 124.5
     - 155.4
   * - xbuffer.xamplifier.xm7
     - pfet_01v8
     - 31.54
     - 0.414
     - 264.7
     - 306.3
     - 231.9
     - 264.7
     - 306.3
     - 231.7
   * - xbuffer.xamplifier.xm8
     - pfet_01v8
     - 20.33
     - 0.300
     - 619.2
     - 578.8
     - 641.3
     - 131.5
     - 146.4
     - 108.2
   * - xbuffer.xamplifier.xm9
     - nfet_01v8
     - 32.17
     - 0.419
     - 744.5
     - 661.9
     - 821.1
     - 236.8
     - 220.9
     - 248.3
   * - xbuffer.xamplifier.xm10
     - nfet_01v8
     - 32.14
     - 0.415
     - 384.0
     - 386.7
     - 397.3
     - 383.9
     - 386.7
     - 397.1
   * - xbuffer.xamplifier.xm11
     - nfet_01v8
     - 32.17
     - 0.407
     - 92.6
     - 96.0
     - 86.7
     - 88.4
     - 92.4
     - 81.8
   * - xbuffer.xamplifier.xm12
     - nfet_01v8
     - 32.14
     - 0.407
     - 90.0
     - 94.1
     - 83.4
     - 90.0
     - 94.0
     - 83.4
   * - xbuffer.xamplifier.xm13
     - nfet_01v8
     - 4.57
     - 0.058
     - 220.0
     - 92.9
     - 363.1
     - 219.3
     - 92.4
     - 362.1
   * - xbuffer.xamplifier.xm14
     - pfet_01v8
     - 4.57
     - 0.016
     - 963.0
     - 1034.2
     - 882.3
     - 962.8
     - 1034.1
     - 881.9
   * - xbuffer.xamplifier.xm15
     - nfet_01v8
     - 4.79
     - 0.061
     - 576.1
     - 427.7
     - 735.2
     - 576.0
     - 427.6
     - 735.1
   * - xbuffer.xamplifier.xm16
     - pfet_01v8
     - 4.79
     - 0.054
     - 936.1
     - 1019.8
     - 840.0
     - 936.1
     - 1019.8
     - 839.9
   * - xbuffer.xamplifier.xm17
     - pfet_01v8
     - 4.65
     - 0.052
     - 628.8
     - 522.8
     - 737.4
     - 628.4
     - 522.4
     - 737.0
   * - xbuffer.xamplifier.xm18
     - nfet_01v8
     - 4.65
     - 0.018
     - 637.7
     - 706.5
     - 564.0
     - 637.5
     - 706.3
     - 563.9
   * - xbuffer.xamplifier.xm19
     - nfet_01v8
     - 9.11
     - 0.116
     - 207.1
     - 131.8
     - 287.8
     - 202.9
     - 129.5
     - 280.5
   * - xbuffer.xamplifier.xm20
     - nfet_01v8_lvt
     - 3.84
     - 0.086
     - 328.7
     - 243.2
     - 426.9
     - 322.5
     - 239.6
     - 417.5
   * - xbuffer.xamplifier.xm21
     - nfet_01v8_lvt
     - 5.28
     - 0.115
     - 296.3
     - 243.9
     - 350.7
     - 296.3
     - 243.9
     - 350.7
   * - xbuffer.xamplifier.xm22
     - pfet_01v8
     - 3.84
     - 0.046
     - 930.7
     - 1019.1
     - 826.2
     - 930.7
     - 1019.1
     - 826.2
   * - xbuffer.xamplifier.xm23
     - pfet_01v8
     - 5.28
     - 0.057
     - 938.4
     - 1018.9
     - 846.2
     - 936.2
     - 1017.4
     - 843.5
