pseudores quiet node under a full-swing output tone, input held

vsupply vdd 0 {vdd}
vground vss 0 0
vreset rst 0 0
vin vin 0 1.0
vout vout 0 dc 1.0 sin(1.0 0.2 20k)

* one tail bias unit at the nominal current, into the replica loop that biases the followers
ibias vdd vtail 2.5u
xunit vtail vtail vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed vdd vss vtail vfeed feedbias

xdut vout vin rst vfeed vdd vss pseudores

* the inner nodes start at the dc level, so that the operating point does not land on a wrong root
.ic v(xdut.quiet)=1 v(xdut.feed)=1 v(xdut.mid1)=1 v(xdut.link)=1 v(xdut.mid2)=1

.control
set num_threads=1
tran 100n 12m 0 250n
meas tran early avg v(xdut.quiet) from=5.95m to=6m
meas tran late avg v(xdut.quiet) from=11.95m to=12m
let quiet_move_mv = (late - 1.0)*1000
let quiet_shift_mv = abs(quiet_move_mv)
let quiet_drift_mv = (late - early)*1000
print quiet_move_mv quiet_shift_mv quiet_drift_mv
.endc
.end
