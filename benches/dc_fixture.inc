* Macro in normal mode at code 16; trim pins from a logic driver, pad at 1.2 V.
* The deck supplies vdd (vsupply) and the output node (vout).
.include spice/indwidref_analog.spice

vlogic vccd 0 {vccd}

vcode4 code4 0 {vccd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vtest test 0 0
rcode4 code4 pin4 2k
rcode3 code3 pin3 2k
rcode2 code2 pin2 2k
rcode1 code1 pin1 2k
rcode0 code0 pin0 2k
rtest test pin_test 2k

xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test indwidref_analog

vpad pad 0 1.2

* The poly resistor's body equation admits false operating points thousands of volts away, so
* the core's nodes get a starting guess.
.nodeset v(xdut.pbias)=3.6 v(xdut.a)=1.9 v(xdut.b)=0.55
