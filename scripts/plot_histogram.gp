# Variables: data, output, heading, width
set terminal pngcairo size 640,400 font "sans,9"
set output output
set title heading noenhanced
set xlabel "residual input offset (mV)"
set ylabel "draws"
set style fill solid 0.6
set boxwidth width
set grid y
set xrange [*<-0.9:0.9<*]
set yrange [0:*]
set arrow from -0.75, graph 0 to -0.75, graph 1 nohead dt 2
set arrow from 0.75, graph 0 to 0.75, graph 1 nohead dt 2
plot data using 1:2 with boxes notitle
