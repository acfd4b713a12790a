set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "doc/noise_figure.png"
noise(corner, range, temp) = sprintf("build/datasheet/curves/%s_%s_%d_nf.txt", corner, range, temp)
load "build/datasheet/labels.gp"

set title "Noise figure, high range, 290 K source, extracted layout,\nsignoff sim sp at tt, ss_hot and ff_cold, each with --at temp=-20,27,105"
set xlabel "frequency"
set ylabel "NF (dB)"
set logscale x
set xrange [0.999e8:1.001e9]
set yrange [0:8]
set xtics ("100 MHz" 1e8, "200 MHz" 2e8, "500 MHz" 5e8, "1 GHz" 1e9)
set grid xtics ytics
set key bottom right

# tt at 27 C bold, ss and ff thin, dashed at -20 C
plot noise("tt", "high", 27) using 1:2 with lines lw 2.5 lc rgb "#1f4e9a" title label_tt.", 27 C", \
     noise("ss_hot", "high", -20) using 1:2 with lines lw 1.2 dt 2 lc rgb "#c0392b" title label_ss_hot.", -20 C", \
     noise("ss_hot", "high", 105) using 1:2 with lines lw 1.2 lc rgb "#c0392b" title label_ss_hot.", 105 C", \
     noise("ff_cold", "high", -20) using 1:2 with lines lw 1.2 dt 2 lc rgb "#8e44ad" title label_ff_cold.", -20 C", \
     noise("ff_cold", "high", 105) using 1:2 with lines lw 1.2 lc rgb "#8e44ad" title label_ff_cold.", 105 C"
