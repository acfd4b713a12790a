set terminal pngcairo size 900,420 font "sans,9" noenhanced
set output "doc/reflection.png"
curves(corner, range, temp) = sprintf("build/datasheet/curves/%s_%s_%d_curves.txt", corner, range, temp)
load "build/datasheet/labels.gp"

set multiplot layout 1,2 title "S11 and S22, high range, extracted layout, signoff sim sp at tt, ss_hot and ff_cold, each with --at temp=-20,27,105" font "sans,10"
set xlabel "frequency"
set ylabel "reflection (dB)"
set logscale x
set xrange [0.999e7:1.001e10]
set yrange [-40:0]
set xtics ("10 MHz" 1e7, "100 MHz" 1e8, "1 GHz" 1e9, "10 GHz" 1e10)
set grid xtics ytics
set key top left

# the specification's band ends at 1 GHz
set arrow from 1e9, graph 0 to 1e9, graph 1 nohead dt 3 lc rgb "#808080"

# tt at 27 C bold, ss and ff thin, dashed at -20 C
set title "S11"
plot curves("tt", "high", 27) using 1:4 with lines lw 2.5 lc rgb "#1f4e9a" title label_tt.", 27 C", \
     curves("ss_hot", "high", -20) using 1:4 with lines lw 1.2 dt 2 lc rgb "#c0392b" title label_ss_hot.", -20 C", \
     curves("ss_hot", "high", 105) using 1:4 with lines lw 1.2 lc rgb "#c0392b" title label_ss_hot.", 105 C", \
     curves("ff_cold", "high", -20) using 1:4 with lines lw 1.2 dt 2 lc rgb "#8e44ad" title label_ff_cold.", -20 C", \
     curves("ff_cold", "high", 105) using 1:4 with lines lw 1.2 lc rgb "#8e44ad" title label_ff_cold.", 105 C"

set title "S22"
unset key
plot curves("tt", "high", 27) using 1:5 with lines lw 2.5 lc rgb "#1f4e9a", \
     curves("ss_hot", "high", -20) using 1:5 with lines lw 1.2 dt 2 lc rgb "#c0392b", \
     curves("ss_hot", "high", 105) using 1:5 with lines lw 1.2 lc rgb "#c0392b", \
     curves("ff_cold", "high", -20) using 1:5 with lines lw 1.2 dt 2 lc rgb "#8e44ad", \
     curves("ff_cold", "high", 105) using 1:5 with lines lw 1.2 lc rgb "#8e44ad"

unset multiplot
