# Variables: data, output, heading
set terminal pngcairo size 640,400 font "sans,9"
set output output
set multiplot layout 2,1 title heading noenhanced
set xrange [0:*]
set grid
set key top left

set ylabel "V"
set format x ""
set tmargin 2
set bmargin 0.5
plot data using ($1*1e3):3 with lines lw 1.5 title "OUT", \
     data using ($1*1e3):($2/2) with lines dt 2 title "VDD/2", \
     data using ($1*1e3):4 with lines title "DONE"

set ylabel "code"
set xlabel "time (ms)"
set format x "%g"
set tmargin 0.5
set bmargin 3
set yrange [0:130]
set ytics 32
plot data using ($1*1e3):5 with steps lw 1.5 title "D[6:0]"
unset multiplot
