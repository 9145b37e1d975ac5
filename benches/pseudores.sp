pseudores resistance, feed resistance and dc error of the input node

vsupply vdd 0 {vdd}
vground vss 0 0
vreset rst 0 0
vout vout 0 1.0

* one tail bias unit at the nominal current, into the replica loop that biases the followers
ibias vdd vtail 2.5u
xunit vtail vtail vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed vdd vss vtail vfeed feedbias

* input node left to the block, as in the amplifier
xdut vout vin rst vfeed vdd vss pseudores

* input node forced for the resistance
vforce vforced 0 1.0
xforced vout vforced rst vfeed vdd vss pseudores

.control
set num_threads=1
dc vout 0.99 1.01 0.01
let iforced = i(vforce)
let r_gohm = 0.02 / (iforced[2] - iforced[0]) / 1e9
* magnitude to the nearest microvolt, so a limit sees neither a sign nor a bare 1e-7
let dc_error_mv = floor(1e6 * abs(v(vin)[1] - v(vout)[1]) + 0.5) / 1000
echo "r_gohm = $&r_gohm"
echo "dc_error_mv = $&dc_error_mv"
.endc
.end
