* gistel output noise over 1 kHz to 1 MHz, referred to the input by the midband gain
.include ../spice/gistel.spice
.include fixture.inc
.param code=12

vsupply vdd 0 {vdd}
vsinp sinp 0 0.9 ac 0.5
vsinn sinn 0 0.9 ac 0.5 180
vrst rst 0 0

.control
set num_threads=1
op
ac lin 3 9k 11k
let vd = v(outp)-v(outn)
meas ac midband find vm(vd) at=10k
set midband_gain = "$&midband"
noise v(outp,outn) vsinp dec 20 1k 1meg 1
setplot noise2
let vn_in_uvrms = onoise_total/$midband_gain*1e6
print vn_in_uvrms
.endc
.end
