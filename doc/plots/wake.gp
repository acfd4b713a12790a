set terminal pngcairo size 900,420 font "sans,9" noenhanced
set output "doc/wake.png"
envelope(corner) = sprintf("build/integration/curves/wake_%s.txt", corner)
load "build/integration/labels.gp"

set title "Wake from 300 us of power-down, 100 MHz tone at -40 dBm, high range, extracted layout, signoff sim wake at each corner" font "sans,10"
set xlabel "time after pd falls (us)"
set ylabel "output amplitude from its final value (dB)"
set xrange [0:3]
set yrange [-20:3]
set grid xtics ytics
set key bottom right

# the 1 dB band and the 2 us limit
set arrow from graph 0, first -1 to graph 1, first -1 nohead dt 3 lc rgb "#808080"
set arrow from graph 0, first 1 to graph 1, first 1 nohead dt 3 lc rgb "#808080"
set arrow from 2, graph 0 to 2, graph 1 nohead dt 2 lc rgb "#808080"

plot envelope("tt") using 1:2 with lines lw 2.5 lc rgb "#1f4e9a" title label_tt, \
     envelope("ss_hot") using 1:2 with lines lw 1.2 lc rgb "#c0392b" title label_ss_hot, \
     envelope("ss_cold") using 1:2 with lines lw 1.2 dt 2 lc rgb "#c0392b" title label_ss_cold, \
     envelope("ff_cold") using 1:2 with lines lw 1.2 dt 2 lc rgb "#8e44ad" title label_ff_cold, \
     envelope("ff_hot") using 1:2 with lines lw 1.2 lc rgb "#8e44ad" title label_ff_hot
