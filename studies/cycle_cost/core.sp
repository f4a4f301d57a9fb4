* the drawn core xo_core in the 39.25 MHz crystal's Pierce loop, for the cost of one oscillation cycle

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
NETLISTS

.param vdd=3.3 imotion=1.2m

vdd vdd 0 {vdd}
vss vss 0 0
xcore vdd vss out drive pbias xo_core

* PBIAS from a diode of the source's own size at the design current, as in the core's margin bench
vref vref 0 {vdd}
xref pbias pbias vref vref sg13_hv_pmos w=320u l=4u ng=16 m=1
iref pbias 0 dc 32.73u

* crystal and board
rm out motion1 40
lm motion1 motion2 4.112291m
cm motion2 drive 4f
c0 out drive 1.5p
c1 out 0 12p
c2 drive 0 15p

* The operating point loads imotion into Lm, which this source shorts at DC.
* The source then steps to zero, so the arm starts at its current peak with Cm empty.
ikick motion1 motion2 pwl(0 {imotion} 10p 0)

.control
set noaskquit
let period = 1/39.25e6
let warmup = 100
let cycles = 1000
let steps = 40
let step = period/steps
let short_stop = warmup*period
let long_stop = (warmup + cycles)*period
let short_from = short_stop - 10*period
let long_from = long_stop - 10*period
echo "cycles = $&cycles"
echo "steps_per_period = $&steps"

* vectors live in the plot of their analysis, so the times go to variables
set step = $&step
set short_stop = $&short_stop
set long_stop = $&long_stop
set short_from = $&short_from
set long_from = $&long_from
save out drive

* rusage reports elapsed time in this ngspice build, so CPU time is read from the kernel instead.
* NGSPICE_PID is exported by the runner, which starts ngspice under that pid.

* short record of operating point and warm-up
shell cat /proc/$NGSPICE_PID/stat
tran $step $short_stop 0 $step
shell cat /proc/$NGSPICE_PID/stat
rusage traniter tranpoints
meas tran out_high max v(out) from=$short_from to=$short_stop
meas tran out_low min v(out) from=$short_from to=$short_stop
let swing = out_high - out_low
echo "out_pp_warmup = $&swing"

* long record of the same and the measured cycles, on a reloaded circuit
reset
shell cat /proc/$NGSPICE_PID/stat
tran $step $long_stop 0 $step
shell cat /proc/$NGSPICE_PID/stat
rusage traniter tranpoints
meas tran out_high max v(out) from=$long_from to=$long_stop
meas tran out_low min v(out) from=$long_from to=$long_stop
let swing = out_high - out_low
echo "out_pp_end = $&swing"
.endc

.end
