* gistel from power-up: supply ramp, power-on reset, then a 10 kHz tone
.include ../spice/gistel.spice
.include fixture.inc
.param code=12 ramp=20u release=40u tone=90u

* supply ramp with reset held as a power-on reset would
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+1n} 0)

* 20 mV differential tone, 0.2 V differential out
vsinp sinp 0 sin(0.9 10m 10k {tone})
vsinn sinn 0 sin(0.9 -10m 10k {tone})

.control
set num_threads=1
save outp outn inp inn xdut.xp xdut.xn
tran 200n 1.5m 0 200n

* start-up: both common modes within 50 mV of where they end
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(xdut.xp)+v(xdut.xn))/2
meas tran out_cm_end avg out_cm from=1.4m to=1.5m
meas tran in_cm_end avg in_cm from=1.4m to=1.5m
let drift = abs(out_cm - out_cm_end)
let drift_in = abs(in_cm - in_cm_end)
let worst = drift*(drift ge drift_in) + drift_in*(drift lt drift_in)
meas tran settled when worst=0.05 cross=last
let startup_us = settled*1e6
print startup_us

* gain over ten periods after start-up
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
meas tran out_rms rms vout from=0.5m to=1.5m
meas tran in_rms rms vin from=0.5m to=1.5m
let gain_db = 20*log10(out_rms/in_rms)
print gain_db
.endc
.end
