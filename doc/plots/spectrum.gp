set terminal pngcairo size 800,480 font ",10"
set output output
set xlabel "frequency (Hz)"
set ylabel "differential output noise (nV/sqrt(Hz))"
set logscale x
set logscale y
set format x "10^{%L}"
set key top right
set grid
plot for [corner in "tt slow fast"] \
    sprintf("%s/spec/noise/%s/spectrum.txt", folder, corner) using 1:($2 * 1e9) skip 1 with lines lw 2 title corner
