.include amplifier.inc
.include code_bits.inc

* search controls as the idle register drives them
vcalon cal_on 0 0
vplateon plate_on 0 0
vplatedir plate_dir 0 0
vzero zero 0 0
vstrobe strobe 0 0
