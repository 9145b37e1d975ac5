* gistel midband gain and bandwidth at the nominal code
.include ../spice/gistel.spice
.include fixture.inc
.param code=12

vsupply vdd 0 {vdd}
vsinp sinp 0 0.9 ac 0.5
vsinn sinn 0 0.9 ac 0.5 180
vrst rst 0 0

.control
set num_threads=1
save outp outn
op
ac dec 20 10 100meg
let vd = v(outp)-v(outn)
meas ac gain_db find vdb(vd) at=10k
let edge = gain_db - 3
meas ac f3db_hz when vdb(vd)=edge fall=last
let bw_mhz = f3db_hz/1e6
print bw_mhz
.endc
.end
