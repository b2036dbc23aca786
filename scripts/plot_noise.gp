# Variables: data, output, heading
set terminal pngcairo size 640,400 font "sans,9"
set output output
set title heading noenhanced
set logscale xy
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "nV/rtHz at the input"
set grid
set key top right
set xrange [1:2000]
plot data using 1:($2*1e9) with lines lw 1.5 title "input noise density"
