Operating point
===============

Vds less Vdsat of every signal-path transistor of the channel, in mV, idle and at the smallest
point of a full-scale pulse, the lower of the two ranges, at each corner. Current and
transconductance are idle at tt. The figures come from the schematic through the ``op`` bench
(``make op``), and this file is written from its run folders by doc/tables/operating_point.tcl.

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
     - 109.72
     - 1.834
     - 1305.4
     - 1283.8
     - 1371.1
     - 353.4
     - 144.8
     - 530.5
   * - xcsa.xamplifier.xm2
     - pfet_01v8
     - 109.72
     - 1.834
     - 1305.4
     - 1283.8
     - 1371.1
     - 353.4
     - 144.8
     - 530.5
   * - xcsa.xamplifier.xm3
     - pfet_01v8
     - 109.72
     - 1.834
     - 1305.4
     - 1283.8
     - 1371.1
     - 353.4
     - 144.8
     - 530.5
   * - xcsa.xamplifier.xm4
     - pfet_01v8
     - 109.72
     - 1.834
     - 1305.4
     - 1283.8
     - 1371.1
     - 353.4
     - 144.8
     - 530.5
   * - xcsa.xamplifier.xm5
     - nfet_01v8
     - 545.84
     - 2.040
     - -60.4
     - -37.0
     - -67.2
     - -60.5
     - -37.0
     - -67.2
   * - xcsa.xamplifier.xm6
     - nfet_01v8
     - 106.95
     - 1.659
     - 305.7
     - 216.2
     - 465.5
     - -27.7
     - 58.7
     - -43.9
   * - xcsa.xamplifier.xm7
     - pfet_01v8
     - 106.95
     - 1.141
     - 63.5
     - 44.3
     - 83.0
     - 52.9
     - 37.4
     - 63.3
   * - xcsa.xamplifier.xm8
     - pfet_01v8
     - 106.95
     - 1.389
     - 617.7
     - 758.1
     - 474.3
     - 188.3
     - 400.0
     - -21.1
   * - xcsa.xamplifier.xm9
     - nfet_01v8
     - 9.58
     - 0.043
     - 662.8
     - 697.3
     - 608.5
     - 662.8
     - 697.3
     - 608.5
   * - xcsa.xamplifier.xm10
     - nfet_01v8
     - 9.41
     - 0.042
     - 155.1
     - 105.6
     - 289.0
     - 154.9
     - 105.4
     - 288.8
   * - xcsa.xamplifier.xm11
     - pfet_01v8
     - 9.41
     - 0.102
     - 1004.7
     - 1075.1
     - 919.1
     - 1004.7
     - 1075.1
     - 919.1
   * - xcsa.xamplifier.xm12
     - pfet_01v8
     - 5.19
     - 0.054
     - 420.7
     - 401.4
     - 514.9
     - 420.3
     - 401.0
     - 514.4
   * - xcsa.xamplifier.xm13
     - nfet_01v8
     - 5.19
     - 0.014
     - 670.9
     - 703.7
     - 620.6
     - 670.9
     - 703.7
     - 620.6
   * - xcsa.xamplifier.xm14
     - nfet_01v8
     - 4.46
     - 0.016
     - -54.6
     - -51.0
     - 41.0
     - -56.3
     - -51.7
     - 40.8
   * - xcsa.xamplifier.xm15
     - pfet_01v8
     - 4.46
     - 0.024
     - 1031.6
     - 1093.5
     - 953.5
     - 1029.7
     - 1092.2
     - 950.0
   * - xcsa.xamplifier.xm21
     - pfet_01v8
     - 0.00
     - 0.000
     - 1000.1
     - 907.4
     - 1066.1
     - 1000.1
     - 907.4
     - 1066.0
   * - xcsa.xamplifier.xm22
     - nfet_01v8
     - 0.00
     - 0.000
     - 236.2
     - 166.3
     - 377.2
     - 236.2
     - 166.3
     - 377.2
   * - xcsa.xamplifier.xm27
     - pfet_01v8
     - 0.00
     - 0.000
     - 1014.8
     - 911.4
     - 1098.9
     - 1014.8
     - 911.4
     - 1098.9
   * - xcsa.xamplifier.xm28
     - nfet_01v8
     - 0.00
     - 0.000
     - 211.7
     - 155.7
     - 333.8
     - 211.7
     - 155.7
     - 333.8
   * - xcsa.xamplifier.xm30
     - pfet_01v8
     - 0.00
     - 0.000
     - 780.7
     - 701.6
     - 887.0
     - 780.7
     - 701.6
     - 887.0
   * - xcsa.xamplifier.xm31
     - nfet_01v8
     - 0.00
     - 0.000
     - -462.8
     - -385.6
     - -485.8
     - -462.9
     - -385.7
     - -485.9
   * - xpz.xnetwork.xmsd
     - nfet_01v8
     - 9.58
     - 0.191
     - 592.6
     - 619.4
     - 541.9
     - 592.6
     - 619.4
     - 541.9
   * - xpz.xnetwork.xmso
     - nfet_01v8
     - 9.88
     - 0.196
     - 366.3
     - 295.5
     - 541.3
     - 360.2
     - 289.3
     - 534.1
   * - xpz.xamplifier.xmnb
     - nfet_01v8
     - 9.59
     - 0.092
     - 580.8
     - 624.5
     - 528.4
     - 580.8
     - 624.5
     - 528.4
   * - xpz.xamplifier.xmnr
     - nfet_01v8
     - 4.91
     - 0.047
     - 1036.1
     - 855.9
     - 1253.1
     - 1035.5
     - 855.4
     - 1252.3
   * - xpz.xamplifier.xmpb
     - pfet_01v8_lvt
     - 4.91
     - 0.052
     - 436.0
     - 593.5
     - 261.6
     - 436.0
     - 593.5
     - 261.6
   * - xpz.xamplifier.xmpt
     - pfet_01v8_lvt
     - 29.30
     - 0.312
     - 407.0
     - 366.1
     - 453.8
     - 382.2
     - 343.8
     - 426.3
   * - xpz.xamplifier.xmp1
     - pfet_01v8_lvt
     - 14.65
     - 0.220
     - 391.0
     - 399.5
     - 408.4
     - 381.1
     - 390.4
     - 396.5
   * - xpz.xamplifier.xmp2
     - pfet_01v8_lvt
     - 14.65
     - 0.220
     - 379.7
     - 366.8
     - 413.7
     - 332.1
     - 326.1
     - 358.1
   * - xpz.xamplifier.xmn1
     - nfet_01v8
     - 14.65
     - 0.116
     - 558.2
     - 599.9
     - 507.1
     - 549.4
     - 590.9
     - 498.8
   * - xpz.xamplifier.xmn2
     - nfet_01v8
     - 14.65
     - 0.116
     - 569.2
     - 632.0
     - 502.0
     - 562.6
     - 625.4
     - 494.4
   * - xpz.xamplifier.xmn3
     - nfet_01v8
     - 87.51
     - 0.945
     - 1109.4
     - 883.2
     - 1283.1
     - 677.6
     - 510.6
     - 789.0
   * - xpz.xamplifier.xmpl
     - pfet_01v8_lvt
     - 97.39
     - 1.038
     - 391.4
     - 588.1
     - 261.9
     - 382.7
     - 580.1
     - 253.2
   * - xshaper.xamplifier.xmnb
     - nfet_01v8
     - 9.59
     - 0.092
     - 580.8
     - 624.5
     - 528.4
     - 580.7
     - 624.3
     - 528.3
   * - xshaper.xamplifier.xmnt
     - nfet_01v8
     - 37.82
     - 0.364
     - 367.2
     - 158.0
     - 550.9
     - 136.9
     - -33.8
     - 282.8
   * - xshaper.xamplifier.xmnl
     - nfet_01v8
     - 49.21
     - 0.470
     - 1081.5
     - 860.1
     - 1255.9
     - 806.5
     - 621.2
     - 938.3
   * - xshaper.xamplifier.xmn1
     - nfet_01v8
     - 18.98
     - 0.412
     - 595.3
     - 634.7
     - 620.5
     - 594.5
     - 634.1
     - 619.5
   * - xshaper.xamplifier.xmn2
     - nfet_01v8
     - 18.83
     - 0.409
     - 641.1
     - 674.8
     - 670.8
     - 628.6
     - 663.3
     - 656.2
   * - xshaper.xamplifier.xmp1
     - pfet_01v8_lvt
     - 18.98
     - 0.212
     - 451.2
     - 606.2
     - 279.9
     - 449.9
     - 601.4
     - 278.4
   * - xshaper.xamplifier.xmp2
     - pfet_01v8_lvt
     - 18.83
     - 0.211
     - 405.7
     - 566.3
     - 229.9
     - 374.7
     - 540.0
     - 189.0
   * - xshaper.xamplifier.xmpo
     - pfet_01v8_lvt
     - 54.26
     - 0.701
     - 422.3
     - 612.2
     - 298.7
     - 417.6
     - 609.0
     - 293.2
   * - xbuffer.xreference.xmnb
     - nfet_01v8
     - 9.59
     - 0.092
     - 580.8
     - 624.5
     - 528.4
     - 580.8
     - 624.5
     - 528.4
   * - xbuffer.xreference.xmnt
     - nfet_01v8
     - 37.56
     - 0.362
     - 280.5
     - 80.1
     - 480.5
     - 280.4
     - 80.0
     - 480.3
   * - xbuffer.xreference.xmnl
     - nfet_01v8
     - 48.96
     - 0.468
     - 978.5
     - 765.8
     - 1173.0
     - 978.2
     - 765.5
     - 1172.6
   * - xbuffer.xreference.xmn1
     - nfet_01v8
     - 18.87
     - 0.408
     - 683.1
     - 714.4
     - 691.7
     - 683.0
     - 714.3
     - 691.5
   * - xbuffer.xreference.xmn2
     - nfet_01v8
     - 18.69
     - 0.404
     - 737.3
     - 761.6
     - 750.1
     - 730.1
     - 755.5
     - 740.4
   * - xbuffer.xreference.xmp1
     - pfet_01v8_lvt
     - 18.87
     - 0.211
     - 451.0
     - 605.8
     - 279.8
     - 451.0
     - 605.7
     - 279.7
   * - xbuffer.xreference.xmp2
     - pfet_01v8_lvt
     - 18.69
     - 0.210
     - 397.0
     - 558.8
     - 221.6
     - 397.0
     - 558.8
     - 221.6
   * - xbuffer.xreference.xmpo
     - pfet_01v8_lvt
     - 49.30
     - 0.650
     - 530.6
     - 710.8
     - 386.9
     - 526.5
     - 707.8
     - 380.9
   * - xbuffer.xamplifier.xm1
     - nfet_01v8
     - 9.59
     - 0.122
     - 583.6
     - 626.0
     - 533.3
     - 583.6
     - 625.9
     - 533.2
   * - xbuffer.xamplifier.xm2
     - nfet_01v8
     - 119.60
     - 1.525
     - 258.8
     - 81.8
     - 428.2
     - 165.7
     - 7.2
     - 319.1
   * - xbuffer.xamplifier.xm3
     - nfet_01v8
     - 56.22
     - 0.977
     - 1018.3
     - 1198.3
     - 887.7
     - 1001.8
     - 1195.3
     - 313.3
   * - xbuffer.xamplifier.xm4
     - nfet_01v8
     - 63.38
     - 1.071
     - 983.3
     - 1168.6
     - 852.1
     - 983.0
     - 1168.3
     - 851.6
   * - xbuffer.xamplifier.xm5
     - pfet_01v8
     - 56.60
     - 0.640
     - 148.9
     - 118.8
     - 162.0
     - 146.3
     - 117.0
     - 157.2
   * - xbuffer.xamplifier.xm6
     - pfet_01v8
     - 56.95
     - 0.645
     - 180.0
     - 145.3
     - 193.6
     - 119.1
     - 95.5
     - 113.4
   * - xbuffer.xamplifier.xm24
     - pfet_01v8
     - 17.86
     - 0.212
     - 157.4
     - 120.0
     - 183.0
     - 155.1
     - 118.9
     - 178.0
   * - xbuffer.xamplifier.xm25
     - pfet_01v8
     - 17.97
     - 0.213
     - 188.5
     - 146.5
     - 214.7
     - 126.8
     - 100.8
     - 135.1
   * - xbuffer.xamplifier.xm7
     - pfet_01v8
     - 18.25
     - 0.229
     - 242.8
     - 295.3
     - 289.8
     - 242.7
     - 294.8
     - 140.4
   * - xbuffer.xamplifier.xm8
     - pfet_01v8
     - 11.54
     - 0.166
     - 668.2
     - 683.7
     - 623.7
     - 153.6
     - 231.1
     - 51.2
   * - xbuffer.xamplifier.xm9
     - nfet_01v8
     - 17.59
     - 0.231
     - 770.8
     - 752.0
     - 768.4
     - 249.6
     - 318.8
     - 174.8
   * - xbuffer.xamplifier.xm10
     - nfet_01v8
     - 17.57
     - 0.227
     - 339.9
     - 358.9
     - 427.0
     - 339.8
     - 358.4
     - 426.9
   * - xbuffer.xamplifier.xm11
     - nfet_01v8
     - 17.59
     - 0.222
     - 88.4
     - 78.2
     - 79.9
     - 84.1
     - 75.1
     - 71.9
   * - xbuffer.xamplifier.xm12
     - nfet_01v8
     - 17.57
     - 0.221
     - 85.1
     - 75.4
     - 77.3
     - 85.1
     - 75.4
     - 77.3
   * - xbuffer.xamplifier.xm13
     - nfet_01v8
     - 4.57
     - 0.058
     - 220.2
     - 153.6
     - 363.2
     - 219.7
     - 152.8
     - 356.1
   * - xbuffer.xamplifier.xm14
     - pfet_01v8
     - 4.57
     - 0.016
     - 963.0
     - 1025.0
     - 882.3
     - 962.8
     - 1024.8
     - 878.8
   * - xbuffer.xamplifier.xm15
     - nfet_01v8
     - 4.79
     - 0.061
     - 576.2
     - 454.4
     - 735.3
     - 576.1
     - 454.1
     - 734.8
   * - xbuffer.xamplifier.xm16
     - pfet_01v8
     - 4.79
     - 0.054
     - 936.1
     - 1015.3
     - 840.0
     - 936.1
     - 1015.2
     - 839.6
   * - xbuffer.xamplifier.xm17
     - pfet_01v8
     - 4.65
     - 0.052
     - 628.9
     - 581.5
     - 737.4
     - 628.6
     - 580.9
     - 735.5
   * - xbuffer.xamplifier.xm18
     - nfet_01v8
     - 4.65
     - 0.018
     - 637.6
     - 692.3
     - 564.0
     - 637.6
     - 692.1
     - 563.1
   * - xbuffer.xamplifier.xm19
     - nfet_01v8
     - 9.10
     - 0.116
     - 201.7
     - 146.7
     - 279.8
     - 200.8
     - 146.7
     - 276.7
   * - xbuffer.xamplifier.xm20
     - nfet_01v8_lvt
     - 4.40
     - 0.098
     - 320.7
     - 250.9
     - 416.6
     - 319.3
     - 250.6
     - 413.0
   * - xbuffer.xamplifier.xm21
     - nfet_01v8_lvt
     - 4.70
     - 0.104
     - 314.1
     - 264.9
     - 372.0
     - 313.5
     - 244.8
     - 357.3
   * - xbuffer.xamplifier.xm22
     - pfet_01v8
     - 4.40
     - 0.051
     - 934.1
     - 1016.1
     - 831.7
     - 934.0
     - 1012.7
     - 828.0
   * - xbuffer.xamplifier.xm23
     - pfet_01v8
     - 4.70
     - 0.053
     - 935.6
     - 1012.7
     - 843.3
     - 935.0
     - 1012.4
     - 842.1
