* gistel distortion of a 20 kHz tone at 0.8 Vpp differential output
.include fixture.inc
.param code=12
.options reltol=1e-5

vsupply vdd 0 {vdd}
vsinp sinp 0 sin(0.9 20m 20k)
vsinn sinn 0 sin(0.9 -20m 20k)
vrst rst 0 0

.control
set num_threads=1
save outp outn
tran 20n 600u 0 20n
let vout = v(outp)-v(outn)
meas tran swing_vpp pp vout from=200u to=600u
print swing_vpp
linearize vout
wrdata thd_wave.txt vout
.endc
.end
