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
     - 1107.4
     - 1057.4
     - 1159.1
   * - xcsa.xamplifier.x8 and 20 more
     - nfet_01v8
     - 40.61
     - 0.509
     - 125.5
     - 110.2
     - 140.2
     - 128.9
     - 99.6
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
     - 819.3
     - 588.4
     - 294.2
     - 451.1
     - 117.4
   * - xcsa.xamplifier.x68
     - nfet_01v8
     - 0.00
     - 0.000
     - 587.6
     - 591.7
     - 566.6
     - 505.5
     - 404.3
     - 533.6
   * - xcsa.xamplifier.x77 and 9 more
     - nfet_01v8
     - 4.33
     - 0.098
     - 235.2
     - 92.7
     - 390.0
     - 395.1
     - 245.6
     - 569.1
   * - xcsa.xamplifier.x198
     - nfet_01v8
     - 0.00
     - 0.000
     - 840.6
     - 758.5
     - 938.6
     - 837.0
     - 754.0
     - 919.5
   * - xcsa.xamplifier.x302
     - pfet_01v8
     - 0.00
     - 0.000
     - 910.2
     - 1006.9
     - 799.7
     - 492.0
     - 637.2
     - 326.2
   * - xpz.xnetwork.x0 and 1 more
     - nfet_01v8_lvt
     - 3.53
     - 0.051
     - 296.9
     - 154.2
     - 468.6
     - 289.7
     - 148.2
     - 461.0
   * - xpz.xnetwork.x18 and 3 more
     - pfet_01v8_lvt
     - 1.77
     - 0.029
     - 187.6
     - 162.3
     - 238.4
     - 186.3
     - 161.3
     - 236.9
   * - xpz.xnetwork.x19 and 15 more
     - pfet_01v8_lvt
     - 0.00
     - 0.000
     - -490.4
     - -368.4
     - -545.8
     - -490.3
     - -368.4
     - -545.8
   * - xpz.xnetwork.x34 and 1 more
     - nfet_01v8_lvt
     - 3.54
     - 0.051
     - 500.4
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
     - -459.5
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
     - 319.2
     - 310.1
     - 328.3
     - 306.4
     - 299.5
     - 314.0
   * - xpz.xamplifier.x4 and 1 more
     - nfet_01v8
     - 10.90
     - 0.060
     - 576.7
     - 623.1
     - 525.7
     - 564.8
     - 613.3
     - 514.0
   * - xpz.xamplifier.x5 and 5 more
     - pfet_01v8_lvt
     - 3.63
     - 0.055
     - 321.9
     - 287.7
     - 360.2
     - 234.8
     - 215.5
     - 259.3
   * - xpz.xamplifier.x7 and 8 more
     - pfet_01v8_lvt
     - 4.84
     - 0.054
     - 374.4
     - 325.5
     - 417.4
     - 352.7
     - 307.0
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
     - 532.3
     - 383.8
     - 704.3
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
     - 622.1
     - 384.5
     - 871.3
     - 252.2
     - 63.6
     - 456.7
   * - xshaper.xamplifier.xmnl
     - nfet_01v8
     - 50.32
     - 0.741
     - 1207.5
     - 980.3
     - 1442.0
     - 778.9
     - 602.6
     - 966.8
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
     - 435.0
     - 468.4
     - 391.4
     - 418.0
     - 455.2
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
     - 350.3
     - 522.0
     - 171.5
   * - xshaper.xamplifier.xmpo
     - pfet_01v8_lvt
     - 61.41
     - 0.771
     - 355.7
     - 526.6
     - 171.6
     - 348.0
     - 521.3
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
     - 495.9
     - 292.0
     - 717.7
     - 495.5
     - 291.7
     - 717.2
   * - xbuffer.xreference.xmnl
     - nfet_01v8
     - 49.81
     - 0.736
     - 1062.2
     - 872.4
     - 1267.0
     - 1061.6
     - 872.0
     - 1266.1
   * - xbuffer.xreference.xmn1
     - nfet_01v8_lvt
     - 19.17
     - 0.437
     - 527.5
     - 525.3
     - 515.9
     - 527.4
     - 525.3
     - 515.8
   * - xbuffer.xreference.xmn2
     - nfet_01v8_lvt
     - 19.00
     - 0.433
     - 580.0
     - 573.4
     - 571.4
     - 566.2
     - 562.9
     - 553.7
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
     - 511.1
     - 640.7
     - 361.7
     - 503.0
     - 634.8
     - 350.7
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
     - 226.4
     - 592.2
     - 268.2
     - 109.4
     - 439.7
   * - xbuffer.xamplifier.xm3
     - nfet_01v8_lvt
     - 55.20
     - 1.002
     - 862.7
     - 999.9
     - 713.2
     - 862.7
     - 999.9
     - 713.3
   * - xbuffer.xamplifier.xm4
     - nfet_01v8_lvt
     - 67.02
     - 1.163
     - 827.3
     - 979.1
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
     - 152.9
     - 211.1
     - 125.4
     - 115.2
     - 131.2
   * - xbuffer.xamplifier.xm24
     - pfet_01v8
     - 31.07
     - 0.385
     - 175.0
     - 150.2
     - 201.2
     - 174.9
     - 150.2
     - 201.0
   * - xbuffer.xamplifier.xm25
     - pfet_01v8
     - 31.24
     - 0.387
     - 203.8
     - 167.1
     - 249.9
     - 144.6
     - 126.2
     - 161.7
   * - xbuffer.xamplifier.xm7
     - pfet_01v8
     - 31.56
     - 0.414
     - 262.4
     - 306.6
     - 228.4
     - 262.3
     - 306.5
     - 228.2
   * - xbuffer.xamplifier.xm8
     - pfet_01v8
     - 20.21
     - 0.299
     - 621.2
     - 578.5
     - 643.8
     - 144.8
     - 151.2
     - 133.0
   * - xbuffer.xamplifier.xm9
     - nfet_01v8
     - 32.17
     - 0.420
     - 746.8
     - 661.6
     - 824.7
     - 251.3
     - 225.7
     - 276.8
   * - xbuffer.xamplifier.xm10
     - nfet_01v8
     - 32.14
     - 0.415
     - 381.8
     - 387.0
     - 394.3
     - 381.7
     - 386.9
     - 394.1
   * - xbuffer.xamplifier.xm11
     - nfet_01v8
     - 32.17
     - 0.407
     - 92.6
     - 96.0
     - 86.7
     - 88.6
     - 92.5
     - 82.1
   * - xbuffer.xamplifier.xm12
     - nfet_01v8
     - 32.14
     - 0.407
     - 89.9
     - 94.1
     - 83.4
     - 89.9
     - 94.1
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
