# Variables: closed, loop, output, heading
set terminal pngcairo size 640,400 font "sans,9"
set output output
set title heading noenhanced
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "dB"
set y2label "phase of T (deg)"
set ytics nomirror
set y2range [-270:0]
set y2tics 45
set xrange [1:1e7]
set grid
set key bottom left
plot closed using 1:(20*log10($2)) with lines lw 1.5 title "closed-loop gain", \
     loop using 1:(20*log10($2)) with lines lw 1.5 title "loop gain |T|", \
     loop using 1:3 axes x1y2 with lines dt 2 title "phase of T"
