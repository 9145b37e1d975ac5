* gistel start-up from a slow supply ramp, input at rest
.include ../spice/gistel.spice
.include fixture.inc
.param code=12 ramp=500u release=520u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+1n} 0)
vsinp sinp 0 0.9
vsinn sinn 0 0.9

.control
set num_threads=1
save outp outn xdut.xp xdut.xn xdut.im xdut.xtrim.vcasm
tran 500n 1.2m 0 500n

let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(xdut.xp)+v(xdut.xn))/2
meas tran out_cm_end avg out_cm from=1.1m to=1.2m
meas tran in_cm_end avg in_cm from=1.1m to=1.2m
let drift = abs(out_cm - out_cm_end)
let drift_in = abs(in_cm - in_cm_end)
let worst = drift*(drift ge drift_in) + drift_in*(drift lt drift_in)
meas tran settled when worst=0.05 cross=last
let startup_us = settled*1e6
print startup_us
meas tran vcasm_end avg v(xdut.xtrim.vcasm) from=1.1m to=1.2m
.endc
.end
