.subckt gistel inp inn outp outn vocm iref trim4 trim3 trim2 trim1 trim0 gain rst
+ cal_on plate_on plate_dir zero strobe decision vdd vss

* gain network, every capacitor one 7 um cap_mim_m3_1 unit of about 117 fF
* input capacitors, twenty units a side, top plates on the ota inputs
xcinp0 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp1 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp2 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp3 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp4 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp5 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp6 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp7 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp8 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp9 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp10 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp11 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp12 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp13 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp14 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp15 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp16 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp17 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp18 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinp19 xp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn0 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn1 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn2 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn3 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn4 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn5 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn6 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn7 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn8 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn9 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn10 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn11 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn12 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn13 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn14 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn15 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn16 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn17 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn18 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn19 xn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* feedback capacitors, two units a side, bottom plates on the outputs
xcfp0 xp outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfp1 xp platep sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn0 xn outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn1 xn platen sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* calibration units, one a side, bottom plates stepped by calstep during a search
xccalp xp calp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccaln xn caln sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* second units in for 20 dB, parked on vocm for 26 dB
xswp vdd vss platep outn vocm gain gain_switch
xswn vdd vss platen outp vocm gain gain_switch

* feedback resistors and reset
xrp outn xp rst vfeed vdd vss pseudores
xrn outp xn rst vfeed vdd vss pseudores
xfeed vdd vss vtail vfeed feedbias

* amplifier and its bias
xota vdd vss xp xn outp outn vcmfb vtail vcasn vcasp ota
xcmfb vdd vss outp outn vocm vtail vcmfb cmfb
xbias vdd vss im vocm vtail vcasn vcasp biasgen
xtrim vdd vss iref im trim4 trim3 trim2 trim1 trim0 trim_mirror

* trim search, idle and drawing no current while cal_on is low
xstep vdd vss cal_on plate_on plate_dir vocm calp caln vref calstep
xcmp vdd vss outp outn vtail vref cal_on zero strobe decision comparator

* estimated wire loads
* mim bottom plates on the driven nodes, 20 units at about 1.7 fF each
cwinp inp vss 35f
cwinn inn vss 35f
cwoutp outp vss 15f
cwoutn outn vss 15f
* ota inputs, routed between the capacitor array and the pair
cwxp xp vss 5f
cwxn xn vss 5f
* bias lines across the core
cwvcmfb vcmfb vss 10f
cwvtail vtail vss 10f
cwvfeed vfeed vss 10f
cwvcasn vcasn vss 10f
cwvcasp vcasp vss 10f
cwim im vss 20f
* calibration plates, ladder tap and the register's lines to the search leaves
cwcalp calp vss 5f
cwcaln caln vss 5f
cwvref vref vss 5f
cwcalon cal_on vss 5f
cwplateon plate_on vss 5f
cwplatedir plate_dir vss 5f
cwzero zero vss 5f
cwstrobe strobe vss 5f
cwdecision decision vss 5f

.ends gistel
