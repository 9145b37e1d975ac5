* gistel through a change of the gain setting: a write of the gain bit at rest, then a reset pulse
.include ../spice/gistel.spice
.include ../build/logic/trim_reg.spice
.include amplifier.inc
.param code=12 gain=1 ramp=20u release=40u load=25u write=100u period=1u edge=1n width=10u

* power-up as in the top bench, so every flip-flop starts from a ramp and not from an operating point
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* register write from the reset word (gain 0, code 12), after start-up
.include serial_write.inc

* no search in this bench
vcal cal_drive 0 0
vcalclk cal_clk_drive 0 0
.param pulse={write+8*period}

* the documented procedure: a 10 us rst pulse one period after the load edge
vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0 {pulse} 0 {pulse+edge} {vdd} {pulse+width} {vdd}
+ {pulse+width+edge} 0)

* the bit written, for the check that it landed
vexpect gain_written 0 {gain}

* inputs at rest
vsinp sinp 0 0.9
vsinn sinn 0 0.9

.control
set num_threads=1
save outp outn xdut.xp xdut.xn v(gain) v(gain_written) vdd sclk
* the gate-level register makes each time point costly, and 200 ns still resolves the 10 us rst pulse
tran 50n 500u 0 200n

* from the load edge that changes gain until common modes and differential output stay within 50 mV
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(xdut.xp)+v(xdut.xn))/2
let vd = v(outp)-v(outn)
meas tran out_cm_end avg out_cm from=450u to=500u
meas tran in_cm_end avg in_cm from=450u to=500u
meas tran vd_end avg vd from=450u to=500u
meas tran change_edge when v(sclk)=0.8 rise=7
let error_out = abs(out_cm - out_cm_end)
let error_in = abs(in_cm - in_cm_end)
let error_vd = abs(vd - vd_end)
let worst = error_out*(error_out ge error_in) + error_in*(error_out lt error_in)
let worst = worst*(worst ge error_vd) + error_vd*(worst lt error_vd)
meas tran disturbance max worst from=106u to=500u
let disturbance_mv = disturbance*1000
print disturbance_mv
* counted from the edge even when nothing moves past 50 mV
let worst = worst + (time le change_edge)
meas tran gain_set find v(gain) at=490u
meas tran gain_expected find v(gain_written) at=490u
meas tran supply find v(vdd) at=490u
meas tran settled when worst=0.05 cross=last

* a bit that did not land counts as a change that never settles
let missed = abs((gain_set gt supply/2) - gain_expected)
let change_us = (settled - change_edge)*1e6 + 1e6*missed
print gain_set
print missed
print change_us
.endc
.end
