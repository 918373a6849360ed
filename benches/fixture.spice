* bench reference, a PMOS mirror on the bench's own supply
Vbench_supply bench_supply 0 {vdd}
Ibench_reference bench_gate 0 10u
Xbench_diode bench_gate bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xbench_mirror iref_source bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Viref iref_source iref 0

* detector behind the spark-protection resistor
Cdetector pad 0 10p
Rspark pad in 10

* test step through 50 ohm with 5 ns edges, falling for electron charge
Vtest test_source 0 pwl(0 1.2 {t_inject} 1.2 {t_inject + 5n} {1.2 - test_step}) ac 1
Rtest test_source test 50

* output loads
Cload_p outp 0 2p
Cload_n outn 0 2p
