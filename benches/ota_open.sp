* ota open-loop differential gain with its own bias, at rest and at full swing
.param swing=0

xbias vdd 0 im vocm vtail vcasn vcasp biasgen
xota vdd 0 vip vin voutp voutn vcmfb vtail vcasn vcasp ota

vsupply vdd 0 {vdd}
vvocm vocm 0 1.0
iim im 0 10u
cloadp voutp 0 1p
cloadn voutn 0 1p

* unity feedback at dc only, so the inputs sit at the output common mode
* the series sources set the differential output for the swing points
lfbp voutn fbp 1e12
vswp fbp vip {swing/2}
lfbn voutp fbn 1e12
vswn fbn vin {-swing/2}
cinp vip sigp 1
cinn vin sign 1
vsigp sigp 0 0 ac 0.5
vsign sign 0 0 ac 0.5 180

* ideal common-mode servo on the load gates, in place of the cmfb
bservo vcmfb 0 v = 0.9 + 20*((v(voutp)+v(voutn))/2 - v(vocm))

.control
set num_threads=1
save voutp voutn vip vin

* ngspice vectors stay in the plot that made them, so the gains are carried in variables
set worst = 1000
foreach point 0 -0.4 0.4
  alterparam swing = $point
  reset
  op
  let out_diff = v(voutp) - v(voutn)
  echo "output $&out_diff V"
  ac lin 1 1 1
  let gain = db(abs((v(voutp)-v(voutn))/(v(vip)-v(vin))))
  echo "gain $&gain dB"
  if $point = 0
    set rest = "$&gain"
  else
    if gain < $worst
      set worst = "$&gain"
    end
  end
end
let gain_db = $rest
print gain_db
let gain_swing_db = $worst
print gain_swing_db
.endc
.end
