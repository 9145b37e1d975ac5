.subckt gistel inp inn outp outn vocm iref trim4 trim3 trim2 trim1 trim0 gain rst vdd vss

* input capacitors, ten 200 fF units a side, top plates on the ota inputs
xcinp0 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp1 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp2 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp3 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp4 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp5 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp6 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp7 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp8 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp9 xp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn0 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn1 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn2 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn3 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn4 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn5 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn6 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn7 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn8 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn9 xn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feedback capacitors, two half units a side, bottom plates on the outputs
* 7 um squares: in the kit's model the pair is within 0.02 % of one 10 um unit, area and perimeter terms taken together
xcfp0 xp outn sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
xcfp1 xp platep sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
xcfn0 xn outp sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
xcfn1 xn platen sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00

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

* estimated wire loads
* mim bottom plates, 10 units at about 3 fF each, on the driven nodes
cwinp inp vss 30f
cwinn inn vss 30f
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

.ends gistel
