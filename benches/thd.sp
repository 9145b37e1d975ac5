* gistel distortion of a 20 kHz tone at 0.8 Vpp differential output
.include ../spice/gistel.spice
.include fixture.inc
.param code=12 amplitude=20m
.options reltol=1e-5

vsupply vdd 0 {vdd}
vsinp sinp 0 dc 0.9 ac 0.5 sin(0.9 {amplitude} 20k)
vsinn sinn 0 dc 0.9 ac 0.5 180 sin(0.9 {-amplitude} 20k)
vrst rst 0 0

.control
set num_threads=1
save outp outn vocm

* input scaled by the gain at 20 kHz, so the output is 0.8 Vpp wherever the gain lands
op
let rest = (v(outp)+v(outn))/2
set rest_cm = "$&rest"
ac lin 3 19k 21k
let vd = v(outp)-v(outn)
let gain = mag(vd)
meas ac gain_20k find gain at=20k
let drive = 0.2/gain_20k
alterparam amplitude = $&drive
reset

tran 20n 600u 0 20n
let vout = v(outp)-v(outn)
meas tran swing_vpp pp vout from=200u to=600u
print swing_vpp
* the cmfb pairs see 0.2 V at the peaks, so the output common mode under the tone is printed
let tone = (v(outp)+v(outn))/2
meas tran tone_cm avg tone from=200u to=600u
let cm_shift_mv = (tone_cm - $rest_cm)*1000
print cm_shift_mv
meas tran target avg v(vocm) from=200u to=600u
let cm_error_mv = (tone_cm - target)*1000
print cm_error_mv
linearize vout
wrdata thd_wave.txt vout
.endc
.end
