* margins that the bias sets in the ota, from node voltages and bench-side replica devices
.param swing=0

.include core_fixture.inc

* replicas of the voutn half, each copying its device's four terminals
* so that the kit model gives the vdsat of the drawn device's bias
einput_d input_d 0 xota.xn 0 1
einput_s input_s 0 xota.tail 0 1
xinput input_d vip input_s 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9
etail_d tail_d 0 xota.tail 0 1
xtail tail_d vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
encas_d ncas_d 0 voutn 0 1
encas_s ncas_s 0 xota.xn 0 1
xncas ncas_d vcasn ncas_s 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9
epcas_d pcas_d 0 voutn 0 1
epcas_s pcas_s 0 xota.yn 0 1
xpcas pcas_d vcasp pcas_s vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=60 nf=4 ad=8.7 as=8.7 pd=62.9 ps=62.9
eload_d load_d 0 xota.yn 0 1
xload load_d vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9

.control
set num_threads=1
let worst = 10
foreach point -0.4 0 0.4
  alterparam swing = $point
  reset
  op
  let input = v(xota.xn) - v(xota.tail) - @m.xinput.msky130_fd_pr__nfet_01v8[vdsat]
  let tail = v(xota.tail) - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  let ncascode = v(voutn) - v(xota.xn) - @m.xncas.msky130_fd_pr__nfet_01v8[vdsat]
  let pcascode = v(xota.yn) - v(voutn) - abs(@m.xpcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let load = v(vdd) - v(xota.yn) - abs(@m.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let out_diff = v(voutp) - v(voutn)
  echo "output $&out_diff V, margins input $&input tail $&tail ncascode $&ncascode pcascode $&pcascode load $&load V"
  foreach margin input tail ncascode pcascode load
    if $margin < worst
      let worst = $margin
    end
  end
end
let margin_mv = worst*1000
print margin_mv
.endc
.end
