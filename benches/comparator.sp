* gistel comparator decision offset and idle current of the calibration path
.include ../spice/gistel.spice
.include amplifier.inc
.param code=12

.include code_bits.inc

* search clock period and the closed-loop gain from input to output
.param per={115n*(1+gain)}
.param closed={10*(1+gain)}
* the period as a node, for the control block
vperiod period 0 {per}

vsupply vdd 0 {vdd}
vrst rst 0 0

* one bit's history in periods as the search runs it after its first bit (trim_search: zero 10,
* then one period at mid, then -vs 8): -vs from 1, reversal at 5, strobe 6 to 8, zero 8 to 18,
* mid 18 to 19, -vs 19 to 27
* The plates return to mid at 27 instead of reversing, and the input ramp starts there. Strobes
* resume at 39, once the output has settled, and their 31 decisions run from -3 to +3 mV at the output.
vcalon cal_on_s 0 {vdd}
vplateon plate_on_s 0 pwl(0 0 {per} 0 {per+1n} {vdd} {8*per} {vdd} {8*per+1n} 0
+ {19*per} 0 {19*per+1n} {vdd} {27*per} {vdd} {27*per+1n} 0)
vplatedir plate_dir_s 0 pwl(0 0 {5*per} 0 {5*per+1n} {vdd} {19*per} {vdd} {19*per+1n} 0)
vzero zero_s 0 pwl(0 {vdd} {per} {vdd} {per+1n} 0 {8*per} 0 {8*per+1n} {vdd} {18*per} {vdd} {18*per+1n} 0)
vstrobe strobe_s 0 pwl(0 0 {6*per} 0 {6*per+1n} {vdd} {8*per} {vdd} {8*per+1n} 0
+ {39*per} 0 {39*per+1n} {vdd} {39.5*per} {vdd} {39.5*per+1n} 0 {40*per} 0) r={39*per}
rcalon cal_on_s cal_on 1k
rplateon plate_on_s plate_on 1k
rplatedir plate_dir_s plate_dir 1k
rzero zero_s zero 1k
rstrobe strobe_s strobe 1k
cdecision decision 0 2f

* differential input ramp from period 27, 0.2 mV a period at the output
.param step=0.2m
.param ramp_start={-(3m+12*step)/closed}
.param ramp_end={ramp_start+42.5*step/closed}
vsinp sinp 0 pwl(0 0.9 {27*per} 0.9 {27*per+1n} {0.9+ramp_start/2} {69.5*per} {0.9+ramp_end/2})
vsinn sinn 0 pwl(0 0.9 {27*per} 0.9 {27*per+1n} {0.9-ramp_start/2} {69.5*per} {0.9-ramp_end/2})

* idle copy on its own supply, search controls low, loaded like the instances in gistel
vidle vddidle 0 {vdd}
xidlestep vddidle 0 0 0 0 vocm idlecalp idlecaln idlevref calstep
xidlecmp vddidle 0 vocm vocm idlevtail idlevref 0 0 0 idledecision comparator
xidlecalp vocm idlecalp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xidlecaln vocm idlecaln sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cidledecision idledecision 0 2f
* tail bias line as the amplifier's, one diode unit at 2.5 uA
iidletail refsupply idlevtail 2.5u
xidletail idlevtail idlevtail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reltol below the default, because at 1e-3 the latch's answer to a few millivolts follows the time
* step and decisions near the threshold alternate
.option reltol=3e-4
.tran 5n {69.5*per}

.control
set num_threads=1
save vdd outp outn decision period xdut.calp xdut.xcmp.s2p xdut.xcmp.s2n xdut.xcmp.la xdut.xcmp.lb vidle#branch
run

let per = v(period)[0]
let half = v(vdd)[0]/2
let vd = v(outp)-v(outn)
let s2 = v(xdut.xcmp.s2p)-v(xdut.xcmp.s2n)
let latch_in = v(xdut.xcmp.la)-v(xdut.xcmp.lb)

* plate time constant, 10 to 90 % of calp at the reversal
let t_before = 5*per
let t_settled = 6*per
meas tran plate_from find v(xdut.calp) at=$&t_before
meas tran plate_to find v(xdut.calp) at=$&t_settled
let level_10 = plate_from+0.1*(plate_to-plate_from)
let level_90 = plate_from+0.9*(plate_to-plate_from)
meas tran plate_10 when v(xdut.calp)=$&level_10 rise=1 td=$&t_before
meas tran plate_90 when v(xdut.calp)=$&level_90 rise=1 td=$&t_before
let plate_tau_ns = (plate_90-plate_10)/ln(9)*1e9
let plate_step_mv = (plate_to-plate_from)*1000
print plate_tau_ns plate_step_mv

* preamp delay, zero crossing of its second stage after that of the output at the reversal
meas tran cross_out when vd=0 rise=1 td=$&t_before
meas tran cross_preamp when s2=0 rise=1 td=$&t_before
let preamp_delay_ns = (cross_preamp-cross_out)*1e9
print preamp_delay_ns

* idle copy, after the operating point has been checked by the first periods
let t_idle = 10*per
let t_idle_end = 18*per
meas tran idle_a avg i(vidle) from=$&t_idle to=$&t_idle_end
let idle_na = -idle_a*1e9
print idle_na

* decisions of the ramp, read late in each strobe as the search's flop would read them
* The first time point after each read time is taken by counting, because meas prints every value.
let t_zero_end = 18*per+0.5e-9
meas tran vd_zero find vd at=$&t_zero_end
let strobes = 31
let decided = vector(strobes)
let points = length(time)
let index = 0
while index < strobes
  let t_read = (39.45+index)*per
  let point = floor(points-mean(time ge t_read)*points+0.5)
  let decided[index] = v(decision)[point]
  let index = index+1
end

* first 1, and how many strobes after it read 0 again
let flip_index = -1
let returns = 0
let index = 0
while index < strobes
  if decided[index] > half
    if flip_index < 0
      let flip_index = index
    end
  else
    if flip_index >= 0
      let returns = returns+1
    end
  end
  let index = index+1
end

if decided[0] > half
  echo "error: decision reads 1 at the first strobe of the ramp, offset below its start"
else
  if flip_index < 0
    echo "error: no flip before the end of the ramp"
  else
    let t_strobe = (39+flip_index)*per
    meas tran vd_flip find vd at=$&t_strobe
    let offset_mv = (vd_flip-vd_zero)*1000
    print offset_mv returns

    * preamp gain over 10 periods of the ramp next to the flip
    let t_a = t_strobe-1e-9
    let t_b = t_strobe-10*per-1e-9
    if flip_index < 10
      let t_b = t_strobe+10*per-1e-9
    end
    meas tran vd_a find vd at=$&t_a
    meas tran vd_b find vd at=$&t_b
    meas tran s2_a find s2 at=$&t_a
    meas tran s2_b find s2 at=$&t_b
    meas tran latch_a find latch_in at=$&t_a
    meas tran latch_b find latch_in at=$&t_b
    let preamp_gain = (s2_a-s2_b)/(vd_a-vd_b)
    let latch_gain = (latch_a-latch_b)/(vd_a-vd_b)
    print preamp_gain latch_gain

    * kickback of the flipping strobe on each output
    let t_kick = t_strobe+30e-9
    meas tran outp_max max v(outp) from=$&t_a to=$&t_kick
    meas tran outp_min min v(outp) from=$&t_a to=$&t_kick
    meas tran outn_max max v(outn) from=$&t_a to=$&t_kick
    meas tran outn_min min v(outn) from=$&t_a to=$&t_kick
    let kick_p = outp_max-outp_min
    let kick_n = outn_max-outn_min
    let kick_mv = 1000*kick_p
    if kick_n > kick_p
      let kick_mv = 1000*kick_n
    end
    print kick_mv
  end
end
.endc
.end
