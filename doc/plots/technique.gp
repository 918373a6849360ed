set terminal pngcairo size 800,480 font ",10"
set output output
set xlabel "time after the test step (us)"
set ylabel "volts"
set key center right
set grid
set xrange [-0.2:3]
plot data using (($1 - 0.5e-6) * 1e6):4 skip 1 with lines lw 2 title "CSA output", \
     data using (($1 - 0.5e-6) * 1e6):5 skip 1 with lines lw 2 title "PZ output", \
     data using (($1 - 0.5e-6) * 1e6):2 skip 1 with lines lw 2 title "outp - outn"
