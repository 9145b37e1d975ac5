* gistel headroom: least vds - vdsat of each stack's devices over a full-swing tone
* device parameters need 'signoff sim signoff/gistel.toml headroom --schematic'
.include ../spice/gistel.spice
.include fixture.inc
.param code=12

vsupply vdd 0 {vdd}
vsinp sinp 0 sin(0.9 20m 20k)
vsinn sinn 0 sin(0.9 -20m 20k)
vrst rst 0 0

.control
set num_threads=1
save @m.xdut.xota.xm1_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xm1_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xota.xm0_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xm0_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xota.xm5_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xm5_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xota.xm7_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xm7_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcmfb.xm5_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcmfb.xm5_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm6_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm6_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtrim.xmbf_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtrim.xmbf_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtrim.xmcf.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtrim.xmcf.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xrp.xmsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xrp.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
tran 100n 300u
let room_ota_input = abs(@m.xdut.xota.xm1_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xm1_0.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_ota_input_v min room_ota_input from=100u to=300u
let room_ota_tail = abs(@m.xdut.xota.xm0_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xm0_0.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_ota_tail_v min room_ota_tail from=100u to=300u
let room_ota_ncascode = abs(@m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_ota_ncascode_v min room_ota_ncascode from=100u to=300u
let room_ota_pcascode = abs(@m.xdut.xota.xm5_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm5_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_ota_pcascode_v min room_ota_pcascode from=100u to=300u
let room_ota_load = abs(@m.xdut.xota.xm7_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm7_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_ota_load_v min room_ota_load from=100u to=300u
let room_cmfb_pair = abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_cmfb_pair_v min room_cmfb_pair from=100u to=300u
let room_cmfb_tail = abs(@m.xdut.xcmfb.xm5_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm5_0.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_cmfb_tail_v min room_cmfb_tail from=100u to=300u
let room_bias_tail_copy = abs(@m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_bias_tail_copy_v min room_bias_tail_copy from=100u to=300u
let room_bias_casn_copy = abs(@m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_bias_casn_copy_v min room_bias_casn_copy from=100u to=300u
let room_bias_replica_tail = abs(@m.xdut.xbias.xm6_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm6_0.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_bias_replica_tail_v min room_bias_replica_tail from=100u to=300u
let room_bias_casp_sink = abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_bias_casp_sink_v min room_bias_casp_sink from=100u to=300u
let room_trim_unit = abs(@m.xdut.xtrim.xmbf_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtrim.xmbf_0.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_trim_unit_v min room_trim_unit from=100u to=300u
let room_trim_cascode = abs(@m.xdut.xtrim.xmcf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtrim.xmcf.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_trim_cascode_v min room_trim_cascode from=100u to=300u
let room_feed_sink = abs(@m.xdut.xrp.xmsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrp.xmsink.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_feed_sink_v min room_feed_sink from=100u to=300u
.endc
.end
