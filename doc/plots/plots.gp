# Main curves at tt
# gnuplot -e "sp='...'; startup='...'; nf='...'; transistors='...'; model='...'" doc/plots/plots.gp

set terminal pngcairo size 800,480 font ",10"
set grid
set key bottom right

# S-parameters, columns: f re im for S11, S21, S12, S22
set output "doc/plots/sparams_tt.png"
set title "S-parameters at tt, core extracted (sp bench, make datasheet-runs)"
set xlabel "Frequency (GHz)"
set ylabel "dB"
set xrange [0:10]
set yrange [-60:20]
db(re, im) = 10*log10(re**2 + im**2)
plot sp using ($1/1e9):(db($2,$3)) with lines lw 2 title "S11", \
     sp using ($1/1e9):(db($5,$6)) with lines lw 2 title "S21", \
     sp using ($1/1e9):(db($8,$9)) with lines lw 2 title "S12", \
     sp using ($1/1e9):(db($11,$12)) with lines lw 2 title "S22"

# noise figure, columns: f nf
set output "doc/plots/nf_tt.png"
set title "Noise figure at tt, core extracted (noise bench, make datasheet-runs)"
set xlabel "Frequency (GHz)"
set ylabel "NF (dB)"
set xrange [2.2:2.6]
set yrange [0:4]
set key top right
plot nf using ($1/1e9):2 with lines lw 2 title "NF, 290 K source"

# gain compression, columns: input dBm, gain dB
set output "doc/plots/compression_tt.png"
set title "Gain compression at 2.44 GHz at tt (model bench, make datasheet-runs)"
set xlabel "Available input power (dBm)"
set ylabel "Transducer gain (dB)"
set xrange [-40:0]
set yrange [*:*]
set key bottom left
plot transistors using 1:2 with linespoints lw 2 pt 7 title "transistors, core extracted", \
     model using 1:2 with lines lw 2 title "model"

# supply current, columns: t idd t en
set output "doc/plots/startup_tt.png"
set title "Supply current through power-up and re-enables at tt, core extracted (startup bench, make datasheet-runs)"
set xlabel "Time (us)"
set ylabel "Supply current (mA)"
set y2label "EN (V)"
set xrange [0:*]
set yrange [-0.5:*]
set y2range [-0.2:4]
set y2tics
set key top left
plot startup using ($1*1e6):($2*1e3) with lines lw 2 title "supply current", \
     startup using ($3*1e6):4 axes x1y2 with lines lw 1 title "EN"
