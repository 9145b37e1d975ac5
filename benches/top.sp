* gistel from power-up: supply ramp, power-on reset, a write of the trim register, then a 10 kHz tone
.include ../spice/gistel.spice
.include ../build/logic/trim_reg.spice
.include amplifier.inc
.param code=19 gain=0 ramp=20u release=40u tone=90u
.param load=25u write=26u period=1u edge=1n

* supply ramp with both resets held as a power-on reset would, the register's in serial_write.inc
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
.include serial_write.inc

* no search in this bench
vcal cal_drive 0 0
vcalclk cal_clk_drive 0 0

* code 19 differs from the reset code 12 in every bit, so a dead serial port shows in code_error
* the word as a node, for the check of what the register holds
vcode code_written 0 {32*gain+code}

* 20 mV differential tone, 0.2 V differential out
vsinp sinp 0 sin(0.9 10m 10k {tone})
vsinn sinn 0 sin(0.9 -10m 10k {tone})

.control
set num_threads=1
save outp outn inp inn xdut.xp xdut.xn vdd gain trim4 trim3 trim2 trim1 trim0 code_written
* Every time point evaluates the gate-level register, so the step limit is 1 us, 100 points a period
* of the tone. At tt a 200 ns limit gave the same gain within 0.001 dB and start-up within 0.01 us
* for 2.3 times the CPU.
tran 200n 1.5m 0 1u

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

* word held by the register at the end
let bits = (v(gain) gt v(vdd)/2)*32 + (v(trim4) gt v(vdd)/2)*16 + (v(trim3) gt v(vdd)/2)*8 + (v(trim2) gt v(vdd)/2)*4 + (v(trim1) gt v(vdd)/2)*2 + (v(trim0) gt v(vdd)/2)
meas tran code_held find bits at=1.5m
meas tran code_set find v(code_written) at=1.5m
let code_error = abs(code_held - code_set)
print code_held
print code_error
.endc
.end
