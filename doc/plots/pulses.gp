set terminal pngcairo size 800,480 font ",10"
set output output
set xlabel "time after the test step (us)"
set ylabel "outp - outn above the baseline (V)"
set key top right
set grid
set xrange [-0.2:2]
# the baseline is the first sample, 0.5 us before the step
first(x) = (row == 0 ? base = x : 0, x - base)
plot for [bench in "pulse_120f pulse_1p"] for [corner in "tt slow fast"] \
    sprintf("%s/spec/%s/%s/pulse.txt", folder, bench, corner) using (($1 - 0.5e-6) * 1e6):(row = $0, first($2)) skip 1 with lines lw 2 \
    title sprintf("%s, %s", bench eq "pulse_120f" ? "120 fC" : "1 pC", corner)
