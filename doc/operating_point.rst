Operating point
===============

Vds less Vdsat of every signal-path transistor of the channel, in mV, idle and at the smallest
point of a full-scale pulse, the lower of the two ranges, at each corner. Current and
transconductance are idle at tt. The figures come from the extracted core, with the other blocks
on their schematics, through the ``op`` bench (``make op``), and this file is written from its run
folders by doc/tables/operating_point.tcl. The extraction gives each finger of a drawn device a
name of its own, and fingers of one block with the same figures share a row, the count beside
the first name. Devices with no current at tt are copies that conduct only during the hold,
for which the bench holds no margin, or the output boost of csa_amp and its two sense devices,
which conduct only after a full-scale step in the 1 pC range and are held wherever they leak
1 nA or more at idle.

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
   * - xcsa.xamplifier.x0 and 99 more
     - pfet_01v8
     - 8.10
     - 0.128
     - 1169.3
     - 1118.8
     - 1219.3
     - 1107.2
     - 1057.2
     - 1158.9
   * - xcsa.xamplifier.x8 and 20 more
     - nfet_01v8
     - 40.61
     - 0.509
     - 125.5
     - 110.2
     - 140.2
     - 128.9
     - 107.0
     - 143.7
   * - xcsa.xamplifier.x11 and 15 more
     - pfet_01v8
     - 2.71
     - 0.041
     - 73.4
     - 71.2
     - 74.8
     - 67.1
     - 65.1
     - 68.2
   * - xcsa.xamplifier.x42 and 9 more
     - pfet_01v8
     - 4.33
     - 0.073
     - 710.5
     - 819.2
     - 588.4
     - 292.7
     - 449.9
     - 115.6
   * - xcsa.xamplifier.x68
     - nfet_01v8
     - 0.00
     - 0.000
     - 587.6
     - 591.7
     - 566.6
     - 505.8
     - 425.4
     - 533.5
   * - xcsa.xamplifier.x77 and 9 more
     - nfet_01v8
     - 4.33
     - 0.098
     - 235.2
     - 92.8
     - 390.0
     - 395.2
     - 245.7
     - 569.2
   * - xcsa.xamplifier.x198
     - nfet_01v8
     - 0.00
     - 0.000
     - 840.6
     - 758.5
     - 938.6
     - 837.0
     - 754.0
     - 919.4
   * - xcsa.xamplifier.x302
     - pfet_01v8
     - 0.00
     - 0.000
     - 910.2
     - 1006.8
     - 799.7
     - 490.5
     - 636.0
     - 324.4
   * - xpz.xnetwork.x0 and 1 more
     - nfet_01v8_lvt
     - 3.53
     - 0.051
     - 296.9
     - 154.4
     - 468.6
     - 289.8
     - 148.3
     - 461.0
   * - xpz.xnetwork.x18 and 3 more
     - pfet_01v8_lvt
     - 1.77
     - 0.029
     - 187.6
     - 162.5
     - 238.4
     - 186.3
     - 161.4
     - 236.8
   * - xpz.xnetwork.x19 and 15 more
     - pfet_01v8_lvt
     - 0.00
     - 0.000
     - -490.4
     - -368.4
     - -545.8
     - -490.3
     - -368.3
     - -545.8
   * - xpz.xnetwork.x34 and 1 more
     - nfet_01v8_lvt
     - 3.54
     - 0.051
     - 500.3
     - 543.8
     - 450.3
     - 500.1
     - 543.6
     - 450.1
   * - xpz.xnetwork.x104 and 7 more
     - nfet_01v8_lvt
     - 0.00
     - 0.000
     - -498.6
     - -458.6
     - -522.5
     - -499.6
     - -459.4
     - -523.8
   * - xpz.xamplifier.x0 and 19 more
     - pfet_01v8_lvt
     - 4.80
     - 0.053
     - 331.4
     - 502.5
     - 148.9
     - 331.3
     - 502.4
     - 148.8
   * - xpz.xamplifier.x1 and 1 more
     - nfet_01v8
     - 10.90
     - 0.059
     - 574.2
     - 645.0
     - 494.5
     - 555.7
     - 629.8
     - 476.1
   * - xpz.xamplifier.x3 and 5 more
     - pfet_01v8_lvt
     - 3.63
     - 0.055
     - 319.3
     - 310.2
     - 328.2
     - 306.4
     - 299.6
     - 314.0
   * - xpz.xamplifier.x4 and 1 more
     - nfet_01v8
     - 10.90
     - 0.060
     - 576.7
     - 623.1
     - 525.7
     - 564.8
     - 613.2
     - 514.0
   * - xpz.xamplifier.x5 and 5 more
     - pfet_01v8_lvt
     - 3.63
     - 0.055
     - 321.9
     - 287.8
     - 360.2
     - 234.7
     - 215.4
     - 259.2
   * - xpz.xamplifier.x7 and 8 more
     - pfet_01v8_lvt
     - 4.84
     - 0.054
     - 374.3
     - 325.4
     - 417.4
     - 352.7
     - 306.9
     - 392.6
   * - xpz.xamplifier.x13 and 1 more
     - nfet_01v8
     - 4.80
     - 0.046
     - 580.7
     - 630.8
     - 527.2
     - 580.6
     - 630.8
     - 527.1
   * - xpz.xamplifier.x29
     - pfet_01v8_lvt
     - 4.91
     - 0.054
     - 452.1
     - 613.7
     - 280.1
     - 451.8
     - 613.5
     - 279.8
   * - xpz.xamplifier.x40 and 1 more
     - nfet_01v8
     - 44.50
     - 0.330
     - 1111.5
     - 894.5
     - 1335.4
     - 530.6
     - 382.4
     - 702.4
   * - xpz.xamplifier.x52
     - nfet_01v8
     - 4.91
     - 0.047
     - 1019.8
     - 808.2
     - 1237.2
     - 1017.0
     - 806.0
     - 1233.8
   * - xshaper.xamplifier.xmnb
     - nfet_01v8
     - 9.59
     - 0.143
     - 556.4
     - 604.4
     - 504.8
     - 556.1
     - 604.2
     - 504.5
   * - xshaper.xamplifier.xmnt
     - nfet_01v8
     - 38.57
     - 0.576
     - 622.2
     - 384.5
     - 871.3
     - 251.0
     - 62.7
     - 455.3
   * - xshaper.xamplifier.xmnl
     - nfet_01v8
     - 50.32
     - 0.741
     - 1207.5
     - 980.3
     - 1442.0
     - 777.5
     - 601.5
     - 965.2
   * - xshaper.xamplifier.xmn1
     - nfet_01v8_lvt
     - 19.35
     - 0.444
     - 398.2
     - 430.6
     - 358.5
     - 398.1
     - 430.5
     - 358.4
   * - xshaper.xamplifier.xmn2
     - nfet_01v8_lvt
     - 19.23
     - 0.441
     - 434.9
     - 468.4
     - 391.4
     - 418.0
     - 455.1
     - 372.6
   * - xshaper.xamplifier.xmp1
     - pfet_01v8_lvt
     - 19.35
     - 0.215
     - 451.7
     - 612.5
     - 280.7
     - 449.8
     - 610.6
     - 278.7
   * - xshaper.xamplifier.xmp2
     - pfet_01v8_lvt
     - 19.23
     - 0.214
     - 415.2
     - 574.8
     - 248.0
     - 350.0
     - 521.8
     - 171.1
   * - xshaper.xamplifier.xmpo
     - pfet_01v8_lvt
     - 61.41
     - 0.771
     - 355.7
     - 526.5
     - 171.6
     - 348.0
     - 521.2
     - 162.9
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
     - 717.3
   * - xbuffer.xreference.xmnl
     - nfet_01v8
     - 49.81
     - 0.736
     - 1062.0
     - 872.1
     - 1267.0
     - 1061.5
     - 871.7
     - 1266.2
   * - xbuffer.xreference.xmn1
     - nfet_01v8_lvt
     - 19.17
     - 0.437
     - 527.6
     - 525.6
     - 515.9
     - 527.6
     - 525.5
     - 515.8
   * - xbuffer.xreference.xmn2
     - nfet_01v8_lvt
     - 19.00
     - 0.433
     - 580.1
     - 573.7
     - 571.3
     - 566.3
     - 563.1
     - 553.6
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
     - 399.3
     - 564.4
     - 225.4
     - 399.3
     - 564.4
     - 225.4
   * - xbuffer.xreference.xmpo
     - pfet_01v8_lvt
     - 51.26
     - 0.670
     - 511.2
     - 641.0
     - 361.6
     - 503.1
     - 635.1
     - 350.6
   * - xbuffer.xamplifier.xm1
     - nfet_01v8
     - 9.59
     - 0.122
     - 583.6
     - 631.4
     - 533.3
     - 583.6
     - 631.4
     - 533.2
   * - xbuffer.xamplifier.xm2
     - nfet_01v8
     - 122.22
     - 1.558
     - 403.8
     - 226.3
     - 592.2
     - 267.7
     - 109.0
     - 439.2
   * - xbuffer.xamplifier.xm3
     - nfet_01v8_lvt
     - 55.19
     - 1.001
     - 862.8
     - 1000.1
     - 713.2
     - 862.8
     - 1000.1
     - 713.2
   * - xbuffer.xamplifier.xm4
     - nfet_01v8_lvt
     - 67.02
     - 1.163
     - 827.4
     - 979.2
     - 654.6
     - 827.3
     - 979.1
     - 654.5
   * - xbuffer.xamplifier.xm5
     - pfet_01v8
     - 55.69
     - 0.600
     - 150.2
     - 136.0
     - 162.4
     - 150.1
     - 136.0
     - 162.3
   * - xbuffer.xamplifier.xm6
     - pfet_01v8
     - 56.00
     - 0.603
     - 179.0
     - 153.0
     - 211.1
     - 125.3
     - 115.1
     - 131.0
   * - xbuffer.xamplifier.xm24
     - pfet_01v8
     - 31.07
     - 0.385
     - 174.9
     - 150.1
     - 201.2
     - 174.9
     - 150.1
     - 201.1
   * - xbuffer.xamplifier.xm25
     - pfet_01v8
     - 31.24
     - 0.387
     - 203.8
     - 167.1
     - 249.9
     - 144.4
     - 126.2
     - 161.5
   * - xbuffer.xamplifier.xm7
     - pfet_01v8
     - 31.56
     - 0.414
     - 262.2
     - 306.2
     - 228.4
     - 262.1
     - 306.1
     - 228.2
   * - xbuffer.xamplifier.xm8
     - pfet_01v8
     - 20.21
     - 0.299
     - 621.4
     - 578.9
     - 643.8
     - 143.4
     - 150.2
     - 131.1
   * - xbuffer.xamplifier.xm9
     - nfet_01v8
     - 32.17
     - 0.420
     - 747.0
     - 662.0
     - 824.6
     - 249.8
     - 224.8
     - 274.8
   * - xbuffer.xamplifier.xm10
     - nfet_01v8
     - 32.14
     - 0.415
     - 381.7
     - 386.6
     - 394.4
     - 381.6
     - 386.5
     - 394.2
   * - xbuffer.xamplifier.xm11
     - nfet_01v8
     - 32.17
     - 0.407
     - 92.6
     - 96.0
     - 86.7
     - 88.6
     - 92.4
     - 82.1
   * - xbuffer.xamplifier.xm12
     - nfet_01v8
     - 32.14
     - 0.407
     - 89.9
     - 94.1
     - 83.4
     - 89.9
     - 94.0
     - 83.3
   * - xbuffer.xamplifier.xm13
     - nfet_01v8
     - 4.57
     - 0.058
     - 220.0
     - 92.9
     - 363.1
     - 219.4
     - 92.5
     - 362.2
   * - xbuffer.xamplifier.xm14
     - pfet_01v8
     - 4.57
     - 0.016
     - 963.0
     - 1034.2
     - 882.3
     - 962.8
     - 1034.1
     - 882.0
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
     - 628.5
     - 522.5
     - 737.0
   * - xbuffer.xamplifier.xm18
     - nfet_01v8
     - 4.65
     - 0.018
     - 637.7
     - 706.5
     - 564.0
     - 637.6
     - 706.4
     - 563.9
   * - xbuffer.xamplifier.xm19
     - nfet_01v8
     - 9.11
     - 0.116
     - 207.2
     - 131.8
     - 287.9
     - 203.3
     - 129.7
     - 281.4
   * - xbuffer.xamplifier.xm20
     - nfet_01v8_lvt
     - 3.83
     - 0.086
     - 328.8
     - 243.2
     - 427.1
     - 323.1
     - 239.9
     - 418.7
   * - xbuffer.xamplifier.xm21
     - nfet_01v8_lvt
     - 5.28
     - 0.115
     - 296.1
     - 243.9
     - 350.3
     - 296.1
     - 243.9
     - 350.3
   * - xbuffer.xamplifier.xm22
     - pfet_01v8
     - 3.83
     - 0.046
     - 930.7
     - 1019.1
     - 826.1
     - 930.7
     - 1019.1
     - 826.1
   * - xbuffer.xamplifier.xm23
     - pfet_01v8
     - 5.28
     - 0.057
     - 938.4
     - 1018.9
     - 846.3
     - 936.5
     - 1017.6
     - 843.9
