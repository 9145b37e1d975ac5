* trim code as cmos levels, following the supply like a register output
etrim4 trim4 0 vdd 0 {b4}
etrim3 trim3 0 vdd 0 {b3}
etrim2 trim2 0 vdd 0 {b2}
etrim1 trim1 0 vdd 0 {b1}
etrim0 trim0 0 vdd 0 {b0}

* gain setting, 0 for 20 dB and 1 for 26 dB
.param gain=0
egain gain 0 vdd 0 {gain}
