* serial write of the register word at 1 MHz from the reset state, and the gate-level register
* the including deck sets load, write, period, edge, gain and code, and amplifier.inc the code bits
vrstn rstn_drive 0 pwl(0 0 {load} 0 {load+edge} {vdd})

* register write at 1 MHz: six data edges, gain then the code msb first, then one edge with sle high
* Data and sle change a quarter period after each falling sclk edge. The kit's cell netlist has
* no junction areas, and in it data that changes with the falling edge runs through the flip-flop.
.param d0={write} d1={write+period} d2={write+2*period} d3={write+3*period} d4={write+4*period} d5={write+5*period}
.param d6={write+6*period} d7={write+7*period} half={period/2} quarter={period/4}
vsdi sdi_drive 0 pwl(0 0 {d0} 0 {d0+edge} {gain*vdd} {d1} {gain*vdd} {d1+edge} {b4*vdd} {d2} {b4*vdd} {d2+edge} {b3*vdd}
+ {d3} {b3*vdd} {d3+edge} {b2*vdd} {d4} {b2*vdd} {d4+edge} {b1*vdd} {d5} {b1*vdd} {d5+edge} {b0*vdd} {d6} {b0*vdd}
+ {d6+edge} 0)
vsle sle_drive 0 pwl(0 0 {d6} 0 {d6+edge} {vdd} {d7} {vdd} {d7+edge} 0)
vsclk sclk_drive 0 pwl(0 0
+ {d0+half} 0 {d0+half+edge} {vdd} {d1-quarter} {vdd} {d1-quarter+edge} 0
+ {d1+half} 0 {d1+half+edge} {vdd} {d2-quarter} {vdd} {d2-quarter+edge} 0
+ {d2+half} 0 {d2+half+edge} {vdd} {d3-quarter} {vdd} {d3-quarter+edge} 0
+ {d3+half} 0 {d3+half+edge} {vdd} {d4-quarter} {vdd} {d4-quarter+edge} 0
+ {d4+half} 0 {d4+half+edge} {vdd} {d5-quarter} {vdd} {d5-quarter+edge} 0
+ {d5+half} 0 {d5+half+edge} {vdd} {d6-quarter} {vdd} {d6-quarter+edge} 0
+ {d6+half} 0 {d6+half+edge} {vdd} {d7-quarter} {vdd} {d7-quarter+edge} 0)

* serial port through the driver's impedance
rsclk sclk_drive sclk 1k
rsdi sdi_drive sdi 1k
rsle sle_drive sle 1k
rrstn rstn_drive rst_n 1k

* The kit's flip-flops need a tight tolerance in a deck with the amplifier. At the default reltol a time
* step across a clock edge can carry a master latch past its trip point (fs and sf at -40 C), so a wrong
* word is held. gear at the default tolerance lost a different bit, so trapezoidal integration is kept.
.options reltol=1e-4

* search pins of the tester, the including deck drives cal_drive and cal_clk_drive
rcal cal_drive cal 1k
rcalclk cal_clk_drive cal_clk 1k

xreg sclk sdi sle rst_n cal cal_clk rst decision sdo gain trim4 trim3 trim2 trim1 trim0
+ cal_done cal_on plate_on plate_dir zero strobe vdd 0 trim_reg
