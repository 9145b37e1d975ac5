* gistel input common-mode step: both inputs move 100 mV together with rst low and the amplifier settled
.include ../spice/gistel.spice
.include fixture.inc
.param code=12 step=100m start=20u edge=1n

vsupply vdd 0 {vdd}
vrst rst 0 0
vsinp sinp 0 pwl(0 0.9 {start} 0.9 {start+edge} {0.9+step})
vsinn sinn 0 pwl(0 0.9 {start} 0.9 {start+edge} {0.9+step})

.control
set num_threads=1
save outp outn xdut.xp xdut.xn
tran 100n 2.05m 0 1u

* ota input common mode against the output's, before the step and 0.1, 1 and 2 ms after it
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(xdut.xp)+v(xdut.xn))/2
let offset_mv = (in_cm - out_cm)*1000
meas tran cm_offset_before_mv find offset_mv at=19u
meas tran cm_offset_100us_mv find offset_mv at=120u
meas tran cm_offset_1ms_mv find offset_mv at=1.02m
meas tran cm_offset_2ms_mv find offset_mv at=2.02m
meas tran out_cm_2ms find out_cm at=2.02m
.endc
.end
