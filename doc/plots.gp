# ============================================================================
# plots.gp    Datasheet plots from one signoff run
# ============================================================================

if (!exists("run"))       run       = 'build/signoff/yamuna/spec'
if (!exists("noise_run")) noise_run = run
if (!exists("arrivals"))  arrivals  = 'build/plots/arrivals_tt.csv'

set datafile separator ','
set terminal pngcairo size 640,400 font ',10' noenhanced
set grid

# state colours, the same in every plot
array colour[8] = ['#1f77b4', '#ff7f0e', '#2ca02c', '#d62728', '#9467bd', '#8c564b', '#e377c2', '#17becf']
do for [s=1:8] { set linetype s lc rgb colour[s] lw 1.5 }
set key outside right
set xlabel 'Frequency (GHz)'

# ----------------------------------------------------------------------------
# Delay and transmission at tt and the worst corners
# ----------------------------------------------------------------------------

do for [corner in 'tt ss_hot ff_hot'] {
    data = sprintf('%s/sparam/%s/sparam.csv', run, corner)
    set xrange [16:28]

    set output sprintf('doc/plots/delay_%s.png', corner)
    set title sprintf('Group delay, %s, extracted core', corner)
    set ylabel 'Group delay of S21 (ps)'
    set autoscale y
    plot for [s=0:7] data using ($1==s ? $2 : NaN):4 with lines lt s+1 title sprintf('state %d', s)

    set output sprintf('doc/plots/s21_%s.png', corner)
    set title sprintf('Transmission, %s, extracted core', corner)
    set ylabel '|S21| (dB)'
    set yrange [-60:0]
    plot for [s=0:7] data using ($1==s ? $2 : NaN):3 with lines lt s+1 title sprintf('state %d', s), \
         data using (strcol(1) eq 'off' ? $2 : NaN):3 with lines dashtype 2 lc 'gray30' title 'all-off'
}

# ----------------------------------------------------------------------------
# Delay relative to state 0 at the worst corner
# ----------------------------------------------------------------------------

if (!exists("worst")) worst = 'ff_hot'
data = sprintf('%s/sparam/%s/sparam.csv', run, worst)
set xrange [16:28]
set autoscale y

# state 0's delay, keyed by the frequency in tenths of a GHz
array delay0[400]
key(f) = int(f * 10 + 0.5)
stats data using ((strcol(1) eq '0') ? (delay0[key($2)] = $4, 0) : 0) nooutput

set output sprintf('doc/plots/relative_%s.png', worst)
set title sprintf('Group delay relative to state 0, %s, extracted core', worst)
set ylabel 'Relative delay (ps)'
plot for [s=1:7] data using ($1==s ? $2 : NaN):($1==s ? $4 - delay0[key($2)] - 5 * s : NaN) with lines lt s+1 title sprintf('state %d, less %d ps', s, 5 * s)

# ----------------------------------------------------------------------------
# Match at tt
# ----------------------------------------------------------------------------

data = sprintf('%s/sparam/tt/sparam.csv', run)
set yrange [-40:0]

set output 'doc/plots/s11_tt.png'
set title 'Input match, tt, extracted core'
set ylabel '|S11| (dB)'
plot for [s=0:7] data using ($1==s ? $2 : NaN):5 with lines lt s+1 title sprintf('state %d', s), \
     data using (strcol(1) eq 'off' ? $2 : NaN):5 with lines dashtype 2 lc 'gray30' title 'all-off'

set output 'doc/plots/s22_tt.png'
set title 'Output match, tt, extracted core'
set ylabel '|S22| (dB)'
plot for [s=0:7] data using ($1==s ? $2 : NaN):6 with lines lt s+1 title sprintf('state %d', s), \
     data using (strcol(1) eq 'off' ? $2 : NaN):6 with lines dashtype 2 lc 'gray30' title 'all-off'

# ----------------------------------------------------------------------------
# Noise figure at tt
# ----------------------------------------------------------------------------

data = sprintf('%s/noise/tt/noise.csv', noise_run)
set output 'doc/plots/nf_tt.png'
set title 'Noise figure, tt, extracted core'
set ylabel 'NF (dB)'
set autoscale y
plot for [s=0:7] data using ($1==s ? $2 : NaN):3 with lines lt s+1 title sprintf('state %d', s)

# ----------------------------------------------------------------------------
# Burst arrivals at tt
# ----------------------------------------------------------------------------

set output 'doc/plots/arrivals_tt.png'
set title '22 GHz burst envelopes, tt, extracted core'
set xlabel 'Time from the source centroid (ps)'
set ylabel 'Envelope (mV)'
set autoscale x
set autoscale y
# tcl/tran_wave.tcl writes one column group a state: source, output and
# their envelopes. The open-circuit source is halved to the incident wave.
set datafile separator ','
set key autotitle columnhead
plot arrivals using 1:($4 / 2) with lines dashtype 2 lc 'gray30' title 'incident', \
     for [s=0:7] arrivals using 1:(column(5 + 4 * s)) with lines lt s+1 title sprintf('state %d', s)
