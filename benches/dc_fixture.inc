* Macro in normal mode at code 16; trim pins from a logic driver, pad at 1.2 V.
* The deck supplies vdd (vsupply) and the output node (vout).
.include spice/indwidref_analog.spice

vlogic vccd 0 dc {vccd} pwl(0 0 10u {vccd})

vcode4 code4 0 {vccd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vtest test 0 0
venable enable 0 {vccd}
rcode4 code4 pin4 2k
rcode3 code3 pin3 2k
rcode2 code2 pin2 2k
rcode1 code1 pin1 2k
rcode0 code0 pin0 2k
rtest test pin_test 2k
renable enable pin_enable 2k

xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test pin_enable indwidref_analog

vpad pad 0 1.2

* The poly resistor's body equation admits false operating points thousands of volts away, so
* the core's nodes and every unit's source get a starting guess.
.nodeset v(xdut.pbias)=3.7 v(xdut.a)=2.1 v(xdut.b)=0.7 v(xdut.xarray.source_base[0])={vdd} v(xdut.xarray.source_base[1])={vdd} v(xdut.xarray.source_base[2])={vdd} v(xdut.xarray.source_base[3])={vdd} v(xdut.xarray.source_base[4])={vdd} v(xdut.xarray.source_base[5])={vdd} v(xdut.xarray.source_base[6])={vdd} v(xdut.xarray.source_base[7])={vdd} v(xdut.xarray.source_base[8])={vdd} v(xdut.xarray.source_base[9])={vdd} v(xdut.xarray.source_base[10])={vdd} v(xdut.xarray.source_base[11])={vdd} v(xdut.xarray.source_base[12])={vdd} v(xdut.xarray.source_base[13])={vdd} v(xdut.xarray.source_base[14])={vdd} v(xdut.xarray.source_base[15])={vdd} v(xdut.xarray.source_base[16])={vdd} v(xdut.xarray.source_base[17])={vdd} v(xdut.xarray.source_base[18])={vdd} v(xdut.xarray.source_base[19])={vdd} v(xdut.xarray.source_base[20])={vdd} v(xdut.xarray.source_base[21])={vdd} v(xdut.xarray.source_base[22])={vdd} v(xdut.xarray.source_base[23])={vdd} v(xdut.xarray.source_base[24])={vdd} v(xdut.xarray.source_base[25])={vdd} v(xdut.xarray.source_base[26])={vdd} v(xdut.xarray.source_base[27])={vdd} v(xdut.xarray.source_1)={vdd} v(xdut.xarray.source_2[0])={vdd} v(xdut.xarray.source_2[1])={vdd} v(xdut.xarray.source_4[0])={vdd} v(xdut.xarray.source_4[1])={vdd} v(xdut.xarray.source_4[2])={vdd} v(xdut.xarray.source_4[3])={vdd} v(xdut.xarray.source_8[0])={vdd} v(xdut.xarray.source_8[1])={vdd} v(xdut.xarray.source_8[2])={vdd} v(xdut.xarray.source_8[3])={vdd} v(xdut.xarray.source_8[4])={vdd} v(xdut.xarray.source_8[5])={vdd} v(xdut.xarray.source_8[6])={vdd} v(xdut.xarray.source_8[7])={vdd} v(xdut.xarray.source_16[0])={vdd} v(xdut.xarray.source_16[1])={vdd} v(xdut.xarray.source_16[2])={vdd} v(xdut.xarray.source_16[3])={vdd} v(xdut.xarray.source_16[4])={vdd} v(xdut.xarray.source_16[5])={vdd} v(xdut.xarray.source_16[6])={vdd} v(xdut.xarray.source_16[7])={vdd} v(xdut.xarray.source_16[8])={vdd} v(xdut.xarray.source_16[9])={vdd} v(xdut.xarray.source_16[10])={vdd} v(xdut.xarray.source_16[11])={vdd} v(xdut.xarray.source_16[12])={vdd} v(xdut.xarray.source_16[13])={vdd} v(xdut.xarray.source_16[14])={vdd} v(xdut.xarray.source_16[15])={vdd}
