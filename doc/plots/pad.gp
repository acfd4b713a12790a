set terminal pngcairo size 900,420 font "sans,9" noenhanced
set output "doc/pad.png"
pad(corner, range) = sprintf("build/integration/curves/pad_%s.%s.txt", corner, range)

set multiplot layout 1,2 title "Input pad capacitance on each input pin, extracted layout, signoff sim sp at tt and ss_hot with --at input_pad" font "sans,10"
set xlabel "pad capacitance on each input (fF)"
set xrange [0:500]
set grid xtics ytics
set key bottom left

# the limits, S11 -10 dB, bandwidth 1.2 GHz high and 1.8 GHz low
set title "input match"
set ylabel "S11 max (dB)"
set yrange [-30:0]
set arrow 1 from graph 0, first -10 to graph 1, first -10 nohead dt 3 lc rgb "#808080"
plot pad("tt", "high") using 1:2 with linespoints lw 2.5 pt 7 lc rgb "#1f4e9a" title "tt, high range", \
     pad("tt", "low") using 1:2 with linespoints lw 2.5 pt 7 dt 2 lc rgb "#1f4e9a" title "tt, low range", \
     pad("ss_hot", "high") using 1:2 with linespoints lw 1.2 pt 7 lc rgb "#c0392b" title "ss_hot, high range", \
     pad("ss_hot", "low") using 1:2 with linespoints lw 1.2 pt 7 dt 2 lc rgb "#c0392b" title "ss_hot, low range"

set title "bandwidth"
set ylabel "-3 dB bandwidth (GHz)"
set yrange [0:5]
unset arrow 1
set arrow 2 from graph 0, first 1.2 to graph 1, first 1.2 nohead dt 3 lc rgb "#808080"
set arrow 3 from graph 0, first 1.8 to graph 1, first 1.8 nohead dt 3 lc rgb "#808080"
unset key
plot pad("tt", "high") using 1:3 with linespoints lw 2.5 pt 7 lc rgb "#1f4e9a", \
     pad("tt", "low") using 1:3 with linespoints lw 2.5 pt 7 dt 2 lc rgb "#1f4e9a", \
     pad("ss_hot", "high") using 1:3 with linespoints lw 1.2 pt 7 lc rgb "#c0392b", \
     pad("ss_hot", "low") using 1:3 with linespoints lw 1.2 pt 7 dt 2 lc rgb "#c0392b"

unset multiplot
