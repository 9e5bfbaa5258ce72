# ============================================================================
# plots.gp    Datasheet plots from the typical S-parameter run
# ============================================================================

# Reads the table that tcl/sparam_post.tcl writes for the run
# `make sparam` (schematic, tt) and writes the PNG files in doc/plots/.

data = 'build/signoff/yamuna.sim.sparam/spec/sparam/tt/sparam.csv'
set datafile separator ','
set terminal pngcairo size 640,400 font ',10'
set grid
set key outside right
set xrange [16:28]
set xlabel 'Frequency (GHz)'

# group delay
set output 'doc/plots/delay.png'
set ylabel 'Group delay of S21 (ps)'
plot for [s=0:7] data using ($1==s ? $2 : NaN):4 with lines title sprintf('state %d', s)

# transmission
set output 'doc/plots/s21.png'
set ylabel '|S21| (dB)'
set yrange [-60:0]
plot for [s=0:7] data using ($1==s ? $2 : NaN):3 with lines title sprintf('state %d', s), \
     data using (strcol(1) eq 'off' ? $2 : NaN):3 with lines dashtype 2 title 'all-off'
