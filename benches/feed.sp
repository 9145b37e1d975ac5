* pseudo-resistor feed under its replica bias: feed resistance, gate drive and the drop onto quiet
.param level=0.97

vsupply vdd 0 {vdd}
vground vss 0 0
vreset rst 0 0
vout vout 0 {level}

* bias as in the amplifier: one tail unit, the replica loop, one pseudo-resistor with its input free
ibias vdd vtail 2.5u
xunit vtail vtail vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed vdd vss vtail vfeed feedbias
xdut vout vin rst vfeed vdd vss pseudores

* a copy of the feed pair on the block's own gate node, 10 mV across it
egate copy_gate 0 xdut.gate 0 1
vquiet copy_quiet 0 {level-0.01}
xa vout copy_gate copy_feed vout sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb copy_quiet copy_gate copy_feed copy_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
op
let r_feed_mohm = 0.01/abs(i(vquiet))/1e6
let feed_vsg = v(xdut.feed)-v(xdut.gate)
let gate_v = v(xdut.gate)
let quiet_drop_mv = (v(vout)-v(xdut.quiet))*1000
let input_drop_mv = (v(vout)-v(vin))*1000
print r_feed_mohm feed_vsg gate_v quiet_drop_mv input_drop_mv
.endc
.end
