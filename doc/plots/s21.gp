set terminal pngcairo size 720,450 font "sans,9" noenhanced
set output "doc/s21.png"
curves(corner, range, temp) = sprintf("build/datasheet/curves/%s_%s_%d_curves.txt", corner, range, temp)
load "build/datasheet/labels.gp"

set title "S21, extracted layout, signoff sim sp at tt, ss_hot and ff_cold, each with --at temp=-20,27,105"
set xlabel "frequency"
set ylabel "|S21| (dB)"
set logscale x
set xrange [0.999e7:1.001e10]
set yrange [-10:20]
set xtics ("10 MHz" 1e7, "100 MHz" 1e8, "1 GHz" 1e9, "10 GHz" 1e10)
set grid xtics ytics
set key bottom left

set label "high range" at 1.2e7, 19.2
set label "low range" at 1.2e7, 9.2

# tt at 27 C bold, ss and ff thin, dashed at -20 C
plot curves("tt", "high", 27) using 1:2 with lines lw 2.5 lc rgb "#1f4e9a" title label_tt.", 27 C", \
     curves("ss_hot", "high", -20) using 1:2 with lines lw 1.2 dt 2 lc rgb "#c0392b" title label_ss_hot.", -20 C", \
     curves("ss_hot", "high", 105) using 1:2 with lines lw 1.2 lc rgb "#c0392b" title label_ss_hot.", 105 C", \
     curves("ff_cold", "high", -20) using 1:2 with lines lw 1.2 dt 2 lc rgb "#8e44ad" title label_ff_cold.", -20 C", \
     curves("ff_cold", "high", 105) using 1:2 with lines lw 1.2 lc rgb "#8e44ad" title label_ff_cold.", 105 C", \
     curves("tt", "low", 27) using 1:2 with lines lw 2.5 lc rgb "#1f4e9a" notitle, \
     curves("ss_hot", "low", -20) using 1:2 with lines lw 1.2 dt 2 lc rgb "#c0392b" notitle, \
     curves("ss_hot", "low", 105) using 1:2 with lines lw 1.2 lc rgb "#c0392b" notitle, \
     curves("ff_cold", "low", -20) using 1:2 with lines lw 1.2 dt 2 lc rgb "#8e44ad" notitle, \
     curves("ff_cold", "low", 105) using 1:2 with lines lw 1.2 lc rgb "#8e44ad" notitle
