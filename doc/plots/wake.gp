set terminal pngcairo size 800,480 font ",10"
set output output
set xlabel "time after enable (us)"
set ylabel "outp - outn (V)"
set key top right
set grid
set xrange [0:5]
set yrange [-1:1]
data = sprintf("%s/spec/wake/tt/wake.txt", folder)
plot data using ($1 * 1e6):2 skip 1 with lines lw 2 title "waking channel, no pulse", \
     data using ($1 * 1e6):3 skip 1 with lines lw 2 title "awake reference", \
     for [trial = 1:5] data using ($1 * 1e6):(column(3 + trial)) skip 1 with lines lw 1 title sprintf("60 fC pulse, trial %d", trial)
