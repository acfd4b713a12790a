set terminal pngcairo size 900,420 font "sans,9" noenhanced
set output "doc/rejection.png"
sample(n) = sprintf("build/integration/curves/rejection_%d.txt", n)

set multiplot layout 1,2 title "Rejection over 16 mismatch samples, high range, tt, 1.8 V, 27 C, extracted layout, signoff sim rejection --samples 16" font "sans,10"
set xlabel "frequency"
set logscale x
set xrange [1e7:2e9]
set xtics ("10 MHz" 1e7, "100 MHz" 1e8, "1 GHz" 1e9)
set grid xtics ytics
unset key

# columns: frequency, PSRR, CMRR, supply gain, common-mode gain
set title "supply"
set ylabel "PSRR (dB)"
set yrange [0:100]
plot for [n=1:16] sample(n) using 1:2 with lines lw 1 lc rgb "#1f4e9a"

set title "common-mode emf"
set ylabel "CMRR (dB)"
plot for [n=1:16] sample(n) using 1:3 with lines lw 1 lc rgb "#c0392b"

unset multiplot
