* gistel quiescent point, offset and supply current
.include ../spice/gistel.spice
.include fixture.inc
.param code=12

vsupply vdd 0 {vdd}
vsinp sinp 0 0.9
vsinn sinn 0 0.9
vrst rst 0 0

.control
set num_threads=1
save outp outn xdut.xp xdut.xn vsupply#branch

* nominal code, after the operating point
tran 100n 20u
let out_cm = (v(outp)+v(outn))/2
let out_diff = v(outp)-v(outn)
let in_cm = (v(xdut.xp)+v(xdut.xn))/2
meas tran vout_cm avg out_cm from=10u to=20u
meas tran vout_diff avg out_diff from=10u to=20u
meas tran vin_cm avg in_cm from=10u to=20u
let vocm_error_mv = abs(vout_cm - 1.0)*1000
let offset_mv = vout_diff*1000
let vicm_error_mv = abs(vin_cm - vout_cm)*1000
print vocm_error_mv offset_mv vicm_error_mv

* highest code, supply current without the reference
alterparam code=31
reset
tran 100n 20u
meas tran idd_avg avg i(vsupply) from=10u to=20u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
