set terminal pngcairo size 800,480 font ",10"
set output output
set datafile separator ","
set xlabel "charge (percent of the range's full scale)"
set ylabel "deviation from the straight line (% of 1 V)"
set key top right
set grid
set xrange [0:105]
plot for [range in "120f 1p"] for [corner in "tt slow fast"] \
    data using ((strcol(1) eq range && strcol(2) eq corner) ? $3 / (range eq "120f" ? 1.2 : 10.0) : NaN):4 \
    with linespoints lw 2 title sprintf("%s, %s", range eq "120f" ? "120 fC" : "1 pC", corner)
