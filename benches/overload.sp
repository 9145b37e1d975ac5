* gistel after an input overload: both inputs pulled toward ground, then a reset pulse
.include ../spice/gistel.spice
.include fixture.inc
.param code=12 overload=20u pulse=100u width=10u edge=1n

vsupply vdd 0 {vdd}
vrst rst 0 pwl(0 0 {pulse} 0 {pulse+edge} {vdd} {pulse+width} {vdd} {pulse+width+edge} 0)

* both inputs fall, one by more, and stay there
vsinp sinp 0 pwl(0 0.9 {overload} 0.9 {overload+edge} 0.2)
vsinn sinn 0 pwl(0 0.9 {overload} 0.9 {overload+edge} 0)

.control
set num_threads=1
save outp outn xdut.xp xdut.xn rst
tran 50n 400u 0 50n

* overloaded: outputs pinned before the pulse
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(xdut.xp)+v(xdut.xn))/2
let vd = v(outp)-v(outn)
meas tran overload_out_cm find out_cm at=90u
meas tran overload_in_cm find in_cm at=90u
meas tran overload_vd find vd at=90u

* recovery from the start of the pulse: common modes and differential output within 50 mV of where they end
meas tran out_cm_end avg out_cm from=350u to=400u
meas tran in_cm_end avg in_cm from=350u to=400u
meas tran vd_end avg vd from=350u to=400u
let error_out = abs(out_cm - out_cm_end)
let error_in = abs(in_cm - in_cm_end)
let error_vd = abs(vd - vd_end)
let worst = error_out*(error_out ge error_in) + error_in*(error_out lt error_in)
let worst = worst*(worst ge error_vd) + error_vd*(worst lt error_vd)
meas tran pulse_start when v(rst)=0.9 rise=1
meas tran settled when worst=0.05 cross=last
let recovery_us = (settled - pulse_start)*1e6
print recovery_us
.endc
.end
