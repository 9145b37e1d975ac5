* gistel through a change of the gain setting: a write of the gain bit at rest, then a reset pulse
.include ../spice/gistel.spice
.include ../build/logic/trim_reg.spice
.include amplifier.inc
.param code=12 gain=1 ramp=20u release=40u load=25u write=100u period=1u edge=1n width=10u

* power-up as in the top bench, so every flip-flop starts from a ramp and not from an operating point
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrstn rstn_drive 0 pwl(0 0 {load} 0 {load+edge} {vdd})

* register write at 1 MHz from the reset word (gain 0, code 12), timed as in the top bench, after start-up
.param d0={write} d1={write+period} d2={write+2*period} d3={write+3*period} d4={write+4*period} d5={write+5*period}
.param d6={write+6*period} d7={write+7*period} half={period/2} quarter={period/4}
.param pulse={d7+period}
vsdi sdi_drive 0 pwl(0 0 {d0} 0 {d0+edge} {gain*vdd} {d1} {gain*vdd} {d1+edge} {b4*vdd} {d2} {b4*vdd} {d2+edge} {b3*vdd}
+ {d3} {b3*vdd} {d3+edge} {b2*vdd} {d4} {b2*vdd} {d4+edge} {b1*vdd} {d5} {b1*vdd} {d5+edge} {b0*vdd} {d6} {b0*vdd}
+ {d6+edge} 0)
vsle sle_drive 0 pwl(0 0 {d6} 0 {d6+edge} {vdd} {d7} {vdd} {d7+edge} 0)
vsclk sclk_drive 0 pwl(0 0
+ {d0+half} 0 {d0+half+edge} {vdd} {d1-quarter} {vdd} {d1-quarter+edge} 0
+ {d1+half} 0 {d1+half+edge} {vdd} {d2-quarter} {vdd} {d2-quarter+edge} 0
+ {d2+half} 0 {d2+half+edge} {vdd} {d3-quarter} {vdd} {d3-quarter+edge} 0
+ {d3+half} 0 {d3+half+edge} {vdd} {d4-quarter} {vdd} {d4-quarter+edge} 0
+ {d4+half} 0 {d4+half+edge} {vdd} {d5-quarter} {vdd} {d5-quarter+edge} 0
+ {d5+half} 0 {d5+half+edge} {vdd} {d6-quarter} {vdd} {d6-quarter+edge} 0
+ {d6+half} 0 {d6+half+edge} {vdd} {d7-quarter} {vdd} {d7-quarter+edge} 0)
rsclk sclk_drive sclk 1k
rsdi sdi_drive sdi 1k
rsle sle_drive sle 1k
rrstn rstn_drive rst_n 1k
xreg sclk sdi sle rst_n sdo gain trim4 trim3 trim2 trim1 trim0 vdd 0 trim_reg

* the documented procedure: a 10 us rst pulse one period after the load edge
vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0 {pulse} 0 {pulse+edge} {vdd} {pulse+width} {vdd}
+ {pulse+width+edge} 0)

* inputs at rest
vsinp sinp 0 0.9
vsinn sinn 0 0.9

.control
set num_threads=1
save outp outn xdut.xp xdut.xn v(gain) sclk
tran 50n 500u 0 50n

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
meas tran settled when worst=0.05 cross=last
let change_us = (settled - change_edge)*1e6
print gain_set
print change_us
.endc
.end
