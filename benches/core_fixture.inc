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

* ideal common-mode servo on the load gates, in place of the cmfb
bservo vcmfb 0 v = 0.9 + 20*((v(voutp)+v(voutn))/2 - v(vocm))
