set terminal pngcairo size 800,480 font ",10"
set output output
set datafile separator ","
set xlabel "detector capacitance (pF)"
set ylabel "ENC (e- rms)"
set key top left
set grid
set xrange [0:30]
set yrange [0:*]
plot data using 1:2 skip 2 with linespoints lw 2 title "model at tt (make sweep)"
