xdut inp inn outp outn vocm iref trim4 trim3 trim2 trim1 trim0 gain rst
+ cal_on plate_on plate_dir zero strobe decision vdd 0 gistel

* source impedance and load
rsinp sinp inp 1k
rsinn sinn inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

* references, iref from its own supply so that i(vsupply) is the amplifier's own
vvocm vocm 0 1.0
vrefsupply refsupply 0 {vdd}
iiref refsupply iref 10u

* code bits
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
