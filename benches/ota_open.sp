* ota open-loop differential gain with its own bias, at rest and at full swing
.param swing=0

.include core_fixture.inc

* differential drive through capacitors that are shorts at 1 Hz
cinp vip sigp 1
cinn vin sign 1
vsigp sigp 0 0 ac 0.5
vsign sign 0 0 ac 0.5 180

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
